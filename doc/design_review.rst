Design review findings
======================

The design review of the first architecture found ten faults. Each row gives
the failing case, its severity, the fix that the design now carries, and the
test or run that covers it. A row whose part is not built yet names that part
and stays open until its test exists.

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
     - Open: the charge split report (edge.spice), pending row
       essotables:charge_split.
   * - DR2
     - A model built from IBIS 5.0 data cannot hold the per-edge VSS bound,
       because [Composite Current] carries only VDD.
     - high
     - The VSS edge current is written in a companion table, and an extended
       playback variant uses it.
     - Open: the VSS companion table and playback, pending rows
       essotables:vss_companion and essotables:playback.
   * - DR3
     - OpenSTA adds the PAD pin capacitance to set_load, so the power check
       was 25 % off at 0.05 pF.
     - high
     - The load index is the total net capacitance; a grid point is simulated
       with the index less the pin capacitance.
     - Open: Liberty and the OpenSTA power check, pending rows
       essotables:liberty and essotables:power_check.
   * - DR4
     - OpenSTA ignores three_state when it propagates activity, so hidden
       power read 2.0e-4 W where 1.0e-6 W was true.
     - high
     - The hidden-power bench sets PAD's activity to zero with
       set_power_activity -pins.
     - Open: the hidden-power bench, pending row essotables:power_check.
   * - DR5
     - A three_state_disable delay cannot be measured on a capacitor; at ss
       PAD holds 1.6 V and the measure fails.
     - high
     - Disable is measured into a resistive pull to the opposite rail, with
       signoff's own fixture and threshold.
     - Open: Liberty timing, pending row essotables:liberty.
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
     - Open: C_comp and its split, pending row essotables:c_comp.
