Input offset
============

The offset bench closes the amplifier at gain one in its 1 kOhm res_high_po network with zero
differential input and reads the differential output at input common modes of 0.1, 0.5 and
0.9 VDD. The input offset is half of it, since the noise gain is two, and the figure ``vos_mv`` is
the offset at the common mode where it is largest in that sample. The specification's stretch row
asks for a sigma of at most 3 mV over 30 fixed-seed mismatch samples at tt.

Contributions
-------------

We find where the offset comes from by rerunning the sign-off's own deck with mismatch on one
group of devices at a time. The kit divides every device's mismatch draw by the square root of
area times ``mult``, and ``mult`` enters nowhere else, so each device outside the group gets
``mult=1e12``. Its draw stays in the random sequence, scaled by 1e-6, so every group sees the same
draws that it sees in the whole run. Seed 1 with every device active must reproduce the
sign-off's own first sample, and a run with every device muted must not move between seeds, or the
table is not written. A cell whose sigma exceeds 0.25 mV is split again by gate net and polarity.

The table below is from ``make offset-contributions`` (``python3 tools/offset_contributions.py
--out build/offset``, bench ``offset`` of ``signoff/wisgm.toml`` at tt, seeds 1 to 30), run on
the present revision. The input core is its extraction and every other block is its schematic
with estimated wire loads. The summing circuit, the CMFB and the output stage are being
redesigned, so their rows describe this revision only, and the target must be run again on the
final design. Its output is ``build/offset/contributions.md`` and ``contributions.csv``. The run
takes about 16 minutes on two cores.

Each figure is the input offset sigma in mV that the group causes alone. A sigma from 30 samples
is known to about 13%. The last column is the sigma of each sample's worst common mode, as the
row judges it, and does not add in quadrature.

.. list-table::
   :header-rows: 1
   :widths: 28 34 9 9 9 11

   * - Group
     - Devices
     - 0.1 VDD
     - 0.5 VDD
     - 0.9 VDD
     - worst CM
   * - N input pair
     - MN1, MN2
     - 0.000
     - 0.838
     - 1.799
     - 1.799
   * - P input pair
     - MP1, MP2
     - 1.723
     - 0.858
     - 0.000
     - 1.723
   * - N tail
     - MTN, MDR
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - P tail and zener reference
     - MTP, MREF
     - 0.001
     - 0.000
     - 0.000
     - 0.001
   * - N replica and sense device
     - MRN, MSN
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - P replica
     - MRP
     - 0.001
     - 0.000
     - 0.000
     - 0.001
   * - Zener control and clamp
     - MC, MCL
     - 0.001
     - 0.000
     - 0.000
     - 0.001
   * - Top fold sources
     - MTFP, MTFM, with MNCASS and MFSNS on the same gate line
     - 2.752
     - 2.615
     - 2.605
     - 2.752
   * - Bottom fold sinks
     - MBFP, MBFM, with MPCASS and MFSPS on the same gate line
     - 3.356
     - 3.249
     - 3.317
     - 3.357
   * - P cascodes
     - MPCP, MPCM, MPCAS
     - 0.038
     - 0.078
     - 0.129
     - 0.129
   * - N cascodes
     - MNCP, MNCM, MNCAS
     - 0.046
     - 0.033
     - 0.023
     - 0.046
   * - CMFB-controlled top units
     - MTCP, MTCM, MCMP
     - 1.841
     - 4.353
     - 5.425
     - 5.425
   * - CMFB-controlled bottom units
     - MBCP, MBCM, MCMN
     - 3.525
     - 2.665
     - 0.975
     - 3.525
   * - CMFB error amplifier and sense
     - cmfb cell, 20 devices
     - 0.001
     - 0.000
     - 0.000
     - 0.001
   * - Floating current sources
     - MFPP, MFPM, MFNP, MFNM and their gate diodes
     - 0.003
     - 0.000
     - 0.004
     - 0.004
   * - Output stages
     - output_stage, both sides, 18 devices
     - 0.007
     - 0.003
     - 0.018
     - 0.019
   * - Bias, level shifters, enable buffers
     - 76 devices
     - 0.001
     - 0.000
     - 0.000
     - 0.001
   * - Gain-one network of the bench
     - four 1 kOhm res_high_po resistors
     - 12.696
     - 0.040
     - 12.515
     - 12.696
   * - Input core, whole cell
     - 82 extracted devices
     - 1.726
     - 1.288
     - 1.799
     - 2.274
   * - Summing circuit, whole cell
     - 32 devices
     - 7.367
     - 8.315
     - 8.379
     - 9.356
   * - Every device together
     - 232 devices
     - 13.284
     - 8.974
     - 14.754
     - 18.695

Note that the cells' shifts from the muted run add up to the total shift within 0.74 mV rms at
0.5 VDD and 1.13 mV at 0.9 VDD, but only within 7.0 mV at 0.1 VDD, so near ground the groups
interact and the table gives their order rather than their exact share.

What the table shows
--------------------

- The bench's own network is the largest single term at 0.1 and 0.9 VDD. There the source common
  mode lies far from vocm, and each output carries (VDD - 2 Vicm)/2 kOhm, about 1.3 mA at tt,
  through its feedback resistor. A mismatch between the small resistors (W 1.41 um, L 3.14 um) turns
  that current into a differential error. It is not an offset of the IP, and at 0.5 VDD it is
  0.04 mV, but the offset row as benched includes it, so the row cannot reach 3 mV until the
  network's resistors are sized for matching or the row is read with the network apart.
- Within the IP, the current sources of the summing circuit dominate: the CMFB-controlled units
  at L 1 um (5.4 mV at 0.9 VDD), the bottom fold sinks (3.4 mV) and the top fold sources (2.8 mV).
  These inject their mismatch current straight into the fold nodes, where it is referred to the
  input through the input stage's gm. More area and a lower gm/Id for these units is where matching
  counts.
- The cascodes, the floating sources, the CMFB cell and the output stages add less than 0.2 mV.
- The input core adds 1.7 to 1.8 mV at the common modes where one pair works alone. Its tails,
  replicas and zener act in common mode and add nothing measurable.

Input pair sizing
-----------------

The pairs' offset is set by their gate area, and so is the capacitance at the amplifier's inputs,
which sees the 500 Ohm of the gain-one network. We tried the pairs and their replicas at 1.5 times
both W and L (N pair W 24 um, P pair W 69 um, all at L 6 um, 2.25 times the area, about
1.2 mV expected from the pairs). The trial was drawn, passed DRC and LVS, and kept gm max/min
(1.137 at ss_hot, 1.166 at ss_cold) and the lowest unity-gain frequency (43.5 MHz at ss_hot), but
the gain-one phase margin fell below 55 deg at three corners:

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
