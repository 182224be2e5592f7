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
``out_m = src_m``) and the loop's state is held there. ``bias_en`` and ``cmfb_en`` are delayed by the
kit buffer and its level shifter. ``bias_ok`` rises the simulated bias time after ``bias_en`` and
falls with it. The bias time is held in the variable ``bias_delay``, which the sequencer bench sets
to 35 ns, near the transistors' figure at ff, for its restart cases.

Release
-------

On transistors the output stage does not drive at once. Its gates come off the rails and the
class-AB control starts, and then the outputs fall faster than the loop's slew rate and overshoot
by most of the step, because the loop has wound up meanwhile. Near the end of the cascode gate
boost's timer the outputs get one short kick. The model carries these in three phases, counted from
``out_en`` on the vccd side (``vd0`` is the held output and ``vf = -src`` the loop's value):

::

   held          t < Td             out = src
   first edge    until out = vp     d out / dt = -Se sign(src),  vp = vf + Ov (vf - vd0)
   loop          after              loop equations from out = vp, integrator and core at vp
   late kick     t >= Tk            out += Ks out(Tk) exp(-(t - Tk) / tk), outside the loop

During the edge the loop's state follows the output, so the loop takes over from the peak with no
step. The kick is added to the outputs only and the loop does not see it. Its size is taken as a
share of the output.

Parameters
----------

Every parameter comes from two ngspice decks that ``model/extract.py`` writes and runs at the
corner, through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``. The open-loop deck holds the bias,
input stage, summing circuit, both output stages and the CMFB with the open-loop load (2 pF and
1 kOhm to vocm on each output), fed through the network's input resistors, with a slow servo
holding the differential output at zero. The bias deck holds the whole circuit in its network and
raises ``bias_en`` through its kit buffer, with the CMFB and the outputs off. The release deck holds
the whole circuit in its network with a 0.5 V differential source, bias and CMFB on and settled from
the operating point, and raises ``out_en`` through its kit buffer at 10 ns. It runs 300 ns, past
the boost's timer at every corner, in about 4 s.

The output's level shifter drives every ``out_en`` switch and is slower than the bias shifter, so
the model applies no shifter delay to ``out_en`` and its release times include the shifter.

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
   * - ``RELEASE_DELAY``
     - Td
     - release deck, from ``out_en`` at vccd/2 to where the tangent at the steepest point of the
       first edge leaves the held level
   * - ``RELEASE_SLEW``
     - Se
     - release deck, steepest slope of the first edge
   * - ``RELEASE_OVERSHOOT``
     - Ov
     - release deck, first peak beyond the final level as a share of the step
   * - ``KICK_TIME``, ``KICK_SHARE``, ``KICK_TAU``
     - Tk, Ks, tk
     - release deck, largest excursion once the output has stayed within 0.5% for 10 ns, its
       time from ``out_en``, its size as a share of the final output, and its time to fall to 1/e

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
within 0.5% of its final value.

The wake-up is compared as well. ``wake_ns`` is the model's time from ``en`` to 0.5%.
``transistor_wake_ns`` is the model testbench's time from ``en`` to ``out_en``, which the sequencer
sets, plus the release deck's time from ``out_en`` to 0.5%. ``wake_error_pct`` is their difference
as a share of the transistors' time, with a target of 15%. ``release_ns`` and
``transistor_release_ns`` are the two times from ``out_en`` alone. The model testbench's clock rises
at 10 ns and every 20 ns after, as in the wake bench. The output must move against the source by the step's size within
20%, and must neither leave the band nor drift by half of it over the last 40 ns. The row
``model_agreement`` reads ``settle_error_pct``, the difference as a share of the transistors' time.

The table is from ``signoff sim signoff/wisgm.toml model --corner C -j 1`` for each corner. The
model figures come from the model in Icarus with the parameters extracted at the corner. The
transistor figures are the whole circuit with the input core from its extraction and every other
block from its schematic. The release parameters are those written at the corner.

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
   * - ``wake_error_pct``, target 15
     - 0.09
     - 0.08
     - 0.10
     - 0.08
     - 0.17
   * - ``wake_ns``, model, en to 0.5%
     - 396.7
     - 414.9
     - 419.9
     - 377.2
     - 378.6
   * - ``transistor_wake_ns``, extracted core
     - 397.1
     - 415.2
     - 420.3
     - 377.5
     - 377.9
   * - ``release_ns``, model, out_en to 0.5%
     - 86.7
     - 104.8
     - 109.9
     - 67.1
     - 68.6
   * - ``transistor_release_ns``, extracted core
     - 87.0
     - 105.1
     - 110.3
     - 67.4
     - 67.9
   * - ``RELEASE_DELAY``, ns
     - 12.2
     - 14.3
     - 14.6
     - 10.2
     - 8.7
   * - ``RELEASE_SLEW``, V/us, differential
     - 463
     - 399
     - 289
     - 801
     - 253
   * - ``RELEASE_OVERSHOOT``, share of the step
     - 0.76
     - 0.90
     - 0.43
     - 1.05
     - 0.35
   * - ``KICK_TIME``, ns
     - 86.1
     - 103.7
     - 109.3
     - 66.4
     - 67.3
   * - ``KICK_SHARE``, %
     - -0.71
     - -0.91
     - -0.70
     - -0.78
     - -0.79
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

The whole-circuit wake bench at tt settles in 398.3 ns from ``en``
(``signoff sim signoff/wisgm.toml wake --corner tt -j 1``, extracted core), against 397.1 ns for the
sum above and 396.7 ns for the model.

With the kick in the model, the sequencer bench's check that the output is within 0.5% when
``ready`` rises has weight. At tt the model settles 87.0 ns after ``out_en`` and ``ready`` rises
after 160 ns (``signoff sim signoff/wisgm.toml seq --corner tt -j 1``). With ``ready`` cut to 4
cycles after ``out_en`` that check fails on its own, with ``ready`` 80 ns after ``out_en``, as well
as the count check.

A corner takes about 45 s of CPU time, most of it in the three extraction decks and the transistor
step.

Limits of the model
-------------------

- The release is extracted at 0.5 V differential, the level of the wake and sequencer benches. The
  overshoot and the kick are scaled with the step and the output at other levels, which has not
  been checked on transistors.
- The first edge is a straight line at the steepest slope, and the small dip of about 50 mV that
  the transistors show before it is left out.
- At ss_hot and ff_hot the transistors hold a shoulder after the peak that the model's loop does
  not, so the model returns to the band earlier. The release time is set by the kick at every
  corner, so this does not show in ``release_ns``.
- The release's settling time is set by ``KICK_TIME``, which is measured directly, so
  ``wake_error_pct`` checks the composition of the wake more than the loop.
- The loop's parameters are those at vocm. Only gm and the steering current follow the input common
  mode.
- The common mode has no loop of its own and moves at the single-ended slew rate.
