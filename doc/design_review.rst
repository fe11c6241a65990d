Design review findings
======================

The design review of the first architecture found ten faults, and the review
of steps 2 to 4 found five more. Each row gives the failing case, its
severity, the fix that the design now carries, and the test or run that covers
it. A row whose part is not built yet names that part and its pending row, and
stays open until its test exists.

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
     - Covered: essotables/split.py splits every edge into load and
       internal parts from the five metered charges with no static term,
       and `essotables build` writes build/reports/charge_split.md.
       tests/test_split.py works the split of constant currents by hand and
       checks the open-load rising split of the build against C_comp_pulldown
       times the swing.
   * - DR2
     - A model built from IBIS 5.0 data cannot hold the per-edge VSS bound,
       because [Composite Current] carries only VDD.
     - high
     - The VSS edge current is written in a companion table, and an extended
       playback variant uses it.
     - Covered for the table: build/ibis/esso_drivers.vss.csv holds the VSS
       current of every edge on the time points of its [Composite Current],
       written by `essotables build` and read back by
       tests/test_companion.py. The extended playback variant that uses it is
       open, pending row essotables:playback.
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
       arcs and arcs_lvt stand in for them.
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
     - Open: playback, pending row essotables:playback.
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
       C_comp with the AC admittance at tt. Their use in playback is open,
       pending row essotables:playback.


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
     - The extended variant carries a measured pre-driver start delay
       against VDD - VSS; the IBIS 5.0 variant is gated on crossings in the
       alone setup only.
     - Open: playback, pending row essotables:playback.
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
     - The [[spec]] rows arcs and arcs_lvt (essotables/arcs.py,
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
