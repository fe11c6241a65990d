# Results

These figures come from the runs named with each table, from 2026-12-19 to 2026-12-21, with ngspice 45 and the sky130A kit in $PDK_ROOT. You can make each of them again with the command given.

## Output resistance

From `make models` (build/reports/output_resistance.md), at Vcc/2 with the three-stated current subtracted, in ohm.

| cell | tt pulldown | tt pullup | ss pulldown | ss pullup | ff pulldown | ff pullup |
|---|---|---|---|---|---|---|
| esso_driver_1v8 | 33.11 | 33.17 | 45.36 | 43.27 | 24.41 | 30.81 |
| esso_driver_1v8_lvt | 33.86 | 34.07 | 46.73 | 44.38 | 26.17 | 31.78 |
| esso_driver_3v3 | 33.81 | 34.08 | 43.65 | 45.16 | 27.74 | 26.20 |

The 1.8 V pullups are weaker than their pulldowns at ff because the kit's pfet_01v8_hvt gains little from the ff corner at -40 C. tests/test_device_bins.py measures every bin that the drivers use at the three corners of its domain. Only pfet_01v8_hvt at 5 um and 0.15 um gives less current at ff than at tt (0.2947 mA against 0.5663 mA at Vcc/2), and no driver uses it.

These figures, like every table, come from ngspice's default compatibility mode. A one-off deck outside the repository, run with `ngspice -b` in both modes at Vgs = Vcc and Vds = Vcc/2, puts the output nfet of esso_driver_1v8 (w=5, l=0.15, m=12) in bin 24 (3 to 5 um) in the default mode and in bin 16 (5 to 7 um) under hsa, and its output pfet_01v8_hvt (w=7, m=34) in bin 16 (5 to 7 um) and in bin 8 (7 um and wider). The two bins give the same currents at tt and currents within 0.03 % at ss. At ff the nfet draws 39.94 mA in the default mode and 40.31 mA under hsa (24.41 against 24.19 ohm), and the pfet 31.64 against 31.54 mA.

The own arc check, `signoff sim CONFIG BENCH --corner CORNER` with the benches arcs_1v8, arcs_1v8_lvt and arcs_3v3, was run again for every driver and corner with `set ngbehavior=hsa` sent to libngspice as it starts in each worker, through a sitecustomize module outside the repository. At 1.25 ns and 0.196 pF on esso_driver_1v8 at ss, the patched check and a deck of `essotables deck timing` moved to that point and run by `ngspice -b` with a .spiceinit that sets hsa both give a rise_transition of 71.01 ps, against 73.41 ps in the default mode and 74.48 ps in the table (4.88 %). Over the check's drawn points, esso_driver_1v8's ngspice values moved by up to 3.26 % at ss (the A to PAD rise_transition at 1.25 ns and 0.0224 pF external, 73.57 against 71.17 ps) and 2.75 % at ff, and did not move at tt. Its worst figure rose from 1.457 to 4.84 % at ss and from 2.025 to 2.771 % at ff, against the bound of 5 %. The values of esso_driver_1v8_lvt moved by up to 0.36 % and those of esso_driver_3v3 by up to 0.13 %. Run without the patch but with such a .spiceinit in the home folder, the check gave the default mode's 73.41 ps, so libngspice did not read that file, while `ngspice -b` did.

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

## Checks of the IBIS file

From `signoff run signoff/esso_io_1v8.toml` and `signoff run signoff/esso_io_3v3.toml` at commit a905332 (the bench logs build/signoff/NAME/spec/ibis_*/CORNER/command.log), the worst of the three corners and the corner that gave it. The IBIS bench prints these figures of every driver's model as measured (build/ibis/measured/esso_drivers.ibs). [[spec]] rows hold those of the written parts, which today are the [Model] rows of esso_driver_3v3: C_comp split, end voltage, [Ramp] dV, interpolation and waveform.

| check | bound | esso_driver_1v8 | esso_driver_1v8_lvt | esso_driver_3v3 |
|---|---|---|---|---|
| ISSO rule 1, [ISSO PD] (%) | 0.1 | 3.281e-4 (tt) | 0 | 0 |
| ISSO rule 1, [ISSO PU] (%) | 0.1 | 8.951e-4 (ss) | 1.377e-3 (ss) | 1.243e-4 (ff) |
| ISSO rule 2, [ISSO PD] (%) | 0.1 | 1.132e-12 (ss) | 1.175e-12 (ss) | 2.627e-12 (ff) |
| ISSO rule 2, [ISSO PU] (%) | 0.1 | 4.384e-24 (ss) | 1.028e-23 (ss) | 1.259e-25 (ss) |
| C_comp split (%) | 1 | 3.379e-4 (ss) | 3.672e-4 (ss) | 6.656e-5 (ff) |
| end voltage (%) | 0.2 | 0.01746 (ss) | 0.04012 (ss) | 0.03742 (ss) |
| end current (%) | 0.1 | 0.0494 (ss) | 0.05055 (ss) | 0.05002 (ss) |
| time points (ps) | 0 | 0 | 0 | 0 |
| [Ramp] dV (%) | 0.3 | 0.02114 (tt) | 0.04631 (tt) | 0.037 (ss) |
| I-V and clamps at unseen points (%) | 5 | 0.4798 (ss) | 0.4713 (ss) | 0.373 (ss) |
| ISSO at unseen points (%) | 5 | 0.467 (tt) | 0.459 (ss) | 0.4286 (ss) |
| V-t against a direct transient (%) | 5 | 0.06131 (ss) | 0.09332 (ss) | 0.0914 (tt) |
| I-t against a direct transient (%) | 5 | 0.09982 (ss) | 0.0994 (ss) | 0.09995 (tt) |

The V-t and I-t figures sit at the 0.1 % to which the rows are placed, because the direct transient repeats the characterisation's own run on signoff's netlist.

## Kirchhoff closure

From `make models` (build/reports/edges.md). The sum of the VDD, VSS, fixture, A and EN charges of every edge, load, driver and corner is at most 8.569e-8 % of the edge's internal charge (esso_driver_1v8_lvt, ss_100C_1v60, falling into 50 ohm to the pulldown reference). The bound is 1 %.

## Hand checks and second paths

From tests/test_hand_checks.py, tests/test_driver.py and tests/test_c_comp.py, at tt. The simulated side of the hand checks and the binding's side of the second paths are the build's own runs, read from build/cache, and `ngspice -b` runs the same deck afresh.

| figure | by hand or second path | written or simulated |
|---|---|---|
| end of the rising waveform of esso_driver_1v8 into 50 ohm to the pulldown reference, from the [Pullup] rows at 0.615 V and 0.62 V | 1.18300 V | 1.18299 V |
| VDD charge of the open-load rising edge of esso_driver_1v8_lvt: C_comp_pulldown times the swing (59.4 fC), the output pfet's inversion charge at an assumed 0.6 V threshold (340.9 fC) and the gate charge of the two pre-driver nodes that rise (47.4 fC) | 447.7 fC, a lower bound, with the omitted overlap, junction and crowbar charge allowed up to half of it | 578.6 fC |
| 20 % to 80 % time of esso_driver_1v8 rising into 50 ohm to the pulldown reference, binding against `ngspice -b` | 43.9243 ps | 43.9243 ps |
| pulldown current at 0.9 V, binding against `ngspice -b` | 2.718526396e-02 A | equal to ten digits |

## Liberty

From `signoff run signoff/esso_io_1v8.toml` and `signoff run signoff/esso_io_3v3.toml` in the CI run below at commit c704ced (build/signoff/NAME/spec/values.csv; the same figures as in its work tree before it was committed), the worst of the three corners and the corner that gave it. Both runs ended in SIGNOFF OPEN, with lock, rebuilt, liberty (32 and 22 items), spec (38 and 31 rows) and faults passed, and logic and arcs open under 'tool:' rows only.

| check | bound | esso_driver_1v8 | esso_driver_1v8_lvt | esso_driver_3v3 |
|---|---|---|---|---|
| delay and slew tables at unseen points (%, 5 % or 2 ps) | 5 | 2.025 (ff) | 2.23 (ff) | 1.373 (ff) |
| report_power with EN high against ngspice (%) | 5 | 0.6148 (ff) | 0.1587 (ss) | 1.394 (ss) |
| the same at 0.05 pF, 0.03 ns and a toggle every 5 ns (%) | 5 | 0.3347 (ff) | 0.04565 (ss) | 0.04601 (ff) |
| report_power with EN low against ngspice, 1.25 ns (%) | 5 | 0.4907 (ff) | 0.4658 (ff) | 2.811 (ss) |
| the same at a 5 ns interval, reported (%) | none | 6.835 (ss) | 7.715 (ss) | 10.39 (ss) |

The unseen points are drawn with a fixed seed, six for each of the five runs (the A edges, and the enable and disable of each level of A), and include the centre of the last interval of each axis. The disable tables were within 0.7 % at every point of a run of essotables.proof.arcs.check on the project's own netlist over all cells and corners.

signoff's arcs check times a load index as an external capacitor, so PAD's own capacitance enters twice. 39 of its delay and slew items on esso_io_1v8 and 21 on esso_io_3v3 missed by 5.1 to 25.2 %. Looked up at the load plus PAD's capacitance, as OpenSTA does, the same tables were within -1.94 to +3.73 % of signoff's own ngspice values at every one of those items (signoff/pending).

## Charge split

From `make models` (build/reports/charge_split.md). Every edge closes to at most 8.391e-8 % of its internal charge. The split of the rising edge into 50 ohm to VSS at tt, in pC:

| cell | Q_VDD | load | internal |
|---|---|---|---|
| esso_driver_1v8 | 5.812 | 5.253 | 0.5595 |
| esso_driver_1v8_lvt | 19.71 | 19.23 | 0.4760 |
| esso_driver_3v3 | 45.96 | 43.80 | 2.157 |

Q_VDD holds the static current into the 50 ohm load over the whole window, so it grows with the window, which ends later for the lvt and 3.3 V drivers. The VSS charge departs from the VDD charge by -2.1 to +1.8 % into the open load, by -98 to -85 % into 50 ohm to VSS and by +490 to +5600 % into 50 ohm to VDD, where the load current flows through VSS and not VDD. The peak departure runs from 0.46 to 13 % into the open load.

The hidden charge per input edge, the mean of a burst of eight edges with EN low, is 0.162 fC for esso_driver_1v8 at tt at 1.25 ns and 0.171 fC at 5 ns (+5.6 %). Over the three drivers and corners the change runs from +4.4 to +8.6 %. Nearly all of it is drawn in the first period of the burst: the last of its four periods draws 6.7 aC at tt for esso_driver_1v8, against 324 aC per period over the whole burst, and it is still falling. A pattern that toggles for long with EN low therefore draws far less hidden energy than the table holds: the burst's mean per period is 15 to over 500 times the last period across the drivers and corners (the last period of esso_driver_3v3 at ff is -7.7 aC, at the resolution of the runs), and OpenSTA reports 0.2 to 2 uW where such a pattern draws nanowatts.

From tests/test_hand_checks.py at tt (`pytest -s` on the build of commit c704ced's work tree), for esso_driver_1v8 at the grid point of 0.0531 ns and 0.1 pF: the internal energy of a rising plus a falling edge is 3.170547 pJ by hand from the VDD charge over the whole stretch of each edge (0.87012 pC and 1.36451 pC), the index of 0.262898 pF and Vcc, and 3.169309 pJ in the tables, whose windows end where the currents settle (-0.039 %). The leakage with A and EN high is 0.203207 nW from a fresh operating point and in the table.

## Playback

From `essotables playback -j 2` at commit a905332 on cores 2 and 3 of the 8-core machine, which runs the IBIS bench of every driver and corner on the project's header (build/reports/playback.md). The same benches under `signoff run` on signoff's header printed the same figures; their transistor decks came from the cache that the first `essotables playback` of this change filled (9 transistor decks, 594.0 s of load and run in all, and 108 behavioural decks, 333.9 s, at -j 6).

| driver | [Model] | worst figure of the [Model] | power-aware part | worst figure of the power-aware part |
|---|---|---|---|---|
| esso_driver_1v8 | left out | table_rpkg_crossing_pct 5.796 % at ff | left out | ibis_two_patterns_edge_pct 8.716 % at ff (VDD peak) |
| esso_driver_1v8_lvt | left out | table_two_patterns_crossing_pct 7.457 % at ss | left out | ibis_two_patterns_edge_pct 8.006 % at tt (VDD peak) |
| esso_driver_3v3 | written, as an IBIS 4-level model | ibis_two_patterns_crossing_pct 3.766 % at ss | left out | ibis_two_patterns_edge_pct 8.221 % at ff (VDD peak) |

Each entry below is the signed worst error over every edge and corner of that driver, variant and setup, with the corner that gave it, in percent; crossings in percent of the transistor delay with a 40 ps floor. The whole-pattern columns give the worst of the corners.

| variant | setup | driver | VDD peak | VSS peak | VDD charge | VSS charge | crossing | VDD total | VSS total | VDD RMS | VSS RMS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| table | alone | 1v8 | -20.22 (ff) | -8.67 (ff) | -14.23 (ff) | -11.47 (tt) | +3.05 (ff) | -2.88 | -3.19 | 7.24 | 9.02 |
| table | alone | lvt | -8.47 (ff) | -3.06 (ff) | -10.06 (ff) | -13.49 (ff) | -2.10 (ss) | -2.55 | -1.88 | 4.63 | 3.68 |
| table | alone | 3v3 | -11.12 (ff) | -9.30 (ff) | -17.53 (ff) | -17.45 (ff) | -0.66 (tt) | -7.23 | -6.27 | 9.68 | 8.75 |
| table | rpkg | 1v8 | +15.01 (ff) | +10.87 (tt) | -8.72 (tt) | -6.47 (tt) | -5.80 (ff) | +0.50 | -1.06 | 10.34 | 7.45 |
| table | rpkg | lvt | -5.87 (ff) | +2.28 (ff) | -4.27 (ff) | -9.52 (ff) | -5.27 (ss) | +0.50 | -0.52 | 6.04 | 6.57 |
| table | rpkg | 3v3 | -9.34 (ff) | -7.93 (ff) | -14.94 (ss) | -14.55 (ff) | -3.50 (tt) | -5.28 | -4.49 | 9.97 | 9.39 |
| table | tristated | 1v8 | -18.46 (tt) | -9.66 (ff) | -12.75 (tt) | -10.50 (tt) | -2.29 (tt) | -2.62 | -2.90 | 6.96 | 7.25 |
| table | tristated | lvt | -8.47 (ff) | -5.67 (ff) | -11.56 (tt) | -14.67 (ff) | +2.80 (ss) | -2.46 | -2.27 | 4.76 | 3.77 |
| table | tristated | 3v3 | -10.97 (ff) | -8.57 (ff) | -17.38 (ss) | -16.74 (ff) | +2.07 (ss) | -7.18 | -6.26 | 9.74 | 8.54 |
| table | two_patterns | 1v8 | -23.10 (tt) | -10.03 (ff) | -12.63 (tt) | -10.20 (tt) | -4.74 (ff) | -2.49 | -2.83 | 7.34 | 6.94 |
| table | two_patterns | lvt | -10.64 (tt) | -4.67 (tt) | -14.92 (ss) | -17.45 (ss) | +7.46 (ss) | -2.41 | -2.55 | 5.17 | 4.57 |
| table | two_patterns | 3v3 | -13.71 (ff) | -8.81 (ff) | -18.05 (ss) | -16.82 (ff) | +3.70 (ss) | -7.31 | -6.41 | 9.87 | 8.68 |
| ibis | alone | 1v8 | +6.47 (ff) | -1.39 (ff) | +3.00 (ff) | +0.78 (ff) | +3.05 (ff) | +0.57 | -0.12 | 3.31 | 3.08 |
| ibis | alone | lvt | -2.41 (tt) | -1.57 (tt) | +2.46 (ss) | +3.11 (ff) | -2.10 (ss) | +0.11 | +0.62 | 2.32 | 2.21 |
| ibis | alone | 3v3 | -3.63 (ff) | +3.09 (ss) | -1.51 (tt) | +1.62 (ss) | -0.66 (tt) | -0.39 | +0.35 | 3.13 | 2.66 |
| ibis | rpkg | 1v8 | -1.74 (ss) | +2.68 (ff) | +1.12 (ff) | +1.33 (ff) | -4.91 (ss) | -0.63 | -0.46 | 7.10 | 5.95 |
| ibis | rpkg | lvt | -3.32 (tt) | -1.80 (tt) | +3.87 (ss) | +5.06 (ff) | -5.35 (ss) | -0.99 | +0.64 | 4.09 | 4.94 |
| ibis | rpkg | 3v3 | -4.47 (ff) | -2.72 (ss) | -0.88 (ss) | +2.50 (ss) | -3.46 (tt) | -0.75 | +0.37 | 5.00 | 4.67 |
| ibis | tristated | 1v8 | +4.73 (ff) | -2.50 (ss) | +1.72 (ff) | +2.00 (ff) | -2.19 (tt) | +0.33 | -0.14 | 2.90 | 2.16 |
| ibis | tristated | lvt | -4.24 (tt) | -5.93 (ff) | +2.18 (ss) | +3.23 (tt) | +2.78 (ss) | -0.45 | +0.16 | 2.99 | 2.42 |
| ibis | tristated | 3v3 | -7.08 (tt) | +4.92 (ff) | -1.79 (tt) | +2.46 (ss) | +1.92 (ss) | -0.53 | +0.08 | 3.47 | 3.24 |
| ibis | two_patterns | 1v8 | +8.72 (ff) | -3.31 (ss) | +4.17 (ff) | +2.64 (ff) | -3.92 (ff) | +0.41 | +0.14 | 4.03 | 3.24 |
| ibis | two_patterns | lvt | -8.01 (tt) | -5.53 (tt) | -4.59 (ss) | +3.47 (ff) | +7.35 (ss) | -0.76 | -0.47 | 4.19 | 3.44 |
| ibis | two_patterns | 3v3 | -8.22 (ff) | -6.18 (tt) | -3.28 (ss) | +3.11 (ss) | +3.77 (ss) | -0.61 | -0.11 | 3.60 | 3.29 |

The IBIS 5.0 model misses 5 % per edge in every driver's power-aware part, on a VDD peak in the package setups (esso_driver_3v3 at tt and ff, esso_driver_1v8_lvt at tt, esso_driver_1v8 at ff), on a VSS peak (esso_driver_1v8_lvt at ff tristated, -5.93 %; esso_driver_3v3 at tt with two patterns, -6.18 %), on the VSS charge of esso_driver_1v8_lvt at ff in the rpkg setup (+5.06 %), and alone for esso_driver_1v8 at ff (+6.47 %). Design review finding F11 gives what is known of the cause. The [Model] of esso_driver_1v8 misses as an IBIS 4-level model in the rpkg setup at every corner (-5.61 % at tt, -5.54 % at ss, -5.80 % at ff), and that of esso_driver_1v8_lvt in the rpkg setup (as IBIS 5.0 at ss, -5.35 %) and with two patterns at ss (+7.35 % and +7.46 %), because the pre-driver's delay moves with its own supply (DR12). Every entry of the worst-error table of build/reports/playback.md (135 rows of the table-only, with-ISSO and IBIS 5.0 variants) equals, as printed to two decimals, the one that `make models` gave at commit c3d20ee before this change, so the new cache key and project header moved no result. The figures of table-only and with-ISSO variants are in build/reports/playback.md.

The convergence run moved the per-edge figures of esso_driver_1v8 at tt, from a 5 ps step to 2.5 ps, by at most 0.166 ps (crossing), 0.240 % (peak) and 0.038 % (charge) in the transistor run, and by 0.077 ps, 0.224 % and 0.020 % in the IBIS 5.0 runs.

From tests/test_playback_hand.py at commit a905332, the IBIS 5.0 model replayed in its own 50 ohm fixtures at tt gives [Composite Current] back at its peak within 0.134 % for esso_driver_3v3 (falling into 50 ohm to 3.3 V, 5.4935 mA against 5.5008 mA) and within 0.336 % for esso_driver_1v8. With tests/faults/composite_c_comp_pullup.patch applied to a copy, the same replay of esso_driver_3v3 gives 6.5032 mA there (+18.2 %).

## Gate-driven model

From `essotables playback -j 4` at commit 6b2c83a (build/reports/playback.md), whose benches played the gate-driven model of every driver and corner beside the IBIS 5.0 model, on the same transistor decks. Every gated figure of every gate-driven model passes, so each is written in build/spice. Each entry is the worst magnitude over the edges and drivers of the setup, in percent; per edge the worst of VDD and VSS peak and charge, crossing in percent of the transistor delay with a 40 ps floor, and over the pattern the worst of total charge and RMS difference, VDD and VSS. The bounds are 5 %, 5 % and 10 %.

| driver | corner | setup | gate-driven per edge | gate-driven crossing | gate-driven pattern | IBIS 5.0 per edge | IBIS 5.0 crossing | IBIS 5.0 pattern |
|---|---|---|---|---|---|---|---|---|
| esso_driver_1v8 | tt | alone | 1.02 | 0.41 | 0.97 | 1.13 | 2.48 | 2.76 |
| esso_driver_1v8 | tt | rpkg | 0.50 | 0.68 | 0.88 | 1.90 | 4.52 | 6.66 |
| esso_driver_1v8 | tt | tristated | 2.44 | 0.54 | 0.83 | 3.77 | 2.19 | 2.72 |
| esso_driver_1v8 | tt | two_patterns | 2.24 | 0.76 | 0.72 | 3.96 | 3.74 | 3.74 |
| esso_driver_1v8_lvt | tt | alone | 1.04 | 0.96 | 0.95 | 3.06 | 1.78 | 2.32 |
| esso_driver_1v8_lvt | tt | rpkg | 1.34 | 1.03 | 0.98 | 4.72 | 5.12 | 4.35 |
| esso_driver_1v8_lvt | tt | tristated | 1.13 | 0.96 | 0.94 | 4.86 | 1.86 | 2.36 |
| esso_driver_1v8_lvt | tt | two_patterns | 0.97 | 0.94 | 0.96 | 8.01 | 2.49 | 2.57 |
| esso_driver_1v8 | ss | alone | 2.08 | 1.24 | 2.58 | 0.91 | 2.22 | 2.51 |
| esso_driver_1v8 | ss | rpkg | 1.59 | 1.22 | 2.22 | 1.88 | 4.91 | 7.10 |
| esso_driver_1v8 | ss | tristated | 2.19 | 1.17 | 2.48 | 2.50 | 1.95 | 2.52 |
| esso_driver_1v8 | ss | two_patterns | 2.21 | 1.18 | 2.35 | 3.31 | 3.46 | 3.31 |
| esso_driver_1v8_lvt | ss | alone | 2.55 | 1.98 | 2.04 | 2.91 | 2.10 | 2.21 |
| esso_driver_1v8_lvt | ss | rpkg | 2.67 | 2.07 | 2.10 | 4.32 | 5.35 | 4.94 |
| esso_driver_1v8_lvt | ss | tristated | 2.42 | 1.96 | 1.88 | 4.04 | 2.78 | 2.99 |
| esso_driver_1v8_lvt | ss | two_patterns | 2.82 | 2.29 | 1.86 | 4.84 | 7.35 | 4.19 |
| esso_driver_1v8 | ff | alone | 2.32 | 0.42 | 0.95 | 6.47 | 3.05 | 3.31 |
| esso_driver_1v8 | ff | rpkg | 0.56 | 0.81 | 0.97 | 2.68 | 4.26 | 6.41 |
| esso_driver_1v8 | ff | tristated | 1.76 | 0.48 | 0.76 | 4.73 | 1.95 | 2.90 |
| esso_driver_1v8 | ff | two_patterns | 2.11 | 0.52 | 0.59 | 8.72 | 3.92 | 4.03 |
| esso_driver_1v8_lvt | ff | alone | 0.35 | 0.28 | 0.35 | 3.11 | 1.09 | 2.30 |
| esso_driver_1v8_lvt | ff | rpkg | 0.63 | 0.58 | 0.38 | 5.06 | 4.36 | 4.11 |
| esso_driver_1v8_lvt | ff | tristated | 0.30 | 0.39 | 0.37 | 5.93 | 1.81 | 2.39 |
| esso_driver_1v8_lvt | ff | two_patterns | 1.00 | 0.47 | 0.42 | 5.07 | 2.45 | 2.65 |
| esso_driver_3v3 | tt | alone | 0.26 | 0.39 | 0.43 | 2.67 | 0.66 | 3.13 |
| esso_driver_3v3 | tt | rpkg | 0.35 | 0.62 | 0.65 | 3.14 | 3.46 | 5.00 |
| esso_driver_3v3 | tt | tristated | 0.33 | 0.50 | 0.41 | 7.08 | 0.88 | 3.46 |
| esso_driver_3v3 | tt | two_patterns | 0.43 | 0.52 | 0.39 | 8.06 | 1.36 | 3.46 |
| esso_driver_3v3 | ss | alone | 1.12 | 1.22 | 1.54 | 3.09 | 0.55 | 2.95 |
| esso_driver_3v3 | ss | rpkg | 1.29 | 1.42 | 1.74 | 2.72 | 3.12 | 4.92 |
| esso_driver_3v3 | ss | tristated | 1.12 | 1.37 | 1.37 | 2.72 | 1.92 | 3.07 |
| esso_driver_3v3 | ss | two_patterns | 1.20 | 1.39 | 1.28 | 3.28 | 3.77 | 3.32 |
| esso_driver_3v3 | ff | alone | 0.23 | 0.17 | 0.24 | 3.63 | 0.34 | 2.97 |
| esso_driver_3v3 | ff | rpkg | 0.23 | 0.35 | 0.38 | 4.47 | 3.05 | 4.49 |
| esso_driver_3v3 | ff | tristated | 0.24 | 0.22 | 0.24 | 7.06 | 0.76 | 3.47 |
| esso_driver_3v3 | ff | two_patterns | 0.26 | 0.30 | 0.27 | 8.22 | 1.28 | 3.60 |

The largest per-edge error is 2.82 % (esso_driver_1v8_lvt at ss, VDD charge with two patterns), the largest crossing error 2.29 % (the same, -11.2 ps on a 490 ps delay) and the largest pattern error 2.58 % (esso_driver_1v8 at ss alone, VSS RMS). The convergence run of the same command moved the gate-driven figures of esso_driver_1v8 at tt, from a 5 ps step to 2.5 ps, by at most 0.170 ps (crossing), 0.617 % (peak) and 0.083 % (charge). At ss the model's crossings lead the netlist's by 9 to 11 ps for esso_driver_1v8_lvt and esso_driver_3v3, by as much alone as in the package setups, so the lead does not come from the supply's timing.

The device tables, from build/reports/gate.md of the build at the same commit, against direct operating points at the centres of their cells:

| domain | grid | worst current | worst gate charge | worst drain charge |
|---|---|---|---|---|
| 1.8 V | 45 x 52 at 60 mV | 0.434 % (esso_driver_1v8 at ff, pullup_driver_n) | 0.102 % | 0.170 % |
| 3.3 V | 163 x 187 at 30 mV | 0.329 % (esso_driver_3v3 at tt, pullup) | 0.014 % | 0.030 % |

scripts/device_step.py chose the steps (run at commit 332f991): the worst error over every driver and corner was 0.434 % at 60 mV, 0.254 % at 45 mV, 0.122 % at 30 mV and 0.110 % at 20 mV in the 1.8 V domain, and 3.507 % at 100 mV, 0.870 % at 50 mV, 0.593 % at 40 mV, 0.329 % at 30 mV and 0.232 % at 25 mV in the 3.3 V domain, against the bound of 0.5 %. Every worst point lies where a drain junction conducts, 0.45 to 1.07 V beyond a rail.

Of the fits in build/reports/gate.md of that build: the replayed inputs of the two 50 ohm fixtures cross 50 % within 0.76 ps of each other, and move by at most 0.54 % of their swing before the input's crossing. The rate exponents run from 0.72 to 1.94, and the power law departs from a measured rate by up to 2.67 % (esso_driver_1v8 at ss, A falling, whose rate runs from 0.80 to 1.18 over the five supplies). The rest currents of the enabled edges fit their supply scaling within 9.2 % of charge at worst (esso_driver_1v8_lvt at ff, EN falling with A low, VSS), and those of the three-stated edges, whose charge is a few fC, within 10.9 %. Up to 8.7 % of an enabled edge's rest charge, and 14.7 % of a three-stated one's, flows before the input's 10 % crossing and is left out.

### Second simulations

From the tests at commit 9f4aebb: tests/test_devices.py compares, at one point inside a cell of the 1.8 V tables, the table current of each output device of esso_driver_1v8 at tt with a direct ngspice operating point of its instance line: within 0.03 % (pullup) and 0.04 % (pulldown), where half or double the current misses by 50 to 100 %, the same line with drain and source exchanged and the body moving with the source misses by about 23 %, and the table read as a model with drain and source swapped would give 16.75 mA against 14.875 mA for the pullup (12.6 %) and 21.59 against 18.60 mA for the pulldown (16.1 %). tests/test_gate_model.py integrates PAD of one falling edge of esso_driver_1v8 at tt in the alone load from the model's own tables and its saved gate waveforms: the hand crossing is 0.004 ps from the model's (309.096 ps after A), the same integration with the pulldown current doubled moves it by 26.9 ps, against a bound of 15.5 ps, and the rising edge's gate waveforms give no falling crossing in the bit.

### Input edges

From tests/test_gate_model.py at commit 9f4aebb: it runs the model against the netlist of esso_driver_1v8 at its three corners and of esso_driver_3v3 at tt on edges that the playback does not hold. With EN held low while A toggles, the output gates stay on their rails within 0.1 uV and PAD within 1 uV of Vcc/2. With EN raised mid-pattern, the EN edge's crossing is within 2.35 ps of the netlist's (esso_driver_1v8 at ss, A high), every later A edge within 6.13 ps against bounds of 8.7 to 30.2 ps, and the EN edge's VDD and VSS charge within 4.02 % (the same, VSS). Two figures miss and stand on signoff/pending: a 150 ps pulse on A moves PAD 13.0 % of Vcc off the netlist's (essotables:gate_short_pulse), and with EN low the net VDD charge of eight toggles is 4.9 times the netlist's, 6.23 against 1.27 fC (essotables:gate_hidden_charge).

A one-off script outside the repository played every gate-driven model of the build at commit 8605396 against its netlist in the alone load (50 ohm to Vcc/2 and 2 pF), with EN high and six A edges 4 ns apart. Each edge is a straight ramp between the rails, or a 100 ps ramp into the kit's sky130_fd_sc_hd__buf_2 whose output drives A. The figure is the playback's crossing figure, with the delay taken from the 50 % crossing of the ramp (the buf_2's input in the last column), and the table gives the worst of the six edges in percent, against the bound of 5.

| driver | corner | 20 ps ramp (12 ps slew) | 100 ps | 0.5 ns (0.3 ns slew) | 1.67 ns (1 ns slew) | buf_2 driving A |
|---|---|---|---|---|---|---|
| esso_driver_1v8 | tt | 7.46 | 0.28 | 24.2 | 49.7 | 4.95 |
| esso_driver_1v8 | ss | 6.78 | 1.03 | 19.5 | 45.9 | 6.54 |
| esso_driver_1v8 | ff | 8.30 | 0.25 | 25.4 | 50.0 | 4.81 |
| esso_driver_1v8_lvt | tt | 5.04 | 0.91 | 20.5 | 42.7 | 5.78 |
| esso_driver_1v8_lvt | ss | 2.73 | 1.94 | 18.9 | 40.7 | 7.50 |
| esso_driver_1v8_lvt | ff | 6.45 | 0.24 | 20.7 | 44.6 | 6.18 |
| esso_driver_3v3 | tt | 1.93 | 0.39 | 9.04 | 25.9 | not run |
| esso_driver_3v3 | ss | 1.05 | 1.21 | 8.78 | 22.0 | not run |
| esso_driver_3v3 | ff | 2.41 | 0.12 | 10.7 | 30.2 | not run |

The model times each edge from the input's 50 % crossing, so the netlist's own threshold and the slope of the input do not reach it. With the 1.67 ns ramps the crossings of the netlist and the model differ by up to 362 ps. buf_2 is a 1.8 V cell, so it was not run on esso_driver_3v3. A deck of one instance of each model in the alone load, with a 100 ps pulse on A and started with `tran ... uic`, stopped at the first time point with "timestep too small" on esso_driver_1v8 at ss and esso_driver_1v8_lvt at tt and ss, and ran through on the other three 1.8 V models and on every 3.3 V model. Started from the operating point, every one ran, and where both ran, the first PAD crossing agreed within 0.76 ps.

### Deck times

From `.venv/bin/python scripts/gate_speed.py --repeats 2` at commit 125a2a1, held to four idle cores of the 8-core machine, each deck run afresh and alone and timed from its load to its last vector, for esso_driver_3v3 at tt:

| model | decks | runs | time points | median (s) | against the transistor deck |
|---|---|---|---|---|---|
| transistor | 1 | 2 | 32936 | 56.0 | 1.00 |
| IBIS 5.0 | 4 | 8 | 140217 | 19.6 | 0.35 |
| gate-driven | 4 | 8 | 159137 | 121.4 | 2.17 |

The gate-driven decks are about twice as slow as the transistor deck, which holds all four setups and six drivers in one transient. A deck's time points are set by the 5 ps step, so the cost is that of one iteration, about 100 us for one driver, against about 60 us for one driver's 20 BSIM4 devices. Runs of the alone deck on one idle core at the same commit, with parts of the model taken out, show where it goes: 11.6 s as written, 7.3 s without the 46 B sources of the rest of the pre-driver, 5.3 s without the 12 charge tables as well. The number of pwl() rows matters little (12.2 s with the 1028 rows of replayed inputs and 1291 of rest currents as written, 11.6 s with tolerances ten and five times looser, 310 and 574 rows), nor does the table2D order (3 against 2: slower). Each B source and code model costs about 1 to 2.5 us an iteration, at about 3 Newton iterations a time point.

## Planted faults

The row pullup_length_gate is from the clean-clone CI run at commit 6b2c83a (see CI), which caught all seven entries with the same values for the other six. The rest is from `signoff run signoff/esso_io_1v8.toml` and `signoff run signoff/esso_io_3v3.toml` at commit a905332, on cores 4 to 7 (291 s and 288 s for the faults check), and again at commit c4abe8d, each on three cores of its own (118 s and 132 s), with the same items and values. Every entry turned a passing item into a failing one at every corner. At c4abe8d every fault copy took the transistor decks and direct runs of its bench from the cache, but those that its patch changes: k_inverted ran 376 direct operating points again at each corner, because the reversed [ISSO PD] and [ISSO PU] move the unseen points, and pullup_length_playback ran its direct runs and one transistor deck again; the other two transistor decks of the patched netlist were in this checkout's cache from a probe of the same patch outside signoff, so its 132 s is low. The power-aware part of every driver is left out, so the faults that the IBIS writer plants in it can fail only the row that holds its pending row true. Its value is how far the figures move from the row, and the comment lines of each bench log name the figure.

| configuration | entry | failed item | value (bound) |
|---|---|---|---|
| esso_io_1v8 | composite_swap | spec row left_out_ibis_power | 57 230 to 57 270 % (0) |
| esso_io_1v8 | milliamperes_isso | spec row left_out_ibis_power | 5.731e7 % (0) |
| esso_io_1v8 | pullup_length | arcs item esso_driver_1v8/tt_025C_1v80/delay/A-PAD/rise | 430.9 ps written, 487.7 ps in ngspice (-11.6 %, allowed 24.4 ps) |
| esso_io_3v3 | k_inverted | spec row left_out_ibis_power | 1.172e6 to 1.177e6 % (0) |
| esso_io_3v3 | milliamperes | spec row left_out_ibis_power | 6.076e7 % (0) |
| esso_io_3v3 | pullup_length_playback | spec row playback_table_alone_crossing | 18.15 to 20.77 % (5) |
| esso_io_3v3 | pullup_length_gate | spec row playback_gate_alone_crossing | 18.81 to 20.6 % (5) |

A run of the esso_driver_3v3 bench in a patched copy, outside signoff, showed that the three writer faults move no figure of the written [Model] past its bound: its worst crossing was 4.244 % with composite_swap, 3.723 % with k_inverted, and with milliamperes the package-setup decks of the IBIS 5.0 model did not run to their end, which is no catch.

## Kit sample

From `essotables build -j 8` and `signoff run signoff/esso_hd_sample.toml` on the work tree of this change (build/signoff/esso_hd_sample/report.json and spec/values.csv), which ended in SIGNOFF OPEN. signoff's reference check gives the median error of the written delay and slew tables against the kit's own tables of the same corner, with the extracted bound of 10 %. The ss and ff rows are from `signoff run --only reference` on a configuration that names the libraries in build/lib/measured, which `essotables build --left-out-corners` writes.

| corner | kit median (%) | entries | cell furthest from the kit | written |
|---|---|---|---|---|
| tt_025C_1v80 | 7.71 | 6204 | ebufn_4, 16.4 % | yes |
| ss_100C_1v60 | 14.86 | 6292 | ebufn_4, 29.1 % | left out |
| ff_n40C_1v95 | 15.89 | 6204 | inv_1, 25.5 % | left out |

A comparison of each table's median with the kit's, made by reading both libraries outside the project at an earlier grid, showed the pattern behind these figures. At ss the falling edges, which the nfets drive, are 12 to 31 % faster than the kit's. At ff the rising edges, which the pfets drive, are 13 to 47 % slower. At tt the rising edges of inv_1, nand2_1 and nor2_1 are 17 to 29 % slower, while the falling edges stay within 8 %. The shift follows the device type and the corner, not the cell or the arc, so the device models here (libs.tech/combined) differ from those that the kit's tables came from, as signoff's own note on the models warns. Both corners are left out of build/lib and stand in signoff/pending.

At tt, signoff's liberty (25 items), logic (7 cells), reference and spec (10 rows) checks pass, and its arcs check passes 105 of 131 items. The 26 that miss are all on ebufn_1 and ebufn_4. signoff times a load index as an external capacitor, so Z's own capacitance (2.78 fF on ebufn_1, 8.27 fF on ebufn_4) enters twice. Looked up at the load plus Z, as OpenSTA does, 23 of the 24 delay and slew items are within -2.48 to +3.29 % of signoff's own ngspice values. The rise_transition of ebufn_4's enable at 1.375 ns and an external 8.947 fF is 219.80 ps in the table against signoff's 233 ps (-5.66 %), while the project's own run of that point gives 220.42 ps (the row points_ebufn_4). The two runs differ by 5.4 % on this edge, and on the enable's rise of ebufn_1 at 0.54 ns the table lies 2.48 % below signoff's run the same way; the cause is not found. The two energy items differ by about Z's C Vcc^2 (14.23 fJ written against 24.05 fJ seen on ebufn_1, 30.3 against 59.91 fJ on ebufn_4). Every miss stands as a 'tool:' row.

| [[spec]] row | figure at tt (%) | bound (%) |
|---|---|---|
| arcs_ebufn_1 | 0.4945 | 5 |
| arcs_ebufn_4 | 0.3535 | 5 |
| points_inv_4 | 1.921 | 5 |
| points_inv_1 | 0.5073 | 5 |
| points_ebufn_4 | 0.4603 | 5 |
| power_nand2_1 | 0.1036 | 5 |
| power_ebufn_1 | 0.1323 | 5 |
| hidden_power_ebufn_1 | 0.1929 | 5 |
| power_ebufn_4 | 0.2083 | 5 |
| hidden_power_ebufn_4 | 0.2081 | 5 |

The two hidden_power rows come from the TE_B-high run, with Z open and no load, as in the hidden table's own burst. The same check was run at tt with 10 fF on Z, through a sitecustomize module outside the repository that adds the load to that run. With Z floating, ngspice drew 4.547 uW against OpenSTA's 4.320 uW on ebufn_1 (4.993 %) and 10.25 against 9.559 uW on ebufn_4 (6.733 %). With Z also held at VGND through 100 Mohm, it drew 4.730 uW (8.662 %) and 10.88 uW (12.1 %). With Z unloaded it draws 4.312 and 9.539 uW. The hidden energy thus depends on the load and the level of the three-stated output, which the table does not hold.

The hidden energy of ebufn_1's A with TE_B high, rise_power plus fall_power at a 10 ps slew, is 11.54 fJ as written, the burst mean at the 1.25 ns bit. signoff's energy item sees 13.31 fJ from single edges from the settled state and passes it within its factor of 1.35. For ebufn_4 the figures are 24.76 and 31.31 fJ. Run by hand with `signoff sim signoff/esso_hd_sample.toml BENCH --corner CORNER` on the libraries in build/lib/measured, the power check gives 0.058 % (nand2_1), 0.245 % (ebufn_1) and 0.253 % (ebufn_1 hidden) at ss, and 0.154, 0.152 and 0.427 % at ff.

### Between grid points

`essotables survey -j 8` looks every delay and slew table of every cell up at the middle of each interval of each index, on every grid line of the other, and at the centre of every grid cell, and compares it with a direct run of the cell alone (build/reports/sample_between__CORNER.md). On the work tree of this change:

| corner | lookups | beyond 5 % or 2 ps | worst | where |
|---|---|---|---|---|
| tt_025C_1v80 | 16808 | 0 | 3.33 % | inv_4 cell_fall, 0.8254 ns, 7.297 fF |
| ss_100C_1v60 | 16808 | 0 | 3.6 % | nand2_1 A rise_transition, 0.0878 ns, 0.7795 fF |
| ff_n40C_1v95 | 16808 | 1 | 5.32 % | inv_4 cell_fall, 0.8254 ns, 24.65 fF |

The ff miss stands in signoff/pending as esso_hd_sample__ff_n40C_1v95:sky130_fd_sc_hd__inv_4, in a corner that is left out whole. Run on the library of the previous grid (the kit's seven loads, inv_4's added eighth, nine slews and a step of 5, 10 or 20 ps), the survey at tt found 12 lookups beyond the bound in 7052, all cell_fall of inv_1 (to 6.1 %) and inv_4 (to 11.1 %, at 1.5 ns and 11.03 fF). The middle of an interval is not always its worst point: a script outside the project, run on the final library at tt, found 3.41 % at 0.8254 ns and 6.5 fF against 3.33 % at the middle, and on the 11-load grid tried before it, 4.49 % at 1.45 ns and 11.5 fF against 3.94 % at the middle. The same script compared steps of 1, 5, 10 and 20 ps at six points of inv_4, nand2_1, nor2_1, ebufn_1 and ebufn_4: against the 1 ps runs, the 5 ps runs moved delays and 20-80 % times by at most 0.71 ps (1.8 % on the arcs figure, a 4.9 ps fall of inv_4), the 10 ps runs by up to 1.36 ps and the 20 ps runs by up to 5.4 ps (the enable's fall of ebufn_1 at 0.65 ns, 68.76 ps at 1 ps). The survey takes about 18 core-minutes at tt, so CI does not run it; the rows points_inv_4 and points_inv_1 hold the points where the inverters' fall delay bends, points_ebufn_4 the point of signoff's enable rise above, and arcs_ebufn_1 and arcs_ebufn_4 the drawn points.

tests/test_sample_hand.py holds the two figures that signoff does not simulate against hand-written ngspice decks on ebufn_1 at tt. The disable delays at the kit's middle slew are 73.375 ps (0 to Z) and 15.526 ps (1 to Z) in the table against 73.228 and 15.365 ps from .meas, and Z's three-stated capacitance is 2.7812 fF against 2.7392 fF, the Simpson mean of AC runs at five biases from 0 to Vcc (`pytest -s tests/test_sample_hand.py` on this change).

### Against CharLib

From `.venv/bin/python scripts/charlib_bench.py` on the work tree of this change, on one core of the 8-core machine, characterising sky130_fd_sc_hd__nand2_1 at tt on the project's grid (11 slews by 13 loads) and its extracted netlist, with no cache. The median error is the benchmark's own comparison with the kit's nand2_1 tables, interpolated at the grid points. charlib was not installed in this run, so its row and the paragraph below it come from the run of the earlier grid.

| tool | wall time (s) | ngspice runs | model-library loads | median error of delays (%) | median error of slews (%) |
|---|---|---|---|---|---|
| essotables | 40.5 | 293 | 2 | 11.80 | 8.30 |
| CharLib 1.0.0 | did not run | | | | |

CharLib 1.0.0 from PyPI stops on import: charlib/characterizer/TestManager.py imports PySpice, which the package does not declare. Its own instructions install a modified PySpice from a git repository, which the registry does not carry, and the PySpice releases on PyPI lack the calls that CharLib makes (CharLib's issues 24, 47 and 118, read through the search tool). So there is no ratio. charlib 1.0.0 also pins numpy below 2 and liberty-parser below 0.0.17, against this project's numpy 2 and liberty-parser 0.0.29, so it is installed by hand with `pip install --no-deps charlib==1.0.0` and is not in pyproject.toml. The median error of the project's cell_rise of nand2_1 against the kit's at tt is 17.5 to 17.8 % and that of its cell_fall 3.5 to 6.0 %, the device-type shift described above. The 293 runs are the two probe loads, two data arcs at 143 grid points, the three-stated ramp and four leakage states, in one deck load for the probe and one for the grid.

## Benchmark

From `.venv/bin/python scripts/benchmark.py`, characterising the three drivers at their six corners from an empty cache, with the process held to two cores of the 8-core machine (`taskset -c 4,5`).

| workers | model-library loads | ngspice runs | wall time (s) | cache (MB) |
|---|---|---|---|---|
| 1 | 6 | 84 | 78.2 | 8.3 |
| 2 | 6 | 84 | 41.3 | 8.3 |

Each deck loaded the model library once and ran its 14 points: three I-V sweeps, four ISSO sweeps, six edges and the three-state ramp. A second `make build` loads nothing and simulates nothing.

## CI

From `bash .ci/run` in a fresh clone of main at commit 9513b11, which changed documents only, cloned into a temporary folder with an empty HOME and CI=true and held to cores 0 and 1 while the other six cores stood idle. The run passed (exit 0) in 1729 s, 28.8 minutes (install 27 s, main job 540 s, from cache 17 s, signoff with the tests beside it 1145 s, tests 558 s). signoff's lock check was not applicable there, because that folder has no locked files beside it. All three configurations ended in SIGNOFF OPEN with the other checks as in the run below, and the tests gave 993 passed and 8 expected failures. The main job took 836 s in the run below with the same code while other runs used cores 2 to 7, so a step's time depends on the load on the other cores.

From `bash .ci/run` in a fresh clone of main at commit d6f3443, cloned beside main so that signoff's lock check finds the locked files, with an empty HOME and CI=true, held to two cores (`taskset -c 0,1`) of an 8-core machine. Other runs used cores 2 to 7 while it ran. The run passed (exit 0) in 2704 s, 45.1 minutes. All three configurations ended in SIGNOFF OPEN: esso_io_1v8 and esso_io_3v3 with lock, rebuilt, liberty, spec (38 and 31 rows) and faults (3 of 3 and 4 of 4) passed and logic and arcs open under 'tool:' rows only, and esso_hd_sample with lock, rebuilt, liberty, reference, logic and spec (10 rows) passed and arcs open under 'tool:' rows only. The tests ran 1001 tests beside signoff, of which 8 are expected failures.

| step | time (s) | budget line (s) |
|---|---|---|
| install | 38 | 120 |
| main job (all cores): IBIS, gate-driven models, Liberty, then the kit sample at tt | 836 | 900 |
| main job from cache | 27 | |
| signoff and pending list: the three configurations, the sample's beside the drivers' first, with the tests beside them | 1803 | 2400 (signoff 1920 and pytest 480) |
| tests, within the step above | 860 | |

In that run the kit sample took 201 s of the main job (491 runs in 3 deck loads, tt only), where its grid of 9 slews by 7 or 8 loads took about 91 s at c0d69b0, and the drivers' part took 633 s. At commit c704ced the same run passed in 2615 s (install 42 s, main job 818 s, from cache 30 s, signoff with the tests beside it 1725 s, tests 888 s).

The drivers' Liberty runs took 538 s of the main job. The stretches after the edges whose energy is taken (doc/guide.md, Liberty) give them 2810 ns of simulated time per library and corner, against 1530 ns before commit c704ced, when an energy window ended 1 ns after the ramp. At commit 56e3b16, before that change, the same run on this machine passed in 2400 s (install 53 s, main job 641 s, from cache 30 s, signoff with the tests beside it 1676 s, tests 845 s).

At 56e3b16 the kit sample took 100 s of the main job (250 runs in 3 deck loads, tt only). That commit took 3568 s on the machine of the session before, also on cores 0 and 1 of a clean clone (install 71 s, main job 938 s, from cache 37 s, signoff with the tests beside it 2522 s, tests 1147 s); that run's log was lost with its machine, and its figures are from that session's record. Two runs of one commit thus differ by half on two machines of the same kind, so the main job stays on the list (essotables:ci_main_job_line) at its slower figure. The pytest line was drawn for a step of its own; the tests now run beside signoff, whose checks keep both cores busy while pytest keeps one, so the two lines are held together.

The run at commit c2ebb38, with the tests in a step of their own and the sample at three corners, took 3445 s on cores 2 and 3 (install 76 s, main job 995 s, from cache 32 s, tests 415 s, signoff 1927 s). In it the kit sample took 212 s of the main job (750 runs in 9 deck loads) and its configuration 73 s beside esso_io_1v8. The gate-driven device tables and pre-drivers take about 240 s of the main job where 125 s was planned. On a clone of b310fc8, tests and both driver configurations took 2133 s side by side against 2311 s in turn, and the three test files that now read the build's runs from build/cache went from 99.6 to 36.1 s (`taskset -c 0,1`).

The run before the kit sample, at commit b310fc8, took 3106 s (install 53 s, main job 732 s, from cache 29 s, tests 459 s, signoff 1833 s).

An earlier run in the same way at commit c4abe8d, before the gate-driven model, took 2280 s (install 54 s, main job 554 s, from cache 12 s, tests 381 s, signoff 1279 s); one at a905332 took 2801 s. The runs before the playback landed, with the playback in a step of its own and the extended variant, are in the history of this file (its version at commit c3d20ee): at commit 61cfdd9 the same measurement took 3180 s and failed on the playback rows.
