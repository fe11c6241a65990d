Design review findings
======================

The design review of the first architecture found ten faults, the review of
steps 2 to 4 five more, and the review of the playback change five more. Each
row gives the failing case, its severity, the fix that the design now carries,
and the test or run that covers it. A row whose part is not built yet names
that part and its pending row, and stays open until its test exists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - The charge split subtracted the final static current over the whole
       edge window, so internal charge came out negative (-3.8 pC at tt).
     - high
     - No static subtraction; VDD, VSS and the fixture each have their own
       source, and Kirchhoff's law must close over the integrated charges.
     - Covered: essotables/measure/split.py splits every edge into load and
       internal parts from the five metered charges with no static term,
       and `essotables build` writes build/reports/charge_split.md.
       tests/test_split.py works the split of constant currents by hand and
       checks the open-load rising split of the build against C_comp_pulldown
       times the swing.
   * - DR2
     - A model built from IBIS 5.0 data cannot hold the per-edge VSS bound,
       because [Composite Current] carries only VDD.
     - high
     - The VSS edge current is written in a companion table. Every written
       model is gated on its VSS figures too (DR17), and a part that misses
       them is left out by name (DR16); the gate-driven model carries the
       VSS current.
     - Covered: build/ibis/measured/esso_drivers.vss.csv holds the VSS
       current of every edge on the time points of its [Composite Current],
       read back by tests/test_companion.py. The IBIS 5.0 model's VSS peaks
       and charges per edge are gated in every setup by the [[spec]] rows
       playback_ibis_SETUP_edge of each written power-aware part
       (essotables/playback/run.py, tests/test_playback_units.py, which
       takes the worst of either rail in both orders). No power-aware part
       passes today, so each stands on signoff/pending as DRIVER:ibis_power
       with its worst figure, and esso_drivers.vss.csv is written beside the
       .ibs only for a driver whose power-aware part is. The gate-driven
       model carries the VSS current of its devices and of the rest of the
       pre-driver, and the rows playback_gate_SETUP_edge hold its VSS peaks
       and charges per edge to 5 % in every setup.
   * - DR3
     - OpenSTA adds the PAD pin capacitance to set_load, so the power check
       was 25 % off at 0.05 pF.
     - high
     - The load index is the total net capacitance; a grid point is simulated
       with the index less the pin capacitance.
     - Covered: tests/test_liberty_tables.py (every load index is the
       external grid plus PAD's capacitance), the [[spec]] rows power,
       power_lvt (OpenSTA against ngspice at 0.5 pF, off the grid, within
       5 %), and the hand check
       tests/test_hand_checks.py::test_rise_plus_fall_internal_energy_from_the_vdd_charge.
       signoff's arcs check times the index as an external load, so its
       delay and slew items stand as 'tool:' rows, and the [[spec]] rows
       arcs and arcs_lvt stand in for them. The kit sample's ebufn cells
       take the same index with Z's capacitance, as the kit's own tables
       do: the [[spec]] rows arcs_ebufn_1 and arcs_ebufn_4 of
       esso_hd_sample stand in for their 'tool:' rows, power_ebufn_1,
       hidden_power_ebufn_1, power_ebufn_4 and hidden_power_ebufn_4 for
       their energy items, and tests/test_sample_hand.py holds Z's
       capacitance to AC runs of the extracted netlist.
   * - DR4
     - OpenSTA ignores three_state when it propagates activity, so hidden
       power read 2.0e-4 W where 1.0e-6 W was true.
     - high
     - The hidden-power bench sets PAD's activity to zero with
       set_power_activity -pins.
     - Covered: sta/power.tcl zeroes PAD's activity with EN low and says
       so, tests/test_sta.py::test_hidden shows the zeroing by hand, and the
       [[spec]] rows hidden_power and hidden_power_lvt hold OpenSTA to
       ngspice within 5 %.
   * - DR5
     - A three_state_disable delay cannot be measured on a capacitor; at ss
       PAD holds 1.6 V and the measure fails.
     - high
     - Disable is measured into a resistive pull to the opposite rail, with
       signoff's own fixture and threshold.
     - Covered: DisableRun pulls PAD through 1 kohm to the opposite rail
       and times EN's crossing to a 10 % move of PAD from its rail, with the
       tests in tests/test_timing.py (a PAD that holds its rail or moves the
       wrong way fails). signoff does not simulate three_state_disable, so
       there is no signoff deck to take the fixture from, and the fixture is
       the project's own.
   * - DR6
     - Accuracy rows locked before their benches exist would fail CI at
       every landing.
     - high
     - The lock holds kind, kit and corners; a spec row enters with its
       bench; a part not built stands on the list under a row of the
       project's own.
     - Closed: tests/test_pending.py and the pending-list step of .ci/run,
       which fails when an accuracy check stands on signoff/pending. The
       interpolation row entered with its bench in signoff/esso_io_1v8.toml.
   * - DR7
     - Playback alone overran the sign-off budget (about 45 minutes on
       2 cores).
     - high
     - Transistor runs have decks of their own, all four setups run in one
       transient, behavioural decks load no model library.
     - Covered: essotables/playback/decks.py writes one transistor deck for
       each driver and corner with no part of the IBIS file in it, keyed on
       what ngspice reads of it (DR20), so a writer change re-runs only the
       behavioural decks. The step comes from the convergence run of
       `essotables playback`. The playback runs once in CI, as the IBIS
       benches of signoff, and .ci/run prints every step's time
       (doc/results.md, CI).
   * - DR8
     - Library loads took a quarter of CI (237 loads at 8 s).
     - medium
     - One universal fixture deck for each cell group and corner, with every
       sweep point applied by alter.
     - Closed: tests/test_characterise.py (one deck per corner, every point
       by alter), the benchmark in doc/results.md (3 loads for 3 corners),
       and the second main-job run in .ci/run, which must load nothing and
       simulate nothing.
   * - DR9
     - ngspice 45 ignores .option itl5, so a transient has no count limit.
     - medium
     - The binding counts accepted points in its data callback and halts a
       run past its count, which then fails.
     - Closed: tests/test_ngspice.py, a transient one point past its count
       fails and one at its count passes.
   * - DR10
     - Placing all of C_comp from PAD to VSS misplaces supply current.
     - medium
     - C_comp_pullup and C_comp_pulldown are measured apart and used in
       playback.
     - Covered: decks/offcap.spice measures C_comp_pullup and
       C_comp_pulldown apart, the [[spec]] rows c_comp_split hold their sum to
       C_comp within 1 % at every corner, and tests/test_c_comp.py compares
       C_comp with the AC admittance at tt. The playback puts each on its
       own rail, and tests/test_playback_hand.py replays the model in its
       own fixtures with both.


Review of steps 2 to 4
----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR11
     - An edge window that waits for the final static current never ends,
       because the NOR2 stack node settles in subthreshold and I_VDD falls
       as 1/t.
     - high
     - The window ends when each current stays within a share of its own
       peak of its final value, bounded by the run's point count, and end
       values are held to 0.1 % of the peak.
     - Covered: tests/test_edge.py (a band just past and just inside the
       tolerance, a current still moving at the end, a window past half of
       its run), and the [[spec]] rows end_current of both configurations,
       which hold every [Composite Current] end value to 0.1 % of its peak
       at every corner.
   * - DR12
     - No playback variant built from output-stage tables meets the
       crossing bound with a package (19 to 21 ps moved at tt, under 1 ps of
       it from the output stage).
     - high
     - The IBIS 5.0 model and the [Model] read as an IBIS 4-level model are
       gated on crossings in all four setups, and a [Model] that misses is
       left out (DR16, DR17). The pre-driver's supply-dependent timing
       moves to the gate-driven model, which replays waveforms recorded one
       stage before the output gates. The extended variant and its start
       delay table are dropped.
     - Covered: the gate-driven model of every driver and corner
       (essotables/playback/gate.py) times each replayed input at a rate
       measured at five supplies, and the bench holds its crossings in all
       four setups to 5 % through the rows playback_gate_SETUP_crossing;
       tests/test_predriver.py::test_rate_at (a known rate given back) and the
       fits of build/reports/gate.md cover the rate. The crossing rows of
       each written [Model] stay; esso_driver_1v8 and esso_driver_1v8_lvt
       miss them and stand on signoff/pending as DRIVER:ibis_model.
   * - DR13
     - Kirchhoff closure over VDD, VSS and the fixture misses 1 %, and 1 %
       of Q_VDD cannot see a wrong internal charge.
     - medium
     - A and EN have meters of their own and enter the sum; the closure is
       bounded by 1 % of the edge's internal charge.
     - Covered: `essotables build` prints the worst closure of every edge,
       load, driver and corner against its internal charge
       (build/reports/edges.md), and tests/test_edge.py checks the sum and
       the internal charge by hand.
   * - DR14
     - Hidden charge per toggle depends on the toggle interval (0.551 fC at
       1.25 ns, 0.630 fC at 5 ns at tt).
     - high
     - Hidden energy is measured over the power check's toggle interval and
       the figure at 5 ns is reported beside it.
     - Covered: HiddenRun toggles A eight times with EN low at the power
       check's interval, and the hidden table holds the mean energy per edge
       of that burst. The [[spec]] rows hidden_power hold it to 5 % at
       1.25 ns, and the stretch rows hidden_power_5ns report the figure at
       5 ns (3.4 to 10.4 % in the CI run at bbcc76b that doc/results.md names). The dependence is
       weaker than the review found: the burst's charge per edge grows by
       about 6 % from 1.25 ns to 5 ns at tt (build/reports/charge_split.md).
   * - DR15
     - A driver load axis that starts at C_PAD inside the kit's ebufn range
       keeps one column, which OpenSTA reads as a table flat in load.
     - medium
     - The drivers' load axis runs from just above C_PAD to 10 pF with added
       points, and max_capacitance is written.
     - Covered: tests/test_liberty_tables.py requires at least seven load
       points from just above C_PAD to about 10 pF and max_capacitance at
       the last one.

Findings of the work on complete IBIS models
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - With trapezoidal integration the current through a meter on A or
       VDD flips sign at every time step long after an edge (a probe of
       esso_driver_1v8 at tt saw +9.6 uA and -9.3 uA on VDD at successive
       points 0.75 ns after a rising edge into the open load), so no window
       ends where it should.
     - high
     - Every transient runs with gear integration.
     - tests/test_decks.py (the option is in the fixture deck) and the
       window lengths in build/reports/edges.md (under 1.8 ns for every
       edge).
   * - F2
     - The driver netlists gave no drain and source area, so the kit's
       models added no junction capacitance and C_comp of esso_driver_1v8
       read 84 fF at tt. With the areas it reads 163 fF.
     - high
     - Every device has a pre-layout drain and source area and perimeter
       (0.29 um times the finger width).
     - build/reports/c_comp.md and doc/results.md.
   * - F3
     - With the window ending at 0.1 % of each peak, every [Composite
       Current] end value sat just under the 0.1 % to which it is held
       (0.09989 % for esso_driver_1v8_lvt in a signoff run of
       esso_io_1v8.toml with that window), so any error of the I-V tables
       would fail the check.
     - medium
     - The window ends at half of that tolerance, and the I-V tables have
       rows on both sides of each fixture's operating point.
     - The [[spec]] rows end_current of both configurations.
   * - F4
     - eda-ibis-parser 0.1.1 has no [ISSO PD], [ISSO PU], [Composite
       Current] or [Pin Mapping], and refuses the whole file.
     - medium
     - The independent reading compares every other keyword on a copy
       without those four blocks, and each missing keyword stands as a
       listed expected failure.
     - tests/test_ibis_independent.py.

Findings of the work on Liberty
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F5
     - signoff's arcs check times a load index as an external capacitor of
       the full index, so PAD's own capacitance (149 to 300 fF) is counted
       twice. Its items missed by 5 to 25 % on slews at small loads, and
       the same tables looked up at the load plus PAD, as OpenSTA does,
       were within -1.9 to +4.3 % of signoff's own ngspice values.
     - high
     - The index stays the total net capacitance (DR3). Each missed item
       stands as a 'tool:' row with that figure, and the project's own
       check of unseen points stands in.
     - The [[spec]] rows arcs and arcs_lvt (essotables/proof/arcs.py,
       tests/test_arcs.py), and tests/test_pending.py, which refuses a tool
       row on an accuracy check that names no stand-in row.
   * - F6
     - signoff's logic check pulls a three-stated PAD with a fixed
       conductance-time product, which moves the 150 to 300 fF PAD of these
       drivers only 70 to 90 % of the way to a rail.
     - medium
     - The items stand as 'tool:' rows.
     - tests/test_logic.py, which holds PAD at Vcc/2 with EN low and reads
       under 1 uA.
   * - F7
     - Hidden charge integrated from each input's 50 % crossing over the
       interval counted the first half of every rising ramp but not of the
       next one, which showed 3.7 fC per period where a period in steady
       toggling moves about 0.01 fC, about 1e-3 of the charge that each
       edge moves and returns and below the resolution of the runs.
     - high
     - Windows start at the ramp, and the hidden table holds the mean of a
       burst of eight edges from the settled state, which the power check
       runs too.
     - tests/test_timing.py (burst and period charges by hand) and the
       [[spec]] rows hidden_power.
   * - F8
     - The kit's seven slews left the output rise slew of esso_driver_1v8
       at ss 5.6 % off at 1.075 ns and a small load, because it bends
       between 0.65 and 1.5 ns.
     - medium
     - A 1 ns point is added to the slew index.
     - tests/test_arcs.py::test_point_that_missed_before_the_added_slew.
   * - F9
     - A pull on PAD made from a B source whose conductance followed a pwl
       stopped the three-state ramp of esso_io_1v8 at ff with "timestep too
       small", although the pull was switched off.
     - medium
     - Enable runs hold PAD through the fixture resistor (100 kohm) and
       disable runs pull through it (1 kohm); the deck has no B-source pull.
     - tests/test_timing.py (the fixture of each run).
   * - F10
     - ngspice 45 ended a transient whose stop time was not a round figure
       with a 1e-24 s step and "timestep too small".
     - low
     - Stop times are rounded up to 10 ps and pwl times to 0.1 ps.
     - tests/test_timing.py (the stop time of each run).
   * - F11
     - The playback's two-waveform model, with C_comp measured three-stated,
       misses 5 % on the per-edge peak current of the slow-gate drivers in
       the package setups (esso_driver_3v3 at tt 8.1 %, esso_driver_1v8_lvt
       at tt 8.0 %) and of esso_driver_1v8 at ff even alone (6.5 %), in
       build/reports/playback.md of the run that doc/results.md names. Two
       probes outside the repository point at the cause. An ngspice AC run
       at 100 MHz of the esso_driver_1v8 netlist at tt gave a PAD
       capacitance of 212 fF at mid-swing and 400 fF at 1.5 V driving high,
       272 to 337 fF driving low, and 154 to 175 fF three-stated. A
       transient of esso_driver_3v3 at tt showed its pullup's gate taking
       370 ps from 80 % to 20 % of the supply, so its current follows the
       supply during the edge more than k at full gate drive says. Ku and Kd
       are functions of time only.
     - high
     - Every part that misses is left out of the written file at every
       corner and stands on signoff/pending by name with its worst figure
       (DR16), and the gate-driven model meets the bounds. IBIS 5.0 has
       no keyword for a capacitance that follows the driver's state. A trial
       of the extended variant, since dropped, with the measured capacitance
       of each state, as a B source on ddt() beside the
       C_comp capacitors, brought esso_driver_1v8 at ff from 6.5 % to 5.2 %
       alone and from 8.9 % to 7.9 % with two patterns, and stopped on
       "timestep too small" for esso_driver_1v8_lvt and esso_driver_3v3 in
       the rpkg setup, so it was not kept. The misses grow with the die
       supply's bounce: a probe with 100 pF of die decoupling in place of the
       setups' 20 pF gave 3.0 % (IBIS 5.0) and 4.1 % (extended) at worst for
       esso_driver_1v8_lvt at tt, and still 5.7 % to 5.9 % for
       esso_driver_3v3 at tt. The setups were not changed. Later probes
       at commit 6e0c441 found no single change that serves every driver.
       With C_comp_pullup and C_comp_pulldown doubled in the IBIS 5.0
       model, esso_driver_1v8 at ff came to 3.3 % alone and 6.2 % with two
       patterns (tripled, 3.4 % and 4.7 %), while esso_driver_3v3 at ff
       went from 7.1 % to 8.5 % tristated and from 8.2 % to 9.4 % with two
       patterns. With the die rails that the transistor run gave the
       tristated setup of esso_driver_3v3 at tt applied as ideal sources,
       the model's worst VDD peak was 4.5 % low, against 2.7 % alone and
       7.1 % in the setup itself, so about 2.6 points come from the
       model's own currents on the package. Against ideal rails, the rails'
       common-mode movement raised the rising edges' VDD peaks by 5.7 to
       6.6 % in the netlist and by 5.5 to 6.3 % in the model. Their
       differential movement, under 2 %, changed them by -2.3 to +0.3 % in
       the netlist and by -3.9 to -0.9 % in the model. With the pre-driver
       and the output stage on separate rails, the netlist's part came from
       the output stage (0.2 % at most from the pre-driver). k is the
       short-circuit current's ratio, as "BIRD98: Gate Modulation Effect
       (table format)" defines it, which that document expects to be less
       accurate out of saturation, and the pullup peaks with about 0.9 V
       across it. Yet with k's sensitivity halved or left out,
       esso_driver_3v3 still missed in the package setups (6.0 % to 6.9 %
       without k), and so did esso_driver_1v8_lvt at tt with two patterns
       (7.8 % to 8.4 %), so k accounts for only part of these misses.
       Probes outside the repository, at commit 7894e0c, found where the
       model's own part on the package comes from. Under the netlist of
       esso_driver_3v3 at tt the die rails rang harder at the package's
       common-mode resonance (a period near 200 ps): their common mode
       moved 43 mV RMS against 37 mV under the IBIS 5.0 model, and at the
       worst edge's VDD peak the die VDD stood 62 mV higher, with VDD - VSS
       the same within 2 mV. The transistor's PAD current alone held 1.8
       times the model's content between 3 and 5 GHz (2.0 at ss, 1.2 at
       ff), against 1.05 for esso_driver_1v8 and 1.13 for
       esso_driver_1v8_lvt at tt, so the model's edges excite that
       resonance less. The three-stated second driver is not the cause: a
       fit of its currents in the netlist's run gave 181 fF from PAD to VDD
       and 84 fF to VSS (C_comp_pullup 198 fF, C_comp_pulldown 88 fF), and
       140 fF between the rails, which no IBIS 5.0 keyword carries. The
       output gates' own timing moves with the load, as their gate-drain
       capacitance would make it, though the probe did not separate that
       path. Their 50 % point differed between the two 50 ohm fixtures by
       50 to 64 ps for esso_driver_3v3, 18 to 39 ps for esso_driver_1v8_lvt
       and 1 to 3 ps for esso_driver_1v8, with the setups' load (50 ohm to
       Vcc/2 and 2 pF) in between. Ku and Kd, being functions of time
       alone, cannot follow that move. esso_driver_3v3 at ss has the same
       move and passes, with its rails' common mode moving 26 mV RMS under
       the netlist, against 43 mV at tt.
       A further probe on the same build solved Ku, Kd and the composite
       residual from fresh transistor runs at a 1 ps step into 50 ohm to
       each rail with a C_fixture added, which IBIS 5.0 allows. Without
       C_fixture it reproduced the written model of esso_driver_3v3 at tt
       within 0.15 points (6.95 % tristated, 7.93 % with two patterns), but
       gave 8.5 % alone for esso_driver_1v8 at ff, where the written model
       gives 6.5 %. With 10 pF, every per-edge VDD figure of
       esso_driver_3v3 came within 5 % at every corner and in every setup
       (worst 4.9 %, ff with two patterns), and so did those of
       esso_driver_1v8_lvt at ff. esso_driver_1v8 at tt, however, went from
       1.9 % and 3.2 % to 9.1 % and 8.9 % in the package setups, and
       esso_driver_1v8_lvt at tt still missed with two patterns (6.0 %, or
       4.2 % with 5 pF). The fixture that serves the slow-gate drivers
       fails the fast one, so no single choice of fixture serves all three,
       and a choice for each driver made from these results would fit the
       model to the setups.
     - The rows DRIVER:ibis_model and DRIVER:ibis_power of signoff/pending,
       each held true by the [[spec]] row left_out_PART of its bench
       (essotables/parts.py, tests/test_parts.py), and
       `python -m essotables.parts` in .ci/run. The gate-driven model meets
       every one of these bounds in every setup and at every corner, through
       the rows playback_gate_SETUP_edge, _pattern and _crossing.
   * - F12
     - The first crossing of Vcc/2 moved by 112 ps when package ringing
       touched the level once before the edge was through.
     - medium
     - The crossing is the first one after PAD was last on the old side by
       more than 2 % of Vcc.
     - tests/test_playback_units.py (the crossing tests).
   * - F13
     - An edge that truncated the one before at its own start made the
       unfinished Kd of esso_driver_3v3 at ss jump, a 15 % VSS peak.
     - medium
     - A new edge truncates the previous one only when its own Ku or Kd
       moves by 1 % from its first row.
     - tests/test_playback_units.py (the staircase tests).
   * - F14
     - A charge window fixed to the input's crossing counted a 16 to 20 ps
       crossing error again, as 5 to 7 % of the falling edges' VDD charge.
     - medium
     - The model's window is moved by its crossing error.
     - tests/test_playback_units.py::test_model_figures_follow_the_crossing.
   * - F15
     - A 10 ps step moved the transistor netlist's per-edge peaks by
       1.01 % against 5 ps, past the convergence run's 1 % limit.
     - medium
     - The playback runs at a 5 ps step; at 2.5 ps the figures move by
       0.24 % at most.
     - The convergence run of `essotables playback`, which fails the job
       past its limits. It runs by hand, not in CI.
   * - F16
     - The transistor deck of a bench keyed apart under signoff's corner
       header, under the project's, and in each fault copy, because the key
       held comments that name the run folder and the kit's `.lib` line
       where signoff writes the section's includes. In the clean-clone CI
       run at commit a905332 the fault copies still missed every transistor
       deck and direct run of the benches: signoff keeps a planted fault's
       run folder, with its header, in the project's own build folder,
       outside the copy, so the header was keyed by its path.
     - medium
     - The key is taken from what ngspice reads: every included file in
       place, but the kit's model files, whose version stands for them; the
       `.lib` section resolved; title and comments left out. The project's
       header carries signoff's lines (`.option seed=1`, the temperature
       and supply as signoff prints them).
     - tests/test_cache.py (a fault copy with its run folder in the
       project, as signoff lays it out, and a writer patch hits the bench's
       entry, one with a netlist patch does not; a `.lib` section keys as
       its includes).
   * - F17
     - The gate-driven model stopped on "timestep too small" in the rpkg
       setup of esso_driver_3v3 at tt, crawling at 0.07 ps steps from the
       first edge on. Its pre-driver rate was a pwl() of the die supply
       with a row at nominal, where the die rails sit, so Newton met a kink
       on every iteration. With the rate as a smooth power of the supply the
       same deck ran in 10 s.
     - high
     - Every scaling with the die supply is (supply / nominal) ** exponent,
       the exponent fitted with lmfit, and no pwl() takes a supply as its
       argument.
     - essotables/playback/gate.py (_power); every gate-driven deck of the
       benches runs to its end in the rpkg setup
       (rows playback_gate_rpkg_edge of both configurations).
   * - F18
     - A timer that restarted from its saturated value while its edge's
       tables still counted swept them back through their rows: the A-fall
       rest current and replayed input played backwards for a few ps at
       every rising edge, and in the rpkg setup the deck stopped on
       "timestep too small" at 9.55 ns.
     - high
     - A timer restarts only once its input is 5 % of the supply past its
       threshold the other way, where its tables are weighted out.
     - essotables/playback/gate.py (RESTART); the rows playback_gate_rpkg_edge.
   * - F19
     - XSPICE table2D of ngspice 45 calls exit() when its table file is
       missing, which killed a pool worker with no message, and it reads a
       missing row as zeros and an unsorted axis silently.
     - medium
     - The cache key reads every table file that a deck names, so a
       missing one fails with DeckError before any run, and the project's
       reader refuses a short or unsorted table.
     - tests/test_cache.py (a missing table file), tests/test_table_files.py
       (the reader's refusals, and ngspice at an off-grid point and outside
       the table).
   * - F20
     - Energy windows ended 1 ns after the ramp, so report_power of
       esso_driver_3v3 at ss, 0.05 pF, read 7.99 % low.
     - high
     - Windows end when the currents settle.
     - Spec rows power_light and power_light_lvt; tests/test_timing.py.
   * - F21
     - Seven loads left inv_4 cell_fall 10.5 % short at 1.127 ns, 8.7 fF,
       and the grid's step left an entry 2.95 % off a 1 ps run.
     - high
     - Thirteen loads, two more slews, 5 ps steps.
     - Spec rows points_inv_4, points_inv_1; `essotables survey`.
   * - F22
     - The documents named no ngspice mode, no load on Z in the hidden
       check, and no input range of the gate-driven model.
     - medium
     - The README, guide and results state all three.
     - One-off runs named in doc/results.md.

Review of the playback change
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR16
     - Writing NA for a part that misses at min or max does not leave it
       out, and a spec row with no value at one corner fails.
     - high
     - A part that misses at any corner is left out at every corner, and
       its [[spec]] rows leave the configuration with it. Its bench still
       prints its figures under the same names, and its pending row names
       the corner, setup, figure and error.
     - Covered: essotables/parts.py (written_file, left_out,
       consistency) with tests/test_parts.py, the rows DRIVER:PART of
       signoff/pending that `essotables build` reads, and the truth rows
       left_out_PART of each bench, which fail when a row no longer holds.
   * - DR17
     - The IBIS 5.0 crossing in the package setups and its VSS figures
       stood ungated.
     - high
     - Every written model is gated on every playback figure in every
       setup, VDD and VSS, with no widened bound.
     - Covered: the gates of essotables/parts.py, which the benches print
       and `python -m essotables.parts` holds the configurations to
       (tests/test_parts.py::test_configuration_that_does_not, an eased
       bound among its cases).
   * - DR18
     - A behavioural subcircuit with its edges laid out as PWL over the
       project's PRBS ignores its own A and EN.
     - high
     - The IBIS 5.0 playback proves the .ibs, and its PWL layout stays
       internal to the bench. The written gate-driven subcircuit is to be
       event-driven and included unchanged in the benches.
     - Covered: the IBIS 5.0 part by essotables/playback/behaviour.py
       (staircase) with tests/test_playback_units.py. The written gate-driven
       subcircuit times its edges from its own A and EN, and the bench
       includes build/spice/DRIVER__CORNER.gate.sp unchanged
       (essotables/playback/decks.py gate_deck). tests/test_gate_model.py
       runs it against the netlist with EN held low while A toggles, with EN
       raised mid-pattern, and with a 150 ps pulse on A; the pulse's
       waveform misses its bound of 10 % of Vcc (13.0 %) and stands on
       signoff/pending as essotables:gate_short_pulse.
   * - DR19
     - The composite part of the VDD current may count C_comp_pullup's
       displacement current twice.
     - medium
     - The residual subtracts the C_comp_pullup current of its fixture as
       well.
     - Covered:
       tests/test_playback_hand.py::test_composite_current_at_its_peak
       replays the IBIS 5.0 model of esso_driver_3v3 and esso_driver_1v8 at
       tt in its own four fixtures and holds [Composite Current] at its peak
       within 1 %, and
       test_composite_current_without_c_comp_pullup_fails runs the same
       replay in a copy with tests/faults/composite_c_comp_pullup.patch,
       which must miss.
   * - DR20
     - The sign-off budget line does not hold if the transistor decks run
       once for each bench and each fault copy.
     - medium
     - One bench per driver prints the figures of every model, and
       transistor decks are keyed on what ngspice reads of them (F16).
     - Covered: `essotables bench ibis` runs every variant on one
       transistor deck per corner, .ci/run has no playback step of its own,
       and tests/test_cache.py::test_bench_and_fault_copy_hit_the_same_entry
       shows a bench and a fault copy on the same entry.

