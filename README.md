# essotables

essotables characterises sky130 output drivers from the kit's device models in ngspice and writes their behavioural models. A run sweeps and switches each driver's transistor netlist at the tt, ss and ff corners of its supply domain, reduces the vectors to I-V, gate-modulation, waveform and supply-current tables, and writes one IBIS 5.0 file whose typ, min and max columns come from those corners. Every model is then proved through the written file against fresh ngspice runs of the transistor netlist.

A Liberty library is written for each supply domain and corner, build/lib/esso_io_1v8__CORNER.lib for the two 1.8 V drivers and build/lib/esso_io_3v3__CORNER.lib for the 3.3 V driver, with timing, internal, hidden and leakage power in the form of the kit's sky130_fd_sc_hd__ebufn cells, and a Verilog model of each driver with its delays in build/verilog. OpenSTA's report_power with these libraries is held to the supply power that ngspice integrates for the same instance, within 5 %.

Every IBIS model is played back the way a signal-integrity engineer would use it. A behavioural driver built from the file alone runs in ngspice against the driver's transistor netlist on a PRBS7, alone, with 5 ohm in its supply, and with a second driver on a package supply, and its supply currents and crossing times are compared edge by edge. Each driver's model is judged as two parts, its [Model] (I-V tables, clamps, C_comp with C_comp_pullup and C_comp_pulldown, [Ramp], and a [Rising Waveform] and a [Falling Waveform] into 50 ohm to each rail) and its power-aware part ([ISSO PU], [ISSO PD] and [Composite Current]). A part that misses any of its bounds at any corner is left out of build/ibis/esso_drivers.ibs and stands in signoff/pending by name with its worst figure, and build/ibis/measured/esso_drivers.ibs keeps every part as measured. Today the file holds the [Model] of esso_driver_3v3 as an IBIS 4-level model. The [Model]s of the two 1.8 V drivers miss the crossing bound in the package setups, and the power-aware part of every driver misses the 5 % bound on the per-edge peak supply current (doc/results.md, Playback).

The gate-driven behavioural model meets every one of those bounds, for every driver at every corner, on the playback's input ramps of 100 ps from an ideal source. It is an ngspice subcircuit that you include in a deck of your own, build/spice/DRIVER__CORNER.gate.sp with its device tables beside it, and it holds no kit device. Start it from a DC operating point, not with uic. With slower input edges, and at most corners of the 1.8 V drivers with faster edges or the kit's buf_2 driving A, its crossings miss the 5 % bound (doc/results.md, Input edges). It replaces the last pre-driver inverters and the output stage with XSPICE table2D tables of the same six devices, swept from the netlist's own instance lines, and replays the inputs of those inverters as recorded in the 50 ohm fixtures, at a rate that follows the die supply. It times each edge from its own A and EN, and is played back in the same four setups against the transistor netlist (doc/guide.md, Gate-driven model). The VSS current of every edge, for which IBIS 5.0 has no keyword, is written in build/ibis/measured/esso_drivers.vss.csv, and beside the .ibs for every driver whose power-aware part is written. The parts that are not built yet, and those left out, are listed in signoff/pending.

A sample of seven cells of the kit's sky130_fd_sc_hd library (inv_1, inv_4, buf_2, nand2_1, nor2_1, ebufn_1 and ebufn_4) is characterised by the same engine on the C-only extraction of the kit's layout that `signoff extract` writes, and written under the kit's own names in build/lib/esso_hd_sample__CORNER.lib. signoff holds it to the kit's own tables. Its tt corner is within the median bound of 10 % (7.71 %), and its ss and ff corners, at 14.86 and 15.89 %, are left out and listed in signoff/pending (doc/results.md, Kit sample). scripts/charlib_bench.py characterises nand2_1 with the project and with CharLib side by side. CharLib 1.0.0 from PyPI does not run here, because it imports a PySpice that it does not declare.

## Set-up and use

On a fresh machine, run the main job from the repository's root:

    make models

This creates a Python 3.11 venv in .venv, installs the package, characterises every driver at every corner, and writes build/ibis/esso_drivers.ibs, build/ibis/measured/ with every part as measured, the gate-driven models in build/spice (every one in build/spice/measured), the Liberty libraries in build/lib, the Verilog models in build/verilog and the reports in build/reports (among them charge_split.md and gate.md). It then runs the IBIS bench of every driver and corner by hand (`make playback`), as signoff runs it, and writes build/reports/playback.md with the rows of signoff/pending that the figures call for, and its histograms. Results are cached in build/cache, so a second run simulates nothing. Pass `JOBS=2` to limit the worker processes.

To run the tests, which also set up the venv and run the build of the main job (`make build`) where no build has run to its end, since many tests read the build's files and its cached runs:

    make test

## Tools

You need ngspice 45 with libngspice and its XSPICE code models (table2d), the sky130A kit in $PDK_ROOT, Python 3.11, git, patch, OpenSTA (`sta`), Yosys, Icarus Verilog and `signoff`, the sign-off command of this machine. `signoff run signoff/esso_io_1v8.toml`, `signoff run signoff/esso_io_3v3.toml` and `signoff run signoff/esso_hd_sample.toml` judge the written models of each library and print their verdict on the last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. The tables come from ngspice's default compatibility mode, not the hsa mode that the kit's start-up file sets and that signoff sets for its own runs. The 5 um nfet_01v8 and 7 um pfet_01v8_hvt fingers of esso_driver_1v8 lie on bin edges of the kit's models, where the two modes choose different bins, so under hsa its ss and ff delays and slews move by up to 3.3 % (doc/results.md, Output resistance). signoff's arcs check times a load index as an external capacitor, which counts each driver's own PAD capacitance twice, and its logic check pulls a three-stated PAD too weakly for these pads. The same arcs check counts the three-stated Z capacitance of the sample's ebufn cells twice. Those items stand as 'tool:' rows in signoff/pending, each with the figure that the project's own check reads. All three configurations end in SIGNOFF OPEN.

## Drivers

| cell | pulldown | pullup | supply | output resistance at Vcc/2 (tt) |
|---|---|---|---|---|
| esso_driver_1v8 | nfet_01v8 | pfet_01v8_hvt | 1.8 V | 34 ohm target |
| esso_driver_1v8_lvt | nfet_01v8_lvt | pfet_01v8_hvt | 1.8 V | 34 ohm target |
| esso_driver_3v3 | nfet_g5v0d10v5 | pfet_g5v0d10v5 | 3.3 V | 34 ohm target |

Each driver is one subcircuit in cells/ with ports A, EN, PAD, VDD and VSS. The pre-driver uses the device family of the output stage. It gates the data with the enable (NAND2 for the pullup, NOR2 for the pulldown) and drives the output gates through a tapered inverter pair. When EN is low, PAD floats. A Verilog model (bufif1) is placed beside each netlist.

## Corners

The corners are read from the locked signoff limits files.

| corner | process | Vcc | temperature | IBIS column |
|---|---|---|---|---|
| tt_025C_1v80 | tt | 1.80 V | 25 C | typ |
| ss_100C_1v60 | ss | 1.60 V | 100 C | min |
| ff_n40C_1v95 | ff | 1.95 V | -40 C | max |
| tt_025C_3v30 | tt | 3.30 V | 25 C | typ |
| ss_100C_3v00 | ss | 3.00 V | 100 C | min |
| ff_n40C_3v60 | ff | 3.60 V | -40 C | max |

The 1.8 V drivers use the first three corners and esso_driver_3v3 the last three.

More detail is in doc/.
