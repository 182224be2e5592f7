Design review
=============

The plan was reviewed before design by working concrete cases through it by hand: headroom, range,
stability and start-up at the worst corner with real loads, the sequencer's orders of events, and the
CPU time of the longest run. Each finding below names its failing case, its severity, the fix now in
the circuit or the plan, and the bench or run that covers it. A row marked pending is listed in
``signoff/pending`` with its reason.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Fold sinks of 120 uA against a 160 uA tail: a 0.5 V differential step cuts a cascode off and
       rails its fold node; branch current swings 40 to 200 uA over common mode.
     - High
     - Each fold source carries 200 uA (14 fixed units and 6 units under the CMFB), the CMFB
       correction is shared between top and bottom sources.
     - ``wake`` (0.5 V differential step at tt); ``ol`` prints the UGF at every common mode.
       The branch-current sweep and the step at 0.5 V and VDD-0.5 V are not built yet (pending).
   * - DR2
     - With out_en low the output gates are pulled while the class-AB control and the floating
       source stay biased, a crowbar of about 1 mA at ff_hot.
     - High
     - out_en switches the class-AB control and the floating source off locally on the same edge
       as the gate pulls (``xschem/output_stage.sch``, ``xschem/summing.sch``).
     - ``wake`` holds the state for 4 cycles before out_en; the state bench with drain currents
       and output impedance is not built yet (pending).
   * - DR3
     - At ss_cold the headroom line pushed the pairs toward weak inversion, and the N pair's body
       effect raised gm at the N end.
     - High
     - Zener voltage budgeted against VDD less the zener's drop; input pairs and replicas tied to
       their own tails in isolated wells.
     - ``gm`` at every corner. The printout of zener current and tail margin at each step is not
       built yet (pending).
   * - DR4
     - The level shifter at vccd 1.60 V with vdd 3.6 V, slow and cold, was never run; the
       whole-circuit bench drove the shifters from a bridge.
     - High
     - Project row ``shifter_high_vdd`` at ss_cold with vdd 3.6 V; every whole-circuit bench drives
       the enables through a kit ``sky130_fd_sc_hd__buf_2`` on vccd.
     - ``shifter`` in every sign-off run.
   * - DR5
     - ready rose 4 cycles after out_en, before the output had settled.
     - Medium
     - out_en to ready 8 cycles, bias_en to cmfb_en 9 cycles (``rtl/wake_sequencer.sv``).
     - Project row ``ready_margin`` (wake.ready_margin_ns of 0 or more) at every corner. The
       sequencer-bench assertion is not built yet (pending).
   * - DR6
     - The bias could not charge its gate lines within 150 ns at ss_cold.
     - Medium
     - Start-up charge boost on the bias lines.
     - ``startup`` at every corner.
   * - DR7
     - On a supply ramp with en high the sequencer raised ready before vdd could run the amplifier.
     - Medium
     - bias_ok, down-shifted to vccd; the sequencer waits for it and powers down when it falls.
     - ``startup`` (100 ns ramp). The 10 us ramps with the sequencer are a recorded make target,
       not built yet (pending).
   * - DR8
     - A positive common-mode loop through the input stage in the N-P transitions; a CM loop broken
       only at the CMFB output hides it.
     - Medium
     - CMFB loop transconductance above the input stage's common-mode transconductance; ``cmloop``
       breaks both outputs together inside the gain-one network.
     - ``cmloop`` through both transitions at every corner.
   * - DR9
     - At release the CMFB saw the source common mode and saturated.
     - Medium
     - The CMFB output current is bounded by its tail; the post-release budget holds a CM slew.
     - The wake at source CM 0 V and VDD is a recorded make target, not built yet (pending).
   * - DR10
     - Model agreement measured over the sequencer's fixed counts hid a 60% settling error.
     - Medium
     - Compare the step's own settling, timed from the step; the model has the loop's second pole.
     - The model bench is not built yet (pending).
   * - DR11
     - CI time did not add up (320 CPU-minutes against 240).
     - Medium
     - A CPU line for each bench; offset DC only; five THD periods.
     - The whole sign-off timed on 8 cores, recorded in ``runs/``.
   * - DR12
     - DC gain thin at ff_hot with L = 1 um fold sources.
     - Medium
     - Fold sources and cascodes at L of 2 um or more.
     - ``ol`` (gain from 0.2 V to VDD-0.2 V) at every corner.
   * - DR13
     - Branch current swing moved the UGF by 8% through the output stage.
     - Medium
     - DR1's branch limit; gm_ratio and the output stage's share budgeted separately.
     - ``ol`` prints the UGF at every common mode; ``gm`` prints the input stage alone.
   * - DR14
     - Skewed corners tested nothing here.
     - Medium
     - Corners tt, ss_cold, ss_hot, ff_cold and ff_hot.
     - Every row at every corner in the sign-off run.
   * - DR15
     - The schematic gm row after the core is drawn.
     - Medium
     - CI judges gm_ratio on the extracted core; the datasheet keeps the schematic figure with its run.
     - The core is not drawn yet (pending).
