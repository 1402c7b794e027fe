Design notes
============

Each note records a failure met while the slice was designed, with its cause and the fix, or a
choice that was made and its reason. The blocks were first closed on their own testbenches at tt,
ss and ff, then joined in the lane. Figures are from the schematic in ngspice unless a note says
otherwise, and a note whose title begins with "Open" describes a failure that is not fixed yet.

Channel
-------

Coupling too strong to be valid
   The first set of line values (13.3 ps delay, Cm/C of 0.1) needed Lm/L of 0.88 to reach
   -22 dB of far-end crosstalk, which makes the inductance matrix invalid. A Cm/C of 0.05 and
   16 ps of delay bring Lm/L to 0.539.

Control block ran the analysis twice
   In batch mode ngspice ran the analysis again after a ``.control`` block and failed with
   "no data saved". Every control block now ends with ``quit``.

Inductor warnings in every section
   ngspice flagged each section's three inductors as an incomplete coupling set. An explicit
   zero coupling between the two outer lines removes the warnings.

Threaded BLAS
   The S-parameter FFT took 5.6 s on eight threads against 0.14 s on one.
   ``channel/generate.py`` sets ``OPENBLAS_NUM_THREADS=1`` before numpy is imported.

AC agreement limit too loose
   A planted slip (full instead of half shunts at the ladder's ends) left the pulse within
   1.7 % and the ac response within 0.056 dB, so the check passed it. The ac limit was tightened
   from 0.1 dB to 0.02 dB, which catches it.

Serializer and deserialiser
---------------------------

No operating point at ff
   At 0 C, nodes that connect only through off devices or only to capacitors have almost no
   DC conductance, and ngspice reported "Transient op failed" with NaN voltages. ``gmin`` did
   not help. Every deck that holds these blocks sets ``.option rshunt=1e9``, which costs about
   0.1 uW.

Divider too slow for the last mux
   The first divider2 had a NOR reset in its slave loop and unequal output buffers: 60 ps from
   clock to output at ss with 13 ps of skew, which left 15 ps before the last mux2 selected the
   data. A complementary slave with reset devices that only have to beat the keepers gives
   29 ps with 3 ps of skew. The 8 GHz retiming now samples both streams on the ck8 rise, so its
   margin no longer depends on the divider's delay.

Retime clock phases skewed
   The flops' clock was two inverters and its complement one, 11 ps apart at ss, which left the
   master half open after the edge. A 4-fin single stage against a two-stage path brings the
   phases within 3 ps.

Bench clock error
   Driving ck8 through one inverter put up to -1.9 ps of duty-cycle error into the serializer
   at ss. Two inverters per phase bring it to 0.4 ps.

Driver
------

Segment resistance could not meet both corners
   The transistors alone are 1.33 to 1.39 times more resistive at ss than at tt, while 45 ohm
   at ss with 8 segments and 50 ohm at tt with 6 needs exactly the resistors' ratio of 1.2. A
   150 ohm ballast resistor in each device's path takes half of each segment's resistance and
   brings the two cases together (8 segments: 37 ohm at tt, 48 ohm at ss).

NOR pre-driver too slow at ss
   A shared input inverter and NOR gates with stacked PMOS gave a 45 ps pad rise at ss. Each
   gate now has its own NAND2 and inverter, with d driving the eight NANDs directly.

Follower tail at ss
   The pull-up is a source follower, so the pad reaches 80 % only when its gate is near VDD.
   A 1-fin rvt PMOS in the last pre-driver stage gave a 40 ps rise at ss; a 1-fin slvt PMOS
   fixes it.

Fall edge and duty cycle
   The pad falls as fast as the pull-up lets go, not as fast as the pull-down turns on. The
   pull-up gate's NMOS at l=30n sets the fall on its own, which also cut the driver's
   duty-cycle error at ss from 2.7 ps to 0.7 ps.

Ideal line stalled the driver bench
   The ideal T line in the driver bench stopped with "timestep too small" until it was given
   ``rel=10``. A repeating PWL stopped the same way, so the pattern is written out.

Segments chosen by impedance calibration
   With all 8 segments the driver gives 29 ohm at ff and 37 ohm at tt against the 50 ohm line,
   a near-end reflection of -0.26 at ff. A short deck now holds the driver high into 50 ohm to
   ground and low against 50 ohm to vddq, as a host's calibration against an external resistor
   would, and measures both resistances for 8 down to 1 segments. The count whose larger
   resistance is nearest 50 ohm, never above 55 ohm, is used: 6 at tt (48.3 and 49.9 ohm), 8 at
   ss (47.5 and 47.7 ohm) and 5 at ff (45.4 and 48.0 ohm). Matching buys little ISI (the ff
   post-cursors moved from 4.1, 1.7 and 0.7 mV to 4.1, 1.2 and 0.5 mV) and lowers the victim's
   pulse peak from 196.8 to 163.0 mV at ff and from 189.2 to 166.8 mV at tt, close to the
   190 mV the driver is sized for and to the ss pulse. The lanes at tt and ff still compare 128
   bits with no error (pad eye 128.3 mV at tt and 126.1 mV at ff, against 148.6 and 152.5 mV
   with 8 segments) and the energy falls from 0.119 to 0.111 pJ/bit at tt. The model's contour
   falls by about 21 mV at tt and ff (40.9 and 45.1 mV), because the lane's neighbours are bench
   sources that keep their full swing while the victim's shrinks. Without ``.option
   rshunt=1e9`` each operating point of the calibration deck met a singular matrix at the gates
   of the disabled segments and cost twice the CPU.

Crosstalk at ss and the segments turned on in sequence
   With all segments switched at once the crosstalk bench read a loss of 44.0 mV at ss against
   35 mV, with the neighbours at -22 and -17.5 ps (quiet eye 140.9 mV, worst switching eye
   96.9 mV) and a spike of 15.2 mV from each neighbour. Slower pre-driver gates (lengths 20 to
   30 nm in the pull-up gate's PMOS, 30 to 45 nm in its NMOS and 20 to 30 nm in the pull-down
   gate's PMOS) met the row at 33.9 mV but cut the quiet eye to 113.9 mV and the worst switching
   eye to 80.0 mV, and twice those lengths gave 27.2 mV with a quiet eye of 77.9 mV. Slowing the
   gates cost about 2.7 mV of quiet eye for each millivolt of loss removed, because their RC
   tails add ISI while the spikes follow the steepest part of the edge. Loading each segment's
   NAND output with k times 0.4 fF, to turn the segments on in sequence, closed the eye.

   The data now runs through two interleaved chains of 1-fin slvt inverters (about 6.5 ps a
   stage at ss), one from d and one from db, and segment k takes tap k, with segments 6 and 7
   on tap 6, so the pad ramps in steps over about 40 ps at ss while each step ends fast. The
   pull-up gate inverters grew from 1 to 3 fins so that each step finishes quickly. The attempts
   at ss, as loss, quiet eye and worst switching eye:

   .. list-table::
      :header-rows: 1

      * - Driver
        - Loss (mV)
        - Quiet eye (mV)
        - Switching eye (mV)
      * - all segments at once
        - 44.0
        - 140.9
        - 96.9
      * - four taps of two segments, 1-fin rvt chain (11 ps a stage)
        - 27.8
        - 100.7
        - 72.9
      * - the same with 2-fin pull-up gate inverters
        - 31.5
        - 129.1
        - 97.6
      * - eight taps, 1-fin slvt chain, 3-fin gate inverters
        - 27.3
        - 126.0
        - 98.8
      * - the same with 2-fin chain PMOS
        - 33.5
        - 137.8
        - 104.3
      * - eight taps with segments 6 and 7 on one tap (kept)
        - 29.3
        - 130.0
        - 100.7

   The kept driver loses about 1 mV of quiet eye for each millivolt of loss removed. Its worst
   pair of arrivals (+25.5 and +29.5 ps) lies inside the swept range, where the eight-tap driver
   without the shared tap put it at the +40 ps end. The direct transistor check reads 26.8 mV.
   The rise and fall at ss are 23.6 and 24.8 ps (23.1 and 21.9 ps before) and the duty-cycle
   error at the pad 0.35 ps (-4.38 ps before). The current between segments in mixed states
   during the ramp adds about 5 fJ/bit at tt. At ff the loss rose from 60.8 to 63.8 mV while
   each spike fell from 28.4 to 19.7 mV; the row binds only at ss.

Bias
----

Bias too slow from power-up
   vbp was the diode node of the constant-gm core and carried 60 fF of decoupling and about 128
   fins of tail gates. The start-up kick let go at a vbn of 0.1 to 0.15 V, and the core's few
   microamps then had to slew all of that. A separate output branch at eight times the core
   (``Nn_out`` and ``Np_out``, 32 fins) now drives vbp and carries the decoupling and the tails.
   On the bias bench (``benches/bias.sp``, about 2.5 CPU s a corner) vbp settles within 2 mV in
   488, 629 and 342 ps at tt, ss and ff, against 7040, 15190 and 3970 ps before, and the bias
   draws 84 uA at tt, 67 uA more than before (about 2.9 fJ/bit).

Start-up kick not exercised by the bench
   The core's 4:1 loop gain makes its zero-current state unstable on this kit, so the core
   starts without the kick and the bias bench cannot show that the kick works. A sweep with the
   loop cut shows that the kick gives about 400 times the restoring current. The 1 fF
   ``Ckick`` fires the kick on a fast supply edge.

Bias spread with mismatch
   With 11 mV sigma of threshold mismatch, eight seeds at ss gave a branch current of 2.95 to
   13.6 uA, vbp from 266 to 441 mV, a preamplifier tail of 13 to 100 uA and settling of up to
   1.41 ns. The drop across the core's degeneration resistor is only 80 to 106 mV, which leaves
   the current sensitive to threshold mismatch. The offset bench then showed 24.6 to 175 uA of preamplifier tail at tt over 32 seeds, and vbp
   now comes from its own resistor-fed diode (see Offset under mismatch).

Preamplifier and reference
--------------------------

High-gain loads tried and not kept
   A variant with 6.3 kohm loads, a 16-fin pass switch, a 20 nm input pair and a 24-fin tail
   (about 50 uA) raised the gain at tt, ss and ff from 2.79, 2.40 and 2.95 to 3.39, 2.93 and
   3.47, at 18.5, 18.3 and 20.8 GHz of bandwidth (raising the loads alone had pushed the
   pad-side device into triode above 0.23 V at ss). With ideal drivers the variant and the
   reference's larger decoupling opened the PRBS decision eye at ss from 127.0 to 135.3 mV.
   The preamplifier keeps its 4.2 kohm loads, because the variant compresses at ss (a gain of
   1.22 at -64 mV against 2.95 at 0 V). Behind the variant the sampler's pad-referred trim range
   fell to +62.0 and -61.6 mV at tt and +55.5 mV at ss, short of 64 mV.

Output common mode below the plan
   The preamplifier's outputs sit at 145 to 205 mV of common mode over the corners, not near
   the 0.25 V the plan assumed. The sampler's trim range and decision times are measured
   behind the real preamplifier, so they include this.

Reference kickback
   The preamplifier kicks back through its reference gate, and with 20 fF of decoupling vref
   rippled 10 to 19 mV with the data, which cost about 9 mV of eye at tt. The ladder now has
   100 fF, which leaves 1.7, 1.3 and 2.0 mV of kickback at tt, ss and ff and cuts the glitch
   of a step between codes 31 and 32 from 7 mV to 1 mV. With the reworked first-level switches,
   which were kept, the worst step error is 0.21, 2.6 and 0.09 %, and a step from 31 to 32
   settles in 3.0, 0.6 and 3.2 ns, one from 0 to 63 in 15.4, 23.1 and 10.0 ns.

Receiver wire loads missing
   ``rx_bit`` put no routing load on vref, outp, outn, qe, qo, rst or the deserialiser outputs
   e0 to e3 and o0 to o3. Each of them now carries 0.15 fF times wire_scale, which costs the
   preamplifier about 10 % of its bandwidth.

Sampler
-------

Trim not clocked and banks floating
   The trim current was not clocked and was sunk by the 1-fin reset devices, so at ss code +31
   left x_p at 109 to 126 mV after reset, and the unselected bank's supply floated (115 mV at
   tt, 432 mV at ss). The trim was non-linear and moved with corner, and a first rework reached
   only +-59 mV at tt and stepped 5.7 mV at code -31 at ss. In the reworked sampler each trim
   unit sinks current from the input pair's source node only while clk is high, a hold device
   feeds the units from vdd in reset, and every bit that is off holds its unit at vdd. Behind
   the committed preamplifier its range is +75.7 and -73.2 mV at tt, +68.3 and -78.1 mV at ss
   and +89.0 and -86.3 mV at ff, with largest steps of 3.10, 3.36 and 3.55 mV, on the sampler's
   own bench (records ``runs/blocks/sampler_*.txt``).

Trim current into x
   A clocked trim current into the x nodes doubled the steps from 1.5 to 3.1 mV and clamped at
   codes +-30 and +-31. The trim now sinks NMOS current banks (2 fins at l=200n a unit) from the
   source nodes of the input pair. NMOS-only steering was weak with those nodes at 0.5 to
   0.6 V and PMOS-only steering saturated at +-37 mV, so each bank is steered by a transmission
   gate.

Kick coupled through a shared tail
   A common tail with degeneration coupled the kicks of the two sides and put a zig-zag of 1.5
   to 6 mV into the trim steps. The tails are split (6 fins each) with 4 kohm between them.

Trim reference rang
   The trim reference loop rang and took over 10 ns to start. A 20 kohm resistor keeps the
   units' gate load off the loop, the mirror is 4:1 and 5 fF sets the dominant pole. The
   reference holds a unit's gate voltage across 29 kohm for about 2.7 uA at tt (25 % less at
   ss, 36 % more at ff) and starts within 4 ns at ss.

Trim reference pumped by the clock
   Once the clock started, the reworked trim reference rose from 0.104 to 0.178 V within a
   period and relaxed over about 4 ns, and the trip points drifted 5 mV over 5 ns. The
   committed sampler drifts too, by -0.25 mV/ns. The trip searches of the block measurements
   fail on a trip that drifts by 1 mV a nanosecond or more, so a drifting sampler gives no
   figure.

Hold device too wide
   A 4-fin hold device cut the trim range at ss by about 10 mV, so it has 2 fins.

Bench clocks put the reset kick in the even aperture
   The bench made the odd clock with one more inverter than the even, which put the odd
   sampler's reset kick inside the even sampler's aperture and moved its trip by 16 mV at code
   +31. Both clocks now come through matched chains.

Latches at mid-supply
   The SR latches came out at mid-supply in the operating point. The bench sets them with
   ``.ic`` lines.

Self-biased trim reference broke the lane's operating point
   The self-biased reference (follower, 4:1 mirror, compensation and start-up kick) has a
   zero-current state and only about 80 mV across its mirror at ss, and the whole lane's
   operating point failed at ss with it. A plain reference, 126 kohm from vdd into one
   diode-connected trim unit, has one operating point. Its unit current is 2.54, 1.93 and
   3.50 uA at tt, ss and ff. A resistor-fed unit moves by 1.82 times from ss to ff, so the
   resistor balances the range at ss against the step at ff: 114 kohm stepped 3.72 mV at ss,
   117 and 122 kohm stepped 3.96 mV at ff, 130 kohm left +67.2 mV at ss.

Balanced output latches in the operating point
   With the clock static, both output latches and the evaluating pair are symmetric bistables,
   and the receiver deck at ss went to NaN on gmin and source stepping. Hold devices of lvt in
   the output latches fix it, at a cost of 0.5 ps on the 5 mV decision at ss (44.8 and 39.1 ps).
   A 2 Mohm resistor giving the latch a preferred state did not remove the balanced solution,
   and a whole lvt latch was 3 ps slower.

Trip depends on the other sampler's decision
   Each sampler's reset kicks the preamplifier outputs at the other sampler's sampling instant,
   so one sampler's trip depends on the other's last decision over a band of 1 to 3.5 mV. Two
   samplers searching together locked into opposite decisions and walked across that band, and
   the block measurements read it as drift. The searches now step both samplers coarsely, then
   search each alone while the pad forces the other to alternate, and take the mean of the two
   trips. The model does not represent this band.

Open: trim reference ripple and mismatch
   trim_bias carries about 50 mV of ripple inside each clock period. Mismatch of the reference
   devices scales the whole trim by several percent, against margins of 7 % on the range at ss
   and 11 % on the step at ff. Neither has been simulated over seeds.

Clock receiver and deskew line
------------------------------

Floating capacitor plates
   An off unit of the deskew line left its MOS capacitor's plate floating, and the operating
   point failed. A small NMOS grounds the plate while the unit is off.

Eight stages could not give the range
   At about 20 ps a stage the edges were too slow and the delay ran away above code 32. The
   line has 16 stages, and each unit is a pair of cells on an odd and an even node, which also
   evens out the rising and falling edges.

NMOS-only switches lost a pulse
   The first pulse after a held clock vanished above code 40 at tt, because held plates sat
   higher than running ones. The switches are full transmission gates.

Half-size cells for c0
   Half-size cells gave about 73 % of a unit, because the plate's 0.15 fF wire load dominates.
   Every bit uses identical cell pairs.

Weak switches stretched the duty cycle
   1-fin switches with 12-fin capacitors turned 2.6 ps of input duty-cycle error into 28 ps at
   ss code 63, and lost the first pulse from code 58. 2-fin switches and 10-fin stages fix it
   at the cost of range: 145 ps at tt instead of the 164 ps aimed for, still 67 ps early and
   79 ps late of mid-code.

Receiver's single-ended conversion
   Plain inverters after the receiver's second stage gave 8 to 30 ps of duty-cycle error,
   because that stage's common mode sits off their threshold. Self-biased differential
   converters bring it to about 4.5 ps, and a built-in offset (18 fins on the pad side against
   16) cancels the rest.

Receiver on the real bias block
   The receiver's tail was first sized against a resistor stand-in. On the bias block the path
   was 14 ps slower with 6.4 ps of duty-cycle error, so the tail is 56 fins at l=40n.

Open: receiver hysteresis and offset
   The clock receiver has 5.4 mV of DC hysteresis at tt and 9.2 mV at ss, where the design
   aimed for none. Its offset is 11.1, 18.5 and 9.3 mV at tt, ss and ff, and its output carries
   3.6, -0.68 and 5.0 ps of duty-cycle error before clock_vref is trained, over the 2 ps target
   at tt and ff. One clock_vref code moves the rising edge by +0.90, +1.29 and +0.58 ps and the
   falling edge by -1.08, -1.54 and -0.65 ps, and clock reference centring trains on that.

Crossed corners
   Every block testbench was run at four crossings inside the specification's ranges: ss at
   0.665 V and 0 C, ff at 0.665 V and 105 C, ss with rscale and cscale 0.8, and ff at 0.735 V and
   0 C with rscale and cscale 1.2 (records and summary in ``runs/crossed/``). The driver bench
   lost its operating point at ss and 0 C, a singular matrix at a disabled segment's gate,
   because it lacked the node shunt of the other benches; with it the bench converges and moves
   no ss figure by more than 0.1 %. No other block stopped working. Margins that shrank: the
   driver's far-end high level at ss with 0.8 passives is 187.2 mV against the 190 mV of the
   voltage budget, the clock receiver's duty-cycle error at a fixed clock_vref reaches +4.55 ps
   at ss and 0 C and the clock path's -16.6 ps at code 63 at ss with 0.8 passives (both before
   clock_vref training), the preamplifier's gain is 2.08 at ss with 0.8 passives against a
   target of 2, and the sampler's negative trim range is 64.8 mV at ss and 0 C against 64 mV.

Leaf benches
------------

Deskew steps of the lane's sweep
   The lane's code sweep showed a largest step of 4.87 ps at ss, over the 4 ps row. On the
   line's own bench the largest step is 2.64, 3.15 and 2.34 ps at tt, ss and ff, and no code
   reverses. The range is 145.4, 176.7 and 128.1 ps, of which 66.7, 83.5 and 58.2 ps lie early
   and 78.7, 93.2 and 69.9 ps late of mid-code. That points at the sweep rather than the line
   (see Code sweep disturbed by the code steps).

Open: mux and driver at ss
   mux2's 8 GHz output stage has 2.75 ps of duty-cycle error at y at ss, against a target of at
   most 2 ps, with 1.07 ps of it already on the bench's ck8, so the mux adds about 1.7 ps. With
   8 segments the driver gives 47.7 to 48.2 ohm at ss against about 45, and its duty-cycle error
   is -4.4 ps at the pad at ss (-1.9 ps at its input). The circuits have not been changed.

Clock path bench on the reworked netlist
   ``clock_path.inc`` was reworked into ``clock_spine`` and ``line_input`` subcircuits, with the
   16 other line inputs lumped as one instance of 16, and the bench's current probes named
   devices that no longer existed. The probes now name the spine's stages and the lumped line
   inputs, and the bench runs at tt, ss and ff (records ``runs/blocks/clock_path_*.txt``).

Open: zero-skew code too low at tt
   The clock pad to sampling clock delay is 108.7, 139.3 and 92.4 ps at code 0 at tt, ss and ff.
   The 2.5 UI point then lies at code 23 at tt, only 46 ps after code 0, while ss uses the
   3.5 UI point near code 30 and ff the 2.5 UI point near code 35. A pin 20 ps early at tt has
   a passing region that reaches code 0, so the logic flags it, as the architecture's rule
   requires. A spine of one inverting stage of 24 buffers on the receiver's complement output,
   with the receiver's second stage and converters doubled, cut the fixed delay by 8.5, 12.9 and
   6.3 ps and left 54.7 ps of early margin at tt, but the whole lane's operating point and a
   power-up transient from zero then failed at every corner (trouble at ck8 and rst_rx), also
   with the earlier receiver, with node sets from the receiver's own operating point and with
   16 spine buffers. The two-stage spine is kept. On the committed tt parameters the logic
   bench's cases with a pin at -19.8 ps pass, but the model bench at tt flags that pin, so the
   placement has no margin at tt.

Deskew bench reads settled edges
   The deskew bench steps the code one at a time with the clock running. A step disturbs the
   next two or three edges through the pulse widths it leaves: at ss the edge just after a
   step read 1.4 ps off its held delay, the next 0.5 ps, the third 0.1 ps and the fourth
   0.02 ps. Each code is therefore read on the third and fourth edges after its controls settle.
   Reading the second edge saved about 4 ns of the 25 ns deck but left 0.47 ps of error at ss,
   and the end check (codes 0 and 63 read again a period later within 0.25 ps) failed. About
   330 ps a code on a deck of 830 devices at a 1.25 ps step cost 5.5 CPU minutes a corner.

Control bits skewed by routing
   The control bits are skewed by 130 ps, an estimate for 100 um more unbuffered wire on one bit
   driven by the kit's smallest flop at ss (6.4 ps/fF on 17 fF of wire, 0.173 fF/um, plus the
   wire's own RC at 32.3 ohm/um). That is longer than a period, so the intermediate code is
   fully played. The 7 to 8 boundary, where a drop in delay shortens a half period most, is
   crossed up and down with the c bits first and with the g bits first; the other boundaries are
   crossed upward with the c bits first at 24, 40 and 56 and the g bits first at 16, 32 and 48.
   No runt (shortest phase 47.6 ps at ss) and no lost divider count was found at any corner.

Odd path's carry steps
   On the odd (clkb) path at ss the steps that carry into c1 or c2 (33 to 34, 35 to 36, 37 to
   38) are about 3.4 to 3.5 ps against about 2.8 ps elsewhere, which sets the largest step at
   ss (3.5 ps against 4 ps). Part of the zigzag is the divider: successive periods differ by
   about 0.1 ps with its state. The rest looks like a difference between the c0 unit and the c1
   and c2 units on that path, which has not been isolated.

Spine edges read against their own direction
   With doubled wire loads at ss the deskew bench stopped at code 0, because its reader expected
   the falling read edge three half periods after the rising lead edge at 354.0 ps and found it
   at 538.6 ps, 2.9 ps early. No edge was missing. The spine rose at 354.0 and 479.0 ps and fell
   at 413.6 and 538.6 ps, and its high phase was 59.6 ps, because the bench's clock stages and
   the spine give -0.8 and -2.1 ps of duty-cycle error with doubled wires (-0.35 ps in all with
   wire_scale 1). The 1 ps tolerance on a half period therefore also bounded the spine's duty
   cycle. Each read edge is now checked against the edge of its own direction a period earlier,
   within the same 1 ps, so a lost or added pulse still fails the read, and the bench prints the
   spine's duty-cycle error (spine_duty_cycle_error_ps). At ss with wire_scale 1 every other
   figure is unchanged. The spine's delay with doubled wires is 54.0 ps against the plan's
   44.2 ps, and the read edges still pass their reach points at least 10.1 ps before the next
   step (code 4).

Open: line grows the duty-cycle error at code 63 with doubled wires
   With the reader mended, the deskew bench at ss with doubled wire loads runs to its end but
   fails, because the odd divider toggles 64.2 ps after clkb at 26441 ps, in the first periods
   at code 63, where the bench allows a UI. At code 63 the line's nodes no longer settle within
   a half period (the odd nodes peak at 0.59 V of 0.665 V), so the shorter clock phase shrinks
   at every stage. The spine's 59.6 ps high phase is 46.0 ps at n15 and 43.5 ps at clk, and the
   odd divider's master, which settles while clkb is low, gets about 46 ps and toggles 58 ps
   after clkb in steady state. The line's figures of that run are a largest step of 3.86 ps,
   94.7 ps early and 93.1 ps late of mid-code and no reversal.

   Held at code 63 for 3 ns outside the sign-off, with the bench clock's duty cycle offset, the
   line turned -2.9, +0.6 and +2.0 ps of spine duty-cycle error into -17.9, +7.8 and +20.3 ps
   at clk, and lost the clock at n16 from +3.4 ps, the receiver's spine duty-cycle error at ss
   before clock_vref is trained, and at -6.7 ps. With wire_scale 1 the line turned +3.7 and
   -4.4 ps into +13.9 and -13.2 ps. Delay stages of 12 fins instead of 10 gave +13.5 and -6.7 ps
   at clk for +3.4 and -2.9 ps at the spine with doubled wires, and 45.6 ps from code 0 to 32 at
   ff with wire_scale 1. Stages of 14 fins gave +9.0 and -4.2 ps, but only 37.1 ps from code 0
   to 32 at ff. The line has not been changed.

Offset bench driven from Python
   The offset bench runs one ngspice session a seed and stops the transient twice a period to
   read each decision and set the next pad level, CAL or trim bits. Moving all twelve trim bits
   over 10 ps in a stopped transient collapsed the time step, and so did stepping DC sources
   directly, so controls now ramp between two levels over 50 ps from a start time. A draw
   written as ``{vt_sigma*+0.3}`` made ngspice stop on a yes-or-no question, so draws are
   parenthesised and the session fails on any question. Reading vref with its kickback ripple
   kept the searches from closing, so vref is read once a phase. A walk that ended by stepping
   back up left the trim reference 7 mV low, so a hold of six periods follows the walk and the
   reference must be steady during the residual search.

Offset bench CPU
   The first offset bench took 944 to 1072 CPU s a corner, against 480. At tt 47 % went to the
   trim walk and 25 % to the residual with forced alternation. The walk started at a step of
   2.5 mV a code, while the real step is 1 to 8 mV a code and falls with the preamplifier's
   tail current, so some seeds walked 16 codes; it now starts one code short of a crossing
   predicted from 240 uA mV divided by the tail current read after the untrimmed search, and a
   walk that starts past the crossing steps down and then up again, so every trim is found on a
   step up as the logic finds it. The other sampler alternates only while both of a sampler's
   state searches are open. Stops on the time vector added a breakpoint each, after which
   ngspice restarts at a tenth of the step, so the stop now watches a node that follows time.
   Together these cut about 30 % (662 and 598 CPU s at tt and ss under a load average of 11).
   A 4 ps step cap flipped trims on 2 of 8 seeds and was not kept. A one-code step kicks the
   trim reference by 5 to 10 mV for 3 to 4 periods, so at a marginal code the chosen trim can
   depend on the walk's path, and residuals at the same trims repeat within about 1 mV.

Offset under mismatch
   With 11 mV sigma on every device the first front end's worst residual over 32 seeds was
   43.5, 50.9 and 40.8 mV at tt, ss and ff. Seed 1 lay beyond the trim range: mismatch shrank
   the range to about 35 mV at tt (pad trips -44.6 and -9.4 mV at trims 0 and +31) while
   untrimmed offsets reached 80.8, 69.3 and 85.5 mV. A step of 16 mV appeared at the 7 to 8 carry
   of the binary trim units (seed 17 even at tt), and the preamplifier's tail spanned 24.6 to
   175 uA at tt, because vbp was copied from the constant-gm core through two mirrors. Giving
   one device +11 mV at a time showed which devices matter: the sampler's input pair and PMOS
   cross pair move its trip by the full 11 mV, the NMOS cross pair by 7 mV, the tails by 6.5 mV
   and every other device by less than 2 mV. The mismatch model draws one offset a device line
   whatever its width, so these devices are now drawn as several lines with the same total fins,
   which average as the whole device would: the sampler's input pair as 4 lines of 2 fins a
   side, its cross pairs as 3 and 2 lines, its tails as 3, the preamplifier's pair as 8 lines of
   5 fins and its tail as 9 of 4. Each trim unit is its own 2-fin line, which removes the carry
   step. vbp now comes from its own diode of 8 lines of 4 fins fed by 5.4 kohm times rscale, so
   a threshold shift moves its current only by its share of the 0.36 V across the resistor;
   the constant-gm core sets vbn alone. The worst residual is now 4.4, 5.7 and 3.7 mV at tt, ss
   and ff, the untrimmed offset 19.0, 20.1 and 17.1 mV, and the preamplifier's tail spans 64.5 to
   84.5, 54.2 to 66.7 and 85.3 to 114.7 uA. Without mismatch the circuits are unchanged but for
   the bias: the resistor-fed vbp carries about 20 % less current at ss, so the preamplifier's
   gain at ss fell from 2.40 to 2.14 and the sampler's from 2.40 to 2.15. The sampler has 161
   device lines instead of 101, and its block bench costs about 580 CPU s a corner. A reference
   resistor of 5.7 kohm left the ss gain at 2.10 and the bias bench's start-up aborted at tt.

Clock receiver under mismatch
   With 11 mV sigma on every device line, the receiver of the sign-off run of commit 035a678
   stopped toggling for 2, 8 and 0 of the offset bench's 32 seeds at tt, ss and ff, and its
   duty-cycle error at clock_vref code 24 reached 32.1, 47.1 and 44.0 ps on the seeds that
   toggled. At ss the +-82 mV pad gives only about +-60 mV between the first stage's outputs at
   8 GHz, so the offsets of the loads and mirrors behind it count at full weight. At tt the
   spread of the duty-cycle error (1 sigma) with one group of devices drawn at a time was
   11.7 ps for the input pair, 8.1 ps for the mirrors, 7.0 ps for the loads, 3.7 and 3.1 ps for
   the pull and latch devices, and 2.6 ps with none in the receiver. Less positive feedback,
   denser loads and mirrors, longer devices and source resistors all left more seeds stuck.

   Every matched device of the first two stages is now drawn as units, each on its own device
   line with its own draw, as the front end's pairs are (see Offset under mismatch). The
   input pair has 9 and 8 units of 2 fins, and the loads and pulls have 6 a side, the cross
   pair and latch 4 a side and the mirrors 12 a side, all of 1 fin, so the receiver has 102
   device lines instead of 33. The converters, hold devices and drivers stay whole, because
   2-fin units in the converters did not narrow the spread at ss. Without mismatch the
   circuit is unchanged, and the block bench's offset, trip spread, duty-cycle errors and
   supply current moved by 0.012 % or less at tt, ss and ff (runs/blocks, commit c95b962).
   The clock path bench's supply split named the receiver's devices and now sums the pull and
   latch units. The offset bench, run outside the sign-off at commit c95b962, now finds a
   clock on every seed at every corner. At ss an error of this size at clock_vref 24 stops the
   sampling clock at the upper deskew codes, so training now centres clock_vref on the spine's
   duty-cycle detector before any deskew sweep (see Training at ss under receiver mismatch).

   .. list-table::
      :header-rows: 1

      * - Corner
        - Seeds without a clock
        - Duty-cycle error at code 24 (ps)
        - Worst residual (mV)
        - Worst untrimmed (mV)
        - CPU s
      * - tt
        - 0
        - -12.1 to +11.7
        - 4.15
        - 17.71
        - 503
      * - ss
        - 0
        - -19.0 to +19.2
        - 5.52
        - 22.13
        - 499
      * - ff
        - 0
        - -11.4 to +8.3
        - 5.50
        - 16.75
        - 533

   The sampler offsets are those of the sign-off run, because the samplers' draws do not depend
   on the receiver. The CPU seconds come from another host than the sign-off run's (613 to
   652 CPU s there), and the load there moved them by up to a factor of two (1059 to 1127 CPU
   s a corner for the 1-fin drawing). With 1-fin units in the input pair too (commit 31bfafc)
   the errors were -6.6 to +10.5, -11.3 to +16.3 and -6.6 to +7.7 ps, but the bias bench's
   start-up from zero then stopped at tt with timestep too small at its vref source, about
   0.7 ns in, and the bias test's stand-in deck lost its operating point. 2-fin units for the
   input pair and the mirrors gave -37.7 to +19.1 ps at ss on the clock deck alone, with one
   seed far out, and 2-fin units throughout reached +51.0 ps. Units at first broke the whole
   lane's held operating point (see Held operating point with the receiver in units).

   With the receiver in units the bias test's stand-in deck, whose vbp is an ideal source, lost
   its operating point with gmin stepping, source stepping and ngspice's transient start. The
   same deck passes with KLU, which would stop the bias bench's own start-up at every corner, so
   only the test's stand-in deck runs with KLU, and the bias bench with the bias block itself
   finds its operating point at tt, ss and ff as before.

   The receiver's DC hysteresis comes from its hold latch. Without it the trip spread falls from
   11.8 to 6.2 mV at tt and from 18.0 to 7.9 mV at ss, but the mismatch deck's sine then starts
   on the trip point and its operating point failed on two seeds.

Clock receiver at the edge of toggling at ff with 1.2 passives
   At ff, 0.735 V and 0 C with rscale and cscale 1.2, seed 26 of the offset bench left the clock
   receiver of commit 8c87603 low for only about 3.2 ps a period, and its high time moved 1.12 ps
   between the last two periods, over the 0.5 ps the clock deck accepts, so the bench failed.
   This was the receiver's mismatch problem above, met at a crossing. With the receiver drawn in
   units every seed toggles there, with a worst duty-cycle error of 10.1 ps at clock_vref 24
   (runs/crossed/offset_ff_passives.txt, commit 4e9a9e4).

Measurements
------------

Small values pass any relative test
   ``pytest.approx`` with only ``rel`` still allows an absolute 1e-12, so a doubled femtojoule
   energy passed. The energy tests compare in fJ and every time comparison gives ``abs``.

Eye cut at the edge of the search
   A narrow span of phases made a model eye read 0.707 UI against 0.976 UI on the waveform.
   The eye measurement now raises when the eye is still open at either end of its span.

Block measurements
------------------

Line deck edges near a code step
   In the line deck an edge that straddled a code step read up to 1.5 ps off, so every step is
   followed by a settling time before edges are read. A group step at ss needed 120 ps to come
   within 0.2 ps. Holding every code for 437 to 625 ps made the full 64-code deck 34.3 ns long
   and cost about 400 CPU s at a 2 ps step. The deck now measures the codes at the group
   boundaries (0, 8, 16, 24, 32, 40, 48, 56 and 63), and the model interpolates between them.

Time step of the line and pulse decks
   Against a 1 ps run, a 4 ps step put 3.9 to 6.0 ps of error on the line's delay at codes 0 to
   9 and a 2 ps step 0.8 to 1.5 ps, and gear integration was worse. In the pulse deck a 2 ps
   step left the victim within 0.69 mV and the spine edge within 0.21 ps, and a 4 ps step
   3.5 mV and 1.05 ps. The pulse deck runs at 2 ps and the line deck at 1.25 ps.

Receiver edges from a code still settling
   After a clock_vref code step the ladder settled with a time constant of 300 to 400 ps, so
   receiver edges read during a sweep of codes were still moving. The receiver's edges at each
   measured code (16, 20, 24, 28 and 32) now come from a deck that holds every code on its own
   copy of the receiver, spine, bias and ladder. Each copy's pad is driven by a Fourier-series
   source that repeats one measured period of the clock pad, which puts no breakpoints in the
   run.

Sampler threshold with memory
   A sampler's threshold and delay move with its previous decisions by a few tenths of a
   millivolt and of a picosecond, so a trip search dithers about a narrow band. The search
   takes the middle of that band, and a step that the latch did not resolve is left out.

Clocks checked before they are measured
   The first lane measured edges and levels without checking that the clock ran at its period,
   although at ss the clock receiver gave no full swing for its first 7 ns. Every block
   measurement now checks that the edges it reads are one clock period apart (within 1 ps),
   that a held code gives the same delay on two successive edges and that the levels it uses
   have settled, and it fails otherwise.

Clock pad read before the periods used
   With doubled wire loads at ss the pulse deck stopped on a clock pad whose high level moved
   4.8 mV between periods. The pad was settled from its third period (169.8 +- 0.05 mV). Its
   period was sampled at the launch of the last bit, a transmitter latency (about 700 ps) before
   the pad edges that were used, and that window reached back into the first period, whose
   high lasts longer (175.6 mV). The period is now taken a whole number of clock periods later,
   inside the periods used, with the same 1 mV check. At wire_scale 1 the parameters at ss moved
   by at most 0.23 mV on the clock pad and 0.14 ps on the sampling instants.

Decks too short for doubled wire loads
   With doubled wire loads at ss the spine rose up to 92 ps after its pad at clock_vref code 28,
   past the end of the codes deck, which now runs half a period longer and uses only pad rises
   a whole period before its end. The line deck then failed at code 63, where the line swallows
   the clock's first pulse at n12 while it warms up, so the 40 ps segment check now starts at
   the first measurement window. Code 56's odd-path delay still moved 0.55 ps between its two
   edges, so the wait after each code grew from 2.5 to 3.5 ps a code (about 4 % more CPU).

Model width at ss
   The model's pad eye at ss was 0.948 UI wide against 0.782 UI on transistors (21.2 %). The
   even and odd, rising and falling mean crossings of the transistor pad lie within 2.1 ps of
   each other and the forwarded clock's high lasts 60.96 ps, so the transmitter's duty-cycle
   error is not the cause. Within each group of edges the crossings spread 8.5 to 13.3 ps on
   transistors against 2 to 2.8 ps in the model: runs of ones sit well above the superposed
   pulses (187.5 against 171 mV after three ones), because the follower pull-up creeps on a rise
   while a fall is fast and complete. Against the ss lane's waveform, a least-squares pulse gave
   0.875 UI (11.9 %), pulses built from the rising step 0.949 UI, separate rising and falling
   steps 0.686 UI with levels that disagree by 50 mV rms, and a run-length superposition (the
   1-UI pulse for lone ones, the rising step and the fall after three bits for longer runs)
   0.852 UI (8.9 %, height 2 %). The driver whose segments turn on in sequence (see Crosstalk
   at ss and the segments turned on in sequence) has no such creep, and the single-pulse model
   then agrees within 8.5 % at ss, 3.8 % at tt and 2.4 % at ff (lane benches run on that driver
   before it was committed). The run-length superposition was built all the same, because the
   training and the contour use the same model: the pulse deck sends a run of three ones after
   the lone one (two ones left runs of 3 to 12 up to 22 mV off their own records, three at most
   1.1 mV, four 0.3 mV for one more UI of deck), and the pad level is the low level plus a pulse
   for every one plus a fall correction at every first zero, after a lone one or after two or
   more. The statistical eye enumerates the patterns the corrections reach and takes older bits
   as independent cursors. On the committed driver the model then agrees with the lanes within
   0.90 % in width at ss, 0.00 % at tt and 0.02 % at ff. Ending the step at the fall's launch
   first put the lone pulse's fall into the step (22.7 mV errors at ss), so the step ends a UI
   later, and the tail after a run at ff needed one more UI of record than the lone one's.

Contour at ss and the neighbours' driver
   On the committed driver the contour at ss read 22.7 mV and 0.228 UI at the trained codes
   (deskew 31, VREF 23). At that point the pulse's main cursor is 164.4 mV. Adding the terms
   to the model one at a time, in the order of the table, gives the budget below (even
   sampler, the worse one). Another order splits them differently, because noise and jitter
   act on the ISI and crosstalk tails.

   .. list-table::
      :header-rows: 1

      * - Term at ss
        - 50 ohm bench neighbours (mV)
        - Product's driver on the neighbours (mV)
      * - ISI, noiseless and without crosstalk
        - 31.6
        - 31.6
      * - Noise, 1 mV rms at 1e-16
        - 15.2
        - 15.2
      * - Jitter, 1 ps rms at 1e-16
        - 8.1
        - 8.1
      * - Crosstalk, both neighbours at their worst arrivals
        - 77.7
        - 35.8
      * - Threshold below the contour's centre (88.8 against 93.1 mV)
        - 9.1
        - 8.6
      * - Contour height
        - 22.7
        - 65.0

   Crosstalk dominates. The pulse deck takes the neighbours from the lane's 50 ohm bench
   sources, whose 17 ps edges give a far-end pulse of +-20.1 mV at the victim's pad. The
   product's driver ramps over about 40 ps at ss and gives +-9.5 mV. A deck in which both
   neighbours are the transmitter as built (serializer8 and driver, each on its own bench clock,
   fed like the victim and measured on the victim's time axis) gives the second column. With
   those pulses the model's PRBS7 eye loses 30.3 mV at its worst arrivals (5 ps grid), against
   29.3 mV on the crosstalk bench, where the bench neighbours lose 53.8 mV. The voltage budget
   in the architecture's Voltage budget counts the crosstalk bench's figure (at most 30 mV)
   in the contour, so the product's driver is the neighbour that the contour is meant to carry.
   The pad eye's agreement with the lane keeps the bench neighbours, because the lane has them.
   The deck costs 60 to 70 CPU s at ss, so only the model bench runs it; the lane bench, which
   runs the block measurements and the training first, prints the contour with the bench
   neighbours (``bench_neighbours_contour_height_mv``) and needs no second deck.

   The drivers tried at ss are compared below. Loss, quiet and switching eye come from the
   crosstalk bench. The contours are taken at the codes that the training found on the bench
   neighbours, and in the last column the training was run again on the driver's neighbours.

   .. list-table::
      :header-rows: 1

      * - Driver
        - Loss, quiet, switching (mV)
        - Codes
        - Contour, bench neighbours
        - Contour, driver neighbours
        - Retrained on driver neighbours
      * - all segments at once
        - 44.0, 140.9, 96.9
        - 31, 22
        - 35.1 mV, 0.344 UI
        - 55.5 mV, 0.425 UI
        - 31, 22: unchanged
      * - eight taps, 1-fin chain
        - 27.3, 126.0, 98.8
        - 31, 23
        - 17.3 mV, 0.181 UI
        - 61.1 mV, 0.408 UI
        - 30, 24: 75.4 mV, 0.430 UI
      * - eight taps, 2-fin chain PMOS
        - 33.5, 137.8, 104.3
        - 32, 24
        - 24.9 mV, 0.177 UI
        - 64.0 mV, 0.356 UI
        - 31, 24: 74.9 mV, 0.454 UI
      * - seven taps, 2-fin chain PMOS
        - 36.8, 140.8, 103.9
        - 32, 24
        - 28.3 mV, 0.200 UI
        - 65.1 mV, 0.356 UI
        - 31, 24: 75.4 mV, 0.454 UI
      * - seven taps, 2-fin chain PMOS in the first two stages
        - 29.6, 134.2, 104.6
        - 31, 23
        - 24.5 mV, 0.194 UI
        - 65.2 mV, 0.434 UI
        - 30, 24: 79.6 mV, 0.425 UI
      * - seven taps, 1-fin chain (kept)
        - 29.3, 130.0, 100.7
        - 31, 23
        - 22.7 mV, 0.228 UI
        - 65.0 mV, 0.442 UI
        - 31, 23: unchanged

   With the bench neighbours no driver comes near 60 mV. Even the first driver, which misses
   the crosstalk row, reads 35.1 mV, and with no ISI at all the budget above would leave about
   63 mV less the ISI of the line and pads. With the driver's neighbours every driver that
   meets the crosstalk row reads more than 60 mV.

   The training's codes move the contour by as much as the drivers do. On the kept driver
   the contour's centre lies at 93.1 mV, between VREF 24 (92.6 mV) and 25 (96.4 mV), while the
   training picks 23 from the errors of short PRBS7 windows at the lane's arrivals. With the
   bench neighbours VREF 24 gives 30.2 mV and deskew 30 with VREF 25 gives 33.4 mV. With the
   driver's neighbours they give 72.6 and 75.8 mV.

   The front end reworked for mismatch (see Offset under mismatch) moved the ss training to
   deskew 32 and VREF 23 and the contour with the driver's neighbours to 59.0 mV and 0.373 UI
   (15.6 mV with the bench neighbours), 1 mV under the row.

Crosstalk from isolated edges
   The crosstalk bench first superposed isolated rising and falling responses and mispredicted a
   quiet 1010 run by up to 29 mV at ss, because the pull-up gate is still slewing a UI later.
   Each transmitter's whole PRBS7 period is now superposed instead. With every transmitter built
   in full that deck cost 203 CPU s at ss; one bias and reference ladder shared by the lines and
   quiet transmitters reduced to their held output stage bring it to 75 to 100 CPU s, and the
   direct check with every transmitter in full reads the quiet levels within 0.1 mV. At ff the
   victim's pad repeated within 0.35 mV from one period to the next, so the periodicity limit is
   0.5 mV. Superposition reads 0.5 to 3.8 mV more loss than the direct runs.

Open: clock_vref codes above the clock pad at ss with 0.8 passives
   At ss with rscale and cscale 0.8 the forwarded clock reaches the codes deck's pad with a swing
   of 0 to 142 mV, and the clock receiver gives no spine edge at clock_vref codes 26 and 28
   (98.7 and 106.3 mV). At code 24 the spine reaches only 0.614 V. The block measurements stop
   there, so the model and lane benches do not run at that crossing. With the codes deck moved
   to codes 16 to 24 on a scratch tree, the lane at the same crossing trains clock_vref 18 and
   compares 128 bits without error. The lanes at ss and 0 C and at ff, 0.665 V and 105 C train
   clock_vref 26 and 19, so no fixed set of five codes about the reset code covers every
   crossing. The set should follow the clock pad's measured mid level, or widen to 16 to 28.

Open: delay search short of the samplers at ff with 1.2 passives
   At ff, 0.735 V and 0 C with rscale and cscale 1.2 the samplers need the pad's crossing 3.19
   and 3.21 ps (even and odd) before the sampling edge, against 1.54 ps at ff. The front-end
   delay search starts at an advance of about -6.2 ps and reaches 9 ps either way, so the even
   sampler's rise search never catches the edge (advances up to 2.53 ps) and the block
   measurements stop. A first step of 8 ps in front of the others (a 17 ps reach) finds both
   delays, and the lane then compares 128 bits without error. That step would move the locked
   corners' searches as well, so the model and lane benches at tt, ss and ff must be run again
   with it before it is adopted.

Lane
----

No operating point for the whole lane
   The first lane's DC operating point failed after nine minutes of gmin and source stepping,
   with trouble reported at the RX reset node, although each part found its own. Those decks
   started from zero with ``uic`` while every divider was held in reset. That start has been
   replaced (see Lane started before the bias settled and Operating point of the whole lane).

Code sweep disturbed by the code steps
   In the lane's code sweep, since removed (see Code sweep left the lane), each deskew code was
   first held for two clock periods. The edge measured one period after a step read up to 2 ps
   off, and the sweep showed reversals at codes 1, 2 and 61 that the line's own bench does not.
   Holding each code for three periods and reading the edge two periods after the step fixed
   it, and the line deck of the block measurements also waits after every step.

Neighbour pulses overlapped the victim's record
   The first-cut eye needs each neighbour's crosstalk on the victim's time axis about the
   victim's peak, but the neighbour's record began at its own launch, after that peak. The
   neighbours launch later, and each record begins 0.6 ns before its launch.

Figures not read by the sign-off
   The lane bench first printed its figures as ``lane.bit_errors = 0``. The sign-off reads a
   bench's figures as bare ``name = value`` lines and qualifies them with the bench's name
   itself, so it read none of them. The bench prints ``bit_errors = 0``.

Lane started before the bias settled
   Every lane deck started from zero with ``uic``. At ss the bias needed about 12 ns to
   settle, so the clock receiver gave no full swing until about 7 ns and the retime clock
   started late, which is why the first ss lane found 15 of 17 retime cycles. The bias now
   drives vbp from a scaled output branch (see Bias), and every lane deck starts from its
   operating point: the sources are held at their time-zero values, the operating point is
   solved with KLU, and its node voltages become ``.nodeset`` lines of the real run.

Operating point of the whole lane
   The operating point failed at the bench's reset and clock nets, which sit behind 100 ohm
   series resistors. Those resistors carry no DC current, so the held deck cuts them to
   1 ohm, and the operating point then converges in about 10 CPU s.

Held start stopped at coarse steps
   A first settled start ran the deck with its sources held, and with steps of 5 ps or more it
   stopped with "timestep too small" where a clock edge met a divider held in reset. The rest
   state is now solved as an operating point.

Held operating point lost at ff
   With every wire load doubled at ff, the held operating point failed with "timestep too small"
   at ck8, so the lane had no figure there. The bench clock had no part in it, and the wire loads
   acted only through the training. Doubling them moved the trained deskew code from 36 to 25, and
   the held point at ff failed at code 25 with single loads as well. With doubled loads it failed
   at codes 25 and 63 and converged at codes 0, 8, 17, 33, 36 and 48. Dynamic gmin stepping
   stalled at about 1.27e-5 S on every node, where the master of each divider held in reset with
   its clock low sits at 0.26 to 0.29 V instead of vdd, and the continuation turns back. True gmin
   and source stepping failed too, and ngspice's last fallback, a transient from zero at its
   default 100 ns step over 10 us, stopped with "timestep too small". It names ck8 only because
   every node had diverged and ck8 is the first free node of the deck. A gmin factor of 3 instead
   of 10 found the point at code 25 and lost it at code 48, so no stepping setting was adopted.

   The held deck now gives that fallback 5 ps steps over 5 ns, with the supplies ramped over the
   first 1 ns. Every latch then settles into one of its own states, and the run's operating point
   from those node sets converges without stepping (2 CPU s at ff with doubled loads). The
   fallback runs only where the three DC methods fail, so a deck that converged before keeps its
   operating point exactly, and the lane's figures at tt with single and doubled loads and at ff
   with single loads came out identical to their records. Where it runs, the held point takes six
   to ten times the CPU time of one found by stepping.

Held operating point with the receiver in units
   With the clock receiver's matched devices drawn as 1-fin units (commit 31bfafc), the whole
   lane's held operating point failed at tt. Dynamic gmin, true gmin and source stepping all
   failed, and ngspice's own transient start at its default step ran for more than 13 CPU
   minutes without an answer. On that deck gmin stepping passed with the input stage, the latch
   or the pulls in units and failed whenever the mirrors were in units, so whether it passes
   depends on the netlist, not on the circuit. A held start that always settles from zero in
   2 ps steps over 4 ns (commit 8e04a1f) ran the lane at tt, ss and ff to the figures of their
   records, but it replaces the DC methods on every deck and costs 72 to 172 CPU s against
   17. It is not kept. The held start keeps the DC methods first and falls back on a short
   transient only where they fail (see Held operating point lost at ff). With the input pair in
   2-fin units (commit c95b962) the DC methods find the held point again at tt, ss and ff
   (17.5, 12.0 and 12.5 CPU s), and the lane's figures equal runs/benches/lane_*.txt but for the
   last digit of the contour width at ss and of the model's height error at ff (lane bench
   outside the sign-off, with this held start and the receiver of commit c95b962).

Odd deserialiser counted first
   With the RX reset released early, the clock pad still rested high, the first sampling
   clock edge was a fall and the odd deserialiser counted first, so every word came out with
   its bits paired wrongly (25 to 31 word errors). The RX reset now ends at 1.25 ns, after the
   sampling clocks have gone low and before the first sampling edge (1.52 ns at tt, 1.61 ns at
   ss), and the lane fails unless clk is low when the reset ends.

Words settled and compared
   With the deck starting settled, the first valid word arrives at 2.459 ns at tt and 2.515 ns
   at ss. Five settle words start the compared window at 2.6 ns, and 16 words (128 bits) are
   compared in an 11.1 ns run.

Breakpoints doubled the lane's time points
   Every PWL corner is a breakpoint, and ngspice restarts at a tenth of the step after each.
   The bench clock and the neighbour drivers are tanh-edged behavioural sources with the same
   edge centres and 10 to 90 % times, which cut the lane's CPU by 30 % at a 2 ps step.

Time step of the lane
   At 4 ps the sampling clocks came out 2.4 ps late at tt, and at 2 ps 0.6 ps late, almost
   all of it a constant extra delay through the deskew line. A 1.75 ps cap keeps every clock
   edge within 0.5 ps and the far pad within 1 mV of a 1 ps run at tt and ss, at 3.0 CPU s
   a simulated bit against 7.0 at 1 ps. KLU is 3 to 6 % cheaper with identical waveforms, and
   ``bypass=1`` changes nothing with the OSDI devices. The lane then costs 485 CPU s at tt
   (10 s of them for the operating point) and 472 CPU s at ss.

Code sweep left the lane
   Stepping all 64 deskew codes in the whole lane took about 39 CPU minutes at tt. The model
   bench measures the line's delay at the group boundaries in a deck that holds only the line
   and the loads it drives, and the lane runs at the codes the logic trained.

Open: three bit errors at ss
   The ss lane compared 128 bits and found 3 errors, with a pad eye of 115.3 mV and 0.720 UI.
   The even sampler read three zeros, at 26 to 37 mV on the pad against a reference of 79.8 mV,
   as ones. That run used the committed sampler with its floating trim banks, and the cause
   has not been traced yet. At tt the lane compared 128 bits without error, with a pad eye of
   156.0 mV and 0.893 UI and 0.120 pJ/bit.

Open: retime margin at ss
   At ss with deskew code 35 the deserialiser outputs change 12.6 ps before the retime clock's
   edge, against 62 ps at tt.

Logic and its bench
-------------------

Logic bench run time
   A training on the model takes 162k to 176k TX cycles. A case costs about 45 CPU s, and
   Icarus takes about two thirds of that, the model and cocotb the rest. The model answers a
   whole window of every pin at a time, never one decision per call.

Pattern change reached the checker late
   After the pattern changed to the marker or back to PRBS7, the next window still counted
   words of the old pattern. The logic bench delays the TX words by a channel latency of 56 TX
   cycles (28 ns), while a window waits only settle_words (4 words by default) after its
   request. The sequencer now runs one window of flush_words (32 words by default) after every
   pattern change and ignores its counts, so flush_words must cover the latency from a pattern
   change to the checker.

Words written in the read-only phase were lost
   The cocotb harness reads the codes and the TX history in the ReadOnly phase of a time step,
   and the model's words it first wrote back in that phase were lost. It now waits 1 ps after
   the read and then writes, well before the next clock edge.

Pin trained and flagged at once
   A pin that locked and then failed the marker step ended with both trained and flagged set,
   because status bits were only ever set during a training. A flag set after the lock now
   clears the pin's trained bit, so a flagged pin never reads as locked.

Model called per window in the scan
   The model's sweep correlated every bit position with the cursors and then picked each
   sample's position, twice the work needed. It now picks the bits before each sample first,
   which cut a window from 0.95 to 0.77 ms with identical decisions.

Front-end measurement shaped by the pad
   The front-end deck drove its pad through 50 ohm into the pad and termination, so the pad's
   own capacitance shaped the edge the delay search measures from. With a pad ten times too
   large the crossing came 18 ps later at ss, beyond the search's 9 ps reach, and the model bench
   stopped instead of reporting the fault. The edge is now shaped by a fixed 50 ohm, 150 fF and
   50 ohm network and copied onto the pad by a unity buffer, so the pad cell only loads it; the
   pulse deck carries the pad's effect on the eye. Every parameter moved by under 0.1 ps and
   0.1 mV. An ideal drive without the shaping moved the odd delay at ss by 0.31 ps.

Forwarded clock lost with a large pad
   With a 1.5 pF pad the forwarded clock reaches its far pad with 32 mV of swing at ss, and the
   clock receiver gives no spine edge at any clock_vref code from 20 to 30. The pulse deck now
   checks that the clock pad toggles at its period and that the spine follows it. When the
   spine stays still under a toggling pad, no bit can be sampled, so the model bench prints
   ``clock_received = 0`` with the pad's swing and a closed contour, and the lane bench fails.
   Any other failure of a measurement still stops the bench.

Training at ss under receiver mismatch
   Steps 3 to 5 swept every pin's deskew code from 0 to 63 at the reset clock_vref (24). At ss
   the offset bench's receiver samples put -20.3 to +19.0 ps of duty-cycle error on the spine
   at that code, and the deskew line grows the shorter phase at its upper codes until it is
   lost. The clock walk bench (``signoff sim signoff/haglane.toml clock_walk --corner ss`` at
   commit ab712d1, schematic) walked seeds 18 and 20 from code 0 to 63 at clock_vref 24 and
   lost 393 periods of clk, clkb and the first deserialiser dividers, from codes 35 and 38 up.

   Three changes of the line were tried in held decks outside the sign-off, at ss and code 63
   with a bench clock of known duty cycle: transmission gates of 4 fins instead of 2, 32 delay
   stages with half-size cells, and unit loads split between NMOS and PMOS capacitors. Each
   passed no clock at +-18 or +-19 ps, as the line as built passes none at +-10 ps. At code 63
   the line as built keeps the clock from -6.5 ps, with a 37.4 ps pulse, to about +5 ps, and at
   +6.5 ps the even divider loses counts. At +25 ps the even divider lost counts from code 16,
   where the line still passes the clock. So the duty-cycle error must be removed before any
   bit counts, and the line cannot be made to carry it.

   Training now walks clock_vref on a duty-cycle detector on the spine in step 1, while every
   divider is held in reset, so steps 3 to 5 run on a spine within one code's worth plus the
   detector's error of its balance. At ss the clock walk bench (``make clock-walk`` at commit
   36dc5b2, one code a period) held every one of the 32 seeds within -3.77 and +3.63 ps, with the
   detector's error taken at 1 ps against it, and walked the two it left worst, seeds 24 and 31,
   from code 0 to 63 with no period lost and a narrowest pulse of 37.1 ps. At tt and ff the seeds
   were held within -3.41 and +3.18 ps and within -3.26 and +3.30 ps, and the walks lost no period
   either (narrowest pulses 47.8 and 54.0 ps). Step 6 then moves clock_vref by at
   most two codes, to where the model puts the spine at -2.4 to -2.8 ps at tt and ss and
   -0.3 ps at ff (``make logic`` at commit 5570db2), inside the range held in steps 3 to 5, so
   its sweeps meet no larger error. At code 63 the line keeps the clock from about -6.5 to
   +5 ps, which leaves about 1.4 ps above the largest held error and 2.7 ps below the smallest.
   The bench walks the codes held in steps 3 to 5, and not those of step 6.

clock_vref centred before the deskew sweeps
   Steps 3 to 5 swept every pin's deskew codes at the reset clock_vref (24), and clock_vref was
   trained only in step 6. Under mismatch the spine carries up to about 25 ps of duty-cycle
   error at that code at ss, and the deskew line passes no clock at its top codes once the
   spine's error exceeds about 8 ps, so such a sample did not train. The sequencer now walks
   clock_vref on a duty-cycle detector in step 1, with the forwarded clock running and every
   divider still held in reset, and then holds the clock again and releases the reset as
   before. A first version walked at the start of step 2, with the dividers already counting
   and every deskew code at its reset value of 32, where the clock walk bench finds the worst
   samples' line only three to six codes from losing the clock at clock_vref 24. duty_high is 1 while the spine's high phase is the longer, and a higher code moves the rise
   later and the fall earlier, so the walk steps up on a 1 and down on a 0 and stops at the
   first code whose reading differs from the first. That leaves the error within one code's
   worth (about 3.1 ps at ss, 2.4 ps at tt and 2.2 ps at ff) plus the detector's own error,
   against the about 5 ps that the line tolerates at ss. Step 6 then trims clock_vref from
   there as before.

   The dwell after each step is 96 word cycles, set for a detector that settles within 64 ns
   (assumed until the detector is designed), with the clock_vref ladder's time constant of
   about 2 ns and the synchroniser's two cycles on top. The Icarus walk test
   (``tb/reset/duty_test.v``) shows that a detector answering 95 cycles after a step is still
   followed and one answering a cycle later stops the walk a code late. The walk is bounded at
   24 steps, which reaches the lower rail from 24 and covers the receiver's reach of about
   45 ps at 2.2 ps a code or more. A walk that ends at a rail or at the bound sets duty limit
   (phase bit 7), and the training goes on. Because the walk always takes at least one step,
   it moves clock_vref even where the error at code 24 is small.

   The model answers the detector from the spine's duty-cycle error at the code: the clock
   receiver bench's error at code 24 on the model's own clock pad waveform (+3.15, -2.48 and
   -6.55 ps at ss, tt and ff, now a model parameter), plus the fall shift less the rise shift
   from code 24, with the case's receiver offset taken as a clock_vref change. Each case adds a
   detector error of +1 ps (-1 ps in ``spine_duty_low_ss``), and the testbench passes the bit on
   64 ns after each clock_vref change. Receiver offsets of -27.03 and +34.09 mV give +25 and
   -25 ps at code 24 at ss. Note that the model does not stop the sampling clock at large
   errors, so these cases show where the walk leaves clock_vref, and not the failure that it
   removes.

   .. list-table:: The walk in the logic bench (model, ``make logic`` on commit b9d98e7)
      :header-rows: 1

      * - Cases
        - Error at code 24
        - Walk
        - Error held in steps 3 to 5, bound
        - Trained clock_vref, pins trained
      * - legal_skew_tt, late_pin_tt, unskewed_tt
        - -2.47 ps
        - 24 to 23
        - -0.14 ps, 3.34 ps
        - 24, every legal pin
      * - the six cases at ss without offset
        - +3.15 ps
        - 24 to 26
        - -2.83 ps, 4.17 ps
        - 26, every legal pin
      * - legal_skew_ff, late_pin_ff
        - -6.55 ps
        - 24 to 21
        - -0.31 ps, 3.08 ps
        - 21, every legal pin
      * - clock_receiver_offset_ss (+15 mV)
        - -9.04 ps
        - 24 to 21
        - +0.28 ps, 3.99 ps
        - 22, 16 pins
      * - spine_duty_high_ss (-27.03 mV)
        - +25.00 ps
        - 24 to 33
        - -2.43 ps, 4.14 ps
        - 33, 16 pins
      * - spine_duty_low_ss (+34.09 mV)
        - -25.00 ps
        - 24 to 15
        - +3.15 ps, 3.99 ps
        - 17, 16 pins

   The 14 cases took 162.5k to 168.6k TX cycles and the bench 204.8 CPU s, against 162.0k to
   173.8k TX cycles and 156.7 CPU s for the 12 cases before on the same host. The training of
   the model and lane benches, run on its own in Icarus on the regenerated parameters, walked
   to 22, 26 and 20 at tt, ss and ff and left the victim with the codes of the sign-off run of
   commit 4e9a9e4 at every corner. Its zero-skew code and codes per UI moved to 24 and 29, 29
   and 21, and 36 and 30, because the reference is now swept at another clock_vref.

Simulator
---------

Seed in a deck body ignored
   ``.option seed=N`` in a deck's body does not override the ``seed=1`` of the header, and a
   second ``.option seed`` has no effect either. A bench that needs another seed must set it
   where the header sets it.

Comparisons in let
   In a control block's ``let``, ``>`` and ``<`` are read as output redirection, so comparisons
   use ``gt`` and ``lt``. A name such as ``$node_ps`` is read as one variable name, not as
   ``$node`` followed by ``_ps``.

Parameters set from the command line
   ``haglane/spice.py`` writes its ``--set`` lines ahead of the deck body, so they cannot
   override a ``.param`` that the deck sets itself. A deck that takes a value from ``--set``
   must not set that parameter itself.

KLU lost operating points
   With KLU the operating point failed at the bias's pgate in the receiver deck at ss and at qo
   in the front-end deck at ff. The block measurements rerun such a deck without KLU.

Progress of a paused run
   The lane reports its progress by pausing ngspice from a control loop. A resume after the
   analysis has finished starts it again, so the loop stops at the run's stop time. The total
   analysis time that ngspice reports is not the CPU time of a run that pauses.

Crosstalk bench
---------------

Operating point of the crosstalk decks
   The direct check cost 104 CPU s at ss, about three quarters of it in its operating point. The
   first Newton attempt met a singular matrix at an internal node of a pre-driver device, both
   dynamic and true gmin stepping then failed after about 11000 iterations in all, and source
   stepping found the point. The decks now set ``.option gminsteps=0``, so source stepping
   follows the first attempt at once and converges in 83 iterations to the same node voltages,
   bit for bit. The check deck falls to 28 CPU s with every figure unchanged. The pattern deck's
   operating point, which dynamic gmin stepping had found in 891 iterations, takes 87 and moves
   no far pad by more than 0.002 mV.

Neighbour b taken from neighbour a
   The pattern deck's time step is held at its 2 ps cap throughout (4567 accepted points over
   9.1 ns, 3.8 iterations each), so its cost follows its device count. The interposer, pads,
   terminations and preamplifiers are the same on both sides of the victim, and neighbour b's
   PRBS7 is neighbour a's rotated by 105 bits. Neighbour b's record is therefore neighbour a's
   delayed by 105 UI, and the deck runs the victim's line and neighbour a's line only. A run of
   all three lines read neighbour b within 0.044 mV of the delayed record. The bench flattens
   the line subcircuit with its channel and simulates neighbour b's line as before whenever the
   line is not its own mirror image with a and b swapped, or the patterns are not rotations of
   each other. The direct check still builds both neighbours in full.

   At ss the loss stays at 29.31 mV and the deck falls from 123 to 82 CPU s. The worst offset of
   neighbour b moved from 29.5 to 30.0 ps, one fine step, because the switching heights at the
   two offsets differ by less than 0.01 mV. The switching eye width moved from 0.7919 to
   0.7935 UI with it.

Time step of the pattern deck
   The pattern deck keeps its 2 ps step cap. Larger caps were run at ss and compared with the
   2 ps run over the recorded period and its tail, and a 1 ps run shows how far the 2 ps run
   itself lies from a converged waveform. The pad column gives the largest difference of the
   victim's far pad from the 1 ps run.

   ========  ======  =========  ========  =========  ================
   Step cap  Points  Pad        Loss      Quiet eye  Offsets a and b
   ========  ======  =========  ========  =========  ================
   1 ps      9123    reference  29.62 mV  130.4 mV   25.5 and 29.5 ps
   2 ps      4567    0.99 mV    29.31 mV  130.1 mV   25.5 and 30.0 ps
   3 ps      3049    2.54 mV    28.73 mV  129.4 mV   24.0 and 30.5 ps
   4 ps      2290    4.93 mV    28.00 mV  128.4 mV   30.5 and 40.0 ps
   ========  ======  =========  ========  =========  ================

   The differences sit on the victim's edges and grow with the square of the cap, as the
   trapezoidal rule's truncation error does. A 3 ps cap already moves the loss by 0.58 mV and
   the quiet eye by 0.7 mV against the 2 ps run, so no larger cap holds the figures. Note that
   the 2 ps run itself reads the loss and the quiet eye about 0.3 mV below the 1 ps run. The
   loss stays well under its 35 mV limit either way. With a 20 ps cap, which leaves the step to
   ngspice's own control, the run stopped at the first clock edge with its time step too small.

Newton tolerances and lead-in of the crosstalk decks
   Bit 0 is launched at 150 ps instead of 300 ps. Each deck starts from its operating point with
   bit 0 held, so the time before the clocks start holds nothing that a record or the check
   reads, and at 150 ps the clock of a transmitter 40 ps early still starts before its first
   launch.

   Because the step cap binds at every point, the Newton tolerances only decide when each solve
   ends. With reltol 1e-2, vntol 10 uV and abstol 1 nA in place of the header's 1e-3, 1 uV and
   1 pA, the Newton iterations of the bench fell by 20% (pattern deck 17180 to 13890, check deck
   3552 to 2796), no far pad moved by more than 0.21 mV and no printed figure moved beyond its
   last digit. The decks keep the header's tolerances all the same, because the loose ones were
   compared at ss only and every other bench runs at reltol 1e-3. On this machine, with a load
   average of 6 to 14 on its 8 cores, the CPU time of one Newton iteration ranged from 3.7 to
   6.9 ms between runs, so the bench's CPU seconds move by as much as the change saved.

Operating point of the pattern deck at two crossings
   At ss, 0.665 V and 0 C and at ff, 0.735 V and 0 C with rscale and cscale 1.2, the pattern
   deck's first Newton attempt and then source stepping failed, with and without KLU, and the
   transient's own start failed at node ck8_v_v, so the crosstalk bench stopped. The deck skips
   gmin stepping (``.option gminsteps=0``) because both gmin methods took about 11000 iterations
   on the check deck. A deck that skips it now runs once more with gmin stepping as its last
   start, and both crossings then complete (records ``runs/crossed/xtalk_ss_cold.txt`` and
   ``xtalk_ff_passives.txt``, commit 2f3b2ad). A deck whose earlier start succeeds is unchanged.

Open: crosstalk loss at ff and at three crossings
   The crosstalk row is set at ss, where the worst loss is 29.31 mV. Away from ss the loss
   exceeds the row's 35 mV, as below. The direct check with every transmitter in full agrees
   with the superposed loss within 2.7 mV in every run, so superposition is not the cause.

   .. list-table::
      :header-rows: 1

      * - Corner or crossing
        - Worst loss
        - Switching eye
        - Coupled peak
        - Offsets a, b
      * - ss
        - 29.31 mV
        - 100.8 mV
        - 10.22 mV
        - +25.5, +30 ps
      * - ss with 0.8 passives
        - 29.97 mV
        - 89.2 mV
        - 9.16 mV
        - +29, +33.5 ps
      * - ss at 0 C (scratch tree)
        - 35.95 mV
        - 103.2 mV
        - 11.35 mV
        - +33, +36.5 ps
      * - ff at 0.665 V and 105 C
        - 42.78 mV
        - 89.2 mV
        - 13.79 mV
        - +33.5, +40 ps
      * - ff
        - 46.15 mV
        - 110.3 mV
        - 18.54 mV
        - +32, -17 ps
      * - ff with 1.2 passives (scratch tree)
        - 64.77 mV
        - 116.1 mV
        - 18.35 mV
        - +39, +39 ps

   The coupled peak is highest with the ff models, where the driver is fastest. The lane's own
   pad eye, with the neighbours at their arrivals of about +21 and -18 ps, stays at 106 mV or
   more at every crossing (two of them on the scratch trees above), and no bit fails, but the
   worst arrival inside +-40 ps costs more than the row allows at ff and at three crossings.

Open: contour at two crossings
   The model's 1e-16 contour with the product's neighbours is 58.70 mV at ff, 0.665 V and 105 C
   and 56.21 mV at ss with 0.8 passives (on the scratch tree with clock_vref codes 16 to 24),
   under the 60 mV the contour row sets at ss, where it is 63.57 mV. Its width holds (0.460 and
   0.369 UI). At ss with 0.8 passives the preamplifier's gain is 1.76 against 2.14 at ss, and at
   ff, 0.665 V and 105 C the trained clock_vref (19) lies below the measured codes, so the model
   extends its end segment there.

Centring
--------

VREF trained below the contour's centre
   With the front end reworked for mismatch, the ss training left the victim at deskew 32 and
   VREF 23, and the contour read 58.98 mV and 0.3732 UI, 1 mV under the row. The even sampler's
   threshold was 89.5 mV, while the contour at that deskew is centred at 92.7 mV at its worst
   arrivals, 3.2 mV higher. Two causes add up. The centring's VREF sweep at deskew 32 passed from
   VREF 12 to 35, and the pin trainer rounded the middle, 23.5, down to 23, which cost 1.8 mV.
   The run itself is centred 1.3 mV below the contour, because it comes from PRBS7 at the
   training's arrivals and the contour from random data. In the model's noiseless eye at those
   arrivals the lowest one is the same for both, but random data reach a zero 5.2 mV higher than
   any zero of the PRBS7 pattern. The offset has the same sign at every corner.

Logic bench CPU
---------------

Where the time went
   Before the changes below, the twelve cases and the reset test took 579 CPU s on one core,
   and 622.5 s in the whole sign-off run, where the machine is shared. A case took about 48 s.
   Icarus with cocotb took about 31 s of it and the pin model's windows about 17 s, and the
   reset and marker tests took about 2 s together. With the logic held in reset, Icarus still
   needs 4 CPU s for the 81 us of one case, so most of its time goes to the logic itself, which
   the bench cannot change.

Training cases on Verilator
   The cases now run on Verilator, and the reset and marker tests stay in Icarus. Verilator must
   be 5.036 or later, because cocotb 2.1 needs it, and the bench stops with a message when it is
   missing or older. The model is built from an empty folder on every run, in about 35 CPU s.
   Only the harness's signals and the six signals that the eye-scan trace reads are public
   (``tb/harness.vlt``). With every signal public, as cocotb's own runner builds it, the build
   took 64 CPU s and every case ran about 3.5 s slower. A case now spends about 2 CPU s in
   Verilator and cocotb. You can still run the cases in Icarus with ``--simulator icarus``.

Word clock edge in the time step of a TX edge
   On Verilator every case after the first trained to other codes, one step away on most pins.
   The first register write after reset awaited a rising edge of the word clock straight after
   a TX edge had been awaited. When both clocks rose in that time step, Icarus still saw the
   word clock's edge ahead, while Verilator had already updated the word clock and waited for
   the next edge. The training then started 2 TX cycles later and met other noise. Every case
   after the first starts on a word clock edge and so met that time step, while the first case
   starts at time 0 and did not. The testbench now releases the reset and starts the first
   write 1 ps after a TX edge, so the next word clock edge is the same in both simulators.
   Both give the records of the earlier Icarus run for every case (cycles, codes, status bits,
   error counts and the eye-scan trace), and also the same records with the checker's phase
   check dropped, where 11 of the 12 cases fail.

Pin model window
   The model gathered the cursors' bits of every sample with a separate index. It now copies
   each sampler's span of bits once and views it, two bits a sample, as the bits before every
   sample. The noise and jitter draws are made 2048 samples at a time, because the windows of a
   training overlap and move forward. The levels are equal to the bit, and the cache of draws
   is tested with windows taken out of order. In the bench a window now costs about 2 ms
   instead of 3.4 ms, with the channel's decoding included. The inverse normal transform of the
   draws takes about a fifth of that and is kept, because another transform would change the
   draws.

   The CPU of the logic bench on one core is given below. Single runs on the shared machine
   differ by up to a quarter.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Deskew, clock_vref
        - VREF run
        - Centre of the PRBS7 eye (VREF code)
        - Centre of the 1e-16 contour (VREF code)
      * - tt
        - 24, 24
        - 7 to 37
        - 21.75
        - 22.2
      * - ss
        - 32, 26
        - 12 to 35
        - 23.48
        - 23.7 to 23.9
      * - ff
        - 36, 22
        - 6 to 34
        - 19.78
        - 20.1

   The contour's centre at ss depends on which arrivals bind. It is 92.7 mV when the lower edge
   binds (neighbours 15 ps early) and 92.0 mV when the upper edge binds (40 ps late). The tt and
   ff contours are taken with the bench neighbours, because only the ss model bench measures the
   product's driver as a neighbour.

   The other suspects were checked and ruled out. The middle of the open run is 23.5 at every
   deskew code from 29 to 34 of the ss scan, so neither another column nor the widest run would
   move it. A window of 8 words (64 decisions a sampler) passes only without an error, and noise
   narrows the run by about the same amount at both ends, so a longer window or another error
   threshold moves the ends but not the middle. No window length can show the random patterns
   that PRBS7 lacks. The trim search stops at the first code past the crossing, which leaves a
   residual of +2.53 mV (even) and +2.66 mV (odd) at trim +1 in the model, close to the 2.47 and
   2.31 mV of the transistor samplers. The scan measures the threshold with the residual in it,
   and the contour is read at the same total threshold, so the residual does not bias the
   centring. The parameter file of the ss model bench equals the committed
   ``tests/cases/model_ss.json``.

   The pin trainer now rounds the middle of each centring run to the nearest code with ties
   upward, for deskew and VREF alike. Because the PRBS7 centre lies 0.2 to 0.45 of a code below
   the contour's, a whole-code middle stays and a half-code middle goes up, which is the nearest
   code to the contour's centre in every case above. The ss training moves to VREF 24.

   .. list-table::
      :header-rows: 1

      * - Corner and neighbours
        - Codes before
        - Contour before
        - Codes after
        - Contour after
      * - ss, product's driver (the row)
        - 32, 23
        - 58.98 mV, 0.3732 UI
        - 32, 24
        - 63.04 mV, 0.3728 UI
      * - ss, bench neighbours
        - 32, 23
        - 15.57 mV, 0.1578 UI
        - 32, 24
        - 20.49 mV, 0.1714 UI
      * - ff, bench neighbours
        - 35, 19
        - 39.2 mV, 0.362 UI
        - 36, 20
        - 51.2 mV, 0.437 UI
      * - tt, bench neighbours
        - 24, 22
        - 48.0 mV, 0.366 UI
        - 24, 22
        - unchanged

   At ss the threshold now lies 1.3 mV above the contour's centre at the arrivals that bind.
   The width falls by 0.0004 UI because it is read at the threshold, which moved 3.8 mV up to a
   slightly narrower part of the contour.

   The deskew code is not centred on the contour either. At ss the contour reads 75.2 mV and
   0.471 UI at deskew 31 and VREF 24, because its horizontal centre lies about 5.6 ps (two codes)
   earlier than the trained sampling phase. The deskew run at VREF 23 (25 to 39) has a whole-code
   middle, so rounding does not move it. The horizontal offset between the PRBS7 scan and the
   contour changes sign between corners (the contour's centre is later at tt and earlier at ss
   and ff), so no fixed correction is applied to the deskew code.

      * - Run
        - CPU (s)
      * - Icarus, model as before
        - 579
      * - Icarus, faster model, checker's phase check dropped
        - 486
      * - Verilator, faster model (two runs)
        - 152, 188
      * - Verilator, faster model, checker's phase check dropped (two runs)
        - 191, 199

Offset bench in fewer periods
-----------------------------

Where the periods went
   The offset bench spent 803, 793 and 874 CPU s a corner at 35ed847, against 480. Its cost is
   device evaluation at the 3 ps step cap (about 3.9 Newton iterations a time point on 531
   device lines), so it follows the periods simulated: 50 to 60 a seed on seeds 1 to 8, of
   which the untrimmed search took 9, the walk under CAL about 18 and the residual search 22
   to 25. The clock receiver deck and the start-up added about 10 %.

Residual trips searched by both samplers at once
   The residual search found a coarse trip for both samplers and then searched one sampler after
   a 0 and after a 1 of the other while the other was held 8 mV either side of its trip, so
   only one sampler was tested a period. Now both samplers search both states from the first
   test, and each test is filed under the other's decision as it was read. Where the other's
   level lies outside its own search for its state, its decision is known ahead and the test
   goes to that state's search. A sampler gives way, held 1 mV beyond its own searches, only
   where its own test would be wasted.

   The other's level in the UI before a test moves the trip. With the other near its own trip
   the band between the two trips is wider than with it 8 mV off: up to 2.3 and 3.6 mV on
   seeds 1 to 8 at tt and ss, against 2.0 mV. At the same trims the residual, the mean of the
   two trips, moved by 0.3 mV rms and at most 0.56 mV.

vref read once a run
   vref was read at each phase's first stop. Just after CAL is released it reads up to 0.5 mV
   low for two periods, which put the coarse residual tests 1.3 mV off on seed 1 at tt. It is
   now read at the run's first stop, where the pad has sat at the guess since the start.

Walk and untrimmed search
   The first code of the walk was held 10 periods whatever the jump from code 0. The trim
   reference is kicked by about 5 mV a code of the jump, and the kick falls by a factor of
   about 0.4 a period, so the first code now holds the 4 periods of a step and one more for
   each code beyond the first. The walk predicts the trim step with 200 uA mV over the tail
   current instead of 240, which took 1.4 steps on average on 28 samplers at tt and ss against
   1.6. The untrimmed search tests from the first period within 16 mV and centres its bracket
   on that first level, since a first split 0.03 mV off the middle cost a test. A trip beyond
   16 mV costs about six periods more.

Trims at marginal codes and the untrimmed figure
   Any change in the periods before a walk step moves the chosen trim by a code where the
   sampler's ones fraction lies near one half at that code, as the 4 ps step cap did. On
   seeds 1 to 8 that happened on 4 samplers at tt and 2 at ss. On seed 4 at ss the even
   sampler took +7 in place of +6, and the walk with 6-period holds took +7 as well, so its
   residual is 5.49 mV in place of 0.99 mV. The untrimmed trip mixes the two states and the
   levels the other sampler takes, so it moves by up to 2.5 mV with the path of the search. On
   seed 1 at tt an early decision read the even sampler at -0.23 mV, while its residual at
   trim 0 is +1.8 to +2.2 mV and the new search reads +2.56 mV.

Clock receiver over four periods
   The clock receiver's high time settles from its second period on every seed that toggles,
   so the duty-cycle error is now taken from the third and fourth periods of a 4-period deck
   instead of the fifth and sixth of a 6-period one. It moved by 0.05 ps at most on seeds 1
   to 8 at tt and ss.

Open: offset bench CPU
   On all 32 seeds the bench now takes 606 and 592 CPU s at tt and ss, with 36 and 38 periods
   a seed on average, against 480 (one seed at a time on a loaded machine). Over all seeds the
   residual is 4.15 and 5.52 mV against 3.96 and 5.27 mV, and the duty-cycle error and the
   bias figures are unchanged. The untrimmed figure is 17.7 and 22.1 mV against 18.1 and 19.6
   mV, within the spread that the other sampler's levels leave on it. The rest of the cost is
   fixed by the method: the 138 device lines of the reference ladder, a quarter of the deck,
   are evaluated at every time point although they hold still, and the 3 ps step cap binds
   almost everywhere. Neither was changed, since each changes what is simulated.

Model and lane bench CPU
------------------------

Operating points by gmin stepping
   Plain Newton failed on the operating point of every block deck, and gmin stepping then took
   hundreds to thousands of iterations. At ss the pulse deck spent 29 of its 74 CPU s in its
   operating point (2009 iterations: dynamic and true gmin stepping both failed before source
   stepping converged), and the segment deck 10 of its 12 CPU s in its eight operating points.
   Source stepping alone reaches the same points in 143 iterations for the pulse deck, so the
   model and lane benches now start their decks with it (``noopiter gminsteps=0``). At ss the
   pulse records came out identical, the sampling instants moved by less than 1e-16 s and the
   front end's trips by 0.3 uV. The ladder deck keeps gmin stepping, which it chose itself and
   which needs 2100 iterations against 3800. Source stepping loses the whole lane's rest point at
   rst_rx, so that deck keeps the default start (12 CPU s at ss), and so does every deck that
   carries node sets, because they act only in the plain Newton start. A deck that still loses
   its operating point runs again with the default start, and then without KLU.

Segment count set by the block measurements
   The driver's segment count was calibrated by the model bench and by the parameter generator
   before they called the block measurements, so any other caller of the blocks used all eight
   segments. The block measurements now calibrate it first and set it on the caller's bench.
   A bench that builds driver decks without the block measurements must call
   ``segments.calibrate`` on its bench before it writes them.

Lane run length
   The lane ran a whole word past the last retime edge it could use. It now stops 50 ps after
   the latest moment the last compared word can be read (10.9 ns instead of 11.1 ns), which is
   half a retime cycle after the 16th retime edge that follows the five settling words, whatever
   the retime clock's phase. That is 1.8 % of the run, about 10 CPU s at ss. The five settling
   words cannot be cut, because the first valid word leaves the retime stage at 2.46 ns at tt and
   2.52 ns at ss.

   The ss run takes 6446 time points against 6229 at the 1.75 ps cap: about 150 follow the PWL
   corners of the serializer inputs at every word and about 75 the pauses for progress lines.
   Tanh-edged serializer inputs and a progress line every nanosecond cut the points to 6284, but
   moved the pad eye from 0.8692 to 0.8689 UI, the sampling positions by 0.03 ps and the bench
   clock's worst period by 0.03 ps, so they were not kept.

Block measurements at ss
   With these changes the block measurements at ss took 172 CPU s against 211 s before, and
   every record stayed within the resolutions above (table). The front end's decks, the pulse
   deck and the line deck are now bound by their time steps. The lane's figures at ss came out
   as before, but for the even sampler's residual offset at the trained trims (2.475 against
   2.474 mV, a trip 0.3 uV higher). Both runs shared the machine with other benches, and one
   deck's CPU varied by up to 70 % between such runs. Timed in alternating pairs, the segment
   deck took 0.57 against 10.2 CPU s and the pulse deck 43 against 78 CPU s (medians of five and
   three pairs).

   .. list-table::
      :header-rows: 1

      * - Deck at ss
        - Before (CPU s)
        - After (CPU s)
      * - Segments
        - 11.8
        - 1.2
      * - Front end (delays, trips, two trim probes, ladder)
        - 57.1
        - 62.0
      * - Pulse
        - 74.3
        - 46.9
      * - Clock receiver and codes
        - 11.9
        - 9.4
      * - Line
        - 55.4
        - 52.2

Deskew bench cost
-----------------

Time-step cap kept at 1.25 ps
   The deskew deck costs about 290 to 370 CPU s a corner against the architecture's 2 minutes.
   Its cost follows the accepted time points, and the 1.25 ps cap binds almost everywhere. The
   same deck and plan were run with caps of 2, 2.5 and 3 ps at tt and ss, and every code's delay
   was compared with the 1.25 ps run. A longer cap is adopted only if every delay stays within
   0.1 ps of the 1.25 ps run, or within 0.2 ps with the largest step and both ranges within
   0.1 ps. None does, because ngspice's truncation-error control lets the fast edges of the low
   codes through on the longer steps, so code 0 reads long. At 2.5 and 3 ps the repeat read of
   code 0 a period later also failed its 0.25 ps check.

   .. list-table::
      :header-rows: 1

      * - Corner and cap
        - Largest delay move (code 0)
        - Largest step move
        - Early range move
        - Time points
      * - tt, 1.25 ps
        - reference
        - reference
        - reference
        - 20350
      * - tt, 2 ps
        - +1.40 ps
        - +0.02 ps
        - -1.08 ps
        - 12873
      * - tt, 2.5 ps
        - +2.56 ps
        - -0.01 ps
        - -1.92 ps
        - 10517
      * - tt, 3 ps
        - +4.79 ps
        - +0.06 ps
        - -3.82 ps
        - 9033
      * - ss, 1.25 ps
        - reference
        - reference
        - reference
        - 20995
      * - ss, 2 ps
        - +0.95 ps
        - +0.01 ps
        - -0.70 ps
        - 13281
      * - ss, 2.5 ps
        - +1.95 ps
        - +0.03 ps
        - -1.34 ps
        - 10745
      * - ss, 3 ps
        - +2.89 ps
        - +0.03 ps
        - -2.12 ps
        - 9017

   The late range moves by 0.15 ps at most. The moves are in the simulated edges themselves,
   because crossings found on a local cubic instead of a straight line change them by 0.03 ps at
   most. A tighter error control does not recover them either: a 2.5 ps cap with ``trtol=1``
   took 14324 points at tt, more than the 2 ps cap, and still read code 1 2.10 ps long.

   Between 2 and 2.5 ps the moves grow roughly with the square of the cap. If that holds below
   2 ps, the 1.25 ps run itself reads code 0 about 0.9 ps long at tt, which makes its early
   range about 0.7 ps short and leaves its largest step in place.

Read edges kept at the third and fourth
   Each code is read on the third and fourth edges that enter the line once its controls have
   settled. Reading the second and third would shorten the deck by one UI a code (24.78 to
   20.78 ns at tt), and the first and second by two. A delay read one period after a step is
   taken as settled when it lies within 0.2 ps of the third and fourth edges' reading. Over the
   64 codes and both paths the earlier reads differ from it by up to:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Second and third edges
        - First and second edges
      * - tt
        - 0.157 ps (code 63, odd)
        - 1.063 ps (code 24, even)
      * - ss
        - 0.355 ps (code 61, even)
        - 1.065 ps (code 61, odd)
      * - ff
        - 0.207 ps (code 8, odd)
        - 0.250 ps (code 63, odd)

   The second edge would pass at tt only, so the reads stay where they are. At ss the large
   differences lie on codes 55 to 63, where the heavily loaded stages' slow edges carry a step's
   disturbance further. About 0.1 ps of each odd-path difference is the divider's alternating
   load, because the compared edges lie one period apart.

   With neither change the bench is unchanged, and its figures at tt, ss and ff reproduce the
   records in ``runs/benches/`` exactly.

OpenROAD flow
-------------

Timing-driven placement too slow
   With the flow's defaults, global placement took 345 CPU s and the timing repair before
   placement 99 CPU s on the 48,340 cells of the logic. Placement is now for wire length only, and
   the synthesis buffers are removed instead of repaired before placement (about 50 and 15 CPU s).

Pin access found twice
   The flow finds the pin access points before global routing (about 18 CPU minutes for some
   60,000 instances on two threads), and the detailed router found them all again. The router
   now runs with ``-no_pin_access`` and reuses the points in the database.

Setup repair on every endpoint
   After the clock tree, repairing all 3,966 endpoints that missed setup at the slow corner ran
   for minutes and moved the worst slack by a few ps. Setup is repaired on the worst path only
   (-1894 to -1472 ps in 56 s), then hold is repaired everywhere with setup violations allowed,
   because a hold miss fails at any clock rate.

Hold at the RX word boundary
   The word clocks lag their 2 GHz clocks by the divider's clock to output, given as 16 ps early
   and 33 ps late because one SDC serves both corners in the flow. The retimed bytes
   (``newest``, ``older``) are captured by ``current`` on the same edge, so 1,106 endpoints missed
   hold after the tree, and repair at both corners inserted 4,271 hold buffers. Repaired at the
   slow corner only, the fast corner was left at -27.9 ps on these paths after the tree. The
   planted fault ``flow_hold_repair_dropped`` is this slip.

Dangling outputs without parasitics
   After the SPEF was read, OpenSTA reported unannotated drivers that drive nothing (an adder's
   unused sum, the tree builder's dummy loads). The per-corner timing counts only unannotated
   drivers whose net has loads, and the bench fails on any.

Word clocks with no path from their master
   The word clocks are generated clocks of the 2 GHz ports, but their dividers are outside the
   logic, so OpenSTA warns that it finds no path from the master (STA-1062) and adds no source
   latency of its own. The divider's delay is given with ``set_clock_latency -source``.

Layout picture without a display
   OpenROAD's ``save_image`` needs a Qt platform, and its display controls can only be set on the
   command. ``run.sh`` sets ``QT_QPA_PLATFORM=offscreen`` and passes the controls to ``save_image``.

Open: setup of the word-clock paths
   The logic misses setup at the kit's slow corner (0.63 V, 100 C) by about 1.5 ns on the
   1000 ps word clocks, after the tree and repair. The longest paths run from a trainer's
   ``even_low``, ``even_high``, ``odd_low`` and ``odd_high`` through the even-odd difference and
   the median's comparisons and count to ``sequencer.median.middle_sum``, about 40 cells deep.
   The phase vote, each trainer's ``best_phase`` and ``best_distance``, the ``vref`` registers and
   the checkers' saturating counts in the RX word domain also miss. At the fast corner the worst
   slack after the tree is -223 ps. The flow can't recover this: the RTL needs pipelining or a
   multicycle scheme whose stability is shown before such an exception is written.

Open: TX words late for the serializers
   The serializers' first latches close on the ck2 fall, 250 ps after the edge that launches the
   gearbox bytes at ``clk_tx``. After the tree, the gearbox registers see ``clk_tx`` 162 ps late
   at the slow corner, so ``tx_word`` reaches its ports 105 ps after the latch setup. The gearbox
   needs its own short tree near the serializers, or the latches a later edge.

Open: deskew control bits far from their ports
   Each deskew control bit must leave the logic within 100 ps of its register's clock, so that a
   pin's bits stay within the 130 ps of skew that the deskew bench tried. At the slow corner a
   group register's output took 459 ps to its port (205 ps from clock to output and a long wire),
   because setup is repaired on the worst path only. The registers must be placed at their ports,
   or the budget split between the logic and the wires outside.

Open: size and CPU time of the flow
   The logic synthesises to 48,340 cells (6,264 flops, each with its own tie cell for the unused
   set) and routes as 61,237 instances on 7,582 um2. On two threads, synthesis took 154 CPU s,
   the floorplan, placement and clock tree with its repair 309 CPU s, global routing 1,103 CPU s
   (almost all of it pin access), and detailed routing 188 CPU minutes and 15 GB, from 15,445
   violations after the first pass to none. The whole flow took about 216 CPU minutes and
   114 minutes of wall time, many times its budget of 12 CPU minutes, and the settings tried here
   do not bring a logic of this size within it.

Clock receiver codes
--------------------

Receiver edges measured at codes 20 to 28
   The codes deck measures the clock receiver's spine edges at clock_vref codes 20, 22, 24, 26
   and 28 about the reset code 24, where it measured 16, 20, 24, 28 and 32 before. At ss with
   doubled wire loads the clock pad swings only about 158 mV, and the receiver gave no spine
   edge at code 16, so the block measurements stopped there. The trained clock_vref is 24, 26
   and 22 at tt, ss and ff (``runs/benches/lane_*.txt``), which lies inside the new set.

   Both sets were run at tt, ss and ff with wire_scale 1 on the clock pad period of the
   committed parameter files, each with the deck's own 3 ps cap. The reference is the same deck
   with codes 16 to 32 in steps of 2 and a 1 ps cap. The errors below are those of the model's
   shift, which joins the measured codes by straight lines and extends the end segments, against
   the reference at every even code, rise and fall together.

   .. list-table::
      :header-rows: 1

      * - Corner and set
        - Rise shift per code
        - Fall shift per code
        - Worst error, codes 20 to 28
        - Error at the trained code, rise and fall
        - Worst error, codes 16 to 32
      * - tt, 16 to 32
        - 1.217 ps
        - -1.339 ps
        - 0.14 ps
        - 0, 0 ps
        - 0.33 ps
      * - tt, 20 to 28
        - 1.153 ps
        - -1.250 ps
        - 0.07 ps
        - 0, 0 ps
        - 1.46 ps
      * - ss, 16 to 32
        - 1.550 ps
        - -2.028 ps
        - 0.14 ps
        - +0.14, -0.04 ps
        - 0.76 ps
      * - ss, 20 to 28
        - 1.291 ps
        - -1.766 ps
        - 0.03 ps
        - +0.01, +0.01 ps
        - 2.15 ps
      * - ff, 16 to 32
        - 1.338 ps
        - -1.116 ps
        - 0.22 ps
        - +0.08, -0.02 ps
        - 0.59 ps
      * - ff, 20 to 28
        - 1.169 ps
        - -1.030 ps
        - 0.10 ps
        - +0.04, +0.03 ps
        - 2.95 ps

   The shift per code is the slope between the end codes, so it falls by 5 to 17 % with the
   narrower span. The receiver's shift is not linear in the code. Its slope grows away from code
   24 (at tt the rise moves 0.87 ps per code between 16 and 18 and 1.84 ps per code between 30
   and 32), and each set's slope agrees with the reference over the same span within 0.01 ps per
   code. Inside codes 20 to 28 the model is closer to the receiver with the new set, and at the
   trained codes it is within 0.04 ps. Outside, the extended end segments are up to 3 ps off at
   codes 16 and 32, so a trained clock_vref outside 20 to 28 would need the set widened again.

   Note that every copy of the receiver in the deck shares its time step. Under the 3 ps cap a
   code's edges moved by up to 0.2 ps (ff, fall at code 20) when the other codes in the deck
   changed, and by less than 0.001 ps under a 1 ps cap. Apart from the receiver's shifts, the
   regenerated parameter files are identical to the committed ones.

   With the new set the logic bench still passes all 12 cases, and every case trains the same
   clock_vref as on the old parameter files. In four cases one or two pins end one code away in
   deskew or vref. At ss the lane bench trains the same codes with either set (deskew 32, vref 24,
   trims +1 and +1, clock_vref 26) and gives 0 errors in 128 bits. Its trained sampling position
   against the model moved from 0.18 and -0.07 ps (``runs/benches/lane_ss.txt``) to 0.31 and -0.11
   ps (even and odd), which is exactly the change of the model's shift at code 26. At the same
   codes the 1e-16 contour with the product's neighbours (model bench) moved from 63.04 mV and
   0.373 UI to 63.57 mV and 0.377 UI, and with the lane's bench neighbours from 20.49 mV and 0.171
   UI to 20.96 mV and 0.175 UI.

Odd word retimed a cycle late with doubled wire loads at ss
   With the new set the block measurements and the training complete at ss with wire_scale 2,
   and the lane runs on deskew 38, vref 22, trims +1 and +1 and clock_vref 25. It gives 34
   errors in 128 bits with a pad eye of 73.3 mV and 0.635 UI. The errors are not in the
   samplers. The odd deserialiser's outputs change about 22 ps before the retime's internal
   clock rises, which is too late for its master latch, so the odd half of every word is
   captured one retime cycle (500 ps) late. The even outputs change about 82 ps before the
   edge and are captured in time. Taken on their own, the even bits then carry 3 errors and the
   odd bits 5, which are sampling errors in a narrow eye. The retime clock comes from the spine
   without the deskew line, so a long deskew delay (code 38 here) moves the deserialisers'
   outputs towards its edge. The stretch row stays open until the retime's capture window
   covers the deskew range at this corner.

Duty-cycle detector
-------------------

Spine read against half the supply
   The duty-cycle detector (``circuits/duty_detector.sp``, placed in ``clock_path``) gives the
   logic a level, ``duty``, that is high while the spine's high phase is longer than its low
   phase, so that training can walk clock_vref to the spine's balance before any deskew sweep.
   It averages the spine through two RC poles (100 kohm with 40 fF, then 100 kohm with 10 fF,
   scaled by rscale and cscale) and compares the average with half the supply, taken from a
   200 kohm divider through an identical network so that a supply step reaches both inputs
   alike. One picosecond of spine duty-cycle error moves the average by vdd/125, which is 5.3 mV
   at ss. The spine sees 100 kohm, and the ripple left on the average is under 0.04 ps.

   The comparator is static: two NMOS stages with resistor loads and tails, a mirror-loaded
   third stage and two inverters. A latch clocked from rclk was not used, because its kickback
   would land on the 10 fF averaging node and its latch devices would add offset of their own.
   The resistor tails follow the common mode near half the supply at every corner, where the
   first tail sits at 0.16 to 0.18 V, and the first stage's gain is 10, 5.8 and 11 at tt, ss and
   ff. Its input pair is drawn as 48 one-fin units a side, each with its own threshold draw. At
   ss the output goes from 10 % to 90 % of the supply within 2 uV of spine average (under
   0.001 ps), but it is not synchronous to any clock and can sit between the rails at the
   balance, so the logic must take it through a synchroniser.

   The threshold over 32 mismatch seeds comes from a DC sweep of the spine level on each seed,
   with the offset bench's draws (``python3 -m haglane.duty_detector --corner CORNER --record``
   at commit f67a4fb, records ``runs/blocks/duty_detector_seeds_CORNER.txt``). The RC network
   is ideal and carries no mismatch, so the comparator's threshold, converted at vdd/125 per
   picosecond, is the detector's whole error. The other figures are from the block testbench
   (``make block BLOCK=duty_detector``, records ``runs/blocks/duty_detector_CORNER.txt``), whose
   clocked copies step an ideal 8 GHz spine between known duty-cycle errors. At every corner the
   output was low at -3, -2.5 and -1 ps and high at +0.1, +1 and +3 ps. All are schematic
   figures.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss
        - ff
      * - threshold without mismatch
        - -0.010 ps
        - -0.033 ps
        - -0.008 ps
      * - threshold over 32 seeds: worst, sigma
        - +0.78, 0.34 ps
        - -0.82, 0.36 ps
        - +0.76, 0.32 ps
      * - output flip after a step from -2.5 to +0.1 ps
        - 19.3 ns
        - 24.3 ns
        - 13.3 ns
      * - output flip after a step from -3 to +1 ps, +3 to -1 ps
        - 9.7, 10.5 ns
        - 12.7, 13.9 ns
        - 6.7, 7.3 ns
      * - supply current, output high and low
        - 22.1, 15.2 uA
        - 17.0, 14.7 uA
        - 29.9, 19.6 uA

   The step from -2.5 to +0.1 ps is one clock_vref code at ss ending 0.1 ps past the threshold.
   After each clock_vref step the logic must wait 48 cycles of its 1 GHz clock before it reads
   ``duty``, which covers the 24.3 ns at ss, the clock_vref ladder's settling of about 3 ns and
   the synchroniser. The threshold sweep deck holds 1600 points a seed, and the seeds took 79 to
   81 CPU s a corner. The block testbench took 189 to 195 CPU s a corner, most of it in the 63 ns
   transient of its three clocked copies.

Retime taps put their own error into the balance
   The detector first compared the averages of the two retime taps (rtap and rtapb), which
   doubles its gain. Each tap is driven by a single 4-fin clock_buffer, and each buffer's rise
   and fall delays differ, so the taps balance at a spine duty-cycle error of its own. Driven by
   an exact 8 GHz spine stand-in with 12 ps edges, and loaded by the first divider and the
   detector, the taps balanced at -0.98, -1.58 and -0.74 ps on average at tt, ss and ff over the
   32 seeds, with a sigma of 0.45, 0.61 and 0.36 ps and a worst seed of -1.70, -2.52 and -1.33 ps
   (commit a8b3660, records of commit 5f23ea1). Added to the comparator's own error, the trained
   spine would have been off by up to about 3 ps at ss, where the deskew line tolerates about
   5 ps and one clock_vref code is 2.6 ps. The detector now reads the spine itself, where the
   deskew lines take it, and compares it with half the supply. Its gain is halved, so its input
   pair went from 24 to 48 units a side.

Clock path with the detector in place
   The clock path bench (``make block BLOCK=clock_path``) was run at tt on commit c156963
   without the detector and on commit b72425f with it. The spine delay moved from 50.404 to
   50.392 ps, the pad-to-clock delays by -0.010 ps and the sampling clock's duty-cycle error by
   under 0.003 ps at codes 0, 27 and 63. At ss and ff, against the records of commit c156963, the
   same figures moved by -0.018, -0.016 and under 0.008 ps and by -0.008, -0.007 and under
   0.003 ps. The clock path's supply rose by 18.2, 16.7 and 22.2 uA at tt, ss and ff, of which
   the detector's own is 17.2, 16.1 and 20.6 uA (``clock.duty_detector_ua``) and the rest is the
   spine's drive into the averaging network.

   The model bench at ss (``make model CORNER=ss`` at commit b72425f, outside the sign-off)
   trained the same codes as the sign-off record ``runs/benches/model_ss.txt`` (deskew 32, vref
   24, trims +1 and +1, clock_vref 26). Its 1e-16 contour moved from 63.57 mV and 0.3769 UI to
   63.66 mV and 0.3776 UI, the sampling instants by -0.02 ps, and its CPU time from 270 to 282 s.
   The lane bench was not run.

   The bench starts the detector's spine average at half the supply, where the running clock
   holds it, and so do the lane and pulse decks. Started from the operating point, with the spine
   static, the average lay near a rail for the whole 950 ps bench and loaded the spine unevenly,
   which moved the sampling clock's duty-cycle error by up to -0.21 ps (ss, code 63).
