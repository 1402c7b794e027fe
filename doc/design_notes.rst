Design notes
============

Each note records a failure met while the slice was designed, with its cause and the fix. The
blocks were first closed on their own testbenches at tt, ss and ff, then joined in the lane.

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

Measurements
------------

Small values pass any relative test
   ``pytest.approx`` with only ``rel`` still allows an absolute 1e-12, so a doubled femtojoule
   energy passed. The energy tests compare in fJ and every time comparison gives ``abs``.

Eye cut at the edge of the search
   A narrow span of phases made a model eye read 0.707 UI against 0.976 UI on the waveform.
   The eye measurement now raises when the eye is still open at either end of its span.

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

Lane
----

No operating point for the whole lane
   The lane's DC operating point failed after nine minutes of gmin and source stepping, with
   trouble reported at the RX reset node, although each part found its own. The lane decks
   start from zero with ``uic`` while every divider is held in reset, so each run starts from
   the same state and the clock and data edges of different decks line up in absolute time.

Code sweep disturbed by the code steps
   With each deskew code held for two clock periods, the edge measured one period after a
   step read up to 2 ps off, and the sweep showed reversals at codes 1, 2 and 61 that the
   line's own bench does not. Each code is held for three periods and the edge is read two
   periods after the step.

Neighbour pulses overlapped the victim's record
   The first-cut eye needs each neighbour's crosstalk on the victim's time axis about the
   victim's peak, but the neighbour's record began at its own launch, after that peak. The
   neighbours launch later, and each record begins 0.6 ns before its launch.

Figures not read by the sign-off
   The lane bench first printed its figures as ``lane.bit_errors = 0``. The sign-off reads a
   bench's figures as bare ``name = value`` lines and qualifies them with the bench's name
   itself, so it read none of them. The bench prints ``bit_errors = 0``.

Open: ss lane stops at the word read
   At ss the lane found 15 rising edges of the 2 GHz retime clock in the window where the
   comparison needs 17, so no bits were compared. The retime clock is the spine divided by 4
   in ``clock_path``; its behaviour at ss in the whole lane has not been traced yet.

Open: code sweep too slow at ff
   The code sweep deck (forwarded clock, clock path, deskew line and a quiet receiver, 64
   codes held three clock periods each) takes about 39 minutes of CPU at tt and ran past 40
   at ff. It needs a lighter receiver load or fewer steps before the lane can close at ff
   within the time CI allows.

Open: sampler trim banks float
   The sampler in the lane leaves its unused trim banks floating. A bank charges from its x
   node during evaluation and gives the charge back during reset, which moved the trip point
   at code 1 by about 10 mV on the sampler's own bench. Holding unused banks and bits at ground
   fixes it in a reworked sampler, which also moves the trim to mirrored currents into the x
   nodes with split tails. That sampler reaches only +-59 mV of trim at tt and steps 5.7 mV at
   code -31 at ss, and no lane run has used it yet, so the lane keeps the earlier circuit.
