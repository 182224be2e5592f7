wisgm datasheet
===============

wisgm is a fully differential rail-to-rail amplifier on the SKY130 g5v0d10v5 devices. It buffers
the laser-monitor and receive-signal-strength channels of an optical-link transceiver into a
sampling ADC, closed at gain one through 1 kOhm res_high_po resistors with 2 pF on each output.
An electronic zener between the tails of the N and P input pairs holds the sum of their
gate-source voltages, so the input stage's gm, and with it the unity-gain frequency, stays within
20% from 0 V to VDD (after Hogervorst, Tero and Huijsing, "Compact CMOS constant-gm rail-to-rail
input stage with gm-control by an electronic zener diode", Fig. 5 and Fig. 7).

The signal path is the zener-controlled input stage, a folded-cascode summing circuit with a
floating current source, and two class-AB output stages with cascoded Miller compensation. A
continuous-time CMFB senses the outputs through res_high_po resistors and holds their common
mode at vocm with a differential-difference error amplifier. A constant-gm bias generator with
start-up and power-down feeds every block. A wake-up sequencer in sky130_fd_sc_hd on vccd
releases the bias, then the CMFB, then the outputs, and raises ready once the output has settled.

Operating range
---------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - vdd
     - 3.0 to 3.6 V
   * - vccd
     - 1.60 to 1.95 V
   * - Temperature
     - -20 to 85 C
   * - Input common mode
     - 0 V to VDD
   * - Output swing, each output
     - 0.2 V to VDD-0.2 V
   * - Load, each output
     - 2 pF and the 1 kOhm feedback resistor
   * - Sequencer clock
     - 50 MHz

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Function
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V
     - analog supply and ground
   * - vccd
     - supply
     - 1.60 to 1.95 V
     - logic supply of the sequencer and the shifters' inputs
   * - inp, inm
     - input
     - vdd
     - amplifier inputs, 0 V to VDD
   * - outp, outm
     - output
     - vdd
     - differential outputs
   * - vocm
     - input
     - vdd
     - output common-mode reference, VDD/2 nominal
   * - en
     - input
     - vccd
     - wake request to the sequencer, asynchronous
   * - clk
     - input
     - vccd
     - sequencer clock
   * - rst_n
     - input
     - vccd
     - sequencer reset, asynchronous, active low
   * - ready
     - output
     - vccd
     - output settled
   * - bias_en, cmfb_en, out_en
     - sequencer to amplifier
     - vccd
     - enables, shifted to vdd inside the amplifier
   * - bias_ok
     - amplifier to sequencer
     - vccd
     - bias current and the zener stack's replica established

Wake-up
-------

The sequencer releases bias_en, waits for bias_ok and at least 9 clock cycles, releases cmfb_en,
then out_en 4 cycles later, and raises ready 8 cycles after out_en. When bias_ok comes more than 16
cycles after bias_en, as on a supply ramp with en held high, ready waits 20 cycles after out_en.
en falling drops out_en, cmfb_en and bias_en on successive cycles and clears ready at once.
bias_ok falling returns the sequencer to power-down. With out_en low the outputs are high
impedance and follow the source through the network, and the whole circuit draws only leakage
from vdd once bias_en is low.

en has no minimum low time. A pulse of one cycle still runs the whole power-down, and with en
high again the sequencer holds bias_en low for one cycle and starts again from the bias step. A
bias_ok lost for one cycle does the same. The wake from en's last rise is longest when en was low
for one cycle, because the power-down is still running when en returns (row ``restart_settle``).

Figures
-------

Every row of the specification and every project row is listed with its limit, its value at the
typical corner (tt, 3.3 V, 27 C) and its worst value over the row's own corners. The corners are
tt, ss_cold (ss, 3.0 V, -20 C, resistors and capacitors high), ss_hot (ss, 3.0 V, 85 C), ff_cold
(ff, 3.6 V, -20 C, resistors and capacitors low) and ff_hot (ff, 3.6 V, 85 C). The source column
says what was simulated:

- extracted core: ngspice on transistors, with the input core (both pairs, their tails and the
  zener) from its Magic extraction and every other block from its schematic with estimated wire
  loads;
- schematic: ngspice on the schematic netlists alone, for benches that hold no input core, and the
  input-stage gm ratio on the schematic core, which the specification also asks for;
- model: the real-number SystemVerilog model in Icarus, with its parameters from block simulations
  at the same corner;
- RTL in Icarus and routed block: the sequencer's testbench and its OpenROAD flow.

.. figure table start
   Written by tools/datasheet.py from sign-off run ci-2026-12-25e and ci-2026-12-25e schematic gm.

.. list-table:: Figures, sign-off run ci-2026-12-25e
   :header-rows: 1

   * - Figure (row)
     - Limit
     - tt
     - Worst, where
     - Source
     - Run
     - Status
   * - closed-loop differential gain error after wake-up, whole circuit, typical corner (function_tt)
     - at most 1 %
     - 0.0311 %
     - 0.0311 %, tt
     - extracted core
     - ci-2026-12-25e
     - met
   * - closed-loop differential gain error after wake-up, whole circuit, every corner (function)
     - at most 1 %
     - 0.0311 %
     - 0.0864 %, ff_hot
     - extracted core
     - ci-2026-12-25e
     - met
   * - unity-gain frequency max/min over input common mode 0 V to VDD, open loop (ugf_spread)
     - at most 1.2
     - 1.092
     - 1.148, ss_hot
     - extracted core
     - ci-2026-12-25e
     - met
   * - input-stage gm max/min over input common mode 0 V to VDD (gm_ratio)
     - at most 1.2
     - 1.107
     - 1.156, ss_hot
     - extracted core
     - ci-2026-12-25e
     - met
   * - open-loop unity-gain frequency, lowest over input common mode 0 V to VDD (ugf)
     - at least 40 MHz
     - 56.74 MHz
     - 41.73 MHz, ss_hot
     - extracted core
     - ci-2026-12-25e
     - met
   * - phase margin of the gain-one loop, worst input common mode (phase_margin)
     - at least 55 deg
     - 68.54 deg
     - 64.86 deg, ff_cold
     - extracted core
     - ci-2026-12-25e
     - met
   * - open-loop differential DC gain, lowest over input common mode 0.2 V to VDD-0.2 V (dc_gain)
     - at least 66 dB
     - 74.79 dB
     - 66.74 dB, ff_hot
     - extracted core
     - ci-2026-12-25e
     - met
   * - enable to differential output within 0.5% of final, 0.5 V differential input, sequencer running (settle)
     - at most 500 ns
     - 398.3 ns
     - 421.5 ns, ss_hot
     - extracted core
     - ci-2026-12-25e
     - met
   * - supply current powered down (pd_current)
     - at most 1 uA
     -  
     - 0.00358 uA, ff_hot
     - extracted core
     - ci-2026-12-25e
     - met
   * - supply current enabled, from a transient (supply_current)
     - at most 1.5 mA
     - 1.379 mA
     - 1.379 mA, tt
     - extracted core
     - ci-2026-12-25e
     - met
   * - phase margin of the common-mode feedback loop, worst input common mode (cmfb_phase_margin)
     - at least 45 deg
     - 53.3 deg
     - 49.48 deg, ff_cold
     - extracted core
     - ci-2026-12-25e
     - met
   * - phase margin of the electronic zener's control loop (zener_phase_margin)
     - at least 45 deg
     - 71.5 deg
     - 69.43 deg, ff_hot
     - extracted core
     - ci-2026-12-25e
     - met
   * - bias current within 5% of final after enable or supply ramp, worst case (bias_startup)
     - at most 150 ns
     - 95.33 ns
     - 123.6 ns, ss_cold
     - schematic
     - ci-2026-12-25e
     - met
   * - settling time to 0.5% of the 0.5 V differential step, model against transistors (model_agreement)
     - at most 15 %
     - 0.1648 %
     - 4.461 %, ff_hot
     - model against extracted core
     - ci-2026-12-25e
     - met
   * - self-checking sequencer bench around the amplifier model, Icarus (sequencer_bench)
     - at most 0
     - 0
     - 0
     - RTL in Icarus
     - ci-2026-12-25e
     - met
   * - outputs unknown after reset, Icarus (sequencer_reset)
     - at most 0
     - 0
     - 0
     - RTL in Icarus
     - ci-2026-12-25e
     - met
   * - violations after routing, OpenROAD flow on sky130_fd_sc_hd (flow_routing)
     - at most 0
     - 0
     - 0
     - routed block, OpenROAD
     - ci-2026-12-25e
     - met
   * - worst setup slack at the slow and fast corners, 5% derate (flow_setup_slack)
     - at least 0 ns
     - 9.316 ns
     - 9.316 ns
     - routed block, OpenROAD
     - ci-2026-12-25e
     - met
   * - worst hold slack at the slow and fast corners, 5% derate (flow_hold_slack)
     - at least 0 ns
     - 0.1054 ns
     - 0.1054 ns
     - routed block, OpenROAD
     - ci-2026-12-25e
     - met
   * - input offset sigma, untrimmed, fixed-seed mismatch (offset_sigma, stretch)
     - at most 3 mV
     - 11.46 mV
     - 11.46 mV, tt, sigma of 30 samples
     - extracted core
     - ci-2026-12-25e
     - open (stretch)
   * - total harmonic distortion, 1.2 Vpp differential at 1 MHz, closed loop (thd, stretch)
     - at most -60 dBc
     - -86.83 dBc
     - -69.13 dBc, ss_cold
     - extracted core
     - ci-2026-12-25e
     - met
   * - ready rises after the differential output has settled to 0.5% (ready_margin)
     - at least 0 ns
     - 72.92 ns
     - 49.71 ns, ss_hot
     - extracted core
     - ci-2026-12-25e
     - met
   * - enable level shifter, both edges, vccd 1.60 V with vdd raised to 3.6 V, slow and cold (shifter_high_vdd)
     - at most 5 ns
     -  
     - 2.98 ns, ss_cold vdd=3.6
     - schematic
     - ci-2026-12-25e
     - met
   * - supply current of one enable level shifter after 2 us enabled and after 2 us disabled at vdd 3.6 V, leakage only, as the design review allows no static current once vccd is up (shifter_static_current)
     - at most 5 nA
     - 122.8 nA
     - 164.7 nA, ss_cold vdd=3.6
     - schematic
     - ci-2026-12-25e
     - missed
   * - highest true output of an enable level shifter, as a share of vdd, 1 to 2 us after vccd has ramped from its level to 0 V over 1 us with the input high (vccd_fall_disables)
     - at most 10 %
     - 8.38e-05 %
     - 0.000487 %, ff_cold vdd=3.0
     - schematic
     - ci-2026-12-25e
     - met
   * - differential output within 0.5% of final after en's last rise, en low for 1, 2 and 3 clock cycles after ready, 0.5 V differential (restart_settle)
     - at most 500 ns
     - 448 ns
     - 471.1 ns, ss_hot low_cycles=1
     - extracted core
     - ci-2026-12-25e
     - met
   * - ready returns after the differential output has settled to 0.5%, en low for 1, 2 and 3 clock cycles after ready (restart_ready_margin)
     - at least 0 ns
     - 72.9 ns
     - 49.71 ns, ss_hot low_cycles=1
     - extracted core
     - ci-2026-12-25e
     - met
   * - closed-loop differential gain error after en low for 1, 2 and 3 clock cycles after ready (restart_function)
     - at most 1 %
     - 0.0311 %
     - 0.08626 %, ff_hot low_cycles=1
     - extracted core
     - ci-2026-12-25e
     - met
   * - time with ready high while the differential output is outside 0.5% of final, slow supply ramp with en high (ramp_ready)
     - at most 0 ns
     - 0 ns
     - 0 ns, tt
     - extracted core
     - ci-2026-12-25e
     - met
   * - output current with bias and CMFB on and out_en low, before and after a 0.2 V source step (hold_output_current)
     - at most 1 uA
     - 3.7e-05 uA
     - 0.00253 uA, ff_hot
     - extracted core
     - ci-2026-12-25e
     - met
   * - output impedance with bias and CMFB on and out_en low (hold_output_impedance)
     - at least 100 kOhm
     - 6.57e+07 kOhm
     - 1.75e+06 kOhm, ff_hot
     - extracted core
     - ci-2026-12-25e
     - met
   * - vdd at which bias_ok first rises, supply ramped at 3 V/ms with bias_en high; the zener stack holds about 2.3 V of thresholds and its tail a saturation voltage more (bias_ok_supply)
     - at least 2.5 V
     - 2.615 V
     - 2.568 V, ff_cold
     - schematic
     - ci-2026-12-25e
     - met
   * - bias_ok at the end of the same ramp, 0.9 of the lowest vccd (bias_ok_rises)
     - at least 1.44 V
     - 1.8 V
     - 1.6 V, ss_cold
     - schematic
     - ci-2026-12-25e
     - met
   * - highest vdd-side enable, as a share of vdd, with vdd up and vccd absent and then ramped, until the sequencer's reset is released (vccd_absent_enables)
     - at most 10 %
     - 0.00869 %
     - 0.01419 %, ss_cold
     - extracted core
     - ci-2026-12-25e
     - met
   * - supply current with vdd up and vccd absent, held to the powered-down limit (vccd_absent_current)
     - at most 1 uA
     - 0.01529 uA
     - 0.03696 uA, ff_hot
     - extracted core
     - ci-2026-12-25e
     - met
   * - supply current enabled at tt, held below the specification's limit to leave room for mismatch and the fixes of gain and common mode (supply_current_target)
     - at most 1.4 mA
     - 1.379 mA
     - 1.379 mA, tt
     - extracted core
     - ci-2026-12-25e
     - met
   * - summing-branch current max/min over input common mode 0 V to VDD, gain-one loop, worst cascode (branch_ratio)
     - at most 1.5
     - 1.368
     - 1.443, ss_hot
     - extracted core
     - ci-2026-12-25e
     - met
   * - output common mode against vocm, worst over input common mode 0 V to VDD, gain-one loop (output_cm_error)
     - at most 25 mV
     - 0.45 mV
     - 1.78 mV, ss_cold
     - extracted core
     - ci-2026-12-25e
     - met
   * - output common mode against vocm over input common mode 0 V to VDD, gain-one loop, fast and hot at 3.0 V (output_cm_error_low_supply)
     - at most 25 mV
     -  
     - 0.72 mV, ff_hot vdd=3.0
     - extracted core
     - ci-2026-12-25e
     - met
   * - differential output within 0.5% of final after en, 0.5 V differential, source common mode at 0 V and at VDD (wake_rail_settle)
     - at most 500 ns
     - 399.2 ns
     - 422.1 ns, ss_hot source_share=1
     - extracted core
     - ci-2026-12-25e
     - met
   * - ready rises after the differential output has settled to 0.5%, source common mode at 0 V and at VDD (wake_rail_ready_margin)
     - at least 0 ns
     - 72.02 ns
     - 49.06 ns, ss_hot source_share=1
     - extracted core
     - ci-2026-12-25e
     - met
   * - time with ready high while the differential output is outside 0.5% of final, vdd ramped from 0 V in 100 ns and in 10 us with en high (supply_ramp_ready)
     - at most 0 ns
     -  
     - 0 ns, ss_cold ramp_time=1e-07
     - extracted core
     - ci-2026-12-25e
     - met
   * - output common mode against vocm, worst over three periods of full-swing 1 MHz differential output, gain-one loop (output_cm_error_swing)
     - at most 25 mV
     - 4.442 mV
     - 9.039 mV, ff_hot
     - extracted core
     - ci-2026-12-25e
     - met
   * - input-stage gm max/min over input common mode 0 V to VDD, extracted core (core_gm_ratio)
     - at most 1.2
     - 1.107
     - 1.156, ss_hot
     - extracted core
     - ci-2026-12-25e
     - met
   * - input-stage gm max/min over input common mode 0 V to VDD (gm_ratio_schematic)
     - at most 1.2
     - 1.107
     - 1.156, ss_hot
     - schematic
     - ci-2026-12-25e schematic gm
     - met

.. figure table end

pd_current and supply_current count the vdd pin alone, in the gain-one loop with the source common
mode at vocm and zero differential input. The vccd pin and the sequencer are not counted, and with
the input common mode near VDD the enabled current exceeds 1.5 mA.

The model's own figures come from the ``model`` bench of the same run. At each corner the bench
simulates the blocks for the model's parameters, runs the model in Icarus, and runs the same step and
wake-up on transistors (extracted core), so each model figure is listed beside its transistor
counterpart where the bench measures one. How each parameter is extracted is in the model note.

.. model table start
   Written by tools/datasheet.py from the model bench of sign-off run ci-2026-12-25e.

.. list-table:: Model figures at each corner, sign-off run ci-2026-12-25e
   :header-rows: 1

   * - Figure
     - Unit
     - Source
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - input-stage gm max/min over common mode (model.gm_ratio)
     -  
     - model
     - 1.106
     - 1.124
     - 1.144
     - 1.104
     - 1.137
   * - unity-gain frequency at vocm, gm over Miller capacitance (model.ugf_mhz)
     - MHz
     - model
     - 59.01
     - 45.53
     - 45.83
     - 77.17
     - 72.94
   * - second pole of the fitted pole pair (model.second_pole_mhz)
     - MHz
     - model
     - 296.1
     - 245.5
     - 261.7
     - 341.2
     - 333.6
   * - differential slew rate, tail current over Miller capacitance (model.slew_v_per_us)
     - V/us
     - model
     - 271.5
     - 161
     - 236.6
     - 319.6
     - 436
   * - differential output swing (model.swing_v)
     - V
     - model
     - 3.151
     - 2.884
     - 2.852
     - 3.445
     - 3.406
   * - en to output within 0.5% (model.wake_ns)
     - ns
     - model
     - 396.7
     - 414.9
     - 419.9
     - 377.1
     - 378.6
   * - en to output within 0.5% (model.transistor_wake_ns)
     - ns
     - extracted core
     - 397.1
     - 415.2
     - 420.3
     - 377.4
     - 377.9
   * - 0.5 V differential step to 0.5% (model.model_settle_ns)
     - ns
     - model
     - 18.57
     - 25.98
     - 26.21
     - 11.92
     - 11.41
   * - 0.5 V differential step to 0.5% (model.transistor_settle_ns)
     - ns
     - extracted core
     - 18.54
     - 26.01
     - 26.27
     - 11.86
     - 10.92

.. model table end

Curves
------

.. figure:: plots/gm_ugf_cm.png

   Input-stage gm and open-loop unity-gain frequency against input common mode at the five
   corners.

.. figure:: plots/open_loop.png

   Open-loop differential response at the corner of the lowest unity-gain frequency.

.. figure:: plots/wake.png

   Wake-up from power-down at tt with the sequencer running and a 0.5 V differential source.

.. figure:: plots/wake_restart.png

   Restart after en was low for a few cycles with ready high, in the case of the longest settling
   from en's last rise (row ``restart_settle``).

.. figure:: plots/spectrum.png

   Harmonics of the 1.2 Vpp differential output at 1 MHz, closed loop, tt.

.. figure:: input_stage.png

   The drawn input core: the N and P pairs as common-centroid quads with dummies, their tails
   and the zener (``make layout-image``).

.. figure:: sequencer_layout.png
   :width: 50%

   The wake-up sequencer after the stock OpenROAD flow on sky130_fd_sc_hd, 50 um by 50 um
   (``make flow-image``).

Each curve names the run that made it. The curves and the figure table are written by
``make datasheet RUN=<name>`` from a sign-off run left in ``build/signoff``.
