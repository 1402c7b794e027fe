haglane datasheet
=================

haglane is one host-side data slice of an HBM-style interface: 16 DQ pins and a forwarded
clock at 16 Gb/s per pin over a 2 mm silicon-interposer line, on the ASAP7 predictive FinFET
kit. Every figure below comes from the transistor schematic in ngspice (no layout is drawn on
this kit), from the sign-off run named with each table. The statistical model is not built
yet, so no figure here comes from the model.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Data rate, UI
     - 16 Gb/s, 62.5 ps; half-rate clocks at 8 GHz
   * - Supplies
     - VDD 0.70 V +-5 %, driver rail VDDQ 0.40 V +-5 %
   * - Corners
     - tt 0.70 V 25 C; ss 0.665 V 105 C; ff 0.735 V 0 C
   * - Passives
     - ideal, rscale and cscale of 1.2 at ss and 0.8 at ff
   * - Wire loads
     - 0.15 fF on every local net, 2 fF on every clock net

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Function
   * - dlatch
     - d clk clkb q qb vdd vss
     - transparent while clk is high
   * - mux2
     - a b sel selb y vdd vss
     - y = a while sel is high, b while sel is low
   * - divider2
     - clk clkb rst q qb vdd vss
     - divide by 2; rst high forces q low; released with clk low, q rises on the first clk rise
   * - driver
     - d db en0..en7 pad vddq vdd vss
     - 8 NMOS-over-NMOS segments with 150 ohm ballast each, NAND pre-drivers gated by en
   * - pad, termination
     - pad vss
     - 150 fF times cscale; 50 ohm times rscale
   * - bias
     - vbp vbn vdd vss
     - resistor-referenced PMOS bias for the preamplifier and clock receiver tails
   * - vref_dac
     - c0..c5 vref vdd vss
     - 64-code reference, 4 mV a code at 0.7 V (the ladder follows VDD)
   * - preamp
     - inp vref cal calb vbp outp outn vdd vss
     - PMOS pair, 4.2 kohm loads; cal opens the pad switch and ties the gate to vref
   * - sampler
     - inp inn clk t0..t5 q qb vdd vss
     - PMOS-input StrongARM and SR latch, decides on the clk rise; trim t5 sign, t0..t4 magnitude
   * - clock_receiver
     - pad vref vbp out outb vdd vss
     - forwarded clock to CMOS, out follows the pad
   * - clock_buffer
     - in out vdd vss
     - inverting spine stage
   * - deskew_line
     - in c0 c1 c2 g0..g6 out outb vdd vss
     - switched-load line, 16 stages; c0..c2 binary units, g0..g6 thermometer groups of 8 units
   * - retime
     - d0..d7 clk q0..q7 vdd vss
     - eight positive-edge flip-flops on the 2 GHz spine phase

Lane results
------------

.. list-table:: Lane at tt, one whole sign-off run, schematic
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Bit errors, PRBS7, neighbours switching
     - 0 of 136 compared
     - 0, at least 127
   * - Pad eye height and width
     - 155.7 mV, 0.891 UI
     - at least 90 mV and 0.55 UI at ss
   * - Energy
     - 0.117 pJ/bit
     - at most 0.8 pJ/bit
   * - Energy by supply
     - serializer and pre-driver 9.8, driver rail 56.0, receiver 16.1, deskew line 28.0, clock
       path share 6.9 fJ/bit
     -
   * - Trained codes (Python search on the first-cut eye)
     - deskew 28, vref 22, trims 0 and 0, clock_vref 24
     -

The ss and ff lanes are not closed yet; ``signoff/pending`` gives the reasons.

The lane bench runs one victim pin with both neighbours switching (bench drivers with a
50 ohm source, PRBS7 advanced 11 bits for each pin index, arriving 17 ps late and 23 ps
early), the forwarded clock on its own driver and line, and the other 15 pins as clock loads.
A short run proves no low error rate: the bit counts are the bits compared after settling.

Plots
-----

.. image:: channel_loss.png

Insertion loss and far-end crosstalk of the channel model, scikit-rf against ngspice.

.. image:: lane_eye_tt.png

Victim far pad at tt over the compared window, neighbours switching.

.. image:: deskew_delay_tt.png

Sampling-clock delay against deskew code at tt, from the lane's code sweep with the clock
running.
