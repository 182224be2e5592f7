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
