# essotables user guide

essotables measures each output driver in ngspice with the kit's device models and writes one IBIS 5.0 file, build/ibis/esso_drivers.ibs, and a Liberty library for each supply domain and corner in build/lib. The IBIS file holds every part of a driver's model that its proofs pass, and leaves out, by name, every part that misses (see Parts below). You run it with `make models`, and you judge the result with `signoff run signoff/esso_io_1v8.toml` and `signoff run signoff/esso_io_3v3.toml`.

Every current in the file, the companion table and the reports is positive into the buffer's pin, as IBIS counts it.

## Drivers and domains

| library | cells | corners | supply pins |
|---|---|---|---|
| esso_io_1v8 | esso_driver_1v8, esso_driver_1v8_lvt | tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95 | VDD18, VSS18 |
| esso_io_3v3 | esso_driver_3v3 | tt_025C_3v30, ss_100C_3v00, ff_n40C_3v60 | VDD33, VSS33 |

The [Component] has a PAD pin for each driver and the four supply pins. [Pin Mapping] gives each PAD pin the pullup, pulldown and clamp references of its own domain. The typ, min and max columns come from the tt, ss and ff corners of the domain.

The netlists give every drain and source a pre-layout area and perimeter (0.29 um times the finger width), so C_comp holds the junction capacitance that a layout would have. tests/test_device_bins.py runs every device bin that a driver uses at the three corners of its domain and requires more current at ff than at tt and at tt than at ss. The kit's pfet_01v8_hvt at 4 to 5.5 um and 0.15 um breaks that order, so the 1.8 V pullups use 7 um and 8 um fingers.

## Measurement

Every cell of a library sits in one fixture deck for each corner (decks/group.spice, with the elements of decks/fixture.spice). The rails, the fixture reference and the two inputs are sources shared by every cell, so one sweep or one transient measures every cell of the library at the same point. Each cell reaches them through its own zero-volt meters on VDD, VSS, A, EN and PAD, and through a fixture resistor from PAD to the fixture reference. A and EN are set between the rails by B sources, so that they keep their logic level while a rail is swept far from its nominal value. The model library is loaded once for each corner, and every point is applied by `alter` on sources and resistors. Each deck runs in a worker process of its own, because libngspice 45 loads a further deck in the same process more slowly each time (scripts/load_times.py).

| measurement | fixture | swept or stepped | A | EN |
|---|---|---|---|---|
| [Pulldown] | PAD tied (1 uohm) to the reference | reference | low | high |
| [Pullup] | PAD tied to the reference | reference | high | high |
| [GND Clamp], [POWER Clamp] | PAD tied to the reference | reference | low | low |
| [ISSO PD] | PAD tied to Vcc | VSS raised by x | low | high, then low |
| [ISSO PU] | PAD tied to 0 V | VDD lowered by x | high | high, then low |
| edges | 50 ohm to VDD, 50 ohm to VSS, 1 Gohm to VSS | A rises or falls in 100 ps | edge | high |
| C_comp | PAD tied to a reference ramped 0 to Vcc and back in 1 ns | time | low | low |

The three-stated current at the same bias is subtracted from the enabled current of [Pulldown], [Pullup], [ISSO PD] and [ISSO PU], as "BIRD98: Gate Modulation Effect (table format)" requires under Usage Rules. Pullup and POWER Clamp voltages are taken relative to VDD. The typ, min and max columns share one voltage column, so every table is swept over the range of the highest corner of its domain. [GND Clamp] holds the three-stated current up to Vcc and its value at Vcc above, and [POWER Clamp] holds what it gains above Vcc, so that the two tables add up to the measured current with no extrapolation.

Transients use gear integration. With trapezoidal integration the current through a meter flips sign from one time point to the next long after an edge, which would keep every edge window open.

ngspice runs in its default compatibility mode, not the hsa mode that the kit's start-up file for libs.tech/combined sets and that signoff writes for its own runs. The 5 um nfet_01v8 and 7 um pfet_01v8_hvt fingers of esso_driver_1v8 lie exactly on bin edges of the kit's models, where the two modes choose different bins. The default mode takes the 3 to 5 um bin of nfet_01v8 and the 5 to 7 um bin of pfet_01v8_hvt, and hsa the bins above. At tt the two bins give the same currents. Under hsa the ss and ff delays and slews of esso_driver_1v8 move by up to 3.3 %, and those of the other two drivers by less than 0.4 % (doc/results.md, Output resistance). The tables hold for the default mode. Note that `ngspice -b` reads a .spiceinit from the working folder or your home folder, so a deck of `essotables deck`, and the second-path runs of the tests, follow one that sets ngbehavior. The build and the benches load libngspice in run folders of their own. A .spiceinit in the home folder did not change the own arc check's figures when this was tried, and the other libngspice runs were not tried (doc/results.md, Output resistance).

## I-V and ISSO rows

Each DC sweep runs on a 5 mV grid. Rows are chosen from the grid, starting with the ends of the range, 0 V, each corner's -Vcc, Vcc and 2Vcc, which the ISSO rules need exactly on the grid, and the two grid points around the operating point of each corner into 50 ohm to the opposite rail, where the waveform and [Ramp] checks read the tables. The point that linear interpolation misses most is then added until every point of every column is within 0.1 % or the table holds 100 rows. The error of a point is |I_table - I_direct| / max(|I_direct|, 0.001 Imax), where Imax is the column's largest magnitude.

## Edges

A rises or falls as a 100 ps ramp with EN high, into each of the three loads of the summit slides ("BIRD95 and BIRD98 Simulations", [Composite Current] Data): 50 ohm to the pullup reference, 50 ohm to the pulldown reference, and 1 Gohm to the pulldown reference (open). The fixture reference is a source of its own, so the VDD meter carries only the driver's current. Each transient runs 10 ns at a largest step of 5 ps and is halted past 20000 time points.

The window of an edge starts at the input's 50 % crossing, which is time 0 of every table. It ends when the VDD, VSS, fixture and A currents each stay within 0.05 % of their own peak of their final value. That is half of the 0.1 % to which the end values are held (design review DR11), so the other half is left for the I-V tables that they are checked against. An edge whose window ends past the first half of its run fails the build. EN carries only the femtocoulombs coupled through the gates, so its current does not end the window.

The three edges of a driver and load (typ, min and max) share one time column, which runs to the longest window. Rows are chosen from the simulated time points, at most 1000, until the PAD voltage is within 0.1 % of its swing and the VDD and VSS currents within 0.1 % of their peaks everywhere between rows.

| keyword | content |
|---|---|
| [Rising Waveform], [Falling Waveform] | PAD voltage into 50 ohm to the pulldown reference (V_fixture 0 V) and to the pullup reference (V_fixture Vcc of each corner) |
| [Composite Current] | current into the VDD pin on the time points of the waveform above it |
| [Ramp] | dV is 60 % of the swing and dt the time from 20 % to 80 % of it, rising into R_load = 50 ohm to the pulldown reference and falling into 50 ohm to the pullup reference |

build/ibis/esso_drivers.vss.csv holds, for every driver whose power-aware part is written, every corner, load and edge, the PAD voltage and the VDD and VSS currents on the time points of its [Composite Current]. The open load, which has no IBIS keyword, is written there on rows chosen the same way. Each row names the driver, corner, column, fixture, R_fixture, V_fixture and edge. `essotables.ibis.companion.read_csv` reads it back and refuses a garbled row with its line number. While no driver's power-aware part is written, the build writes no companion file beside the .ibs, and build/ibis/measured/esso_drivers.vss.csv holds every driver's.

## Three-state capacitance

With EN low, PAD is tied to a reference that ramps from 0 to Vcc in 1 ns, holds for 2 ns, and ramps back. C_comp is the charge into PAD over the swing, averaged over both ramps. C_comp_pullup and C_comp_pulldown are the charges that return through VDD and through VSS. In the typ column each holds the tt value. The min and max columns hold the smallest and largest of the three corners, as IBIS reads them for C_comp, so they need not come from the ss and ff corners. tests/test_c_comp.py compares C_comp at tt with the imaginary part of the PAD admittance from ngspice AC runs at 100 MHz, averaged over 13 biases from 0 to Vcc.

## Charge and Kirchhoff closure

Each edge's charges are integrated over its window from the five meters. Their sum must be zero, and the closure is held to 1 % of the edge's internal charge (design review DR13). The build stops, and writes nothing, when any edge misses it. The internal charge is the VDD charge less the load part that VDD supplied. VDD supplies C_comp_pulldown times the swing on a rising edge and C_comp_pullup times the swing on a falling edge, because the other part's plate on the rail gives its charge back. Every charge that leaves PAD into the fixture is counted as VDD's. That is exact on a rising edge and an upper bound on a falling edge into the pulldown reference, so the internal charge is never overstated. build/reports/edges.md lists every charge, the closure and the 20 % to 80 % time.

build/reports/charge_split.md gives, for every edge and load, the VDD charge, its load and internal parts and the closure, and how far the VSS current departs from the VDD current: (Q_VSS - Q_VDD) / Q_VDD with Q_VSS taken out of the cell, and the peak of |I_VSS - I_VDD| over the peak of |I_VDD|. Into either 50 ohm load the departure is set by the load current, which flows through one rail only. It also gives the hidden charge per input edge at 1.25 ns and 5 ns (see Liberty below).

## Liberty

`make models` writes build/lib/esso_io_1v8__CORNER.lib (esso_driver_1v8 and esso_driver_1v8_lvt) and build/lib/esso_io_3v3__CORNER.lib (esso_driver_3v3) for each corner of the domain, and a Verilog model of each driver with a specify block in build/verilog. The units, thresholds, slew derate, slew index and operating-condition style are read from the kit's sky130_fd_sc_hd tt library header with liberty-parser. Each cell follows the form of the kit's sky130_fd_sc_hd__ebufn cells.

| group | related pin | when | content |
|---|---|---|---|
| pg_pin VDD, VSS | | | primary_power and primary_ground, named by every signal pin |
| pin A, EN | | | capacitance (charge over swing of a rising and a falling input edge) |
| pin PAD | | | function "A", three_state "!EN", capacitance C_comp, max_capacitance at the last load index |
| combinational, positive_unate | A | | cell_rise, cell_fall, rise_transition, fall_transition |
| three_state_enable, positive_unate | EN | | cell_rise (A high), cell_fall (A low), transitions |
| three_state_disable, negative_unate | EN | | cell_rise (A low), cell_fall (A high), scalar transitions of 0 as in the kit |
| internal_power on PAD | A | EN | rise_power, fall_power |
| internal_power on PAD | EN | A, !A | enable energy, and the energy of a disable that moves no load |
| internal_power on A | | !EN | hidden energy |
| leakage_power | | each of the four states | power of every source into the cell at a DC operating point |

The slew index is the kit's seven points from 0.01 to 1.5 ns. The load index is the total net capacitance on PAD, its own capacitance included, because OpenSTA adds the pin's capacitance to set_load when it looks a table up (design review DR3). A grid point of index C is therefore simulated with an external capacitor of C less PAD's capacitance. The external loads are 0.005, 0.03, 0.1, 0.3, 1, 3 and 9.85 pF, so the index runs from just above C_PAD to about 10 pF (DR15), the range of board and package loads.

Every run is a transient of the fixture deck with the input driven by a straight ramp whose 20 % to 80 % time is the slew. One run carries a rising and a falling edge of A with EN high. An enable run holds PAD at the other rail through 100 kohm, which loads the driver by under 0.1 %. A disable cannot be timed on a capacitor, because a three-stated PAD holds its voltage (DR5), so a disable run pulls PAD to the other rail through 1 kohm and times EN's 50 % crossing to the point where PAD has left its rail by 10 % of Vcc. The sign-off command does not simulate three_state_disable, so this fixture is the project's own.

Each edge whose energy is taken (A's edges, the enable and the quiet disable) is followed by a stretch of the ramp, 6 ns and 480 ohm times the load. Its energy window starts with the input's ramp and ends when the VDD, VSS, fixture and input currents each stay within 0.05 % of the largest of their peaks of their value at the end of the stretch, as an IBIS edge window does. The window must end in the first half of the stretch after the ramp, so that the currents are seen to stay settled at least as long as they took, and the build stops where one does not. In the build of the CI run at commit c704ced (doc/results.md, CI) the slowest edge, an EN edge of esso_driver_3v3 at ss, took 2.6 ns after its ramp, 43.9 % of its stretch. Internal energy is the VDD energy of an edge less the part that VDD supplied to the load, less leakage over the window. The load's part is the charge that left PAD into the load on a rising edge, and C_comp_pulldown (rising) or C_comp_pullup (falling) times the swing. Over a rising and a falling edge the two internal energies add up to the cycle's supply energy less (C_load + C_PAD) Vcc^2, which OpenSTA books as switching power.

Hidden energy is measured with EN low while A toggles eight times at the power check's interval of 1.25 ns (twice the ramp for ramps longer than 0.625 ns), starting from the settled state. The first period draws nearly all of it, because the stack nodes that sat at their DC levels are charged by the first edges. Later periods move about 1e-3 of the charge that each edge moves and returns, which is below the resolution of the runs. The written rise_power and fall_power are each the burst's VDD energy, less leakage, over the number of edges, because OpenSTA reads only their mean (design review DR14). The figure at a 5 ns interval is reported beside it. build/reports/charge_split.md also gives the charge of the burst's last period, which is what a pattern that toggles for long draws. It is tens of times smaller than the burst's mean and near the resolution of the runs, so the table overstates the hidden power of a long toggling pattern, at a level of 0.2 to 2 uW.

Each Verilog model in build/verilog is cells/CELL.v with a specify block whose delays come from the written tables at input slew 0.122474 ns and the third load point. Each delay is min:typ:max from the ff, tt and ss libraries, so that `-Tmin` gives the shortest delays as SDF does. (EN => PAD) takes 0z and 1z from three_state_disable and the other four from three_state_enable.

## Own arc check

`essotables bench arcs --cell CELL` simulates each cell on signoff's header and netlist at unseen points, drawn with a fixed seed off every grid line, and looks the written tables up at the load plus PAD's capacitance, as OpenSTA does. It covers the A edges, the enable and the disable of each level of A, six points each including the centre of the last interval of each axis. The figure is 100 |table - ngspice| / max(ngspice, 40 ps), so a bound of 5 means 5 % or 2 ps. signoff's own arcs check times a load index as an external capacitor of the full index, which counts PAD's capacitance twice on these drivers, so its missed items stand as 'tool:' rows in signoff/pending and this check stands in for them.

## Power check

`essotables bench power --cell CELL` runs one instance in OpenSTA (sta/power.tcl) and in ngspice at the same load (0.5 pF on PAD), input slew (0.1 ns) and activity (one transition of A every 1.25 ns), both off the table grid. A light point with EN high repeats it at 0.05 pF, 0.03 ns and one transition every 5 ns (power_light_pct), where the tail of each edge is the largest share of its energy. With no clock, OpenSTA refuses `-activity`, so A is given `-density` in transitions per ns. EN is held by `set_power_activity -density 0` with duty 1 or 0, because OpenSTA ignores case analysis in power. The EN-low run also sets PAD's activity to zero, because OpenSTA ignores three_state when it propagates activity (DR4). The ngspice side runs the same toggles on signoff's own header and netlist and takes the mean VDD power of the last period (EN high) or of the whole burst (EN low). The figure is |P_sta - P_ngspice| / P_ngspice, with a bound of 5 %.

## Kit sample

`make models` also characterises seven cells of the kit's sky130_fd_sc_hd library, inv_1, inv_4, buf_2, nand2_1, nor2_1, ebufn_1 and ebufn_4, and writes build/lib/esso_hd_sample__CORNER.lib under the kit's own cell names. The netlists are the C-only extraction of the kit's layout that `signoff extract signoff/esso_hd_sample.toml` writes into build/extracted, which is the netlist that signoff simulates for `parasitics = "c"`. Nothing is taken from the kit's Liberty but its header (units, thresholds, slew index and operating-condition style), and the area comes from the kit's LEF.

All seven cells sit in one fixture deck per corner (decks/sample.spice), each with a pwl source and a meter on every input, meters on VPWR and VGND (VPB and VNB are tied to them), a load capacitor, and a conductance from the output to a reference for the fixtures that hold the output. The cells are swept in lockstep: a run gives every cell the same slew and the same position on its own load index, and the data edges of all cells share their times. A corner is two jobs, each loading the model library once: the data arcs of every cell, and the enable's arcs, in a deck that holds only the ebufn cells so that no idle cell slows its runs.

| group | related pin | when | content |
|---|---|---|---|
| pg_pin VPWR, VGND, VPB, VNB | | | primary_power, primary_ground, nwell and pwell |
| pin of each input | | | capacitance, charge over swing of a rising and a falling edge at the kit's middle slew and the least load |
| output pin | | | function, max_capacitance at the last index; for ebufn three_state "TE_B" and the three-stated capacitance of Z |
| combinational | each data input | | cell_rise, cell_fall, rise_transition, fall_transition, with the other inputs in the one state that lets it through |
| three_state_enable, negative_unate | TE_B | | cell_rise (A high), cell_fall (A low), transitions |
| three_state_disable, positive_unate | TE_B | | cell_rise (A low), cell_fall (A high), scalar transitions of 0 as in the kit |
| internal_power on the output | each data input | ebufn: !TE_B | rise_power, fall_power |
| internal_power on Z | TE_B | A, !A | enable energy, and the energy of a disable that moves no load |
| internal_power on A of ebufn | | TE_B | hidden energy, the mean of a burst of eight edges at 1.25 ns |
| leakage_power | | every input state | power of every source into the cell |

The slew index is the kit's seven points with 0.2, 0.43, 1.0 and 1.25 ns added, and the load index of every cell has thirteen points spaced geometrically from 0.5 fF. With the kit's seven loads, linear interpolation between them missed the fall delay of inv_1 and inv_4 by up to 11 % where it bends with load at slews of 1 ns and more, and the added slews split the intervals where a lookup between grid points came closest to the bound. In the lockstep runs every cell's index costs as much as the longest, so all cells take thirteen loads. The last load is set at each corner by a probe run of two loads at the least slew, as the load at which the slower output transition reaches the library's default_max_transition of 1.5 ns. For the ebufn cells the index adds Z's own three-stated capacitance, as the kit's index does, because OpenSTA adds it to the load (DR3), and a grid point is simulated with the index less that capacitance.

An enable run ties the floating output to the other rail and releases it 0.1 ns before TE_B falls, so that the output starts at the other rail as signoff's deck has it. A disable is timed with the output held by a stiff source 10 % of Vcc inside its driven rail, from TE_B's 50 % crossing until the output's current has fallen to a tenth of its enabled value. The held output does not move, so the load does not enter the figure, and the table is flat in load as the kit's is. signoff does not simulate three_state_disable.

The largest step of every run is 5 ps, and the stop time lies off the grid of steps. ngspice takes the largest step through an edge, and against 1 ps steps a 5 ps step moved delays and 20-80 % times by at most 0.71 ps, a 20 ps step by up to 5.4 ps. ngspice 45 can fail with a step of 1e-24 s where a step that is not a round figure meets a pwl breakpoint, or where the stop time lies a whole number of steps after one.

A corner or a cell that misses signoff's reference median is left out of build/lib and listed in signoff/pending as esso_hd_sample__CORNER:library or esso_hd_sample__CORNER:CELL, with its figure. `make models` characterises the corners that signoff/pending keeps, and `essotables build --left-out-corners` also measures the left-out ones into build/lib/measured. These are the project's own keys. signoff's manual lists a left-out corner as esso_hd_sample:liberty:CORNER/present, but once the configuration has a [[spec]] row, signoff takes a corner with no lib as judged and refuses that row as one under which nothing fails. signoff's arcs check times a load index as an external capacitor, which counts Z's capacitance twice, and its energy item subtracts only the index's CV2, so the missed items of the ebufn cells stand as 'tool:' rows whose stand-ins are `essotables bench arcs --cell sky130_fd_sc_hd__ebufn_1` (and ebufn_4) and the power check.

`essotables survey [--corner CORNER] [-j N]` looks every delay and slew table of every sample cell up at the middle of each interval of each index, on every grid line of the other, and at the centre of every grid cell, and compares it with a direct ngspice run of the cell alone on the project's header, with the figure and bound of the arcs check. It reads build/lib/measured, writes build/reports/sample_between__CORNER.md with the worst lookup of each table and every lookup beyond the bound, and exits 1 when one misses. It takes about 18 core-minutes at tt, so CI does not run it. `essotables bench arcs --cell CELL --at SLEW:LOAD` times given points of a sample cell (input slew in ns, external load in fF) in place of the drawn ones, and the [[spec]] rows points_inv_4 and points_inv_1 hold the points where the fall delay of the two inverters bends with load.

`essotables bench power --cell CELL` runs the power check of the drivers on a sample cell: A toggles once every 1.25 ns into 10 fF at a 0.1 ns slew, with the other inputs in the state that lets A through, and for the ebufn cells again with TE_B high and Z's activity set to zero. The TE_B-high run leaves Z open with no load, as the hidden table's own burst does, so the check holds the hidden table for an unloaded Z only. With a load on Z, floating or held at VGND, ngspice draws more hidden power than the table gives (doc/results.md, Kit sample). signoff runs it on nand2_1, ebufn_1 and ebufn_4 where the library is written. Run by hand at a corner that signoff/pending leaves out, it reads the library in build/lib/measured.

## Parts

Each driver's IBIS model is judged as two parts, and its gate-driven model as a third.

| part | keywords | its figures |
|---|---|---|
| [Model] (signoff/pending key DRIVER:ibis_model) | I-V tables, clamps, C_comp and its split, [Ramp], the waveforms | C_comp split, end voltage, [Ramp] dV, interpolation, waveform, and the playback crossings of the IBIS 5.0 model and of the [Model] read as an IBIS 4-level model, in all four setups |
| power-aware part (DRIVER:ibis_power) | [ISSO PU], [ISSO PD], [Composite Current] | the ISSO rules, ISSO interpolation, end current, time points, composite, and the IBIS 5.0 model's VDD and VSS peak and charge per edge and whole-pattern figures in all four setups |
| gate-driven model (DRIVER:gate_model) | build/spice/DRIVER__CORNER.gate.sp and its tables | its device tables between their rows, and every playback figure, VDD and VSS, in all four setups |

`essotables build` writes build/ibis/measured/esso_drivers.ibs with every part as measured, and build/ibis/esso_drivers.ibs as that file less the parts that signoff/pending leaves out. A part that misses any of its figures at any corner is left out at every corner, because a simulator reads NA in a min or max column as the typical value (design review DR16). A [Model] left out takes its pins with it, and the supply pins of a domain with no [Model] left. A [Model] that loses its power-aware part is written as an IBIS 4-level model, and its notes name the keywords left out and the figure that missed. The build reads the list, so a build is a function of committed files, and it stops on a driver's row that it cannot read.

A row that leaves a part out is keyed by driver and part and gives the part's worst figure, as its bench prints it: the figure whose ratio to its bound is largest over every corner.

    esso_driver_3v3:ibis_power   left out: ibis_two_patterns_edge_pct = 8.221 % at ff_n40C_3v60 (VDD peak per edge in the two_patterns setup; bound 5 %)

The list must stay true. The bench prints, for each row of its driver, left_out_PART_pct: how far its figures at that corner depart from the row, in percent, 0 while the row's figure, printed to four significant digits, is the part's worst at its corner and no figure of the part is worse at another. A [[spec]] row holds it at 0, so a part that now passes, or misses by another amount, fails CI and its comment lines name the row. The [[spec]] rows of a left-out part leave the configuration with it, and its bench still prints its figures under the same names. `python -m essotables.parts` checks that the configurations hold every row of each written part at its bound, none of a part left out, and the truth row of each row on the list.

## Playback

Playback proves the IBIS model the way a signal-integrity engineer would use it. A behavioural driver is built for every driver and corner from build/ibis/measured/esso_drivers.ibs, after the bench has shown that build/ibis/esso_drivers.ibs is that file less the parts on the list, byte for byte. It is an ngspice subcircuit with no kit device (essotables/playback/decks.py, decks/playback.spice):

- [Pullup] and [Pulldown] in B sources, scaled by k = Isso(x) / Isso(0) of the instantaneous supply offset x = Vcc - (VDD - VSS) and weighted by Ku(t) and Kd(t);
- [GND Clamp], [POWER Clamp], and C_comp_pullup and C_comp_pulldown as capacitors to VDD and VSS (the min column of I-V goes with the max column of C_comp and the reverse, because those columns hold the smallest and largest values, not the slow and fast corners);
- in the IBIS 5.0 variant, the extra VDD current: [Composite Current] less the pullup, POWER clamp and C_comp_pullup currents that the model itself draws in that fixture (design review DR19). It returns through VSS, because IBIS 5.0 carries no VSS edge current.

| variant | what it holds | gates |
|---|---|---|
| table | I-V tables, clamps, C_comp split, Ku and Kd: the [Model] as a tool reads an IBIS 4-level model | the [Model]'s crossings |
| isso | as table, scaled by k | none, reported |
| ibis | as isso, with [Composite Current] | the [Model]'s crossings; the power-aware part's VDD and VSS figures |
| gate | the written gate-driven model (see Gate-driven model) | every figure of the gate-driven model |

Ku and Kd are solved at every time point from the two 50 ohm waveforms of the edge, with the clamps and C_comp taken off the fixture current. The extra current of the two fixtures is weighted by where PAD lies between their two waveforms, within 0 to 1. Replayed in its own 50 ohm fixtures, the model gives [Composite Current] back at its peak within 1 % (tests/test_playback_hand.py).

The tables run on the time since the latest rising or falling edge, which pwl sources carry, so only the edges themselves are breakpoints. An edge that starts before the previous one has finished truncates it, but only once its own Ku or Kd has moved by 1 % from its first row, so that the previous edge's tail goes on during the new edge's dead time. The stimulus is known in advance, so the bench lays the edges out as an IBIS simulator would compute them; this layout is internal to the bench and is no written model (DR18).

| setup | circuit |
|---|---|
| alone | one driver, ideal supplies, 50 ohm to Vcc/2 in parallel with 2 pF |
| rpkg | as alone, with 5 ohm in series with VDD and with VSS |
| tristated | two drivers on one package supply, the second three-stated with A low: the VDD and VSS pins each have 0.2 ohm and 1 nH in series and 0.5 pF at the die, the two inductances are coupled with k = 0.3, and 20 pF with 1 ohm in series decouple the die supply; each PAD has the alone load |
| two_patterns | as tristated, with both drivers switching on their own patterns |

The input A is a PRBS7 (seed 0x7f, and 0x35 for the second driver) with 1.25 ns bits and 100 ps edges between the die rails. All four setups of one driver and corner run in one transient, in a transistor deck that holds no part of the IBIS file (DR7), so a writer change re-runs only the behavioural decks. Each behavioural deck holds one setup, so that a model which cannot run in one setup (a supply that collapses under it, say) leaves the other setups measured. Such a setup's figures are reported as not measured and its rows fail as unread. The largest step is 5 ps: the convergence run of `essotables playback` repeats the transistor and IBIS 5.0 runs of esso_driver_1v8 at tt at 2.5 ps and fails the job when a crossing moves by more than 1 ps, a peak by more than 1 % or a charge by more than 0.5 %.

| figure | definition | bound |
|---|---|---|
| peak | largest current over one bit, the sample refined by a parabola through its neighbours | 5 % |
| charge | charge over one bit | 5 % |
| crossing | crossing of Vcc/2 at PAD in the edge's sense within one bit, ignoring ringing that comes back by less than 2 % of Vcc, less the transistor's, over max(delay, 40 ps) | 5 (5 % or 2 ps) |
| pattern | total charge, and the RMS of the current difference over the RMS of the transistor current | 10 % |

VDD's peak and charge are the current it delivers, VSS's the current it takes back. The transistor's bit starts at the input's 50 % crossing, and the model's is moved by the model's crossing error, so that a crossing error is judged once, by the crossing figure. Every figure is gated in every setup, VDD and VSS alike, with no widened bound (DR17).

The playback runs once, as signoff's benches. `essotables bench ibis --cell CELL` runs at the corner that signoff sets, on signoff's header and netlist: the file's own checks, the direct runs of the netlist, the transistor deck and the three variants in the four setups. It prints every figure of both parts, each with a comment line that says what gave it, and the truth figure of each row that leaves a part of its driver out. `essotables playback` (the second half of `make models`) runs the same bench for every driver and corner on the project's header, whose lines key the same in the cache as signoff's, and writes build/reports/playback.md with the parts, the rows that the figures call for against signoff/pending, every gated figure and the worst errors, build/reports/playback_edges.csv with every per-edge error, and build/reports/playback_*.png with their histograms. When a part passes or misses by another amount, copy the row that the report calls for into signoff/pending, run `make build`, and move its [[spec]] rows to follow it.

## Gate-driven model

The gate-driven model is the behavioural driver that you include in a deck of your own. `essotables build` writes one for every driver and corner, build/spice/DRIVER__CORNER.gate.sp, an ngspice subcircuit named DRIVER__CORNER with the ports of the netlist:

    .include build/spice/esso_driver_3v3__tt_025C_3v30.gate.sp
    x1 a en pad vdd vss esso_driver_3v3__tt_025C_3v30

The model holds for input ramps of about 100 ps between the rails from an ideal source, the edges that it replays and is played back with. It times each edge from the input's 50 % crossing, so the slope of the input does not reach it. With slower edges its crossings miss the playback's 5 % bound on every driver, and with 12 ps slews (20 to 80 %) or the kit's buf_2 driving A they miss it at most corners of the 1.8 V drivers (doc/results.md, Input edges). Start it from a DC operating point, not with uic, because under uic some of the 1.8 V models stop at the first time point with "timestep too small".

It holds no kit device and loads no model library. The model replaces the last pre-driver inverters and the output stage, six devices, with tables of the same devices, and drives them with the inputs of the last inverters (pu1 and pd1 in the netlists) as recorded one stage earlier, where Miller feedback from PAD does not reach. The output gates (pug and pdg) are nodes of the model with the names that the netlist gives them, so you can probe them. The rest of the pre-driver is a current per input edge between each rail and ground. Each .gate.sp names its device tables in the folder of the same name beside it by absolute path, so keep the two together, or build again after a move.

### Device tables

The six devices are found by their role in each netlist (essotables/measure/roles.py): the p device between PAD and VDD, the n device between PAD and VSS, and the two inverters that drive their gates. decks/devices.spice places each with its own instance line in a fixture of its own, every terminal but the body through a meter, all six in one deck for each driver and corner, so each kind of sweep costs one model-library load. A p device is swept with its voltages negated, so that every table is in the frame of an n device: Vgs, Vds and the current from drain to source.

| table | from | |
|---|---|---|
| drain current | a DC sweep over the grid | the drain meter, junction leakage included |
| gate and drain charge, intrinsic | the same sweep | the model's qg and qd |
| gate-drain overlap | an AC sweep at 1 MHz along Vds with the gate at the source | the gate meter's current, less the intrinsic part |
| gate-source overlap | an AC sweep along Vgs up to 0 V, the source excited with the body held | the gate meter's current |
| drain junction | the AC sweep along Vds | the drain meter's current, less the overlap and intrinsic parts |

The AC lines run only where the channel is off both ways, so the drain line stops at -0.1 Vcc; beyond each line its last capacitance is held. Each capacitance is integrated into charge from 0 V and added to the intrinsic charge of its terminal, so the gate and drain tables hold every charge of the device. The source takes the rest, because every driver ties the body to the source.

The grid runs from -0.15 to 1.2 times the domain's highest Vcc in Vgs and from -0.3 to 1.25 in Vds. Its step was chosen with scripts/device_step.py, which sweeps every driver and corner at a few steps and checks each table at the centre of every cell, off the grid in both axes and in the last interval, against direct operating points of the same instance line. The error is read against the table's largest current or the range of its charge, and the bound is 0.5 %. The coarsest step within it is 60 mV in the 1.8 V domain and 30 mV in the 3.3 V domain. The worst points lie where the drain junction conducts, below Vds = -0.5 V. The bench checks the written tables the same way (gate_devices_pct).

### Replayed inputs and the rest of the pre-driver

decks/predriver.spice runs each driver through a copy of its netlist whose rest devices draw their supply through pins of their own, VDDP and VSSP. Eight input edges are run: A rising and falling with EN high and with EN low, and EN rising and falling with A high and with A low. Each edge is run at 0.9, 0.95, 1.0, 1.05 and 1.1 of nominal supply, in the 50 ohm fixture that its output moves through, and each edge that switches the output also in the other 50 ohm fixture at nominal supply.

| constant | how it is chosen |
|---|---|
| replayed input of each edge | the input of the last inverter over the die supply, from the input's 50 % crossing, at nominal supply, averaged over the two fixtures for the edges that switch the output, its movement before the crossing taken off, rows placed to 1e-4 of the swing |
| rate of each input edge | at each supply, the factor that maps the crossings of 10 to 90 % of every input that the edge moves onto the nominal ones; lmfit fits rate = (supply / nominal) ** exponent |
| current of the rest of the pre-driver | VDDP and VSSP currents of each edge at nominal supply, less their value 5 ns after the edge, from the input's 10 % crossing (90 % falling), because the first gates draw current from the start of the input's ramp |
| its supply scaling | lmfit fits I(t) = (supply / nominal) ** exponent I_nominal(rate t) over the five supplies |
| leakage | the currents 5 ns after the edges, for each state of A and EN |

build/reports/gate.md gives every constant's fit: the fixture spread of each replayed input, the measured rates and the residual of their fit, and for every rest current its exponent, the RMS residual in percent of its peak, the worst charge error over the supplies, and the share of its charge that flows before the input's 10 % crossing, which the table leaves out.

### How it runs

Each input edge has a timer, a 1 pF capacitor charged at 1 V per ns of nominal pre-driver time, scaled by the rate at the present die supply VDD - VSS. It starts when its input crosses 50 % of the die supply, and restarts only once the input is 5 % past the threshold the other way, when that edge's tables are weighted out. A second set of timers starts at the 10 % and 90 % crossings for the rest currents. Each timer saturates, so that it has an operating point, and the time it stands for is taken back through a logarithm. The pullup's input follows A and EN and the pulldown's A or not EN, each edge from its own input: an edge of EN plays the table recorded for EN, and the later (or earlier) of two edges starts it as the logic says. An edge that interrupts another starts from the present level, which a hold capacitor keeps from the moment of the input's crossing. With EN low both replayed inputs stay at the levels that hold the output gates off, whatever A does.

The device currents are XSPICE table2D models, which interpolate bilinearly and hold each input at the edge of its table beyond it. Each charge drives a 1 pF capacitor as a voltage in pC, and a current-controlled source mirrors that capacitor's current into the terminal, because a B source with ddt() stops with "timestep too small". Every pwl() ends flat with an added point, because pwl() extrapolates. The supply scalings are smooth powers rather than pwl() tables: a kink at nominal supply, where a die rail sits, stalled Newton in the rpkg setup.

The constants of this machinery are numerical, not measured: the threshold's width of 0.5 % of the supply, the restart band of 5 %, the restart's 1 ps, the timers' saturation at 20 ns and the holds' leak of 1 nS on 1 pF. They give every node an operating point and keep every restart outside the tables that it would sweep. The restart band was set after decks of the rpkg setup stopped (design review F17 and F18), and the restart's speed after the short-pulse test. No constant was chosen from a playback figure, and every measured constant comes from the device sweeps or the pre-driver runs above.

### Its proof

The bench of each driver (`essotables bench ibis`) plays the gate-driven model as a fourth variant, in the same four setups and on the same transistor deck as the IBIS 5.0 model, including the written file unchanged: build/spice/DRIVER__CORNER.gate.sp where it is written, after showing that it equals build/spice/measured/DRIVER__CORNER.gate.sp but for the folder of its tables, and the measured one where signoff/pending leaves it out. Its figures are those of the playback, VDD and VSS alike, with the same bounds, as gate_SETUP_edge_pct, gate_SETUP_pattern_pct and gate_SETUP_crossing_pct. The bench also sweeps the six devices of the netlist under test and checks the written tables at the centres of their cells (gate_devices_pct), so a netlist that has changed since the build fails there too. The gate-driven model is a part of its own, DRIVER:gate_model, left out of build/spice at every corner when it misses at any corner.

## Planted faults

tests/faults holds deliberate test bugs as patches. The [[fault]] entries of the two configurations apply each to a copy of the project, rebuild the models where the patch touches the writer, and require the named row or check to go from pass to fail on a value outside its bound. A writer fault changes only the IBIS file, so the copy finds every transistor run in build/cache and re-runs only the behavioural decks. The power-aware part of every driver is left out, so the faults that the writer plants there can fail only the row that holds that part's pending row true.

| fault | patch | where | fails |
|---|---|---|---|
| composite_swap | rising and falling [Composite Current] exchanged | IBIS writer | esso_io_1v8 row left_out_ibis_power |
| k_inverted | the offset axis of [ISSO PD] and [ISSO PU] reversed, so k grows as the supply drops | IBIS writer | esso_io_3v3 row left_out_ibis_power |
| milliamperes | [Composite Current], [ISSO PD] and [ISSO PU] written in mA | IBIS writer | esso_io_3v3 row left_out_ibis_power |
| milliamperes_isso | the same patch | IBIS writer | esso_io_1v8 row left_out_ibis_power |
| pullup_length | the output pullup of esso_driver_1v8 drawn at twice its length, the models left as built | driver netlist | signoff's arcs check |
| pullup_length_playback | the output pullup of esso_driver_3v3 drawn at twice its length, the models left as built | driver netlist | esso_io_3v3 row playback_table_alone_crossing |
| pullup_length_gate | the same patch, the gate-driven model and its device tables left as built | driver netlist | esso_io_3v3 row playback_gate_alone_crossing |

tests/faults/composite_c_comp_pullup.patch is applied by tests/test_playback_hand.py to a copy of the package: with the C_comp_pullup term left in the composite residual, the replay in its own fixtures must miss [Composite Current] at its peak by more than 1 %.

## Checks

The IBIS checks read only the written .ibs files, and arcs and the power checks read the written Liberty. `essotables bench ibis --cell CELL`, `bench arcs` and `bench power` print them for the corner that signoff sets, and the [[spec]] rows of signoff/esso_io_1v8.toml and signoff/esso_io_3v3.toml hold the figures of every written part at every corner.

| check | figure | bound | reason for the bound |
|---|---|---|---|
| ISSO rule 1 | (Isso(0) - I(Vcc)) / I(Vcc) | 0.1 % | IBISCHK5's rule |
| ISSO rule 2 | Isso(Vcc) / Isso(0) | 0.1 % | IBISCHK5's rule |
| C_comp split | (C_comp_pullup + C_comp_pulldown - C_comp) / C_comp | 1 % | the specification |
| end voltage | last row of each waveform against the operating point of the I-V tables with the clamps in its fixture, over the swing | 0.2 % | 0.1 % of window tolerance on the fixture current, which moves PAD by 0.1 % of the swing, and 0.1 % of row placement in the I-V tables |
| end current | last row of each [Composite Current] against the pullup and power-clamp current of that operating point, over the table's peak | 0.1 % | design review DR11 |
| time points | largest difference between a [Composite Current] time and its waveform's | 0 ps | the two are written from one column |
| [Ramp] dV | against 60 % of the swing between the two operating points into R_load, relative | 0.3 % | 0.1 % of window tolerance on the end, and 0.1 % of row placement at each of the two operating points |
| interpolation | I-V and clamp tables against direct ngspice operating points at every midpoint between rows and a quarter into the last interval | 5 % | accuracy gate |
| isso_interpolation | [ISSO PD] and [ISSO PU] in the same way | 5 % | accuracy gate |
| waveform | V-t table against a direct transient at the midpoint of every pair of rows, over the swing | 5 % | accuracy gate |
| composite | I-t table against a direct transient at the midpoint of every pair of rows, over the peak | 5 % | accuracy gate |
| arcs | delay and slew tables at unseen points against direct transients, 100 \|table - ngspice\| / max(ngspice, 40 ps) | 5 | accuracy gate, 5 % or 2 ps |
| power | report_power with EN high against the ngspice supply power | 5 % | accuracy gate |
| hidden_power | report_power with EN low and PAD's activity zeroed against ngspice, at 1.25 ns | 5 % | accuracy gate (DR4, DR14) |
| hidden_power_5ns | the same at 5 ns | none | reported as the measured dependence on the interval (DR14) |
| playback_ibis_SETUP_crossing, playback_table_SETUP_crossing | worst crossing of the IBIS 5.0 variant and of the [Model] read as an IBIS 4-level model, in each setup | 5 | accuracy gate, 5 % or 2 ps |
| playback_ibis_SETUP_edge, _pattern | worst VDD and VSS per-edge peak and charge, and whole-pattern figure, of the IBIS 5.0 variant in each setup | 5 %, 10 % | accuracy gate |
| gate_devices | the device tables that the written gate-driven model names, at the centre of every cell, against direct operating points of the netlist's instance lines, over the table's full scale | 0.5 % | accuracy gate |
| playback_gate_SETUP_edge, _pattern, _crossing | the playback figures of the gate-driven model in each setup | 5 %, 10 %, 5 | accuracy gate |
| left_out_PART | departure of the bench's figures from the row of signoff/pending that leaves the part out | 0 % | the list stays true |

The accuracy gates run on signoff's own header and netlist, and a miss fails CI. The clamp pair is checked as a sum, where both tables hold the pad voltage. k(x) = Isso(x) / Isso(0) is computed by `essotables.measure.isso.scale_factor`.

## Cache

Results are cached in build/cache under the SHA-256 of what ngspice reads of the deck, the point's alters and analysis, the ngspice version and the kit's sky130_fd_pr version. What ngspice reads is the deck with every file it includes written in place, but the kit's model files, and the kit's `.lib` section resolved into the model files that it includes, with the title, comments, blank lines and spacing left out. A copy of the project (as signoff makes for each planted fault) therefore finds the same entries, and a deck keys the same under the project's corner header and under signoff's (tests/test_cache.py). A failed run is never cached. Delete build/cache, or pass `--no-cache`, to simulate everything again.

## Running a measurement by hand

`essotables deck TEMPLATE --cell CELL --corner CORNER` prints a deck that you can run with `ngspice -b`. The templates are iv (the three I-V sweeps), isso (the four ISSO sweeps), edge (the 50 ohm and open edges), offcap (the three-state ramp), timing (a rising and a falling edge of A at the kit's middle slew into 1 pF, with .meas of the four tables) and hidden (the burst of eight edges of A with EN low at the power check's slew and interval, with the VDD charge as .meas integ). tests/test_hand_decks.py runs the last two in ngspice -b and compares them with the written tables and the charge split report.

## Limits

Every run is bounded by its number of points, never by seconds. ngspice 45 ignores `.option itl5`, so the binding counts accepted points and halts a run that passes its count. A failed operating point falls back to a transient operating point that sends no points, and that fallback cannot be bounded this way. Processes that load ngspice move into a folder of their own under build/runs first, because ngspice writes its model-check report into the working folder.
