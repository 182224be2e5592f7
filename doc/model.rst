Real-number model
=================

The model (``model/wisgm_model.sv``, module ``wisgm_model``) describes wisgm closed at gain one in
its 1 kOhm res_high_po network with 2 pF on each output. Its inputs are the network's sources and
the three vccd-side enables, and its outputs are the amplifier's outputs and ``bias_ok``. It runs in
Icarus (``iverilog -g2012``) on its own fixed step of 10 ps and takes every number from
``wisgm_model_params.svh``, which ``model/extract.py`` writes from block simulations at the corner.

Equations
---------

The loop is written for the differential signals. ``vd`` is the voltage across the amplifier's
inputs, ``src`` and ``out`` are the differential source and output, and ``vicm`` is the input
common mode, the mean of the source and output common modes.

::

   network           d vd / dt = (-(src + out) / 2 - vd) / (R Cin / 2)
   input stage       i = I(vicm) tanh(gm(vicm) vd / I(vicm))
   Miller integrator C dm / dt = i - m / Rm
   zero, pole pair   core = (1 - s / wz) / (1 + 2 d s / wp + s^2 / wp^2) m
   output impedance  out = core + Z(s) (-vd / R),  Z(s) = (Ro + s L) / (1 + 2 do s / wo + s^2 / wo^2)

The unity-gain frequency is gm / (2 pi C) and the slew rate of the differential output is I / C. The
open-loop response was measured with each feedback resistor returned to vocm. In the loop it returns
to an input instead, so the current -vd / R flows into each output through the output impedance. At
high frequencies the source reaches the outputs along this path, and it raises the loop's response
near 100 MHz by about a quarter at tt. Each output is clipped to the swing limits and the Miller
state to the differential swing.

The common mode moves toward vocm while ``cmfb_en`` is high, and toward the common mode that the
open loop takes with the CMFB off while it is low. It moves at the single-ended slew rate I / (2 C),
because the CMFB's own large-signal current is not extracted.

With ``out_en`` low, or before ``bias_ok``, the outputs follow the source (``out_p = src_p``,
``out_m = src_m``) and the loop's state is held there, so the release starts from that point. Each
enable is delayed by the kit buffer and its level shifter. ``bias_ok`` rises the simulated bias time
after ``bias_en`` and falls with it.

Parameters
----------

Every parameter comes from two ngspice decks that ``model/extract.py`` writes and runs at the
corner, through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``. The open-loop deck holds the bias,
input stage, summing circuit, both output stages and the CMFB with the open-loop load (2 pF and
1 kOhm to vocm on each output), fed through the network's input resistors, with a slow servo
holding the differential output at zero. The bias deck holds the whole circuit in its network and
raises ``bias_en`` through its kit buffer, with the CMFB and the outputs off.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Symbol
     - Block simulation
   * - ``table_gm``
     - gm
     - open-loop deck, input common mode 0 V to VDD in 12 steps, signal current into the fold nodes
       at 1 MHz
   * - ``table_steering``
     - I
     - same points, servo open and 1 V differential input, so each pair steers its whole tail
   * - ``MILLER_C``
     - C
     - open-loop response at vocm, gm / (2 pi f \|A\|) at 1 MHz
   * - ``MILLER_R``
     - Rm
     - DC gain over gm, the DC gain from the response's first point at 100 Hz
   * - ``ZERO_HZ``, ``SECOND_POLE_HZ``, ``SECOND_DAMPING``
     - wz, wp, d
     - least-squares fit of the open-loop response divided by the integrator, 5 to 300 MHz
   * - ``INPUT_C``, ``NETWORK_R``
     - Cin, R
     - input admittance over the same band, and the network resistor at DC
   * - ``OUTPUT_R``, ``OUTPUT_L``, ``OUTPUT_POLE_HZ``, ``OUTPUT_DAMPING``
     - Ro, L, wo, do
     - least-squares fit of the output impedance, equal and opposite currents into the outputs,
       1 MHz to 1 GHz
   * - ``SWING_HIGH``, ``SWING_LOW``
     -
     - outputs with the servo open and 1 V differential input at vocm
   * - ``FREE_CM``
     -
     - output common mode with the CMFB disabled
   * - ``SHIFTER_DELAY``, ``BIAS_DELAY``
     -
     - bias deck, from ``bias_en`` at vccd/2 to the shifted enable at VDD/2 and to ``bias_ok`` at
       vccd/2

The Miller capacitance is read from the loop's own response, so it changes with the node that the
Miller capacitors are tied to. With CCT moved from the cascode's source (ft) to the output device's
gate, on a scratch copy, the model's unity-gain frequency at tt fell from 59.0 to 54.8 MHz, the
damping of its pole pair rose from 0.58 to 0.91, its settling time moved from 18.6 to 18.0 ns and
the transistors' from 18.5 to 19.2 ns (``signoff sim signoff/wisgm.toml model --corner tt``, extracted core).

Comparison with the transistors
-------------------------------

The ``model`` bench (``benches/model.py``) runs the extraction, then the model testbench
``benches/model_tb.sv`` in Icarus with the sequencer, then a transient of the whole circuit on
transistors. The transistor run holds the enables high through the kit buffers and starts from the
operating point of the running loop, with the source at -0.25 V differential around vocm. At 150 ns
the source steps to +0.25 V in 1 ns. The model testbench wakes the amplifier through the sequencer
with 0.5 V differential, returns the source to -0.25 V at 1000 ns and makes the same step at 1500 ns.

Both settling times are taken from the source's mid crossing until the differential output stays
within 0.5% of its final value. The output must move against the source by the step's size within
20%, and must neither leave the band nor drift by half of it over the last 40 ns. The row
``model_agreement`` reads ``settle_error_pct``, the difference as a share of the transistors' time.

The table is from ``signoff sim signoff/wisgm.toml model --corner C -j 1`` for each corner. The
model figures come from the model in Icarus with the parameters extracted at the corner. The
transistor figure is the whole circuit with the input core from its extraction and every other
block from its schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - ``settle_error_pct``, limit 15
     - 0.16
     - 0.10
     - 0.22
     - 0.47
     - 4.46
   * - ``model_settle_ns``, model
     - 18.57
     - 25.98
     - 26.21
     - 11.92
     - 11.41
   * - ``transistor_settle_ns``, extracted core
     - 18.54
     - 26.01
     - 26.27
     - 11.86
     - 10.92
   * - ``ugf_mhz``, model
     - 59.0
     - 45.5
     - 45.8
     - 77.2
     - 72.9
   * - ``gm_ratio``, model table
     - 1.106
     - 1.124
     - 1.144
     - 1.104
     - 1.137
   * - ``slew_v_per_us``, model, differential
     - 272
     - 161
     - 237
     - 320
     - 436
   * - ``second_pole_mhz``, model
     - 296
     - 245
     - 262
     - 341
     - 334
   * - ``zero_mhz``, model, right half plane
     - 182
     - 154
     - 155
     - 216
     - 211
   * - ``swing_v``, model, each output
     - 3.15
     - 2.88
     - 2.85
     - 3.44
     - 3.41
   * - ``wake_ns``, model, en to 0.5%
     - 320
     - 329
     - 329
     - 314
     - 313

A corner takes about 40 s of CPU time, most of it in the two extraction decks and the transistor
step.

Limits of the model
-------------------

- The wake-up holds no release transient of the output stage. The transistors' wake at tt settles
  in 398 ns from en (``signoff sim signoff/wisgm.toml wake --corner tt``, extracted core) against
  the model's 320 ns. On transistors the output starts to move about 10 ns after ``out_en``, its
  first swing overshoots by 0.7 V, and about 80 ns after release, near the end of the cascode gate
  boost, a kick of 3 mV takes it out of the band once more.
- The loop's parameters are those at vocm. Only gm and the steering current follow the input common
  mode.
- The common mode has no loop of its own and moves at the single-ended slew rate.
