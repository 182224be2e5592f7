Input offset
============

The offset bench closes the amplifier at gain one in its 1 kOhm res_high_po network with zero
differential input and solves the operating point at input common modes of 0.1, 0.5 and 0.9 VDD. At
each point it reads the differential voltage across the amplifier's own inputs (``vos_at_0.1`` and
so on), and ``vos_mv`` is the one at the common mode where it is largest in that sample. The
specification's stretch row asks for a sigma of at most 3 mV over 30 fixed-seed mismatch samples at
tt.

What the row measures
---------------------

The specification places the 1 kOhm network in the closed-loop bench, which drives the amplifier,
and the row asks for the amplifier's input offset. The network is therefore outside the measured
circuit, and its own mismatch is not part of the row. It still matters to the bench, because at 0.1
and 0.9 VDD the source common mode lies far from vocm and each output drives (VDD - 2 Vicm)/2 kOhm,
about 1.3 mA at tt, through its feedback resistor. A mismatch between the small feedback resistors
(W 1.41 um, L 3.14 um) turns that current into a differential output error, which half the
differential output would report as an offset of 20.3 mV sigma.

The bench therefore keeps the network, with its mismatch, its DC currents and the same common
modes, and reads the offset where the loop holds it, across the amplifier's inputs. There the loop
leaves the offset plus the differential output divided by the open-loop gain, which is below 0.06
mV for the largest loop errors seen. Half the differential output is printed apart as
``loop_error_mv`` (sign chosen so that it equals the offset where the network is exact), and the
row does not read it. Earlier revisions of the bench printed only the loop error as ``vos_mv``, so
their figures (20.4 mV in the design review, 18.7 mV before the summing circuit's redesign and 29.1
mV just after it) include the network. With mismatch on the amplifier alone the two
readings are equal at every common mode, and with mismatch on the network alone the offset stays
below 0.001 mV (table below). With both, they still differ by up to 1.0 mV at 0.5 VDD, where the
network carries no DC current of its own, because the network's mismatch acts on the output
common-mode and differential currents that the amplifier's mismatch sets.

Contributions
-------------

We find where the offset comes from by rerunning the sign-off's own deck with mismatch on one group
of devices at a time. The kit divides every device's mismatch draw by the square root of area times
``mult``, and ``mult`` enters nowhere else, so each device outside the group gets ``mult=1e12``.
Its draw stays in the random sequence, scaled by 1e-6, so every group sees the same draws that it
sees in the whole run. Seed 1 with every device active must reproduce the sign-off's own first
sample, and a run with every device muted must not move between seeds, or the table is not written.
A cell whose sigma exceeds 0.25 mV is split again by gate net and polarity.

The table below is from the tool behind ``make offset-contributions``, run as ``python3
tools/offset_contributions.py --out build/offset --jobs 6`` (bench ``offset`` of
``signoff/wisgm.toml`` at tt, seeds 1 to 30) at commit ff45bab, on the final circuit with the
CMFB's 22 kOhm fast pair, the DDA preset, the cascode gate boost and the gate capacitors on nb and
pb. The input core is its extraction and every other
block is its schematic with estimated wire loads. Its output is ``build/offset/contributions.md``
and ``contributions.csv``, and the run took 9 minutes with six jobs.

Each figure is the input offset sigma in mV that the group causes alone. A sigma from 30 samples is
known to about 13%. The worst-CM column is the sigma of each sample's worst common mode, as the row
judges it, and does not add in quadrature. The last column is the same statistic for the loop
error.

.. list-table::
   :header-rows: 1
   :widths: 26 34 8 8 8 8 8

   * - Group
     - Devices
     - 0.1 VDD
     - 0.5 VDD
     - 0.9 VDD
     - worst CM
     - loop error
   * - CMFB-controlled bottom units
     - MBCP, MBCM, MCMN
     - 8.152
     - 6.446
     - 3.942
     - 8.152
     - 8.152
   * - CMFB-controlled top units
     - MTCP, MTCM, MCMP
     - 4.974
     - 6.348
     - 7.404
     - 7.404
     - 7.404
   * - Top fold sources
     - MTFP, MTFM, with MNCASS and MFSNS on the same gate line
     - 0.756
     - 0.715
     - 0.707
     - 0.756
     - 0.756
   * - Bottom fold sinks
     - MBFP, MBFM, with MPCASS and MFSPS on the same gate line
     - 0.827
     - 0.792
     - 0.799
     - 0.827
     - 0.827
   * - P cascodes and their gate
     - MPCP, MPCM, MPCAS, MPCR
     - 0.030
     - 0.055
     - 0.085
     - 0.085
     - 0.085
   * - N cascodes and their gate
     - MNCP, MNCM, MNCAS, MNCR
     - 0.082
     - 0.052
     - 0.024
     - 0.082
     - 0.082
   * - Floating current sources
     - MFPP, MFPM, MFNP, MFNM and their gate diodes
     - 0.001
     - 0.000
     - 0.002
     - 0.002
     - 0.002
   * - Summing circuit, whole cell
     - 64 devices
     - 10.693
     - 10.193
     - 9.255
     - 11.368
     - 11.368
   * - N input pair
     - 8 extracted devices on inp and inm
     - 0.000
     - 0.590
     - 1.256
     - 1.256
     - 1.256
   * - P input pair
     - 8 extracted devices on inp and inm
     - 1.504
     - 0.745
     - 0.000
     - 1.504
     - 1.504
   * - Tails, replicas, zener and clamp
     - 65 extracted devices and the core's capacitor
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - Input core, whole cell
     - 82 extracted devices
     - 1.504
     - 0.980
     - 1.256
     - 1.810
     - 1.810
   * - Output stages
     - output_stage, both sides, 18 devices
     - 0.002
     - 0.002
     - 0.004
     - 0.004
     - 0.004
   * - CMFB
     - cmfb cell, 57 devices
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - Bias, level shifters, enable buffers
     - 79 devices
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - Gain-one network of the bench
     - four 1 kOhm res_high_po resistors
     - 0.001
     - 0.000
     - 0.001
     - 0.001
     - 19.877
   * - Every device together
     - 304 devices
     - 10.374
     - 10.101
     - 9.371
     - 11.460
     - 28.187

The cells' shifts from the muted run add up to the total shift within 0.22 to 0.43 mV rms at each
common mode, so the table gives each group's share as well as their order. The row's own figure in
the sign-off run ``ci-2026-12-25c`` (``runs/signoff.md``) is the same 11.46 mV. The kit draws
mismatch in netlist order, so a device added anywhere before a group hands it other draws. The
9.27 mV read before the gate capacitors were added came from another set of 30 samples (see the
design failures).

What the table shows
--------------------

- The CMFB-controlled units dominate. Each side's units carry that side's share of the branch
  current plus the N-to-P transfer of one pair current, from 33 to 126 uA at tt over common mode,
  at L = 1 um and a saturation voltage of 0.13 to 0.28 V. Their current error enters the fold node
  undivided and reaches the input through the input stage's transconductance, 0.22 to 0.24 mS at tt
  (``signoff sim signoff/wisgm.toml gm --corner tt``). Each group is worst where its units carry
  the transfer (the bottom units near ground, the top units near VDD).
- The fixed fold sources at L = 5 um add under 1 mV each, and the cascodes, the floating sources
  and the output stages less than 0.1 mV.
- The input core adds 1.3 to 1.5 mV where one pair works alone and 1.0 mV in the middle. Its tails,
  replicas and zener act in common mode and add nothing measurable.
- The CMFB's own mismatch, including that of its fast pair, moves only the output common mode.

Why 3 mV is out of reach
------------------------

Without the CMFB-controlled units the rest would give about 2.1 mV, so the row needs those units
below about 2 mV together, about five times less than their 8.2 and 7.4 mV today.

- CMFB-controlled units. Their current follows the input stage's tail, since they must carry one
  pair current a side, so a larger tail does not help. In strong inversion their current error
  grows as the square root of their current, as does the input stage's gm, and the referred error
  falls only with the units' L. Their overdrive cannot rise, because the fold nodes already sit
  0.41 to 0.45 V from the rails and a larger drop takes the cascodes' headroom under the output
  gates, where the DC gain at ff_hot is near its 66 dB. At the same overdrive the gate area grows
  as L squared, and it loads the CMFB's mirror gates cmp and cmn, whose diodes run at a third of
  the units' current. Five times less would take L near 5 um and about 25 times the gate area,
  while the trials below lost 4 to 20 degrees of common-mode loop margin for 1.9 to 2.7 mV, in a
  loop that then kept 43.8 degrees at ff_cold and now keeps 49.3. Units split onto a slow path at L = 4 um
  railed the outputs at wake-up (see the design failures).
- Input pairs. Their 1.8 mV is set by their gate area, and larger pairs cost the gain-one phase
  margin (next section). A larger tail current at the same area would raise their gm only as the
  square root of the current, against the 21 uA left under the project's 1.40 mA supply-current row
  at tt, and would move the unity-gain frequency that the Miller capacitors set.
- Fold sources. They are already under 1 mV each and would gain little from L beyond 5 um, which
  adds charge to the nb and pb lines that the start-up row times.

The units were sized for matching one side at a time on the circuit with the CMFB's earlier
20 kOhm fast pair (``signoff sim signoff/wisgm.toml offset --corner tt`` with 30 samples and
``signoff sim signoff/wisgm.toml cmloop --corner CORNER``, extracted core). W is the total width, and each diode was scaled with its units to keep
the ratio of three.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 14

   * - CMFB-controlled units
     - offset sigma
     - cmloop ff_cold
     - cmloop tt
   * - Every unit at L = 1 um (kept)
     - 12.2 mV
     - 43.8 deg
     - 47.4 deg
   * - Bottom units 24/1.5, diode 8/1.5
     - 10.2 mV
     - 39.1 deg
     - 43.2 deg
   * - Bottom units 36/1.5, diode 12/1.5
     - 10.3 mV
     - 37.0 deg
     - 41.1 deg
   * - Bottom units 48/2, diode 16/2
     - 9.5 mV
     - 31.6 deg
     - 35.6 deg
   * - Top units 120/2, diode 40/2
     - 10.1 mV
     - 23.5 deg
     - 27.9 deg

Every trial missed the 45 degrees of the CMFB phase margin row at tt, which the units at L = 1 um
met, so the units stay there. The 22 kOhm fast pair later raised the margin at ff_cold to
49.3 degrees. The mildest trial cost 4.7 degrees there, which would leave about 44.6, so it was not
repeated. The bottom units at the same W and a longer L buy the most offset for each degree of
margin.

Input pair sizing
-----------------

The pairs' offset is set by their gate area, and so is the capacitance at the amplifier's inputs,
which sees the 500 Ohm of the gain-one network. We tried the pairs and their replicas at 1.5 times
both W and L (N pair W 24 um, P pair W 69 um, all at L 6 um, 2.25 times the area, about 1.2 mV
expected from the pairs). The trial was drawn, passed DRC and LVS, and kept gm max/min (1.137 at
ss_hot, 1.166 at ss_cold) and the lowest unity-gain frequency (43.5 MHz at ss_hot), but the
gain-one phase margin fell below 55 deg at three corners:

.. list-table:: ``signoff sim signoff/wisgm.toml loop --corner CORNER``, extracted core
   :header-rows: 1

   * - Corner
     - Pairs at L 4 um (kept)
     - Pairs at L 6 um (trial)
   * - tt
     - 67.6 deg
     - 52.9 deg
   * - ff_cold
     - 63.3 deg
     - 46.6 deg
   * - ff_hot
     - 63.0 deg
     - 49.4 deg

The pairs therefore stay at L 4 um (64 um2 for each N device, 184 um2 for each P device). At the
present unity-gain frequency a smaller step would buy a few tenths of a millivolt for most of the
remaining phase-margin reserve, while the summing circuit's sources hold several millivolts.