# Results

These figures come from the runs named with each table, on 2026-12-19, with ngspice 45 and the sky130A kit in $PDK_ROOT. You can make each of them again with the command given.

## Output resistance

From `make models` (build/reports/output_resistance.md), at Vcc/2 with the three-stated current subtracted, in ohm.

| cell | tt pulldown | tt pullup | ss pulldown | ss pullup | ff pulldown | ff pullup |
|---|---|---|---|---|---|---|
| esso_driver_1v8 | 33.11 | 33.17 | 45.36 | 43.27 | 24.41 | 30.81 |
| esso_driver_1v8_lvt | 33.86 | 34.07 | 46.73 | 44.38 | 26.17 | 31.78 |
| esso_driver_3v3 | 33.81 | 34.08 | 43.65 | 45.16 | 27.74 | 26.20 |

The 1.8 V pullups are weaker than their pulldowns at ff because the kit's pfet_01v8_hvt gains little from the ff corner at -40 C. tests/test_device_bins.py measures every bin that the drivers use at the three corners of its domain. Only pfet_01v8_hvt at 5 um and 0.15 um gives less current at ff than at tt (0.2947 mA against 0.5663 mA at Vcc/2), and no driver uses it.

## Three-state capacitance

From `make models` (build/reports/c_comp.md), in fF. The split adds up to C_comp within 5e-6 % in every case.

| cell | corner | C_comp | C_comp_pullup | C_comp_pulldown |
|---|---|---|---|---|
| esso_driver_1v8 | tt_025C_1v80 | 162.90 | 119.64 | 43.26 |
| esso_driver_1v8 | ss_100C_1v60 | 178.44 | 129.96 | 48.47 |
| esso_driver_1v8 | ff_n40C_1v95 | 147.96 | 109.67 | 38.29 |
| esso_driver_1v8_lvt | tt_025C_1v80 | 149.44 | 116.44 | 33.00 |
| esso_driver_1v8_lvt | ss_100C_1v60 | 163.29 | 126.49 | 36.80 |
| esso_driver_1v8_lvt | ff_n40C_1v95 | 136.17 | 106.74 | 29.43 |
| esso_driver_3v3 | tt_025C_3v30 | 285.21 | 197.60 | 87.61 |
| esso_driver_3v3 | ss_100C_3v00 | 300.49 | 206.52 | 93.97 |
| esso_driver_3v3 | ff_n40C_3v60 | 269.85 | 188.56 | 81.30 |

From tests/test_c_comp.py at tt: the AC capacitance of esso_driver_1v8 at 100 MHz runs from 153.46 to 191.65 fF over 13 biases from 0 to Vcc and averages 163.113 fF, against 162.898 fF from the ramp (0.13 %). The bound is 5 %.

## Checks of the written file

From `signoff run signoff/esso_io_1v8.toml` and `signoff run signoff/esso_io_3v3.toml` (build/signoff/NAME/report.json), the worst of the three corners and the corner that gave it.

| check | bound | esso_driver_1v8 | esso_driver_1v8_lvt | esso_driver_3v3 |
|---|---|---|---|---|
| ISSO rule 1, [ISSO PD] (%) | 0.1 | 3.281e-4 (tt) | 0 | 0 |
| ISSO rule 1, [ISSO PU] (%) | 0.1 | 8.951e-4 (ss) | 1.377e-3 (ss) | 1.243e-4 (ff) |
| ISSO rule 2, worst of both (%) | 0.1 | 1.457e-12 (tt) | 1.057e-12 (ff) | 1.259e-25 |
| C_comp split (%) | 1 | 3.379e-4 (ss) | 3.672e-4 (ss) | 6.656e-5 (ff) |
| end voltage (%) | 0.2 | 0.01746 (ss) | 0.04012 (ss) | 0.03742 (ss) |
| end current (%) | 0.1 | 0.0494 (ss) | 0.05055 (ss) | 0.05002 (ss) |
| time points (ps) | 0 | 0 | 0 | 0 |
| [Ramp] dV (%) | 0.3 | 0.02114 (tt) | 0.04631 (tt) | 0.037 (ss) |
| interpolation at unseen points (%) | 5 | 0.4798 (ss) | 0.4713 (ss) | 0.4286 (ss) |
| V-t against a direct transient (%) | 5 | 0.06131 (ss) | 0.09332 (ss) | 0.0914 (tt) |
| I-t against a direct transient (%) | 5 | 0.09982 (ss) | 0.0994 (ss) | 0.09995 (tt) |

The V-t and I-t figures sit at the 0.1 % to which the rows are placed, because the direct transient repeats the characterisation's own run on signoff's netlist.

## Kirchhoff closure

From `make models` (build/reports/edges.md). The sum of the VDD, VSS, fixture, A and EN charges of every edge, load, driver and corner is at most 8.569e-8 % of the edge's internal charge (esso_driver_1v8_lvt, ss_100C_1v60, falling into 50 ohm to the pulldown reference). The bound is 1 %.

## Hand checks and second paths

From tests/test_hand_checks.py, tests/test_driver.py and tests/test_c_comp.py, at tt.

| figure | by hand or second path | written or simulated |
|---|---|---|
| end of the rising waveform of esso_driver_1v8 into 50 ohm to the pulldown reference, from the [Pullup] rows at 0.615 V and 0.62 V | 1.18300 V | 1.18299 V |
| VDD charge of the open-load rising edge of esso_driver_1v8_lvt: C_comp_pulldown times the swing (59.4 fC), the output pfet's inversion charge at an assumed 0.6 V threshold (340.9 fC) and the gate charge of the two pre-driver nodes that rise (47.4 fC) | 447.7 fC, a lower bound, with the omitted overlap, junction and crowbar charge allowed up to half of it | 578.6 fC |
| 20 % to 80 % time of esso_driver_1v8 rising into 50 ohm to the pulldown reference, binding against `ngspice -b` | 43.9242 ps | 43.9242 ps |
| pulldown current at 0.9 V, binding against `ngspice -b` | 2.718526409e-02 A | equal to ten digits |

## Liberty

From `signoff run signoff/esso_io_1v8.toml` and `signoff run signoff/esso_io_3v3.toml` in the CI run below at commit bbcc76b (build/signoff/NAME/spec/values.csv; the same figures as in the work tree at 46db124), the worst of the three corners and the corner that gave it. Both runs ended in SIGNOFF OPEN, with lock, rebuilt, liberty (32 and 22 items) and spec passed, and logic and arcs open under 'tool:' rows only.

| check | bound | esso_driver_1v8 | esso_driver_1v8_lvt | esso_driver_3v3 |
|---|---|---|---|---|
| delay and slew tables at unseen points (%, 5 % or 2 ps) | 5 | 2.043 (ff) | 2.23 (ff) | 1.372 (ff) |
| report_power with EN high against ngspice (%) | 5 | 1.107 (ff) | 0.1402 (ff) | 0.8361 (ss) |
| report_power with EN low against ngspice, 1.25 ns (%) | 5 | 0.4907 (ff) | 0.4658 (ff) | 2.811 (ss) |
| the same at a 5 ns interval, reported (%) | none | 6.835 (ss) | 7.715 (ss) | 10.39 (ss) |

The unseen points are drawn with a fixed seed, six for each of the five runs (the A edges, and the enable and disable of each level of A), and include the centre of the last interval of each axis. The disable tables were within 0.7 % at every point of a run of essotables.arcs.check on the project's own netlist over all cells and corners.

signoff's arcs check times a load index as an external capacitor, so PAD's own capacitance enters twice. 38 of its delay and slew items on esso_io_1v8 and 21 on esso_io_3v3 missed by 5.1 to 25.2 %. Looked up at the load plus PAD's capacitance, as OpenSTA does, the same tables were within -1.94 to +4.26 % of signoff's own ngspice values at every one of those items (signoff/pending).

## Charge split

From `make models` (build/reports/charge_split.md). Every edge closes to at most 8.391e-8 % of its internal charge. The split of the rising edge into 50 ohm to VSS at tt, in pC:

| cell | Q_VDD | load | internal |
|---|---|---|---|
| esso_driver_1v8 | 5.812 | 5.253 | 0.5595 |
| esso_driver_1v8_lvt | 19.71 | 19.23 | 0.4760 |
| esso_driver_3v3 | 45.96 | 43.80 | 2.157 |

Q_VDD holds the static current into the 50 ohm load over the whole window, so it grows with the window, which ends later for the lvt and 3.3 V drivers. The VSS charge departs from the VDD charge by -2.1 to +1.8 % into the open load, by -98 to -85 % into 50 ohm to VSS and by +490 to +5600 % into 50 ohm to VDD, where the load current flows through VSS and not VDD. The peak departure runs from 0.46 to 13 % into the open load.

The hidden charge per input edge, the mean of a burst of eight edges with EN low, is 0.162 fC for esso_driver_1v8 at tt at 1.25 ns and 0.171 fC at 5 ns (+5.6 %). Over the three drivers and corners the change runs from +4.4 to +8.6 %. Nearly all of it is drawn in the first period of the burst: the last of its four periods draws 6.7 aC at tt for esso_driver_1v8, against 324 aC per period over the whole burst, and it is still falling. A pattern that toggles for long with EN low therefore draws far less hidden energy than the table holds: the burst's mean per period is 15 to over 500 times the last period across the drivers and corners (the last period of esso_driver_3v3 at ff is -7.7 aC, at the resolution of the runs), and OpenSTA reports 0.2 to 2 uW where such a pattern draws nanowatts.

From tests/test_hand_checks.py at tt, for esso_driver_1v8 at the grid point of 0.0531 ns and 0.1 pF: the internal energy of a rising plus a falling edge is 3.205172 pJ by hand from the VDD charge (0.86996 pC and 1.38390 pC), the index of 0.262898 pF and Vcc, and 3.205172 pJ in the tables. The leakage with A and EN high is 0.203207 nW from a fresh operating point and in the table.

## Benchmark

From `.venv/bin/python scripts/benchmark.py`, characterising the three drivers at their six corners from an empty cache, with the process held to two cores of the 8-core machine (`taskset -c 4,5`).

| workers | model-library loads | ngspice runs | wall time (s) | cache (MB) |
|---|---|---|---|---|
| 1 | 6 | 84 | 78.2 | 8.3 |
| 2 | 6 | 84 | 41.3 | 8.3 |

Each deck loads the model library once and runs its 14 points: three I-V sweeps, four ISSO sweeps, six edges and the three-state ramp. A second `make models` loads nothing and simulates nothing.

## CI

From `bash .ci/run` in a fresh clone of main at commit bbcc76b with an empty HOME, held to two cores (`taskset -c 0,1`). Both signoff runs ended in SIGNOFF OPEN with only 'tool:' rows open.

| step | time (s) |
|---|---|
| install | 25 |
| main job (-j 2): IBIS, then Liberty (18 model-library loads, 1860 runs) | 360 |
| main job from cache | 9 |
| tests (643 passed, 6 expected failures) | 186 |
| signoff and pending list | 122 |
| work tree | 0 |
