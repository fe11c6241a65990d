# Results

These figures come from the runs named with each table, on 2026-12-19, on an 8-core machine with ngspice 45 and the sky130A kit in $PDK_ROOT. You can make each of them again with the command given.

## Output resistance

From `make models` (build/reports/output_resistance.md), at Vcc/2 with the three-stated current subtracted.

| corner | Vcc (V) | pulldown (ohm) | pullup (ohm) |
|---|---|---|---|
| tt_025C_1v80 | 1.80 | 33.11 | 33.17 |
| ss_100C_1v60 | 1.60 | 45.36 | 43.27 |
| ff_n40C_1v95 | 1.95 | 24.41 | 30.81 |

The pullup at ff is weaker than its pulldown because the kit's pfet_01v8_hvt gains little from the ff corner at -40 C. Its output fingers are 7 um wide, because the kit's bin at 5 um gives less current at ff than at tt. tests/test_device_bins.py measures this at Vcc/2: 0.5663 mA at tt and 0.2947 mA at ff for a 5 um finger, 0.7980 mA and 0.9306 mA for a 7 um finger.

## ISSO rules

From `make models` (build/reports/isso_rules.md), read back from build/ibis/esso_drivers.ibs. The bound is 0.1 %.

| table | rule | worst (%) | column |
|---|---|---|---|
| [ISSO PD] | Isso(0) = I(Vcc) | 3.281e-04 | typ |
| [ISSO PD] | Isso(Vcc) = 0 | 1.132e-12 | min |
| [ISSO PU] | Isso(0) = I(Vcc) | 8.951e-04 | min |
| [ISSO PU] | Isso(Vcc) = 0 | 1.163e-24 | min |

The first rule is limited by the six significant digits of the written file.

## Interpolation at unseen points

From `signoff run signoff/esso_io_1v8.toml`, bench ibis_1v8, on signoff's own header and netlist. About 600 operating points for each corner were compared with the written tables. The bound is 5 %.

| corner | worst (%) | where |
|---|---|---|
| tt_025C_1v80 | 0.4670 | [ISSO PD] at x = 1.145 V |
| ss_100C_1v60 | 0.4779 | clamp pair at PAD = 2.5225 V |
| ff_n40C_1v95 | 0.4646 | [ISSO PD] at x = 1.1975 V |

## Second path

From tests/test_driver.py at tt: the binding and `ngspice -b` on the same deck text gave 2.718526409e-02 A into PAD at 0.9 V on the pulldown sweep and 2.727795117e-02 A at x = 0.1 V on the [ISSO PD] sweep, equal to ten digits.

## Benchmark

From `.venv/bin/python scripts/benchmark.py`, characterising esso_driver_1v8 at the three corners from an empty cache.

| workers | model-library loads | ngspice runs | wall time (s) |
|---|---|---|---|
| 1 | 3 | 21 | 39.3 |
| 2 | 3 | 21 | 25.2 |

From `.venv/bin/python scripts/load_times.py`, the first load of the tt deck took 13.0 s and its 7 DC sweeps 0.16 s to 0.30 s each. Further loads in the same process took 31.0 s and 53.8 s, which is why every deck runs in a fresh worker process. A second `make models` loads nothing and simulates nothing.

## CI

From `bash .ci/run` in a fresh clone with an empty HOME, on the same machine.

| step | time (s) |
|---|---|
| install | 27 |
| main job (-j 2) | 29 |
| main job from cache | 1 |
| tests (137 passed) | 89 |
| signoff and pending list | 20 |
