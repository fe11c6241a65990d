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

The unseen points are drawn with a fixed seed, six for each of the five runs (the A edges, and the enable and disable of each level of A), and include the centre of the last interval of each axis. The disable tables were within 0.7 % at every point of a run of essotables.proof.arcs.check on the project's own netlist over all cells and corners.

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

## Playback

From `essotables playback -j 6` at commit d32dbb8, on cores 2 to 7 of the 8-core machine: 9 transistor decks (four setups in one transient each) and 180 behavioural decks (one setup each), and the convergence run's five decks at 2.5 ps. Each entry is the signed worst error over every edge, driver and corner of that variant and setup, with the driver and corner where it was found, in percent; crossings in percent of the transistor delay with a 40 ps floor. The whole-pattern columns give the worst of the drivers and corners. build/reports/playback.md holds each driver and corner.

| variant | setup | VDD peak | VSS peak | VDD charge | VSS charge | crossing | VDD total | VSS total | VDD RMS | VSS RMS |
|---|---|---|---|---|---|---|---|---|---|---|
| table | alone | -20.22 (1v8 ff) | -9.30 (3v3 ff) | -17.53 (3v3 ff) | -17.45 (3v3 ff) | +3.05 (1v8 ff) | -7.23 | -6.27 | 9.68 | 9.02 |
| table | rpkg | +15.01 (1v8 ff) | +10.87 (1v8 tt) | -14.94 (3v3 ss) | -14.54 (3v3 ff) | -5.80 (1v8 ff) | -5.28 | -4.49 | 10.34 | 9.39 |
| table | tristated | -18.46 (1v8 tt) | -9.66 (1v8 ff) | -17.39 (3v3 ss) | -16.74 (3v3 ff) | +2.80 (lvt ss) | -7.18 | -6.26 | 9.74 | 8.54 |
| table | two_patterns | -23.10 (1v8 tt) | -10.04 (1v8 ff) | -18.05 (3v3 ss) | -17.45 (lvt ss) | +7.46 (lvt ss) | -7.31 | -6.41 | 9.87 | 8.68 |
| isso | alone | -20.22 (1v8 ff) | -9.30 (3v3 ff) | -17.53 (3v3 ff) | -17.45 (3v3 ff) | +3.05 (1v8 ff) | -7.23 | -6.27 | 9.68 | 9.02 |
| isso | rpkg | -13.17 (1v8 ff) | -8.99 (3v3 ff) | -17.64 (3v3 ss) | -15.97 (3v3 ff) | -5.31 (lvt ss) | -7.77 | -6.50 | 10.29 | 9.42 |
| isso | tristated | -19.51 (1v8 ff) | -9.73 (1v8 ff) | -18.80 (3v3 ss) | -17.28 (3v3 ss) | +2.85 (lvt ss) | -7.37 | -6.50 | 9.76 | 8.62 |
| isso | two_patterns | -23.36 (1v8 tt) | -10.26 (1v8 ff) | -21.21 (3v3 ss) | -19.36 (3v3 ss) | +7.43 (lvt ss) | -7.68 | -6.84 | 9.95 | 8.80 |
| ibis | alone | +6.47 (1v8 ff) | +3.09 (3v3 ss) | +3.00 (1v8 ff) | +3.11 (lvt ff) | +3.05 (1v8 ff) | +0.57 | +0.62 | 3.31 | 3.08 |
| ibis | rpkg | -4.47 (3v3 ff) | -2.72 (3v3 ss) | +3.87 (lvt ss) | +5.06 (lvt ff) | -5.35 (lvt ss) | -0.99 | +0.64 | 7.10 | 5.95 |
| ibis | tristated | -7.08 (3v3 tt) | -5.93 (lvt ff) | +2.18 (lvt ss) | +3.23 (lvt tt) | +2.78 (lvt ss) | -0.53 | +0.16 | 3.47 | 3.24 |
| ibis | two_patterns | +8.72 (1v8 ff) | -6.18 (3v3 tt) | -4.59 (lvt ss) | +3.47 (lvt ff) | +7.35 (lvt ss) | -0.76 | -0.47 | 4.19 | 3.44 |
| extended | alone | +6.47 (1v8 ff) | +3.36 (3v3 ss) | +3.00 (1v8 ff) | +3.37 (lvt ff) | +3.05 (1v8 ff) | +0.57 | +0.62 | 3.31 | 3.08 |
| extended | rpkg | -4.47 (3v3 ff) | -2.70 (3v3 ss) | +3.88 (lvt ss) | +5.31 (lvt ff) | -1.65 (lvt ss) | -0.70 | -0.46 | 3.45 | 2.94 |
| extended | tristated | -7.07 (3v3 tt) | -6.01 (lvt ff) | +2.17 (lvt ss) | +3.49 (lvt tt) | -2.84 (lvt ss) | -0.61 | +0.17 | 3.53 | 3.13 |
| extended | two_patterns | +8.80 (1v8 ff) | -6.17 (3v3 tt) | -4.67 (lvt ss) | +3.71 (lvt ff) | -2.81 (lvt ss) | -0.98 | -0.26 | 3.97 | 3.09 |

The IBIS 5.0 and extended variants miss the 5 % per-edge bound in 17 gated figures, all on a peak current but one charge: esso_driver_1v8 at ff alone (6.5 %) and with two patterns (8.7 %), esso_driver_1v8_lvt at tt with two patterns (8.0 %) and at ff in the extended variant's rpkg VSS charge (5.3 %) and package setups (6.0 %), and esso_driver_3v3 at tt and ff in both package setups (7.1 % and 8.2 %). Every crossing of the extended variant is within 3.1 % of the delay, and every whole-pattern figure of both gated variants within 7.1 %. The composite current brings the worst VDD peak in the package setups from 23 % (table-only) to 8.7 %. Design review finding F11 gives what is known of the cause. A cold `make models JOBS=6` at commit 6e0c441, and another at 7894e0c, each on cores 2 to 7, printed the same 17 misses to the last digit.

In the cold playback step of the CI run at commit 1fb4dbf (two cores), each deck timed from its load to the end of its run:

| decks | count | load and run, all (s) | each (s) |
|---|---|---|---|
| transistor, all four setups in one transient, 5 ps step | 9 | 411.3 | 45.7 |
| behavioural, one setup, no model library | 171 | 616.6 | 3.6 |

Nine further behavioural decks came from the cache: on the alone setup's ideal rails the extended variant's second pass moves no edge, so it is the same deck as its first pass.

The convergence run moved the per-edge figures of esso_driver_1v8 at tt, from a 5 ps step to 2.5 ps, by at most 0.17 ps (crossing), 0.24 % (peak) and 0.04 % (charge) in the transistor run, and by 0.08 ps, 0.22 % and 0.02 % in the IBIS 5.0 runs. At 10 ps the transistor's peaks had moved by 1.01 % against 5 ps (F15).

## Planted faults

From `signoff run signoff/esso_io_1v8.toml --only faults` at commit 12f2194, on cores 2 to 7 (610 s). Every entry turned a passing item into a failing one at every corner.

| entry | failed item | value (bound) |
|---|---|---|
| composite_swap | spec row playback_ibis_rpkg_edge | 147.6 to 299.3 % (5 %) |
| k_inverted | spec row playback_ibis_rpkg_edge | 27.5 to 37.3 % (5 %) |
| milliamperes | spec row playback_ibis_alone_pattern | 67 700 to 78 640 % (10 %) |
| milliamperes_isso | spec row isso_pd_match | 99 900 % (0.1 %) |
| pullup_length | arcs item esso_driver_1v8/tt_025C_1v80/delay/A-PAD/rise | 430.9 ps written, 487.7 ps in ngspice (-11.6 %) |
| pullup_length_playback | spec row playback_ibis_alone_crossing | 14.4 to 15.9 (5) |

## Benchmark

From `.venv/bin/python scripts/benchmark.py`, characterising the three drivers at their six corners from an empty cache, with the process held to two cores of the 8-core machine (`taskset -c 4,5`).

| workers | model-library loads | ngspice runs | wall time (s) | cache (MB) |
|---|---|---|---|---|
| 1 | 6 | 84 | 78.2 | 8.3 |
| 2 | 6 | 84 | 41.3 | 8.3 |

Each deck loaded the model library once and ran its 14 points: three I-V sweeps, four ISSO sweeps, six edges and the three-state ramp. Since the pre-driver's start delay was added, each deck also runs 20 short edges, two at each of ten supplies. A second `make models` loads nothing and simulates nothing.

## CI

From `bash .ci/run` in a fresh clone of main at commit 1fb4dbf with an empty HOME, held to two cores (`taskset -c 0,1`). The run took 39 minutes and failed in the signoff step. In both configurations signoff ends in SIGNOFF FAIL on the playback rows listed under Playback (8 rows of esso_io_1v8, 4 of esso_io_3v3), with every planted fault caught (6 of 6) and only 'tool:' rows open otherwise. That step's time is not printed, because .ci/run printed only the steps that passed (it prints a failed step's time since). The run's 39 minutes less the other steps leave about 15 minutes for it.

A second run in the same way at commit db7fd2d ended with the same verdicts and the same failing rows, and 6 of 6 faults caught. It took 60.1 minutes, past the 60-minute budget. Every step took 1.4 to 2.0 times as long as at 1fb4dbf on the same two cores, the steps that simulate nothing among them, so the host was slower during that run. The budget is held only with no margin for such a host.

The project's CI ran commit 7894e0c in 2356 s. A third run in the same way as the first, at commit 61cfdd9, took 3180 s (53 minutes). Both ended in SIGNOFF FAIL on the same playback rows, with 6 of 6 faults caught. The part of the project CI's output that can be read holds the esso_io_1v8 verdict and the step times. The clone in /tmp has no ../shared/lock, so signoff's lock check was not applicable there. `signoff lock` in the working copy passed. The playback step outgrows its 5-minute line in the architecture's budget in every run, and stands in signoff/pending. The tests step met its 5-minute line in the CI run of 7894e0c and missed it in the runs at db7fd2d and 61cfdd9 on this machine, so it stands in signoff/pending as well.

| step | 1fb4dbf (s) | db7fd2d (s) | 7894e0c, project CI (s) | 61cfdd9 (s) | budget line (s) |
|---|---|---|---|---|---|
| install | 31 | 55 | 53 | 44 | 180 |
| main job (-j 2): IBIS, then Liberty (18 model-library loads, 1860 runs) | 398 | 651 | 612 | 486 | 900 |
| playback (-j 2): 9 transistor and 171 behavioural decks, and the convergence run | 687 | 1134 | 956 | 776 | 300 |
| main job and playback from cache | 41 | 80 | 54 | 62 | |
| tests (762, then 763 passed, 6 expected failures) | 267 | 364 | 272 | 415 | 300 |
| signoff and pending list | about 900, failed | 1320, failed | 405, failed | 1397, failed | 1500 |
