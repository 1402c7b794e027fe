haglane datasheet
=================

haglane is one host-side data slice of an HBM-style interface: 16 DQ pins and a forwarded
clock at 16 Gb/s per pin over a 2 mm silicon-interposer line, on the ASAP7 predictive FinFET
kit. Each pin sets its own sampling-clock delay (deskew) and its own reference by a
two-dimensional eye scan, after its samplers' offsets are trimmed. A figure comes either from
the transistor schematic in ngspice (no layout is drawn on this kit) or from the statistical
model, and every table says which, with the run that gave it. The channel table is the
channel model's own, and the training figures come from the logic running on the statistical
model.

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
   * - Transmit clock
     - ck8 and ck8b at 8 GHz, complementary, 50 % duty. Every figure of the lane, model and
       crosstalk benches is measured with both taken from one sinusoid with 12 ps edges through
       100 ohm; the serializer8 and mux2 block benches take them from complementary 50 % pulses
       through two inverters each. The serializer's last 2:1 stage passes a duty-cycle error of
       ck8, or skew between ck8 and ck8b, to the pads as duty-cycle distortion, on the data pins
       and the forwarded clock alike. No tolerance has been measured; at ss a ck8 whose high
       phase was several picoseconds longer than its low phase was seen to stop the sampling
       clock at the top deskew codes.

Channel
-------

The channel is the project's own model of a 2 mm interposer line with one coupled neighbour on
each side. Three coupled RLGC lines with skin and dielectric loss are built in scikit-rf and
exported to ngspice as a 40-section ladder. The table describes the line model, not a
transistor figure, and the model has no corners. Loss, far-end crosstalk and the agreement
figures come from ``python3 -m channel.check``, which runs the exported netlist in ngspice with
50 ohm at every end and compares it with scikit-rf. Near-end crosstalk, Z0 and delay are the
scikit-rf model's own figures, which ``python3 channel/generate.py`` prints when it writes the
netlist. The 150 fF pads and the termination are blocks and are not included.

.. list-table:: Channel model at 8 GHz
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - Insertion loss, victim between two neighbours
     - 2.00 dB
     - ngspice
   * - Insertion loss, one line alone
     - 1.78 dB
     - ngspice
   * - Far-end crosstalk from each neighbour
     - -22.0 dB
     - ngspice
   * - Near-end crosstalk from each neighbour
     - -20.0 dB
     - scikit-rf
   * - Characteristic impedance Z0
     - 50.0 ohm
     - scikit-rf
   * - Delay over 2 mm
     - 16.0 ps
     - scikit-rf
   * - ngspice against scikit-rf, 1 to 20 GHz
     - within 0.001 dB
     - both
   * - ngspice pulse against an FFT of the scikit-rf S21
     - within 0.62 % of the peak
     - both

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
     - 8 NMOS-over-NMOS segments with 150 ohm ballast each, NAND pre-drivers gated by en; the
       segments switch one inverter stage apart (segments 6 and 7 together), so the pad ramps
       in steps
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
   * - duty_detector
     - spine duty vdd vss
     - duty high while the spine's high phase is longer than its low phase; the spine averaged
       by two RC poles against half the supply, static comparator, not clocked

Block characterisation
----------------------

Each figure in this section comes from the block's own testbench (``benches/BLOCK.sp``, run by
``make block BLOCK=... CORNER=...``), recorded under ``runs/blocks/`` with its command and date.
All are schematic figures with no mismatch (vt_sigma = 0), in the form tt / ss / ff.

.. list-table:: Block characterisation, schematic, from ``runs/blocks/BLOCK_CORNER.txt``
   :header-rows: 1
   :widths: 18 52 30

   * - Block
     - Figure
     - tt / ss / ff
   * - driver
     - pull-up and pull-down resistance, 8 segments
     - 36.9, 37.0 / 48.2, 47.7 / 28.7, 29.6 ohm
   * - driver
     - pad rise and fall (20 to 80 %), duty-cycle error at the pad
     - 15.7, 15.1 / 23.1, 21.9 / 11.5, 11.7 ps; -1.98 / -4.38 / -0.19 ps
   * - mux2
     - select to output, duty-cycle error at y (bench ck8 alone)
     - 13.2 / 17.7 / 10.5 ps; 1.64 (0.62) / 2.75 (1.07) / 1.18 (0.44) ps
   * - serializer8
     - energy a bit, errors at 16 Gb/s
     - 5.66 / 4.88 / 6.75 fJ; 0 / 0 / 0
   * - pad, termination
     - capacitance, resistance
     - 150 / 180 / 120 fF; 50 / 60 / 40 ohm
   * - bias
     - vbp, settling from power-up within 2 mV, supply current
     - 361 / 324 / 393 mV; 488 / 629 / 342 ps; 84 / 93 / 98 uA
   * - preamp
     - gain, bandwidth, output common mode, current
     - 2.79 / 2.40 / 2.95; 20.5 / 18.3 / 22.8 GHz; 153 / 198 / 145 mV; 73 / 78 / 86 uA
   * - sampler (behind the preamp)
     - pad-referred trim range, largest trim step, untrimmed offset
     - +75.7 and -73.2, 3.10, -1.85 / +68.3 and -78.1, 3.36, -0.82 / +89.0 and -86.3, 3.55, -0.37 mV
   * - sampler (behind the preamp)
     - decision time at 5 mV, rise and fall
     - 34.3, 27.5 / 44.8, 39.1 / 28.3, 22.7 ps
   * - vref_dac
     - step, smallest and largest step, code 63
     - 4.00, 3.99, 4.00, 252 / 3.80, 3.70, 3.83, 239 / 4.20, 4.20, 4.20, 265 mV
   * - clock_receiver
     - input offset, duty-cycle error at its output and at the spine, current
     - 11.2 / 18.6 / 9.35 mV; 0.44, 0.43 / 1.14, 0.74 / -3.16, -2.88 ps; 348 / 361 / 422 uA
   * - clock_path
     - clock pad to sampling clock at codes 0, 27, 63
     - 108.7, 162.8, 253.5 / 139.3, 207.5, 316.9 / 92.4, 139.5, 220.4 ps
   * - clock_path
     - sampling clock duty-cycle error at codes 0 and 63, current
     - 1.54, 2.01 / -1.01, -4.34 / 0.78, 0.39 ps; 1167 / 1130 / 1347 uA
   * - deskew_line
     - largest step, range, early and late of mid-code, reversals
     - 2.64, 145.4, 66.7, 78.7, 0 / 3.15, 176.7, 83.5, 93.2, 0 / 2.34, 128.1, 58.2, 69.9, 0 ps
   * - dlatch
     - clock to q, rise and fall
     - 16.4, 19.1 / 22.4, 26.7 / 12.8, 14.7 ps
   * - divider2
     - clock to q, highest toggle rate
     - 21.5 / 30.0 / 16.5 ps; 21.4 / 14.9 / 28.6 GHz
   * - retime
     - clock to q, errors
     - 36.6 / 51.0 / 27.7 ps; 0 / 0 / 0
   * - rx_timing
     - sampler aperture against the clock edge, receiver current
     - -0.14 / -1.85 / +1.04 ps; 365 / 357 / 428 uA
   * - duty_detector
     - threshold as spine duty-cycle error, output flip after a step from -2.5 to +0.1 ps,
       current with the output high and low
     - -0.01 / -0.03 / -0.01 ps; 19.3 / 24.3 / 13.3 ns; 22.1, 15.2 / 17.0, 14.7 / 29.9, 19.6 uA
   * - duty_detector (32 mismatch seeds, ``runs/blocks/duty_detector_seeds_CORNER.txt``)
     - worst threshold, sigma
     - +0.78, 0.34 / -0.82, 0.36 / +0.76, 0.32 ps

Every record in ``runs/blocks/`` also holds the block's other figures.

Logic ports
-----------

The training logic (haglane_logic) runs its sequencer and registers on clk_tx_word. Widths are
for 16 data pins, and the per-pin buses carry the reference receiver as pin 16, in the top field.

.. list-table:: Ports of haglane_logic
   :header-rows: 1
   :widths: 16 10 8 66

   * - Port
     - Direction
     - Width
     - Function
   * - clk_tx, clk_tx_word
     - in
     - 1, 1
     - 2 GHz TX clock and the 1 GHz word clock divided from it
   * - clk_rx, clk_rx_word
     - in
     - 1, 1
     - 2 GHz retime clock from the spine and its 1 GHz word clock, held while the forwarded
       clock is held
   * - rst_n
     - in
     - 1
     - reset, asserted low, released through a synchroniser in each domain
   * - tx_data, rx_data
     - in, out
     - 256, 256
     - user words, 16 bits a pin, on clk_tx_word and clk_rx_word
   * - tx_word, clock_word
     - out
     - 128, 8
     - 8 bits a pin and the forwarded clock's 8 bits (0x55 while it runs) to the serializers,
       on clk_tx
   * - rx_word
     - in
     - 136
     - retimed 8 bits a pin from the deserialisers, on clk_rx
   * - rx_reset, cal
     - out
     - 1, 1
     - RX reset (dividers and deserialisers) and the preamplifiers' CAL
   * - deskew_c, deskew_g
     - out
     - 51, 119
     - deskew line controls, 3 binary bits and 7 group flops a pin
   * - vref, trim_even, trim_odd
     - out
     - 102 each
     - reference DAC and sampler trim codes, 6 bits a pin
   * - clock_vref
     - out
     - 6
     - clock receiver reference code
   * - duty_high
     - in
     - 1
     - duty-cycle detector on the spine, 1 while its high phase is the longer. It has no clock
       and passes a two-flop synchroniser on clk_tx_word
   * - segments
     - out
     - 8
     - driver segment enables en0..en7
   * - reg_write, reg_read, reg_addr, reg_wdata, reg_rdata
     - in, reg_rdata out
     - 1, 1, 9, 16, 16
     - host register port on clk_tx_word (see Registers)
   * - busy, done
     - out
     - 1, 1
     - training running, training ended

Registers
---------

The registers are in the TX word-clock domain (clk_tx_word, 1 GHz). reg_write and reg_read are
single-cycle strobes on that clock with a 9-bit reg_addr and 16-bit data, and read data appears
on reg_rdata in the cycle after reg_read. A host write wins over the sequencer in the same
cycle. A word below is one 16-bit word of a pin at 1 GHz, 8 bits from each sampler.

Each pin p has eight registers at address 8p + r. Pins 0 to 15 are the data pins and pin 16
is the reference receiver on the clock pad, so the pin registers fill 0x000 to 0x087. Addresses
of pins 17 to 31 read 0 and ignore writes.

.. list-table:: Pin registers, at 8p + r
   :header-rows: 1
   :widths: 8 14 8 8 62

   * - r
     - Name
     - Width
     - Reset
     - Meaning
   * - 0
     - deskew
     - 6
     - 32
     - sampling-clock delay code. Bits 2:0 drive c0..c2, and bits 5:3 set how many of the
       thermometer groups g0..g6 are on, driven from flops
   * - 1
     - vref
     - 6
     - 24
     - reference DAC code, 4 mV a code at 0.7 V
   * - 2
     - trim_even
     - 6
     - 0
     - even sampler trim, bit 5 sign and bits 4:0 magnitude
   * - 3
     - trim_odd
     - 6
     - 0
     - odd sampler trim, coded as trim_even
   * - 4
     - shift
     - 4
     - 0
     - word shift set from the marker. rx_data is the 16 bits that start this many bits into
       the previous received word
   * - 5
     - status
     - 5
     - 0
     - bit 0 cal_done, bit 1 cal_fail, bit 2 aligned, bit 3 trained, bit 4 flagged, all
       cleared by every start
   * - 6
     - errors_even
     - 16
     - 0
     - even-sampler errors of the last check window, saturating at 0xFFFF
   * - 7
     - errors_odd
     - 16
     - 0
     - odd-sampler errors of the last check window, saturating at 0xFFFF

.. list-table:: Global registers
   :header-rows: 1
   :widths: 8 14 8 8 62

   * - Address
     - Name
     - Width
     - Reset
     - Meaning
   * - 0x100
     - control
     - 16
     - 0x07F8
     - bit 0 start (a strobe, clears itself), bits 2:1 pattern (0 PRBS7, 1 marker, 2 data),
       bits 10:3 driver segments en0..en7, bit 11 force codes
   * - 0x101
     - clock_vref
     - 6
     - 24
     - clock receiver reference code, centred on the duty-cycle detector in step 1 and trained in
       step 6
   * - 0x102
     - timeout
     - 16
     - 2048
     - word-clock cycles that one window may take before the sequence ends with an error
   * - 0x103
     - window
     - 8
     - 164
     - lock half-window in 1/256 UI (164 is 40 ps)
   * - 0x104
     - scan_words
     - 8
     - 8
     - words counted at each calibration step, scan point and marker window
   * - 0x105
     - check_words
     - 16
     - 256
     - words counted in the final check window
   * - 0x106
     - settle_words
     - 4
     - 4
     - words waited after every window request before counting starts
   * - 0x107
     - result
     - 16
     - 0
     - read only, zero-skew code in bits 5:0, codes per UI in bits 12:6
   * - 0x108
     - phase
     - 16
     - 0
     - read only, common word phase in bits 6:0, duty limit bit 7, sequence error bit 8, done
       bit 9, busy bit 10, duty_high after its synchroniser bit 11, current step in bits 15:12.
       Duty limit is set when the walk of step 1 ends at a rail or after 24 steps
   * - 0x109
     - cycles (low)
     - 16
     - 0
     - read only, TX cycles (clk_tx) from start to done, bits 15:0
   * - 0x10A
     - cycles (high)
     - 16
     - 0
     - read only, the same count, bits 31:16
   * - 0x10B
     - flush_words
     - 8
     - 32
     - words of the window that is run and discarded after each pattern change

Other global addresses read 0. A write to control sets the pattern, the segments and force
codes together with start, so write the values you want kept in the same word (0x07F9 starts a
training with all 8 segments and PRBS7). Calibrate the driver first and enable the lowest n
segments, where n is the count whose larger output resistance is nearest 50 ohm and not above
55 ohm: the benches measure 6 at tt, 8 at ss and 5 at ff, so start the training with 0x01F9,
0x07F9 and 0x00F9 there. With force codes set, the sequencer leaves deskew,
vref, the trims and clock_vref as you write them. You must then move deskew one code at a time
while the forwarded clock runs, because a jump such as 63 to 0 shortens a half period in flight
to a runt that can drop a divider count. timeout must be longer than the longest window
(settle_words plus check_words, and a few cycles for the handshake to the RX domain), or the
check window ends the sequence with an error.

Training sequence
-----------------

You start a training by writing control with bit 0 set. The start clears every pin's status
and sets busy, and the step field of phase follows the steps below. The pins that take part in
a step run it together, and every code moves one step at a time while the clocks run. Each
measurement is a window that waits settle_words words and then counts the words its step asks
for. The sequence ends with done set and busy cleared, and cycles then holds its length.

1. Start-up. The forwarded clock pattern is held low for 16 word cycles, and rx_reset (asserted
   since reset) is held for 16 more. clock_vref is then centred on the duty-cycle detector
   while every divider is still held in reset, so that the deskew sweeps of steps 3 to 5 run
   on a spine whose high and low phases nearly match, and so that no divider can lose a count
   while the clock_vref of the reset code still stops a deskewed clock. The forwarded clock
   sends 1010, the detector is read after a dwell of 96 word cycles, and clock_vref then steps
   one code at a time, up while the reading is 1 and down while it is 0, with the same dwell
   after each step. The walk stops at the first code whose reading differs from the first,
   which leaves the spine's duty-cycle error within one code's worth plus the detector's own
   error. It also stops at code 0 or 63 or after 24 steps, and then sets duty limit. The
   forwarded clock is then held low for 16 word cycles, rx_reset is released, and 16 cycles
   later the forwarded clock sends 1010 again. Step 2 starts 64 word cycles after that. Force
   codes skips the walk.
2. Offset calibration. cal is asserted, and the trim of every sampler (17 pins, even and odd)
   starts at -31 and steps up one code a window of scan_words words. The side of the first
   window (ones above half the bits or not) is noted, and the trim stops at the first code
   whose side differs, whichever the trim's polarity. A sampler that reaches +31 without
   crossing has timed out. Its trim returns to 0 and its pin sets cal_fail, and the sequence
   goes on. A pin whose two samplers both crossed sets cal_done. cal is released when every
   sampler has finished.
3. Zero-skew reference. The reference receiver stays at its own vref register, and its deskew
   walks to 0 and is swept from 0 to 63 against the 1010 pattern. A code is clean when neither
   sampler sees an error, with the polarity taken from the window's first bit. A run is a
   stretch of clean codes of one polarity, and it is whole when it touches neither code 0 nor
   63. The zero-skew code is the centre of the whole run nearest code 32, of either polarity.
   Codes per UI come from the first two adjacent runs of opposite polarity, left edge to left
   edge, or right edge to right edge when the earlier run starts at code 0. The reference then
   sets trained and parks at the zero-skew code. With no whole run or no such pair of runs the
   sequence ends with an error.
4. Alignment. The data pins stay at their vref registers, and their deskew codes walk to 0 and
   are swept from 0 to 63 while each checker seeds itself from the first received word and
   counts errors over the rest. A pin's phase comes from its whole clean run of one phase whose
   centre is nearest the zero-skew code and within half a UI of it, and the pin sets aligned.
   A pin with no such run is flagged. The common word phase is the value of (phase - 11k)
   mod 127 held by most aligned pins, the earliest pin's value on a tie. With no aligned pin
   the sequence ends with an error.
5. Eye scan. Every data pin counts even and odd errors against its expected phase
   ((common phase + 11k) mod 127), so an eye in a neighbouring UI reads about half errors and
   never passes. The scan is serpentine: vref row 0 sweeps deskew from 0 to 63, row 1 from 63
   to 0, and so on to row 63. A point passes for a sampler with no error. Each pin keeps the
   bounding box of the points where both samplers pass and the deskew extent where each
   sampler passes alone. A pin with no point where both pass is flagged.
6. Clock reference centring. The median over unflagged pins of the even extent's centre less
   the odd extent's centre is nulled by stepping clock_vref one code at a time from where step 1
   left it, upward first.
   After each step every pin goes to the central row of its box and sweeps deskew to measure
   the two extents again. The direction is reversed once if the median grows before it has
   shrunk, and stepping stops when the median reaches zero or changes sign, grows again,
   reaches a rail or after 16 steps. clock_vref then walks to the code with the smallest median.
   The step is skipped when the median is already zero.
7. Centring. Each unflagged pin sets vref to the central row of its box, sweeps deskew, and
   takes the midpoint of the passing run that holds its central column. At that code it sweeps
   vref and takes the midpoint of the run that holds the central row. A midpoint that falls
   between two codes is rounded to the upper one, because the 1e-16 contour's centre lies 0.2 to
   0.45 of a code above the PRBS7 run's centre at every corner. The pin locks when both
   runs exist, neither touches code 0 or 63, and the deskew midpoint lies within window x codes
   per UI / 256 codes of the zero-skew code. A locked pin sets trained and parks at the two
   midpoints. Any other pin is flagged (its centring has timed out) and parks at the zero-skew
   code and vref 24.
8. Word boundary. Every pin sends the marker, one window of flush_words words is discarded,
   and a window of scan_words words searches every shift. An unflagged pin that finds the
   marker at one shift in at least half the words, and at no other shift, takes that shift.
   A pin that finds no marker is flagged, and its trained bit stays set. The pattern then
   returns to PRBS7.
9. Check window. After one discarded window of flush_words words, every pin counts even and odd
   errors against its expected phase for check_words words at the trained codes, and
   errors_even and errors_odd are written. The pattern then switches to data (tx_data), and
   done is set.

With force codes set, steps 2 to 7 are skipped. The sequencer goes from start-up to the word
boundary, and the check window counts errors against each pin's self-seeded phase.

A window that does not finish within timeout word cycles, for example because the RX clock has
stopped, ends the sequence at once. The sequence error bit of phase is then set, cal is
released, the codes stay where they are, the pattern returns to PRBS7, every pin that has not
set trained is flagged, and done is set. The same ending follows when step 3 finds no zero-skew
code or step 4 no common phase.

.. list-table:: Status bits
   :header-rows: 1
   :widths: 8 14 78

   * - Bit
     - Name
     - Set when
   * - 0
     - cal_done
     - both samplers of the pin crossed in step 2
   * - 1
     - cal_fail
     - a sampler of the pin reached trim +31 without crossing in step 2 (its trim is 0)
   * - 2
     - aligned
     - a data pin found a whole clean run near the zero-skew code in step 4 (never on the
       reference)
   * - 3
     - trained
     - a data pin locked in step 7, or the reference found the zero-skew code and the codes per
       UI in step 3
   * - 4
     - flagged
     - a data pin found no run in step 4, no passing point in step 5, did not lock in step 7 or
       found no marker in step 8, or any pin without trained when the sequence ends with an error

.. list-table:: Training on the statistical model (logic bench, model parameters of tt, ss and ff, ``make logic`` on commit b9d98e7)
   :header-rows: 1

   * - Figure
     - Value
   * - Training length with the default registers
     - 162.5k to 168.6k TX cycles (81 to 84 us at 2 GHz)
   * - clock_vref after the walk of step 1, spine duty-cycle error +25 ps and -25 ps at code 24
       (ss, cases spine_duty_high_ss and spine_duty_low_ss)
     - 33 and 15, leaving -2.43 and +3.15 ps; every legal pin trained


Lane results
------------

The lane bench calibrates the driver's segments, measures the blocks at the corner, trains the
logic on the model in Icarus for 16 pins and the reference receiver, and runs the whole
transistor lane on the victim's trained codes: one victim pin with both neighbours switching
(bench drivers with a 50 ohm source, PRBS7 advanced 11 bits for each pin index), the forwarded
clock on its own driver and line, the reference receiver on the clock pad, and the other 16
deskew lines as loads on the spine. Every figure below comes from the whole sign-off run of
commit e244df6 recorded in ``runs/signoff.txt``, bench by bench in ``runs/benches/``. A short run
proves no low error rate: the bit counts are the bits compared after settling.

.. list-table:: Lane and model at each corner
   :header-rows: 1

   * - Figure
     - Tag
     - tt
     - ss
     - ff
     - Limit
   * - Driver segments chosen by calibration
     - schematic
     - 6
     - 8
     - 5
     -
   * - Bit errors, PRBS7, neighbours switching
     - schematic
     - 0 of 128
     - 0 of 128
     - 0 of 128
     - 0, at least 127 compared
   * - Pad eye height, at the neighbours' arrivals of the run (about +22 and -18 ps)
     - schematic
     - 129.4 mV
     - 113.4 mV
     - 129.7 mV
     - at least 90 mV at ss
   * - Pad eye width, at the neighbours' arrivals of the run (about +22 and -18 ps)
     - schematic
     - 0.932 UI
     - 0.869 UI
     - 0.956 UI
     - at least 0.55 UI at ss
   * - Energy
     - schematic
     - 0.113 pJ/bit
     - 0.103 pJ/bit
     - 0.147 pJ/bit
     - at most 0.8 pJ/bit at tt
   * - Model pad eye, height and width
     - model
     - 129.4 mV, 0.932 UI
     - 114.2 mV, 0.877 UI
     - 129.6 mV, 0.957 UI
     - within 20 % of the schematic
   * - 1e-16 contour at the trained codes, product's driver on the neighbours
     - model
     -
     - 63.7 mV, 0.378 UI
     -
     - at least 60 mV and 0.2 UI at ss
   * - 1e-16 contour with the lane's bench neighbours
     - model
     - 48.0 mV, 0.366 UI
     - 21.1 mV, 0.176 UI
     - 51.3 mV, 0.438 UI
     - reported
   * - Trained codes: deskew, vref, trims, clock_vref
     - logic on the model
     - 24, 22, +1 and +1, 24
     - 32, 24, +1 and +1, 26
     - 36, 20, +1 and +1, 21
     -
   * - Residual offset at the trained trims, even and odd (no mismatch)
     - schematic
     - 2.12, 1.93 mV
     - 2.48, 2.31 mV
     - 1.94, 1.94 mV
     -

At neighbour arrivals within +-40 ps other than the run's (printed as ``arrival_a_ps`` and
``arrival_b_ps``) the pad eye can be lower and narrower; the worst height over arrivals at ss is
the crosstalk bench's switching eye, 100.8 mV with the product's driver on both neighbours
(``runs/benches/xtalk_ss.txt``).

The contour assumes 1 mV rms noise and 1 ps rms jitter. It takes its neighbours' pulses from
the product's driver, as every pin has one; the lane's bench neighbours have 17 ps edges at
full swing and are reported for comparison.

Offset, deskew and crosstalk
----------------------------

.. list-table:: Receiver benches at each corner (schematic, sign-off run of commit e244df6)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Residual offset after trim, worst of 32 seeds, 11 mV sigma a device
     - 4.15 mV
     - 5.52 mV
     - 5.50 mV
     - at most 10 mV
   * - Offset before trim, worst of the same seeds
     - 17.7 mV
     - 22.1 mV
     - 16.8 mV
     - reported
   * - Preamplifier tail over the seeds
     - 64.5 to 84.5 uA
     - 54.2 to 66.7 uA
     - 85.3 to 114.7 uA
     -
   * - Clock receiver: seeds that do not toggle, worst duty-cycle error at clock_vref 24
     - 0, 12.1 ps
     - 0, 19.2 ps
     - 0, 11.4 ps
     - training centres clock_vref on the spine's duty-cycle detector before any deskew
       sweep, because at ss errors of this size stop the sampling clock at the upper codes
   * - Deskew step, largest
     - 2.92 ps
     - 3.50 ps
     - 2.54 ps
     - at most 4 ps
   * - Deskew range early and late of code 32
     - 66.3, 78.5 ps
     - 83.2, 92.4 ps
     - 57.6, 69.4 ps
     - at least 35 ps each
   * - Deskew reversals
     - 0
     - 0
     - 0
     - 0
   * - Crosstalk loss, worst arrivals within +-40 ps
     -
     - 29.3 mV (quiet 130.1 mV, switching 100.8 mV at +25.5 and +30.0 ps)
     -
     - at most 35 mV at ss

The clock walk bench runs each of the offset bench's 32 clock receiver samples through the
spine, finds where the duty walk of training step 1 leaves clock_vref (with the detector's
error taken at 1 ps against it), and walks one deskew line behind the two samples left worst
from code 0 to 63, one code a period, counting periods lost or added on clk, clkb and the
first deserialiser dividers.

.. list-table:: Clock walk at each corner (schematic, ``make clock-walk`` at commit 36dc5b2, records in ``runs/clock_walk/``)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Spine duty-cycle error at clock_vref 24 over the 32 samples
     - -12.6 to +11.3 ps
     - -20.3 to +19.0 ps
     - -11.7 to +8.1 ps
     -
   * - Spine duty-cycle error where the duty walk leaves clock_vref
     - -3.41 to +3.18 ps
     - -3.77 to +3.63 ps
     - -3.26 to +3.30 ps
     -
   * - Samples walked, clock_vref
     - 20 at 29, 9 at 21
     - 24 at 28, 31 at 19
     - 7 at 26, 10 at 20
     -
   * - Periods lost or added over the walk
     - 0
     - 0
     - 0
     - 0 at ss (``training_clock``)
   * - Narrowest clock pulse over the walk
     - 47.8 ps
     - 37.1 ps
     - 54.0 ps
     -

Wire loads doubled
------------------

``make doubled`` reruns every transistor bench at tt, ss and ff with every wire load doubled
(wire_scale 2) and records each run, failures included, in ``runs/doubled/`` with its command,
date and commit. The offset and crosstalk runs and the deskew runs at tt and ff were made at
commit 4a0ad87, the deskew run at ss at 71dd7b2, the lane and model runs at tt and the model run
at ff at e6ae40c, the lane run at ff at 29cd90a, and those at ss at 035a678. Between these
commits the clock receiver's codes deck changed, which moves the model's clock_vref plant and no
transistor figure, and the deskew reader and the lane's held start changed, which move no figure
where the earlier run completed. ``runs/doubled/moves.txt`` holds every figure against the sign-off run of commit 4e9a9e4.

.. list-table:: Rows with wire loads doubled (schematic unless marked)
   :header-rows: 1

   * - Row
     - tt
     - ss
     - ff
   * - Bit errors, PRBS7
     - 0 of 128
     - 34 of 128 (stretch row missed)
     - 0 of 128
   * - Pad eye height and width
     - 123.1 mV, 0.895 UI (129.4 mV, 0.932 UI)
     - 73.3 mV, 0.635 UI (113.4 mV, 0.869 UI)
     - 128.7 mV, 0.935 UI (129.7 mV, 0.956 UI)
   * - Energy
     - 0.135 pJ/bit (0.113)
     - 0.121 pJ/bit (0.103)
     - 0.154 pJ/bit (0.147)
   * - Crosstalk loss
     - 36.3 mV
     - 19.4 mV (29.3)
     - 51.9 mV
   * - Deskew step, range early and late
     - 3.27, 74.8, 87.9 ps (2.92, 66.3, 78.5)
     - run failed at code 63, the odd divider 64.2 ps after clkb (3.86, 94.7, 93.1 ps before
       it; 3.50, 83.2, 92.4)
     - 2.84, 64.0, 76.9 ps (2.54, 57.6, 69.4)
   * - Residual offset, worst of 32 seeds
     - 4.54 mV (4.15)
     - 5.95 mV (5.52)
     - 4.06 mV (5.50)
   * - Model agreement, height and width (model)
     - 0.41 %, 0.47 %
     - 2.15 %, 6.62 %
     - 0.19 %, 0.13 %
   * - 1e-16 contour, product's driver on the neighbours (model)
     - 76.9 mV, 0.432 UI
     - 19.7 mV, 0.169 UI (63.6 mV, 0.377 UI)
     - 70.6 mV, 0.434 UI

Figures in brackets are those with wire_scale 1 from the sign-off run of commit 4e9a9e4. With
doubled wires at ss the forwarded clock's pad swings only to 158 mV and the trained deskew code
rises to 38, where the odd deserialiser's outputs change about 22 ps before the retime clock,
which does not pass through the deskew line, so the odd half of each word is retimed a cycle
late. At ss the deskew line grows the spine's duty-cycle error at its top codes, to about
-18 ps at clk at code 63, where the odd divider then misses its half period. At ff the lane's
held operating point is found only by the held start's last fallback, a short transient from
zero, and every lane row is met there.

Crossed corners
---------------

``make crossed`` runs every block testbench, and ``make crossed-rows`` the lane, offset,
deskew, crosstalk and model benches, at four crossings inside the specification's ranges, with
records in ``runs/crossed/``. None of them is a sign-off corner.

.. list-table:: Crossings
   :header-rows: 1

   * - Crossing
     - Models
     - VDD
     - Temperature
     - VDDQ
     - rscale, cscale
   * - ss_cold
     - ss
     - 0.665 V
     - 0 C
     - 0.38 V
     - 1.2
   * - ff_hot_low
     - ff
     - 0.665 V
     - 105 C
     - 0.38 V
     - 0.8
   * - ss_passives
     - ss
     - 0.665 V
     - 105 C
     - 0.38 V
     - 0.8
   * - ff_passives
     - ff
     - 0.735 V
     - 0 C
     - 0.42 V
     - 1.2

.. list-table:: Rows at the crossings (schematic unless marked, commits 8c87603, ef7a2c6, 2f3b2ad and 4e9a9e4)
   :header-rows: 1

   * - Row
     - ss_cold
     - ff_hot_low
     - ss_passives
     - ff_passives
   * - Bit errors, PRBS7
     - 0 of 128
     - 0 of 128
     - run stopped: no clock at clock_vref 26
     - run stopped: delay search short
   * - Pad eye height and width
     - 117.7 mV, 0.889 UI
     - 110.3 mV, 0.942 UI
     - stopped
     - stopped
   * - Residual offset, worst of 32 seeds
     - 3.81 mV
     - 4.90 mV
     - 6.53 mV
     - 3.52 mV
   * - Deskew step, range early and late
     - 3.20, 74.1, 86.9 ps
     - 2.82, 66.7, 76.2 ps
     - 3.43, 83.3, 92.2 ps
     - 2.53, 57.8, 69.3 ps
   * - Crosstalk loss
     - 35.95 mV (missed)
     - 42.78 mV (missed)
     - 29.97 mV
     - 64.77 mV (missed)
   * - 1e-16 contour (model)
     - 74.7 mV, 0.413 UI
     - 58.7 mV, 0.460 UI (missed)
     - stopped
     - stopped

The lane, deskew and offset rows hold wherever their benches complete. The crosstalk loss, set
at ss in the specification, is 46.15 mV already at the locked ff corner. The two stopped lane
runs, the crosstalk loss and the contour are open findings of the design review
(``crossed_corner_rows``), and ``runs/crossed/summary.txt`` has the trials that ran past each stop.

Logic through OpenROAD
----------------------

The training logic goes through the stock OpenROAD flow on ASAP7 by ``make flow`` (``flow/``).
It is timed after routing at the kit's slow and fast libraries, one corner at a time, with the
routed parasitics and a 5 % derate. The figures come from one routed run outside the sign-off,
whose reports were read by the flow bench's reader after the run. The flow is not a bench of the
sign-off, because that run took about 216 CPU minutes, and its rows stay open.

.. list-table:: Flow rows (routed logic)
   :header-rows: 1

   * - Figure
     - Slow corner
     - Fast corner
     - Limit
   * - Setup slack
     - -1461.4 ps (missed)
     - -220.5 ps (missed)
     - at least 0
   * - Hold slack
     - 59.1 ps
     - 14.1 ps
     - at least 0
   * - Routing violations
     - 0
     -
     - 0

The logic is 48,340 cells after synthesis and 61,237 instances after hold repair. Its longest
paths run about 40 cells on the 1 GHz word clocks, from each trainer's eye edges through the
median, so it needs pipelining before setup can be met.

Plots
-----

.. image:: channel_loss.png

Insertion loss and far-end crosstalk of the channel model, scikit-rf against ngspice.

.. image:: lane_eye_tt.png

Victim far pad at tt over the compared window, neighbours switching (``runs/benches/lane_tt.txt``).

.. image:: lane_eye_ss.png

Victim far pad at ss over the compared window, neighbours switching (``runs/benches/lane_ss.txt``).

.. image:: lane_eye_ff.png

Victim far pad at ff over the compared window, neighbours switching (``runs/benches/lane_ff.txt``).

.. image:: margin_ss.png

Bit error rate of the worse sampler about its trained point at ss, from the model with the
product's driver on both neighbours at the arrivals that cost the most height, 1 mV rms noise and
1 ps rms jitter; the white line is the 1e-16 contour (``runs/benches/model_ss.txt``).

.. image:: deskew_delay_tt.png

Sampling instants of the even and odd samplers against deskew code at tt, from the committed
model parameters (``tests/cases/model_tt.json``): the group-boundary codes are measured with the
clock running and the codes between are interpolated.

.. image:: training_trace.png

Eye scan of pin 8 in the logic bench's case ``legal_skew_ss``, with the codes the logic chose
(``runs/benches/logic.txt``).

.. image:: flow_layout.png

The logic placed and routed by the stock OpenROAD flow on ASAP7 (61,237 instances, 7,582 um2).
This run misses setup by 1461 ps at the kit's slow corner (see ``flow/README.md``).

The plots are made by ``python3 -m haglane.plots`` from the runs they name, the lane eyes and the
margin scan from the run folders of the sign-off run of commit 035a678, and the layout by
``flow/picture.tcl`` from the flow's routed run.
