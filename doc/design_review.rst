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
       rails its fold node, and the branch current swings 40 to 200 uA over common mode.
     - High
     - Each fold source carries the whole tail plus a floor (14 fixed units and 6 units under the
       CMFB), and the CMFB correction is shared between top and bottom sources.
     - ``wake`` (0.5 V differential step at vocm) and ``ol`` (UGF at every common mode) at every
       corner. The branch-current sweep and the steps at 0.5 V and VDD-0.5 V are not built yet
       (pending ``branch_current_sweep``, ``differential_steps``).
   * - DR2
     - With out_en low the output gates are pulled while the class-AB control and the floating
       source stay biased, a crowbar of about 1 mA at ff_hot.
     - High
     - out_en switches the class-AB control and the floating source off locally on the same edge as
       the gate pulls (``xschem/output_stage.sch``, ``xschem/summing.sch``).
     - ``hold`` at every corner: output current below 1 uA before and after a 0.2 V source step,
       and output impedance above 100 kOhm (project rows ``hold_output_current``,
       ``hold_output_impedance``).
   * - DR3
     - At ss_cold the headroom line pushed the pairs toward weak inversion, and the N pair's body
       effect raised gm at the N end.
     - High
     - Zener voltage budgeted against VDD less the zener's drop, pairs at L = 2 um for strong
       inversion at ss_cold, pairs and replicas tied to their own tails in isolated wells.
     - ``gm`` at every corner. The printout of zener current, overdrive and tail margin at each
       step is not built yet (pending ``zener_margin_printout``).
   * - DR4
     - The level shifter at vccd 1.60 V with vdd 3.6 V, slow and cold, was never run, and the
       whole-circuit bench drove the shifters from a bridge.
     - High
     - Project row ``shifter_high_vdd`` at ss_cold with vdd 3.6 V. Every whole-circuit bench drives
       the enables through a kit ``sky130_fd_sc_hd__buf_2`` on vccd.
     - ``shifter`` in every sign-off run.
   * - DR5
     - ready rose 4 cycles after out_en, before the output had settled.
     - Medium
     - out_en to ready 8 cycles, bias_en to cmfb_en 9 cycles (``rtl/wake_sequencer.sv``).
     - Project row ``ready_margin`` (wake.ready_margin_ns of 0 or more) at every corner. The
       sequencer-bench assertion is not built yet (pending ``sequencer_bench``).
   * - DR6
     - The bias could not charge its gate lines within 150 ns at ss_cold.
     - Medium
     - Start-up charge boost on both gate lines, fading as each line reaches its copy.
     - ``startup`` at every corner, timed from the vccd side of bias_en, every tail current.
   * - DR7
     - On a supply ramp with en high the sequencer raised ready before vdd could run the amplifier.
     - Medium
     - bias_ok, down-shifted to vccd; the sequencer waits for it and powers down when it falls.
     - ``startup`` (100 ns ramp, bias currents), ``ramp`` (whole circuit with the sequencer, 40 us
       ramp, project row ``ramp_ready``) and ``bias_ramp`` at every corner. The 100 ns and 10 us
       whole-circuit ramps are not built yet (pending ``supply_ramp_runs``).
   * - DR8
     - A positive common-mode loop through the input stage in the N-P transitions; a CM loop broken
       only at the CMFB output hides it.
     - Medium
     - CMFB loop transconductance above the input stage's CM transconductance, with its pair
       degenerated rather than narrowed; ``cmloop`` breaks both outputs together inside the gain-
       one network.
     - ``cmloop`` through both transitions at every corner. The 50 mV source-CM step transient is
       not built yet (pending ``cm_step_transient``).
   * - DR9
     - At release the CMFB saw the source common mode and saturated.
     - Medium
     - The CMFB output current is bounded by its tail, and the post-release budget holds a CM slew.
     - The wake at source CM 0 V and VDD is a make target not built yet (pending
       ``wake_source_cm``).
   * - DR10
     - Model agreement measured over the sequencer's fixed counts hid a 60% settling error.
     - Medium
     - Compare the step's own settling, timed from the step; the model has the loop's second pole.
     - The model bench is not built yet (pending ``model_bench``).
   * - DR11
     - CI time did not add up (320 CPU-minutes against 240).
     - Medium
     - A CPU line for each bench, offset DC only, five THD periods.
     - The whole sign-off timed on 8 cores, recorded in ``runs/ci_time.md``.
   * - DR12
     - DC gain thin at ff_hot with L = 1 um fold sources.
     - Medium
     - Top fold sources at L = 3 um, bottom fold sinks and their CMFB units at L = 2 um, cascodes
       at L = 3 um. The six top CMFB units stay at L = 1 um, because at L = 2 um the common-mode
       loop keeps only 39 degrees at tt.
     - ``ol`` (gain from 0.2 V to VDD-0.2 V) at every corner. The gain misses at ss_hot and ff_hot
       (pending ``wisgm:spec:dc_gain``), where the cascodes lose their headroom.
   * - DR13
     - Branch current swing moved the UGF by 8% through the output stage.
     - Medium
     - DR1's branch floor; gm_ratio and the output stage's share budgeted separately.
     - ``ol`` prints the UGF at every common mode; ``gm`` prints the input stage alone.
   * - DR14
     - Skewed corners tested nothing here.
     - Medium
     - Corners tt, ss_cold, ss_hot, ff_cold and ff_hot.
     - Every row at every corner in the sign-off run.
   * - DR15
     - The schematic gm row after the core is drawn.
     - Medium
     - CI judges gm_ratio on the extracted core; the datasheet keeps the schematic figure with its
       run.
     - The core is not drawn yet (pending ``core_layout``).

Second review
-------------

A second reading of the plan against the specification raised the case below after the first
circuit existed. It was run on the circuit, and the table keeps it with its fix.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Slow VDD ramp (0 to 3.0 V in 1 ms) at ss_cold with en high and the clock running. A bias_ok
       that only checks the reference current rises near 2 V, so ready rises about 300 us before
       VDD reaches 3.0 V, where neither input pair works.
     - High
     - bias_ok also waits until a replica of the zener stack with a tail unit carries its current
       with its sink saturated (``xschem/bias.sch``). bias_ok now rises at 2.57 to 2.69 V over the
       corners.
     - ``bias_ramp`` (project row ``bias_ok_supply``, 2.5 V or more, at every corner) and ``ramp``
       (project row ``ramp_ready``, no time with ready high and the output unsettled) at every
       corner. ``ramp_ready`` is met at tt, ss_cold and ff_cold. At ss_hot and ff_hot the output
       settles 49 and 21 ns after ready (pending ``wisgm:spec:ramp_ready``).

Review of the first cut
-----------------------

The first whole circuit was run at its corners and at crossings outside them. The findings below
are those that the summing circuit, the output stage and the CMFB answer. Figures are from
``signoff sim signoff/wisgm.toml BENCH --corner CORNER`` on the schematic netlists, recorded in
``runs/summing_corners.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - DC gain 36.5 dB at ff_hot and 61.5 dB at ss_hot. The fold currents rise 1.7 times at
       ff_hot and the top fold source and its cascode cannot both stay saturated under the output
       PMOS gate.
     - High
     - Cascode gates from diodes at the cascodes' density stacked on triode devices, so the fold
       sources' drop follows their saturation voltage. Cascodes twice as wide at L = 1.5 um.
     - ``ol`` at every corner and at ff_hot with 3.0 V (row ``dc_gain``), ``wake`` (row
       ``function``).
   * - R2
     - The CMFB compared the averaged output with vocm by one degenerated pair, not by a
       differential-difference amplifier, and a pair on each output would leave its linear range
       at full swing.
     - High
     - A DDA whose two pairs see the outputs through res_high_po attenuators toward vocm (0.15 of
       the swing), each degenerated by 100 kOhm so it stays linear to the rails, with a second gain
       stage and a Miller capacitor.
     - ``cm_swing`` at every corner (project row ``output_cm_error_swing``), ``cmloop`` (row
       ``cmfb_phase_margin``).
   * - R3
     - UGF 38.7 MHz at ss_hot.
     - Medium
     - The redesigned summing circuit has its cascodes at L = 1.5 um in place of 3 um. The UGF at
       ss_hot is above 40 MHz with the Miller capacitors unchanged.
     - ``ol`` at every corner (row ``ugf``).
   * - R6
     - Supply current 1.463 mA at tt, with no room for the fixes of R1 and R8.
     - Medium
     - The CMFB's current stays near its old figure after the split into fast and slow pairs, and
       the output stage's quiescent current is unchanged.
     - ``idd`` at tt (row ``supply_current``, held to 1.40 mA for margin).
   * - R8
     - The N-to-P current transfer was carried by the CMFB's error, so the output common mode
       followed the input common mode (457 mV at tt), and at ff_hot with 3.0 V the outputs fell to
       ground.
     - High
     - A degenerated pair compares the averaged outputs with the DDA's output, and its units cover
       one pair current a side at ff_hot with 3.0 V. Its gm is set by 16 kOhm between its sources,
       not by the units' current. The DDA integrates the common-mode error, so the pair's input
       carries the transfer and the output common mode does not.
     - ``branch`` at every corner (rows ``output_cm_error``, ``output_cm_error_low_supply``,
       ``branch_ratio``), ``cmloop`` at every corner and at ff_hot with 3.0 V.

Review of the redesign
----------------------

An earlier form of the redesign was read by a reviewer who had no part in it. The table keeps the
points that still apply to the circuit as built.

.. list-table::
   :header-rows: 1
   :widths: 30 34 36

   * - Point
     - Answer
     - Covered by
   * - A copy of the transfer at a scaled width does not reproduce it, because Vt depends on W.
     - No copy is fed forward. The DDA closes the loop on the output common mode, so the units
       need no exact copy. The CMFB mirrors are built from unit fingers.
     - ``branch`` (row ``output_cm_error``)
   * - The CMFB loop gm must not depend on the controlled units' current.
     - Both CMFB pairs are degenerated by 16 kOhm, which sets their gm.
     - ``cmloop`` at every corner
   * - Cancellation must not roll off below the loop's band.
     - The DDA's path reaches the fast pair's strength near 1.5 MHz and the loop crosses at 30 to
       46 MHz, so the fast pair alone sets the crossing.
     - ``cmloop``
   * - The supply estimate must include the output stage's quiescent current.
     - The supply current is measured on the whole circuit from a transient.
     - ``idd`` at tt
   * - A cascode-gate diode at cascode density starves its source.
     - Each gate diode runs at its cascode's density on a triode device that adds the fold
       source's drop.
     - ``ol`` at every corner, ``make headroom``
   * - The CMFB NMOS tails have 0.16 to 0.26 V at ss_cold.
     - The DDA pairs are 24/4 with their bodies on their sources, which leaves their tails 0.2 V
       or more above saturation at vocm = 1.5 V.
     - ``branch`` at ff_hot with 3.0 V and at ss_cold
   * - Fold mirrors and fixed sources must be at L = 5 to 6 um for offset.
     - Fixed sources are at L = 5 um. The CMFB units stay at L = 1 um, because longer units slow
       the common-mode loop, and units split off onto a slow path railed the outputs at wake-up
       (see the design failures).
     - ``offset`` at tt, 30 samples
