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

DDA wound up while out_en was low
  While out_en is low the DDA's inputs are held at vocm and its integrator has no loop. Between
  cmfb_en and out_en its output dx drifted from vdd to 0.96 V at ss_cold, against a working point
  of 1.41 V. At release the fast pair was steered hard, both outputs fell to 0.3 V common mode, the
  DDA then wound up the other way and the common mode overshot to 2.3 V. The differential output
  entered its 0.5% band 483.4 ns after en, 12.2 ns after ready (``signoff sim signoff/wisgm.toml
  wake --corner ss_cold``, extracted core). With dx held at a fixed 1.41 V in a copy of the deck
  the outputs did not move at release and settled 35 ns after out_en, which located the cause.

  Holding dx alone at vocm did not help, because the first-stage nodes dy and dx1 were still
  settling from their power-down pull-ups (dy at 1.79 V against 1.46 V) and dragged dx through the
  Miller capacitor at release. From cmfb_en until out_en the DDA's dy, dx1 and dx are now shorted
  together and held at vocm, so the whole amplifier waits at its working point. Settling at
  ss_cold fell to 346 ns and the ready margin rose to 125 ns with this change alone.

Cascode gates slow after a fast supply ramp
  On the 100 ns vdd ramp with en high, pcas starts near vdd and ncas near ground, and each line
  charges several pF of cascode gate from a single bias unit at about 3 mV/ns. At out_en pcas was
  2.32 V against 1.44 V and ncas 0.76 V against 1.28 V at ss_cold, the cascodes barely conducted,
  both outputs ran to the top rail and then to 0.03 V, and ready stood high for 314.9 ns while
  the differential output was outside its band (``signoff sim signoff/wisgm.toml supply_ramp
  --corner ss_cold --at ramp_time=1e-7``, extracted core). With the DDA preset alone the figure
  was 424.9 ns, because the outputs now left the rails later. In the wake bench the same lines
  were still 0.3 V from their working points at out_en.

  Four more units of each gate stack, at the same density, now drive the lines while out_en is
  low. Current sources of four units alone moved the lines 0.3 V past their working points,
  which the single diode then took over 100 ns to undo. With the stacks the figure is 0 ns at
  ss_cold, and ready follows the settled output by 117 ns.

Cascode gates kicked at release, fast and hot
  With the preset and the boost ending at out_en, the ready margin at ff_hot fell from 45.9 to
  1.5 ns and the wake from a source at VDD missed by 20.6 ns. At release the cascodes' channels
  drop from vdd to their working levels, and their channel charge kicks pcas down and ncas up by
  about 0.8 V. The top cascode's source then sits below gpp, which is only 0.95 V under vdd at
  ff_hot, so the P side loses its gain until the line recovers about 150 ns later. Before the
  boost, pcas happened to be 0.3 V high at release and the kick landed it near its working point.
  These attempts failed (``wake`` at ff_hot and ss_cold in a copy of the deck):

  - MIM capacitors from out_en to pcas and from its complement to ncas, to cancel the kick. At
    16 x 16 um the ready margin was 93 ns at ff_hot and 90 ns at ss_cold, but at 20 x 20 um the
    lines were overdriven at ss_cold, both cascodes cut off and the output settled 168 ns after
    ready. The kick and the cancelling charge scale differently over the corners, so this was
    dropped.
  - Keeping the boost for a time after release with its switches at the rails. When they opened,
    the stacks' own channel and source charge flowed onto the lines and kicked them by 0.12 to
    0.19 V, which took the output out of its band again.
  - Switches turned off slowly by a weak inverter, NMOS only. A switch in series with a current
    sink acts as its cascode and turns off last, so the sink pulled pcas down by 0.37 V.

  The boost now lasts about 60 ns past release, set by 200 kOhm of res_high_po and a 14 x 14 um
  MIM capacitor. Every boost switch sits on the line's side of its stack and the diode stacks
  use transmission gates, so little charge reaches the lines when the boost ends. With two
  inverters after the slow RC node the switch gates still moved over several ns, the sinks
  outlived the diodes as above, and the lines stepped by 50 to 80 mV. Four stages now square the
  edge, the step is below 20 mV, and the ready margin is 93.1 ns at ff_hot, 73.4 ns at tt and
  56.0 ns at ss_cold (``wake``, extracted core). At tt and ss_cold this is less than with the
  boost ending at release (96 and 115 ns), because the output's last excursion now comes when the
  boost ends.
  While out_en is low the boost draws about 0.2 mA more from vdd at ff_hot (936 against 736 uA in
  ``hold``), and none once it has ended.

Common-mode loop margin on the extracted core
  After the redesign the common-mode loop kept 43.8 deg at ff_cold on the extracted core, with the
  crossing near 47 MHz at input common modes 0.6 V, 1.5 V and VDD (``signoff sim signoff/wisgm.toml
  cmloop --corner ff_cold``). The tails' well junctions raise the input stage's own common-mode
  transconductance at high frequency, which costs about 4 deg against the schematic core (53.1
  against 49.3 deg with the final fast pair, ``--schematic``).
  These attempts were run (``cmloop`` at ff_cold, ``branch`` at ss_hot, extracted core):

  - Larger feed-forward capacitors across the sense resistors (20 x 20 um) raised the crossing to
    54 MHz and cut the margin to 39.6 deg.
  - 25 kOhm of degeneration lowered the fast pair's transconductance by about 15% and gave
    49.3 deg, but the summing-branch current ratio at ss_hot rose from 1.417 to 1.486 against
    the project's 1.5, and the peak of the 50 mV common-mode step (``cm_step`` at tt) from 34 to
    46 mV.
  - Tail switches twice as wide (16 um) alone, at 20 kOhm, gave 46.5 deg with the branch ratio
    unchanged.

  The fast pair now has 22 kOhm of degeneration and the wider tail switches. The margin is
  49.3 deg at ff_cold and 52.0 deg or more at the other corners, the branch ratio at ss_hot is
  1.443, the common-mode step's peak is 39 mV at tt, and the crossing lies between 20 and 46 MHz
  over the corners. The DDA integrator still
  sets the DC error, so the output common-mode error over input common mode stays below 1 mV
  (``branch``).

bias_ok tripped by the release of the outputs, slow and hot with res and cap low
  At the crossing of ss devices at 85 C and 3.0 V with res and cap low, the wake never raised
  ready (``make crossings``, extracted core, and the first cut's crossing record as well). When
  out_en released the outputs, the fold and tail drains kicked nb up by 100 mV and pb down by
  60 mV for about 40 ns. The replica check of bias_ok saw its sink outrun its source, bias_ok fell,
  and the sequencer powered the amplifier down and started again. Gate capacitors of about 5 pF
  on both lines held bias_ok but moved bias_startup at ss_cold from 84 to 162 ns against 150.
  Capacitors of about 2.4 pF (80/10 thick-oxide gates, ``xschem/bias.sch``) hold bias_ok through
  the release at that crossing, with bias_startup at 124 ns at ss_cold (``signoff sim
  signoff/wisgm.toml startup --corner ss_cold``, schematic bias).

Enabled level shifters draw current through the pull-off
  Both devices of the pull-off (W 0.42, L 20, in series from vdd to outb) have their gates on the
  vccd-side input. An enabled input sits at vccd, which leaves 1.65 to 2.0 V of gate drive on a
  PMOS whose source is on vdd, so every enabled shifter passes 108 nA at ff_hot and 165 nA at
  ss_cold from vdd at 3.6 V through the pull-off into M3 (``signoff sim signoff/wisgm.toml shifter
  --corner CORNER --at vdd=3.6``, each state held 2 us, schematic shifter).

  Two changes were tried. With the upper device's gate moved to out, an enabled shifter turned the
  pull-off fully off (0.72 nA at ff_hot). With the pull-off removed, M5, the keeper M8 and the
  start-up capacitor still held every enable below 0.013% of vdd with vccd absent on 0.5 us and
  20 us vdd ramps at every corner, and one shifter drew 0.67 nA enabled at ff_hot. Both lose the
  case where vccd falls while an enable is high. In a copy of the shifter deck at ff_hot with vdd
  3.6 V and vccd ramped to 0 over 1 us with the input high, out stayed at 3.6 V, and a bias enable
  left high that way runs the amplifier with no sequencer to stop it. The pull-off returns out to
  0 V there, so it stays.

  The shifter bench now carries that case as a second shifter on supplies of its own, with vccd
  ramped from its level to 0 V between 1 and 2 us while the input is high, and the project row
  ``vccd_fall_disables`` holds its true output below 10% of vdd from 3 to 4 us at vdd 3.0 and
  3.6 V. The present pull-off meets it at every corner, the worst being 0.0005% at ff_cold with
  3.0 V (``signoff sim signoff/wisgm.toml shifter --corner CORNER``, schematic shifter). In a
  scratch copy of the cell with both pull-off devices removed, out stayed at vdd and the figure
  was 100% at every corner at both supplies.

  A third change raised the pull-off's threshold instead. A diode-connected thick-oxide PMOS from
  vdd (W 0.42, L 20, well on vdd) fed a single pull-off device (W 0.42, L 20), so the stack needs
  about two thresholds, against 2.0 V of gate drive at most while enabled. The enabled current
  fell to 0.33 to 1.9 nA at vdd 3.6 V (ss_hot worst, scratch copies of the ``shifter`` run deck
  with the cell edited, schematic) and the delay at ss_cold with 3.6 V to
  2.89 ns, but the fall case failed at every corner except ff_hot with 3.6 V. When vccd collapses
  the kit buffer's output floats near 0.3 V instead of 0 V, which leaves M3 weakly on and the
  stack with less drive. At ss_cold with 3.0 V the pull-off then gave about 30 nA into some
  150 fF on outb, and out fell 13 us after vccd had reached 0 V (4.4 us at tt, 1.9 us at ff_hot).
  Two diodes in series, or a stack with every device at W 4, L 1, cut the on-current at ss_cold
  with 3.0 V to under 0.5 nA. A wide diode (W 4, L 1) above the same pull-off raised it to about
  115 nA but let 11.9 nA through at ss_hot with 3.6 V, and out still took 3.8 us to fall at
  ss_cold with 3.0 V. Across the corners no PMOS stack we tried gave more than about 20 times the
  current at 3.0 V with the input low than at 3.6 V with the input at vccd, because the stack's
  threshold moves by nearly as much between ss_cold and ss_hot as the 1 V that separates the two
  gate drives. The fall case needs some 200 times. The pull-off is kept as it was, and
  ``shifter_static_current`` (5 nA) stays open after three recorded attempts, until a vdd-side
  detector of vccd with no static current is designed.

Shifter current read while the latch settled
  The shifter bench first read its supply current 30 to 39 ns after each edge, while the
  pull-off's long devices and the start-up capacitor were still charging. The bench now holds each
  state for 2 us and reads the last 100 ns of each.

CMFB fast pair's M-side tail in triode at the top of the input range
  Across input common mode the fast pair carries the N-to-P current transfer, so at VDD the sense
  side needs 66 of the 90 uA of its two tails at ff_hot. The excess over its own tail flows
  through the 22 kOhm degeneration and pulls tail_m 0.46 V below tail_p, which puts MTAILM 122 mV
  into triode at ff_hot with 3.0 V (``make headroom``, schematic). The sense side's tail was given
  16.3 of the 24 um. With the split at 14.7 and 9.3 um MREF kept only 53 mV at 0 V, because the IB
  mirror's diode (10/1) dropped 1.45 V at 65 uA at ff_hot, so MDIODE and MIB went to 30 um. The
  DDA's second-stage PMOS (MDG) then kept 69 mV at 0 V at ff_hot with 3.0 V, so MDG and its loads
  (MDLY, MDLX) went to 28 um. MTAILM then kept 105 mV or more and every row of the sign-off was
  met, but at the crossing of ss_cold with res and cap low the common-mode loop kept 42.1 degrees
  against 46.2 before (``make crossings``). The split was taken out, and MTAILM stays listed in
  ``doc/headroom.rst``. The common-mode rows hold where it leaves saturation (``branch`` and
  ``cmloop`` at ff_hot with 3.0 V).

Offset sigma moved by the mismatch draws, not by the circuit
  The sign-off run with the CMFB tail split read an offset sigma of 11.49 mV against 9.27 mV
  before it, and the split was first taken out for that. The run without it read 11.46 mV. Both
  runs held the gate capacitors on nb and pb, which were added between the two figures. The kit
  draws every device's mismatch in netlist order, so two more devices in the bias cell hand every
  later device other draws, and the 30 samples are another set. A sigma from 30 samples is known
  to about 13%, and the two sets differ by 24%, within what two sets of 30 can give. A figure from
  a mismatch run is now compared only with a run on the same device list.

Bias sinks of the class-AB control and the floating source near saturation at ss_cold
  Each sink hangs under two stacked PMOS diodes from vdd, and the upper diode sits with its source
  about 1 V below its well. Its body effect adds to the stack's drop, so at ss_cold the class-AB
  control's sink (xmdps) keeps 56 mV and the floating source's sink (xmfsps) 20 mV above
  saturation. With the upper diodes (MDP2, MFSP2) and the devices they face in the translinear
  loops (MABP, MFPP, MFPM) in their own wells tied to their sources, both sinks kept more than
  300 mV. MABP's body effect had propped up the output PMOS's minimum current at the top of the
  input range, though, and without it that current fell from 175 to 98 uA at ff_hot with 3.0 V.
  The P cascodes then kept only 13 mV at ff_hot with 3.6 V and the DC gain at ff_hot fell to
  66.25 dB. MABP at 52 um with MDP2 at 16 um restored the minimum current to 153 uA but took the
  DC gain at ff_hot to 65.9 dB and THD at ss_cold from -74.9 to -65.4 dBc (``ol``, ``thd``,
  extracted core). The wells were taken out and both sinks stay listed in ``doc/headroom.rst``.

P cascodes short of the 100 mV margin at ff_hot, top of the input range
  At input common modes VDD-0.2 and VDD the output PMOS carries only its minimum current, so its
  gate sits about 0.9 V below vdd at ff_hot. That span must hold the top fold sources, whose
  saturation voltage doubles from ss_cold to ff_hot, and the cascode, whose gate follows a triode
  device whose drop grows 2.1 times over the same corners. The cascodes keep 48 mV at ff_hot with
  3.6 V (``make headroom``, schematic). A gate diode (MPCAS) at 60 um in place of 40 moved the fold
  node by less than 10 mV. Cascodes at 960 um with the gate diode at 80 um, tried with the own wells
  above, gave them 79 mV but took the UGF at ss_hot to 39.7 MHz against 40 (``ol``, extracted core). A wider class-AB PMOS (above)
  broke DC gain and THD. A cascode gate bias whose drop is the fold source's saturation voltage
  plus a fixed step, rather than a multiple of it, would be needed.

Synchroniser inputs left unconstrained by check_setup
  The first sequencer constraints bounded en, bias_ok and rst_n with ``set_max_delay`` alone.
  OpenSTA's ``check_setup`` then listed the three ports as missing an input delay and both
  synchronisers' first stages as unconstrained endpoints, although ``report_checks`` timed those
  paths against the bound. The ports now also carry an input delay of 0 against clk, which the
  bound overrides, and ``flow/run.py`` fails on any ``check_setup`` warning.

Model with one second pole rang where the transistors settle smoothly
  The first model carried the loop as gm over the Miller capacitance with one second pole, placed
  where it gave the open-loop response's excess phase at the gain-one loop's crossing. The
  settling error read 9.6% at tt, 1.7% at ss_cold, 2.2% at ss_hot, 59.4% at ff_cold and 82.0% at
  ff_hot (``signoff sim signoff/wisgm.toml model``, extracted core). At ff_cold the model
  overshot by 4.4 mV against a band of 1.25 mV, while the transistors approach without overshoot.
  The open-loop response keeps its magnitude where its phase falls, as a right-half-plane zero
  does, so a single pole that matches the phase at the crossing takes the gain away too early.
  The closed loop also carries a path that the open-loop run does not: each feedback resistor
  returns to an input instead of vocm, and the source reaches the outputs through the 185 Ohm
  output impedance, which raises the loop's response near 100 MHz by about a quarter at tt. Tried
  on the same records outside the bench, a delay in place of the pole gave up to 38% at ff_hot,
  and with the output-impedance path up to 19%. The model now carries a zero and a pole pair
  fitted to the open-loop response from 5 to 300 MHz and the network current through a fitted
  output impedance, and reads 0.10% to 4.46% at the five corners (``doc/model.rst``).

Settling read on a drifting record
  The first settling finder drew its band around the mean of the record's last 20 ns, so an output
  still drifting slowly stayed inside a band that moved with it and read as settled. Its test with
  a 40 ns time constant caught it. The model bench now also requires the last two 20 ns windows to
  agree within half the band.


bias_ok lost in the bias step left the bias running
  The sequencer bench drops bias_ok at every cycle of the wake-up. In the bias step a bias_ok that
  the sequencer had seen and then lost left bias_en high, and the sequencer released the CMFB as soon
  as bias_ok came back, with no new count, while in every later step a fall returns it to
  power-down. The bench listed five misses, one for each cycle of the bias step. bias_ok's
  synchroniser now has a third stage, and a fall seen in the bias step returns the sequencer to
  power-down as well, so that the bias restarts and the count runs in full. The whole-circuit
  benches that run the sequencer (wake, wake_source_cm, supply_order and ramp at every corner,
  supply_ramp at ss_cold and ff_hot, ``signoff sim signoff/wisgm.toml BENCH --corner CORNER``,
  extracted core) print the same figures with either version, so their bias_ok never falls in the
  bias step.

Model released its outputs about 65 ns early
  The model started its loop from the held outputs as soon as ``out_en`` passed its shifter, and
  settled about 20 ns later at tt. On transistors the output stage drives only about 12 ns after
  ``out_en``, its first edge overshoots by three quarters of the step, and the end of the cascode
  gate boost kicks the outputs out of the 0.5% band once more about 86 ns after ``out_en``. The
  model woke in 320 ns from ``en`` against 398 ns in the wake bench at tt, so the sequencer bench's
  check of the output at ``ready`` passed with half the out_en-to-ready count. The extraction now
  runs the release in a block simulation and takes the delay, edge slope, overshoot and kick from
  it, and the model carries them (``doc/model.rst``). The model wakes within 0.2% of the
  transistors at every corner.

Model testbench clock half a period from the wake bench
  The model testbench's clock first rose at 20 ns, so ``en`` at 40 ns met a clock edge, where the
  wake bench's clock rises at 10 ns and ``en`` falls between edges. The model's ``out_en`` then came
  about 10 ns earlier than the wake bench's. The clock now rises at 10 ns.

Restart with en high aborted itself and locked the amplifier off at ff
  With en low for one to three cycles after ready, or bias_ok lost for one cycle with en high, the
  sequencer left power-down after one cycle, so bias_en was low for a single cycle. bias_ok fell
  about 2 ns after bias_en, while the synchroniser still held its high level from before. Two cycles
  into the bias step the edge detector read that as a fall and returned to power-down. Where bias_ok
  returns within two clock periods of bias_en (33 to 39 ns at ff_cold and ff_hot) the pattern
  repeated every three cycles for as long as en stayed high, and ready never returned. Elsewhere it
  aborted once, and the wake from en's last rise took 508 ns at tt and 531 ns at ss_hot. The
  sequencer bench only raised en again after a full power-down, and its bias_ok fall case held
  bias_ok low until bias_en had risen again, so neither met the stale sample. A fall in the bias
  step now counts only once both of its samples were taken with bias_en high, from the third cycle
  on (``rtl/wake_sequencer.sv``). The sequencer bench runs the en pulses and a one-cycle bias_ok
  dropout with the model's bias_ok at 35 ns and at the extracted delay, and the whole-circuit bench
  ``wake_restart`` runs the en pulses at every corner (rows ``restart_settle``,
  ``restart_ready_margin`` and ``restart_function``). The worst wake from en's last rise is now
  471 ns, at ss_hot with en low for one cycle.
