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
     - ``wake`` (0.5 V differential step at vocm), ``ol`` (UGF at every common mode), ``branch``
       (closed-loop sweep of the input common mode in 50 mV steps, project row ``branch_ratio``)
       and ``steps`` (0.5 V differential steps at input common mode VDD/2, 0.5 V and VDD-0.5 V,
       both slews) at every corner.
   * - DR2
     - With out_en low the output gates are pulled while the class-AB control and the floating
       source stay biased, a crowbar of about 1 mA at ff_hot.
     - High
     - out_en switches the class-AB control and the floating source off locally on the same edge as
       the gate pulls (``xschem/output_stage.sch``, ``xschem/summing.sch``). It also opens the
       CMFB's sense resistors and attenuators from the outputs, whose inner ends are held at vocm
       (``xschem/cmfb.sch``).
     - ``hold`` at every corner: output current below 1 uA before and after a 0.2 V source step,
       and output impedance above 100 kOhm (project rows ``hold_output_current``,
       ``hold_output_impedance``).
   * - DR3
     - At ss_cold the headroom line pushed the pairs toward weak inversion, and the N pair's body
       effect raised gm at the N end.
     - High
     - Zener voltage budgeted against VDD less the zener's drop, pairs at L = 4 um for strong
       inversion at ss_cold, pairs and replicas tied to their own tails in isolated wells.
     - ``gm`` at every corner, and ``zener_margin`` (zener current, pair overdrive and tail margin
       at each 50 mV step, closed loop) at every corner, recorded in ``runs/review_runs.md``. The
       comparison with the bodies at the rails is not run, since the bodies are now tied to the
       tails in the schematic.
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
     - Project row ``ready_margin`` (wake.ready_margin_ns of 0 or more) at every corner, and the
       ``seq`` bench, which checks in Icarus that the model's differential output is within 0.5% of
       its final value whenever ready is high (row ``sequencer_bench``).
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
       ramp, project row ``ramp_ready``) and ``bias_ramp`` at every corner. ``supply_ramp`` (whole
       circuit, vdd ramped in 100 ns and in 10 us) at ss_cold and ff_hot (project row
       ``supply_ramp_ready``), recorded in ``runs/review_runs.md``. On the 100 ns ramp at ss_cold
       the cascode gate lines were far from their working points at out_en and the outputs ran to
       the rails; with the cascode gate boost in ``xschem/summing.sch`` ready now follows the
       settled output by 56.0 ns there and by 93.2 ns at ff_hot (``signoff sim signoff/wisgm.toml
       supply_ramp --corner ss_cold|ff_hot --at ramp_time=1e-7``, extracted core). The ``seq``
       bench drives bias_ok 12.5, 16.5 and 100.5 cycles after bias_en and drops it at every cycle
       of the wake-up (row ``sequencer_bench``).
   * - DR8
     - A positive common-mode loop through the input stage in the N-P transitions; a CM loop broken
       only at the CMFB output hides it.
     - Medium
     - CMFB loop transconductance above the input stage's CM transconductance, with its pair
       degenerated rather than narrowed; ``cmloop`` breaks both outputs together inside the gain-
       one network.
     - ``cmloop`` through both transitions at every corner, and ``cm_step`` (50 mV source
       common-mode steps at fourteen input common modes through both transitions) at every
       corner.
   * - DR9
     - At release the CMFB saw the source common mode and saturated.
     - Medium
     - The CMFB output current is bounded by its tail, and the post-release budget holds a CM slew.
       The DDA is held at vocm from cmfb_en until out_en, so its integrator starts near its
       working point instead of wound up to a rail (``xschem/cmfb.sch``).
     - ``wake_source_cm`` (wake with the source common mode at 0 V and at VDD, printing the output
       common mode at release and the pins' current while out_en is low) at every corner (project
       rows ``wake_rail_settle`` and ``wake_rail_ready_margin``). The least ready margin is
       51.3 ns, at ss_hot with the source at VDD. The DDA's input error is not printed, because
       the bench reads the top level's ports only.
   * - DR10
     - Model agreement measured over the sequencer's fixed counts hid a 60% settling error.
     - Medium
     - Compare the step's own settling, timed from the step; the model has the loop's second pole.
     - ``model`` at every corner (row ``model_agreement``, worst 4.46% at ff_hot): a 0.5 V
       differential step into the running loop, model and transistors both timed from the step.
       ``tests/test_model.py`` reads model records stretched by 1.5 and 0.6 as 50% and 40%
       (``doc/model.rst``).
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
     - ``core_gm`` (``signoff/core.toml``) and ``gm`` (``signoff/wisgm.toml``) on the extracted core
       at every corner, and ``gm`` with ``--schematic`` for the schematic figure
       (``doc/input_core.rst``).

Second review
-------------

Later readings of the plan and the sequencer against the specification raised the cases below
after the first circuit existed. Each was run on the circuit, and the table keeps it with its fix.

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
       corner. ``ramp_ready`` was met at tt, ss_cold and ff_cold, and at ss_hot and ff_hot the output
       settled 49 and 21 ns after ready, until the longer ready count after a late bias_ok (R4).
   * - S2
     - en low one to three cycles after ready restarted the bias while the synchroniser held the
       old bias_ok: lock-up at ff, 508 ns at tt.
     - High
     - Bias-step falls count only from fresh samples.
     - ``seq``, and ``wake_restart`` at every corner.

Review of the first cut
-----------------------

The first complete circuit was reviewed against the specification at its five corners and beyond
them, at the crossings of its ranges. Each finding was measured on that circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - DC gain 36.5 dB at ff_hot and 61.5 dB at ss_hot against 66. The constant-gm bias raises the
       fold currents 1.7 times at ff_hot, and the top fold source and its cascode cannot both stay
       saturated in the output PMOS's gate drive.
     - High
     - The cascode gates come from diodes at the cascodes' own density stacked on triode devices,
       so the fold sources' drop follows their saturation voltage over the corners, and the
       cascodes are twice as wide at L = 1.5 um (``xschem/summing.sch``). Open-loop gain is 72.8
       dB at ss_hot and 66.7 dB at ff_hot on the extracted core (sign-off run ``ci-2026-12-25c``, ``runs/signoff.md``).
     - ``ol`` and ``wake`` at every corner. The operating-point table ``doc/headroom.rst`` (``make
       headroom``) at ss_cold, ss_hot, ff_hot and ff_hot with 3.0 V, five input common modes,
       where four devices stay short of 100 mV at some points with every row met (pending
       ``headroom_margin``, attempts in the design failures).
   * - R2
     - The CMFB compared the resistor-averaged common mode with vocm by one degenerated pair, not by
       the differential-difference amplifier that the specification names.
     - High
     - The CMFB's error amplifier is a two-stage differential-difference amplifier whose two
       pairs see the outputs through res_high_po attenuators toward vocm (0.15 of the swing),
       each degenerated by 100 kOhm between split tails so that it stays linear to the rails,
       with a Miller capacitor on its second stage (``xschem/cmfb.sch``).
     - ``cmloop`` (row ``cmfb_phase_margin``) and ``cm_swing`` (project row
       ``output_cm_error_swing``) at every corner.
   * - R3
     - Unity-gain frequency 38.7 MHz at ss_hot against 40.
     - Medium
     - The cascodes at L = 1.5 um in place of 3 um move the summing circuit's non-dominant poles
       out. The unity-gain frequency at ss_hot is 41.7 MHz on the extracted core with the
       Miller capacitors unchanged (sign-off run ``ci-2026-12-25c``, ``runs/signoff.md``).
     - ``ol`` at every corner, on the extracted core.
   * - R4
     - On a 40 us supply ramp with en high, ready rose 49 ns (ss_hot) and 21 ns (ff_hot) before the
       output entered its 0.5% band.
     - Medium
     - The sequencer marks bias_ok late when it arrives more than 16 cycles after bias_en, which a
       steady supply within the specification's range never causes (the bias settles within
       150 ns), and then waits 20 cycles from out_en to ready instead of 8
       (``rtl/wake_sequencer.sv``). A bias_ok trip raised to the supply where the output settles
       within 8 cycles (near 2.9 V at ss_hot), with its 100 mV of hysteresis, would leave too little
       room below 3.0 V at the other corners. A wake from a steady supply keeps 8 cycles, so ready
       still rises 471 ns after en at tt and ss_cold (``wake``). On the 40 us ramp ready now
       follows the settled output by 185 ns at ss_hot and 249 ns at ff_hot (``signoff sim
       signoff/wisgm.toml ramp --corner ss_hot|ff_hot``, schematic).
     - ``ramp`` at every corner (project row ``ramp_ready``).
   * - R5
     - Offset sigma 20.4 mV at tt against the 3 mV stretch row.
     - High
     - The bench's gain-one network was part of the figure, so the bench now reads the offset
       across the amplifier's inputs: 11.46 mV at tt on the extracted core (sign-off run ``ci-2026-12-25c``, ``runs/signoff.md``).
       The fixed fold sources are at L = 5 um. The CMFB-controlled units give 8.2 and 7.4 mV and
       stay at L = 1 um, because every longer trial
       cost the common-mode loop more than its margin, and the row stays pending
       (``doc/offset.rst``).
     - ``offset`` with 30 samples at tt (row ``offset_sigma``), the contribution table
       ``doc/offset.rst`` (``make offset-contributions``) and the wake bench under the same 30
       samples (``runs/mismatch_wake.md``).
   * - R6
     - Supply current 1.463 mA at tt, with no room for any fix that adds current.
     - Medium
     - The CMFB draws near its old current after the redesign, and the output stage's quiescent
       current is unchanged; the whole circuit draws 1.379 mA at tt (sign-off run ``ci-2026-12-25c``, ``runs/signoff.md``).
     - ``idd`` at tt (row ``supply_current``) and project row ``supply_current_target`` at 1.40 mA.
   * - R7
     - Six runs of the first review and the crossings of the specification's ranges were not run.
     - Medium
     - Each run built as a bench or a make target, and the crossings run by ``make crossings``.
       The crossings found one failure: at ss_hot with res and cap low the release of the outputs
       kicked the bias lines and tripped bias_ok, so ready never rose. Gate capacitors on nb and pb
       mend it (``xschem/bias.sch``), and every bench meets its rows at every crossing (commit
       6eee091).
     - ``runs/crossings.md``, ``runs/review_runs.md`` and the benches named in the rows of DR1,
       DR3, DR7, DR8 and DR9.
   * - R8
     - The output common mode followed the input common mode by 0.4 to 0.6 V, and at ff_hot with
       3.0 V both outputs fell to 0.06 V with a ground-referenced source.
     - High
     - The DDA integrates the difference between the averaged outputs and vocm and drives the
       reference input of a degenerated pair (22 kOhm between its sources sets its gm, not the
       units' current) whose units cover one pair current a side at ff_hot with 3.0 V. The pair's
       input, not the output common mode, carries the N-to-P transfer: the error is 0.45 mV at tt
       and 0.72 mV at ff_hot with 3.0 V over input common mode 0 V to VDD (``branch``,
       extracted core, sign-off run ``ci-2026-12-25c``, ``runs/signoff.md``).
     - ``branch`` at every corner (project row ``output_cm_error``) and at ff_hot with 3.0 V
       (``output_cm_error_low_supply``), ``ol`` and ``loop`` at ff_hot with 3.0 and 3.3 V in
       ``runs/crossings.md``.
   * - R9
     - With vdd up and vccd absent both inputs of every level shifter's latch were off; at ss_cold
       out_en's shifter resolved high.
     - Medium
     - A vdd-side pull-up gated by the vccd-side input and a keeper on the true output hold every
       shifter disabled while vccd is absent, and a capacitor from the complement output to vdd
       sets the latch disabled on a fast vdd ramp (``xschem/level_shifter.sch``). A disabled
       shifter draws leakage only. An enabled one passes 108 to 165 nA through the pull-up at
       vdd 3.6 V, because a vccd-level gate cannot turn a PMOS on vdd fully off. The pull-up stays,
       because it also returns an enable to its disabled state when vccd falls while it is high,
       and the project row ``shifter_static_current`` is pending (see the design failures).
     - ``supply_order`` at every corner (project rows ``vccd_absent_current`` and
       ``vccd_absent_enables``, the enables held low until the sequencer raises them) and
       ``shifter`` at vdd 3.6 V at every corner (project row ``shifter_static_current``), and at
       vdd 3.0 and 3.6 V with vccd falling while the input is high (``vccd_fall_disables``).

Review of the summing change
----------------------------

Before the summing circuit was redesigned for R8, the chosen change was given with the
specification to a reviewer who had no part in it, to break it with concrete cases. The change
then was a scaled copy of the N-to-P transfer fed forward into the fold units, with the CMFB
trimming what is left. The findings and what became of each:

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A copy pair at one eighth of the width does not reproduce the transfer, because the
       threshold depends on width: the copy's zener sat 79 mV high and its reference 16% high,
       leaving 13 uA a side at tt and 22 uA at ff_hot, or 31 and 45 mV of output common-mode error.
     - High
     - No copy is fed forward. The DDA closes the loop on the output common mode, so the CMFB's
       units need no exact copy of the transfer; its mirrors are built from unit fingers.
     - ``branch`` (project row ``output_cm_error``) at every corner.
   * - C2
     - The CMFB loop's transconductance was capped near 26 uS by units running at a quarter of
       their current, against an input common-mode gm of 208 to 237 uS; at tt with a source at 0 V
       and input common mode 0.825 V the common-mode loop was positive at DC.
     - High
     - Both CMFB pairs are degenerated, and the fast pair's gm is set by 22 kOhm between its
       sources and not by the units' current. The common-mode loop keeps 53.3 degrees at tt and
       49.5 at ff_cold on the extracted core (sign-off run ``ci-2026-12-25c``, ``runs/signoff.md``).
     - ``cmloop`` through both transitions at every corner (row ``cmfb_phase_margin``) and the
       50 mV source common-mode step (``cm_step``).
   * - C3
     - The copy's cancellation rolls off at 14 to 25 MHz and reopens the common-mode loop of DR8.
     - Medium
     - There is no feed-forward copy to roll off. The DDA's integrating path reaches the fast
       pair's strength near 1.5 MHz and the loop crosses unity at 20 to 46 MHz, so the fast pair
       alone sets the crossing.
     - ``cmloop`` at every corner.
   * - C4
     - The supply estimate left out the output stage, whose quiescent current follows the branch
       current (310 to 455 uA a side, about 1.66 mA in all).
     - Medium
     - The supply current is measured on the whole circuit from a transient, output stage
       included: 1.379 mA at tt (sign-off run ``ci-2026-12-25c``, ``runs/signoff.md``).
     - ``idd`` at tt (rows ``supply_current`` and ``supply_current_target``).
   * - C5
     - A cascode-gate diode at the cascode's own density starves its source, which keeps 0.07 V.
     - Medium
     - Each cascode-gate diode runs at its cascode's density on a triode device that adds the
       fold source's drop, so the source keeps its margin.
     - ``doc/headroom.rst`` (``make headroom``).
   * - C6
     - The CMFB's NMOS tail keeps 0.255 V at ss_cold and 0.16 V at full swing.
     - Low
     - The DDA pairs are 24/4 with their bodies on their sources and the fast pair 60/1, which
       leaves the tails 0.2 V or more above saturation at vocm = 1.5 V.
     - ``doc/headroom.rst`` and ``cm_swing`` at every corner.
   * - C7
     - Offset: the fold mirrors give about 3.7 mV near VDD and the fixed sources at L = 3 um about
       3.8 mV.
     - Low
     - The fixed fold sources are at L = 5 um. The CMFB's units stay at L = 1 um: longer units
       slowed the common-mode loop to 22 degrees, and units split off onto a slow path railed the
       outputs at wake-up (see the design failures).
     - ``doc/offset.rst`` and ``offset`` at tt.

Review of the built specification
----------------------------------

Once every row of the specification was met in CI, the circuits, benches, model, sequencer and flow
were reviewed again, with the benches rerun beyond their points. Three findings show a met row
missed outside the points that its bench measures. None of these fixes is built yet, and each
stands in ``signoff/pending`` under the key named below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - Supply current 1.520 mA at tt with input common mode 3.25 V (open loop, outputs at vocm),
       against 1.379 mA at VDD/2, where ``idd`` measures.
     - High
     - Not built: the branch and class-AB current held constant over common mode by construction.
     - Pending ``revision_branch_current``. ``supply_current`` is judged at VDD/2 only.
   * - R11
     - CMFB phase margin 44.79 deg at ff_cold with input common mode 0 V. ``cmloop`` sweeps 0.6 V
       to VDD-0.6 V only.
     - High
     - Not built: the margin recovered at the rails and the sweep widened to 0 V to VDD.
     - Pending ``revision_cmfb_rails``.
   * - R12
     - pd_current reads the vdd pin only. The vccd pin draws 0.049 uA at ff_hot and the sequencer
       about 54 uA with its clock running.
     - High
     - The datasheet says what the figure counts. The clock gate and a bench over every pin are
       not built.
     - Pending ``revision_powered_down_pins``.
   * - R13
     - The CMFB-controlled fold units at L = 1 um give most of the offset and of the output noise.
     - High
     - Not built.
     - ``offset`` at tt (stretch row ``offset_sigma``). Pending ``revision_fold_units``.
   * - R14
     - A slow doublet in the common-mode loop leaves the output common mode 11 to 53 mV off vocm
       at ready with a ground-referenced source.
     - High
     - Not built.
     - Pending ``revision_cm_loop_tail``.
   * - R15
     - High-impedance bias lines, patched by gate capacitors and the timed cascode boost, and an
       undeglitched bias_ok.
     - Medium
     - Not built.
     - ``startup``, ``wake`` and ``ramp`` at every corner. Pending ``revision_bias_lines``.
   * - R16
     - An edge-sensing level shifter draws almost no static current.
     - Medium
     - Not adopted, because it mistakes a vdd rise for a vccd fall (P2).
     - ``shifter`` at every corner. ``shifter_static_current`` stays pending.
   * - R17
     - Minor items: the model's wake comparison and its label, ``tools/ac.py``'s sweep checks, the
       sign of the wake and ramp gain errors, ideal sources in two benches, the schematic gm row
       outside CI, the model's gm table, fold-source diode lengths, dummies in the zener row.
     - Low
     - The restart bench reads its gain error with its sign. The rest is not mended.
     - Pending ``revision_minor``.

Review of the revised plan
--------------------------

The revised plan for the second core, offset trim and the low-power setting was reviewed by
working cases through it. Its fixes are in the plan and none is built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A clock gate alone leaves the IP's powered-down current near 1.5 uA at ff with the clock
       running.
     - High
     - Gate on the clk pin, trim word and lp held on the vdd side. Not built.
     - Pending ``revision_powered_down_pins``.
   * - P2
     - The edge-sensing shifter of R16 fires on a vdd rise with vccd up.
     - High
     - The level-sensing shifter stays. Shifter inputs held low while bias_en is low, not built.
     - ``shifter`` and ``supply_ramp``. Pending ``shifter_static_current`` and
       ``revision_shifter_inputs``.
   * - P3
     - The trim budgets contradict each other, and one code does not hold over common mode.
     - High
     - Not built.
     - Pending ``trim_dac``.
   * - P4
     - The low-power setting cannot keep gm constant at a quarter of the inversion level.
     - High
     - Not built.
     - Pending ``low_power_setting``.
   * - P5
     - A copy of the tails' gate currents is wrong where a tail leaves saturation.
     - High
     - Not built (part of R10's fix).
     - Pending ``revision_branch_current``.
   * - P6
     - The 5-bit count wraps above 31 cycles. The landed counts reach 20 at most.
     - Medium
     - A counter sized for the longest count comes with lp. Not built.
     - ``seq``. Pending ``low_power_setting``.

Planted faults
--------------

Each planted fault is a patch in ``tests/faults`` that sign-off applies to a copy of the project,
rebuilds and runs against the row it names. The core's two faults are in ``signoff/core.toml`` and
the other two in ``signoff/wisgm.toml``.

.. list-table::
   :header-rows: 1

   * - Fault
     - Row that must fail
   * - P pair left at the N pair's width (``p_pair_width.patch``)
     - ``core_gm_ratio``
   * - Crossed finger in the drawn core (``core_crossed_finger.patch``)
     - LVS of ``input_stage``
   * - P-side Miller capacitor CCT on vss in place of the fold node ft (``miller_node.patch``)
     - ``phase_margin``
   * - out_en-to-ready count cut from 8 to 4 cycles (``sequencer_count.patch``)
     - ``sequencer_bench``

With CCT on vss the P output device loses its cascoded Miller path and CCT only loads the output,
so the loop runs faster and with less margin. The figures below are from one run of each bench at
tt on commit dcbdfd3, without the fault and with the patch applied to a clone
(``signoff sim signoff/wisgm.toml loop|model --corner tt``, extracted core). The model takes the
move from its block simulation of the open loop and follows the transistors, so the fault leaves
``model_agreement`` met and fails ``phase_margin``.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Without the fault
     - With the fault
   * - Phase margin, gain-one loop (transistors)
     - 68.5 deg
     - 45.4 deg
   * - Model unity-gain frequency
     - 59.0 MHz
     - 90.6 MHz
   * - Model slew rate
     - 272 V/us
     - 417 V/us
   * - Step settling to 0.5%, model
     - 18.57 ns
     - 28.99 ns
   * - Step settling to 0.5%, transistors
     - 18.54 ns
     - 28.76 ns

At ff_cold, the corner of the lowest margin, the fault takes the phase margin from 64.9 to 38.3 deg
(``signoff sim signoff/wisgm.toml loop --corner ff_cold`` on a copy with the patch).
