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
.. figure table end

Curves
------

.. figure:: plots/gm_ugf_cm.png

   Input-stage gm and open-loop unity-gain frequency against input common mode at the five
   corners.

.. figure:: plots/open_loop.png

   Open-loop differential response at the corner of the lowest unity-gain frequency.

.. figure:: plots/wake.png

   Wake-up from power-down at tt with the sequencer running and a 0.5 V differential source.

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
