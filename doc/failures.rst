Design failures
===============

Each failure met on the way, with its cause and the fix now in the project.

Sequencer counted each clock edge twice
  The first wake bench bridged the clock into d_cosim through an ``adc_bridge`` with an unknown band
  between ``in_low`` and ``in_high``. Every edge then passed 0 to X to 1, which the sequencer saw as two
  edges, so its counts ran at half length. The bridges now have ``in_low`` equal to ``in_high``.

Settling time read inside a ringing record
  The first settling-time finder took the last sample outside the band as the end of settling. A
  record that ended on an oscillation about its own mean could end on a sample inside the band and
  read as settled. The finder now requires the output to stay in the band for a hold time at the end
  of the record, and fails otherwise.

Input-stage gm read at 1 kHz was polluted by the output swing
  At 1 kHz the open-loop output swings by volts, and the fold nodes follow it through the cascodes'
  finite output resistance, so the current read between the pairs and the fold nodes was not the
  pairs' own. The gm bench reads gm at 1 MHz, where the output swing is small.

Common-mode loop oscillated at 34 MHz
  A first CMFB error amplifier for integration had a transconductance near 0.4 mS and two cascaded
  mirrors at L of 2 um before the fold sources. With the fold-source ratio of 3, the common-mode loop
  crossed near 200 MHz, far beyond the mirror poles, and the outputs' common mode swung 0.6 V at
  34 MHz in the wake bench. The loop's integrator is the Miller capacitance of each side, so the CMFB
  transconductance times the fold ratio must stay near the input stage's own gm. The error amplifier
  was cut to one short mirror and a transconductance near 0.12 mS.

Operating points on railed outputs
  In the AC benches the operating point at some input common modes settled with both outputs near
  a rail, and the loop gain read as zero. The decks now give the outputs a starting point at vdd/2
  with ``.nodeset``.

Zener loop broken at the wrong side of the gate
  The first zener bench cut the loop with a 1 GH inductor from zx and drove the control transistor's
  gate through 1 F. Moving the gate took its large capacitance off zx, which sets the loop's dominant
  pole, and the margin read 57 degrees at 490 MHz. The bench now uses Tian's probe at the cut, which
  keeps the gate load on zx, and reads 78 degrees at 150 MHz at tt.

Common-mode loop margin of 35 degrees at tt
  With the CMFB pair at W = 10 um the common-mode loop crossed at up to 74 MHz in the middle of
  the input range, where both pairs conduct, and kept 35 degrees at tt. Narrowing the pair to
  6 um brought the margin to 49 degrees, but a narrower pair has a larger gate-source voltage
  under vocm (1.5 V at ss_hot) and leaves less room for its tail. At input common modes below
  0.2 V, slow and hot, the gain-one loop then found an operating point with both outputs latched
  near ground, and the loop bench read no loop gain. At 4 um the cmloop bench showed the same
  state, with the tail node at 0.14 V. The pair is back
  at 10 um, and its tail is split in two halves with 4 kOhm of res_high_po between the sources,
  which lowers the pair's transconductance to about 0.6 without raising its gate-source voltage.
  With the present summing circuit the margin is 46 to 55 degrees over the corners.

Start-up bench post script outlived its record
  The startup deck was changed to measure its own settling times with ``meas`` and no longer
  wrote ``startup.dat``, but the configuration still ran the old post script on it, which could
  only fail. The post script and its tests were removed with it.

CM units near triode at low input common mode
  At tt with the input common mode at 0.2 V, the bottom fold sinks and the CMFB-controlled units
  sat within 0.1 V of saturation, because the N cascode gate was set by a diode too wide for the
  branch current. The diode is now 1.2 um wide at L = 4 um, which leaves the sinks about 0.25 V
  above saturation at tt.

Open-loop gain short at tt
  The first complete circuit had 64.1 dB of DC gain at tt against the specification's 66 dB. The
  fold node's resistance was set mostly by the fold sources at L = 2 um and by the six
  CMFB-controlled units at L = 1 um, and the fold sources ran only 0.1 V above saturation. These
  attempts did not hold the other rows (ol at tt, one bench at one corner each):

  - Cascodes at L = 1 um and twice the width gave 69.4 dB at tt, but broke the rule of L of 2 um
    or more, and the gain at ff_hot fell to 37 dB.
  - Every fold unit at L of 2 um or more, the CMFB-controlled units included, gave 66.8 dB, but
    the larger gates on the CMFB mirror nodes cut the common-mode loop's margin to between 8 and
    26 degrees (with the CMFB pair of that time) and to 39 degrees with the present one.
  - Top fold sources at L = 3 um with a narrower P cascode gate diode gave 65.5 to 65.8 dB, with
    the UGF ratio at ss_cold pushed to 1.21.
  - Wider and longer cascodes alone gave 61.6 to 65.6 dB, with the UGF ratio at tt above 1.2.

  The fix combines four changes: top fold sources at 210/3 (half the output conductance at the
  same unit W/L as the CMFB units), bottom CMFB units at L = 2 um, the P cascode gate diode at
  1.7 um (0.15 V above saturation for the fold sources), and the output stage's quiescent current
  raised by a quarter for more second-stage gain into the 1 kOhm load. The gain is now 68.3 dB at
  tt. The top CMFB units stay at L = 1 um, because at L = 2 um the common-mode loop keeps only
  39 degrees at tt.

Gain at ff_hot
  The constant-gm bias raises every current about 1.7 times at ff_hot, and the output PMOS then
  needs only about 1 V of gate drive, which is all the room left for the top fold source and its
  cascode. Both cascodes run in triode at ff_hot and the DC gain falls to 36.5 dB, which moves the
  closed-loop gain error of the wake bench to 2.7%. Wider cascodes and cascode gate diodes gained
  less than 1 dB. The cascode gates now come from diodes at the cascodes' own density stacked on
  triode devices, so the fold sources' drop follows their saturation voltage over the corners, and
  the cascodes are twice as wide at L = 1.5 um. Both fold sources and both cascodes keep 0.10 V or
  more above saturation at every corner with the input common mode at vocm (see the next entries
  for the figures).

Output not settled at ready on a slow ramp, slow and hot
  With vdd ramped over 40 us and en high, bias_ok rises near 2.7 V at ss_hot, and ready follows at
  2.72 V. There the differential output overshoots by 5% after out_en and recovers slowly, so it enters the 0.5% band 49 ns after ready. In the wake bench at 3.0 V the
  same step settles 52 ns before ready. A stack replica at half width raised the trip to 2.84 V
  but still left 53 ns, so the trip was kept. This stays open in ``signoff/pending``.

Input pairs at L = 1 um lost the gm ratio at ff_hot
  At ff_hot the constant-gm bias runs each pair near 8 Iref, and the 1 um pairs went into
  velocity saturation at the ends of the input range while the middle, where both pairs share the
  current, did not, so the gm ratio rose above 1.2. The pairs and their replicas are at L = 2 um,
  which also keeps them in strong inversion at 2 Iref slow and cold.

bias_ok dropped when the CMFB was enabled
  The CMFB tail first took its enable on the gate, switching it between ground and nb. Each
  cmfb_en edge then pulled charge from the nb line, the line check in the bias cell saw nb lag,
  and bias_ok fell for a moment, which returns the sequencer to power-down. The tail gate now
  stays on nb and a series switch in its drain takes the enable.

Offset printed at three common modes under one name
  The offset bench first printed its figure at each of three input common modes under the same
  name, and every printed value is judged as a sample. The bench now prints each point under its
  own name and the worst of the three as vos_mv.

Level shifters undefined with vccd absent
  With vdd up and vccd at 0 both inputs of each shifter's cross-coupled pair are off, so nothing
  sets its state. In the supply-order bench the shifter outputs sat at 1.0 to 1.45 V, and at
  ss_cold out_en's shifter resolved high. A series PMOS from vdd (W 0.42, L 20) with its gate on the
  vccd-side input now pulls the inverted output up while that input is low, and a small NMOS keeper
  on the true output, gated by the inverted output, holds it low. Both draw no current in
  power-down, 80 to 170 nA while enabled, and the shifter delay at ss_cold with 3.6 V went from
  1.71 to 2.13 ns. The supply-order bench now holds every enable below 0.02% of vdd until the
  sequencer raises it.

CMFB error amplifier starved at ff_hot with 3.0 V
  The first differential-difference amplifier of the CMFB had pairs of W/L = 6/8 and PMOS loads
  of 4/8. At ff_hot with 3.0 V the loads needed 2.4 V of gate drive, so the diode node sat at
  0.62 V, the pairs ran in triode, and their tail sat 60 mV below saturation. The output common
  mode then stood 135 mV below vocm over the whole input range (``branch`` at ff_hot with
  ``--at vdd=3.0``, schematic). The pairs are now 24/4 and the loads 14/8, which put the diode
  node near vocm and the tail 0.2 V above saturation.

Output common mode sagged 24 mV at full swing
  With undegenerated pairs the DDA weighs the common-mode error by each pair's slope, which falls
  to zero when a pair steers fully near the peaks of a full-swing output. The slow loop then held
  the common mode right only near the zero crossings, and at tt the output common mode sagged by
  up to 24 mV over each half period (``cm_swing`` at tt, schematic). Each DDA pair now has a split
  tail with 100 kOhm between its sources and sees 0.15 of the output swing through its attenuator,
  so it stays linear to the rails. A second gain stage with a Miller capacitor makes up the gain
  lost to the degeneration, and the figure fell to 3.4 mV at tt.

Common-mode loop notch in the N-P transitions
  With the DDA as an integrator driving the CMFB's reference input, a Miller capacitor of 8 x 8 um
  made the slow path as strong as the fast pair near 9 MHz. In the transitions, where the input
  stage's own common-mode transconductance lowers the fast path, the two paths cancelled there and
  the common-mode loop crossed unity at 8 MHz with 16 degrees (``cmloop`` at tt). The capacitor is
  now 18 x 18 um, which moves the slow path's corner to about 1.5 MHz.

Common-mode loop gain read as negative at 1 kHz
  The DDA's integrating path puts a pole near 1 kHz in the common-mode loop, so its phase passes
  -90 degrees before the old sweep start of 1 kHz and the margin finder refused the record. The
  cmloop sweep now starts at 1 Hz.

CMFB fold units at L = 2 um slowed the common-mode loop
  The CMFB-controlled fold units at L = 1 um limited the fold node's resistance at ff_hot. At
  L = 2 um the DC gain there rose by 5 dB, but the mirror gate node carried four times the gate
  area and the common-mode loop kept only 22 degrees at tt (at L = 1.5 um, 35 degrees).

Split CMFB units railed the outputs after out_en
  The CMFB units were then split. A slow pair driven by the DDA carried the N-to-P transfer on
  units at L = 4 um, and a fast degenerated pair kept short units at a third of the old current
  for the loop's bandwidth. This held every DC and AC row and added 1.8 dB at ff_hot, but in the
  wake bench the fast pair's range was too small to hold the common mode when out_en released the
  outputs. Both outputs ran to a rail, the DDA wound up while they were there, and the outputs
  relaxed from rail to rail every 250 ns (``wake`` at tt, schematic). The split was taken out, and
  the single degenerated pair on short units stays.

Cascodes at L = 2 um lost 10 dB slow and cold
  Cascodes at L = 2 um raised the DC gain at ff_hot to 70 dB but dropped it at ss_cold from 78 to
  61 dB, with the same operating point and both cascodes well saturated. The cause was not found.
  At L = 1.5 um the gain is 80 dB at ss_cold and 70 dB at ff_hot (open loop at the mid common mode,
  schematic), and the cascodes stay there.

Offset bench counted the gain network's resistor mismatch
  The offset bench first read the offset as half the differential output of the gain-one loop. At
  input common modes of 0.1 and 0.9 VDD each output drives about 1.3 mA through its feedback
  resistor, so the mismatch of the network's small res_high_po resistors added 20.3 mV sigma of
  output error that is not an offset of the amplifier, and the row read 29.1 mV (``make
  offset-contributions``, extracted core). The specification places the network in the bench, so
  the bench now reads the differential voltage across the amplifier's inputs, where the row reads
  12.2 mV, and prints the loop's output error apart as ``loop_error_mv``.

CMFB-controlled units sized for matching slowed the common-mode loop
  The CMFB-controlled fold units give 8.3 and 6.6 mV of the 12.2 mV offset sigma at tt, so they
  were made longer one side at a time, each diode scaled with its units. The units' gate area loads
  the CMFB's mirror gates, whose diodes run at a third of the units' current, and every trial cost
  more common-mode loop margin than the row has at tt (``offset`` at tt with 30 samples and
  ``cmloop`` at ff_cold and tt, extracted core):

  - bottom units 24/1.5 with the diode at 8/1.5 gave 10.2 mV, with 39.1 and 43.2 degrees;
  - bottom units 36/1.5 with the diode at 12/1.5 gave 10.3 mV, with 37.0 and 41.1 degrees;
  - bottom units 48/2 with the diode at 16/2 gave 9.5 mV, with 31.6 and 35.6 degrees;
  - top units 120/2 with the diode at 40/2 gave 10.1 mV, with 23.5 and 27.9 degrees.

  The units stay at L = 1 um (43.8 and 47.4 degrees), and the offset row stays open.

Held outputs loaded by the CMFB attenuators
  With out_en low the outputs follow the source, and the upper resistor of each DDA attenuator
  (RAP1 or RAM1, about 140 kOhm) ran from its output to a tap that is held at vocm, so each held
  output drove 1.7 uA with the source 0.25 V off vocm. The hold bench read 2.68 to 3.72 uA over the corners against
  1 uA (``signoff sim signoff/wisgm.toml hold``, extracted core). The sense resistors already
  ended in an open switch. A transmission gate now opens each attenuator at the output with
  out_en low, and its far end settles at vocm through the held tap, so the DDA sees no error.
  The gates were first placed at the tap, where the swing is small, but their capacitance slowed
  the DDA's input and the common-mode loop lost about 1 degree at every corner (42.8 degrees at
  ff_cold against 43.8, ``cmloop``, extracted core). At the output their capacitance meets the
  2 pF load and the loop keeps its margin (43.7 degrees at ff_cold). Their on-resistance moves
  with the output, which raises the common-mode error at full swing from 7.9 to 8.4 mV at ff_hot
  (``cm_swing``). The held output current is now 2.7 nA at most (ff_hot).

out_en's shifter came up enabled on a vdd ramp, slow and hot
  With vccd absent both inputs of the shifter's latch are off, and on a vdd ramp its state is set
  by a race. out_en's true output drives many PMOS gates whose sources sit on vdd, which couple
  it up with the supply, while the pull-up on the other side (two PMOS at L = 20 um in series)
  passes too little to win, and the keeper only acts once outb passes its threshold. At ss_hot
  out_en_hv followed vdd to 2.91 V at 0.6 us and fell only near 1 us, which read 97.1% of vdd
  (``supply_order``, extracted core). A copy of that deck with vdd ramped over 20 us left out_en
  high until vdd reached 2 V, and the CMFB enable high for a while as well. A MIM capacitor of
  5 x 5 um from outb to vdd now lifts outb with the supply, so the keeper holds out low from the
  start. It carries no DC current. The enables stay below 0.015% of vdd at every corner on the
  0.5 us ramp, and on the 20 us ramp at ss_hot. The shifter's delay at ss_cold with vdd 3.6 V
  went from 2.13 to 3.00 ns (``shifter``), because M3 must now also discharge the capacitor.
