Design review
=============

The plan of the slice was reviewed before design work by reviewers who had no part in it. They
worked concrete cases through it by hand and ran no simulation. Each finding below changed the
plan. The last column names the test or run that covers the finding today or, where its part is
not built yet, the row of ``signoff/pending`` that will. Bench names are those of
``signoff/haglane.toml`` (``model``, ``lane``, ``logic``, ``offset``, ``deskew``,
``xtalk``); logic bench cases are named as
``tb/cases.py`` names them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A deskew range of 100 ps at tt leaves good pins touching an end of the range at ss and ff,
       so they are flagged and the ff lane gets no codes.
     - serious
     - 64 codes, range budgeted for 2.5 UI (see case 4 of the second review)
     - the deskew bench at tt, ss and ff (``range_early_ps`` and ``range_late_ps`` about
       mid-code); the model bench prints the zero-skew code the logic found; the logic bench's
       ``legal_skew_ss`` and ``legal_skew_ff`` train 16 pins skewed within +-20 ps on ss and ff
       parameters
   * - 2
     - Alignment at one fixed code samples an unskewed pin on the crossing at ss and 19 ps early
       at ff, so the word-phase vote is taken on noise.
     - serious
     - align during a deskew sweep with self-seeding checkers
     - logic bench cases at tt, ss and ff parameters (``legal_skew_*``, ``late_pin_*``)
   * - 3
     - Even and odd samplers share one code, so the clock receiver's threshold error becomes
       duty-cycle error (7.7 ps per sigma at ss).
     - serious
     - train clock_vref on the median even-less-odd centre
     - logic bench case ``clock_receiver_offset_ss``; the offset bench prints the clock
       receiver's duty-cycle error over its 32 seeds (``clock_dce_ps``), with the receiver
       drawn in units (L11)
   * - 4
     - Far-end crosstalk spikes on the neighbours' edges close 33 to 46 mV at ss when a
       neighbour arrives 10 to 30 ps off.
     - serious
     - xtalk bench sweeps the arrival offset over -40 to +40 ps
     - the xtalk bench at ss (``eye_loss_mv``), which sweeps each neighbour's arrival on its
       own over -40 to +40 ps with the product's driver on both neighbours; the model bench's
       contour takes each neighbour's pulse from the product's driver at its worst arrival
       within +-40 ps
   * - 5
     - The preamp delay and the sampler aperture were never measured, so the trained code can
       sit at the contour's edge at ss.
     - serious
     - a pad-to-decision timing bench at each corner
     - the model and lane benches measure the pad-to-decision delay of both samplers; the lane
       prints the trained sampling position against the model's (``sampling_position_even_ps``,
       ``_odd_ps``)
   * - 6
     - A binary-weighted code is not monotonic by construction at 31 to 32.
     - moderate
     - seven identical thermometer groups of 8 units spread over every node
     - the deskew bench at tt, ss and ff (``step_max_ps``, ``reversals``) and its planted fault
       ``deskew_group_miswired`` (group 0 wired to the g1 bit), which fails
       ``deskew_monotonic``
   * - 7
     - CAL tied the pad to vref, so the termination loaded the ladder and left 11.5 mV across
       the inputs.
     - moderate
     - a series pad switch opened by CAL, with the tie on the gate side
     - the offset bench at tt, ss and ff trims under CAL with the termination on the pad and
       reads the residual from the pad (``residual_mv``, still open); the preamplifier bench
       prints the gate error under CAL (``preamp.cal_error_mv``)
   * - 8
     - A reset with the forwarded clock held also stops the RX clock, so a synchronous RX reset
       never acts.
     - moderate
     - sequencer in the TX domain, RX reset asynchronous
     - the Icarus reset test (``logic_reset``) holds the RX clocks stopped through reset and
       after it; the logic bench's harness stops the RX clock whenever the forwarded clock is held
   * - 9
     - Deserialiser outputs move with code and corner, so an unplaced capture edge can slip a word.
     - moderate
     - retime on a spine 2 GHz phase placed mid-window
     - the transistor lane includes retime (``bit_errors``); the deserialiser's own bench records
       its output lag at each corner
   * - 10
     - Trims trained on a model with seeded offsets were applied to transistors with none.
     - moderate
     - the lane measures the untrimmed offsets on the same netlist at that corner
     - the model bench gives the model the trip points measured on the corner's netlist; the
       lane bench prints the residual trip point at the trims the logic found
       (``residual_offset_even_mv``, ``_odd_mv``)
   * - 11
     - A code jump from 63 to 0 while the clock runs leaves a 14 ps runt that can drop a divider
       count.
     - moderate
     - codes move one step at a time (serpentine scan)
     - the deskew bench steps every code with the clock running and fails a lost or added
       divider count or a runt clock phase; the logic walks every code one step at a time, and
       the harness fails any deskew output that is not a thermometer code
   * - 12
     - A failed .meas keeps its old value, so an out-of-range seed inherits an earlier trip point.
     - moderate
     - every search step must give a fresh finite value or the bench fails
     - ``tests/test_frontend.py``, ``tests/test_blocks.py`` and ``tests/test_offset.py`` feed
       searches that do not settle, missing and garbled records, which must raise; the offset
       bench fails a seed whose offset lies beyond the trim range and names it
   * - 13
     - The ISI budget of 30 mV was short at ss, leaving a pad eye near 100 mV.
     - moderate
     - driver sized so 8 segments give about 45 ohm at ss, ISI budgeted at 40 mV
     - the model bench's pulse at every corner and the lane's pad eye (``pad_eye_mv``)
   * - 14
     - The CPU budget left out the stretch lane and the faults.
     - moderate
     - faults aimed at short benches, the whole run timed
     - CPU minutes and wall time of the last whole sign-off run in the README

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A lock window of +-40 ps about the median of the centres can't tell 15 legal pins at
       -20 ps with one at +20 ps from 15 at +20 ps with one at +60 ps.
     - serious
     - centre the window on the zero-skew code from the reference receiver, converted with the
       codes per UI it measures
     - logic bench cases ``early_majority_late_pin_ss`` and ``late_minority_ss``
   * - 2
     - Taking each pin's phase at its widest clean run lets early pins choose the next UI's
       run, so the vote picks a late phase and flags good pins.
     - serious
     - phase from the whole clean run nearest the zero-skew code (see R1)
     - logic bench cases at ss parameters (see R1)
   * - 3
     - Nothing restores the word boundary, and PRBS7's odd period hides a one-bit word shift.
     - serious
     - a marker word on all pins sets each pin's word shift
     - ``tb/reset/marker_test.v`` (the marker at every bit offset) and the data-word check of the
       logic bench's ``legal_skew_*`` cases
   * - 4
     - A clock path of 1.5 UI leaves too little time for the receiver, spine and line.
     - serious
     - the clock path is budgeted for 2.5 UI
     - the model bench prints the zero-skew code at each corner
   * - 5
     - From code 31 to 32 the locally decoded top bits can arrive late and drop the line to
       code 0 for a moment.
     - serious
     - the seven groups are driven as a thermometer code from flops in the logic
     - the deskew bench skews the control bits by 130 ps in both orders at the group
       boundaries and checks for runts and the dividers' phase; the logic's deskew outputs
       (``rtl/haglane_pin.sv``) and the harness's thermometer check

Review of the revised logic, model and CPU budget
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Voting for the phase with the most whole clean runs lets outliers decide at ss, where
       every legal pin has two whole runs.
     - serious
     - zero-skew code first, each pin's phase from its whole clean run nearest it, majority of
       (phase - 11k)
     - logic bench cases ``early_majority_late_pin_ss``, ``unskewed_ss``, ``late_minority_ss``
   * - R2
     - The reference's 1010 has a 2-UI ambiguity, so a fixed expected polarity finds no whole run,
       or one a UI away, at one of tt and ss.
     - serious
     - accept either polarity and take the whole run nearest mid-code
     - logic bench cases ``unskewed_tt`` and ``unskewed_ss``; the model bench prints the
       zero-skew code at each corner
   * - R3
     - Under CAL the pin model decided from the data, so a sampler beyond its trim never failed,
       and there was no clock_vref plant.
     - serious
     - CAL decisions on offset, trim and noise only; clock receiver edge shift per clock_vref code
       from its bench; the reference as a 17th model pin
     - logic bench cases ``trim_beyond_range_ss`` and ``clock_receiver_offset_ss``
   * - R4
     - The CPU table exceeded the 150-minute cap once the faults were counted.
     - serious
     - budgets cut and faults counted
     - CPU minutes of the last whole sign-off run in the README
   * - R5
     - A per-decision model call would cost about an hour of CPU.
     - serious
     - the model answers a whole window per pin per code point
     - the logic bench prints its CPU seconds and the model windows of each training

Review of the first lane
------------------------

The first transistor lane and its recorded runs were also reviewed, and each finding below
changed the circuits or the benches. Where a fix is not yet proven at every corner, the last
column names the open item that stands for it (see Findings still open).

.. list-table::
   :header-rows: 1
   :widths: 4 40 28 28

   * - #
     - Failing case
     - Fix
     - Covered by
   * - L1
     - Every lane deck started from zero with ``uic``, and at ss the bias took about 12 ns to
       settle (vbp 0.651 V at time zero, 0.48 V at 6 ns, 0.324 V at its operating point). The
       clock receiver gave no full swing before about 7 ns, so the ss lane found 15 of the 17
       retime cycles it needed and compared no bits.
     - vbp driven from an output branch at eight times the core, settling within 1 ns at
       every corner; every lane deck starts from its operating point
     - the bias bench (``benches/bias.sp``) at tt, ss and ff and ``tests/test_bias.py``, which
       fails a bias that does not settle within 1 ns; the lane fails unless its clocks run at
       125 +- 1 ps before the compared window; the lane bench at ss, which compared 128 bits
       with no error (``runs/benches/lane_ss.txt``)
   * - L2
     - A block measurement taken on a clock that was not yet running at its period, or on
       edges and trip points that were still drifting, gave a plausible figure instead of
       failing.
     - every block measurement checks the period of the edges it reads, the stability of each
       held code over two edges and the settling of its levels; a trip search fails on a trip
       that drifts by 1 mV a nanosecond or more
     - ``haglane/blocks.py`` with ``tests/test_blocks.py`` (a clock 2 ps slow, one late edge, a
       drifting delay, a level still moving and a clock_vref still stepping must fail) and
       ``tests/test_frontend.py`` (a drifting trip must fail)
   * - L3
     - The first lane cost 6.8 CPU s a simulated bit (1669 s for 246 UI at tt, 81 % of it in
       device evaluation with the 1 ps step cap binding) and its code sweep 39 CPU minutes at
       tt, against 12 CPU minutes a corner for the whole lane bench.
     - the code sweep leaves the lane for the model bench's line deck at the group-boundary
       codes; the lane deck runs with a 1.75 ps cap, KLU, tanh-edged bench sources and an
       operating-point start (3.0 CPU s a bit, 485 CPU s at tt and 472 at ss)
     - the model bench's line deck; the lane bench, which prints ``lane_cpu_s`` and
       ``cpu_s_per_bit`` (2.7 to 2.9 CPU s a bit, ``runs/benches/lane_*.txt``); the logic
       bench and the ff lane bench are slightly over budget (``bench_cpu_budgets``)
   * - L4
     - The sampler's trim current was not clocked and was sunk by the 1-fin reset devices, and
       the unselected bank's supply floated (115 mV at tt, 432 mV at ss), so the trim was
       non-linear and moved with corner. A first rework reached only +-59 mV at tt and stepped
       5.7 mV at code -31 at ss.
     - trim units sink current from the input pair's source nodes through transmission gates
       only while clk is high; bits that are off and unused banks are held at vdd; split tails
     - the sampler bench (``benches/sampler.sp``) at tt, ss and ff, which withholds its figures
       when a search clamps (records ``runs/blocks/sampler_*.txt``); the lane bench runs this
       sampler at every corner; the offset bench puts mismatch on every device of it, its
       reference included (``haglane:spec:offset_residual``, still open)
   * - L5
     - The clock receiver's threshold error moves the rising and falling edges of the sampling
       clock in opposite directions, so it reaches the even and odd samplers as duty-cycle
       error.
     - the model shifts the even instant by the receiver's measured rise shift and the odd by
       its fall shift at each clock_vref code, an extra offset acting as a change of code; the
       logic trains clock_vref on the median even-less-odd centre
     - ``haglane/model/sampling.py`` on the shifts that the block measurements take at
       clock_vref codes 16 to 32 (+0.90 and -1.08 ps a code at tt); logic bench case
       ``clock_receiver_offset_ss``; the offset bench's 32-seed duty-cycle figure (L11)
   * - L6
     - The latch, mux, divider, spine buffer, pad and termination had no testbench of their
       own, and no command ran one block at one corner, so a user of the IP could not check a
       block's figures.
     - a testbench for every leaf block that prints ``name = value`` lines; ``make block
       BLOCK=... CORNER=...`` runs one; every run is recorded with its command and date,
       failures too
     - ``make block`` and ``runs/record_block.sh``, and the records in ``runs/blocks/`` (every
       block bench, the bias, preamplifier, sampler, reference ladder, clock receiver, clock
       path and receiver timing included, at tt, ss and ff); mux2's duty-cycle error and the
       driver's resistance at ss miss their design targets (``mux_driver_duty_cycle_ss``);
       ``make crossed`` runs every block testbench at four crossed corners (``runs/crossed/``)
   * - L7
     - Lesser items left to the designers: the preamplifier's gain was only 7.5 dB at ss with
       24 GHz of bandwidth; at ff the 8 driver segments give about 26 ohm against the 50 ohm
       line; rx_bit put no routing load on outp, outn or the deserialiser outputs; the retime
       tap's two phases overlap 20 to 23 ps at ss with doubled wires.
     - rx_bit carries 0.15 fF on every internal net it routes; higher preamplifier loads were
       tried and not kept, because they cut the sampler's pad-referred trim range at ss to
       55.5 mV (see the design notes)
     - ``benches/rx_timing.sp`` and ``benches/preamp.sp`` (records in ``runs/blocks/``); the
       model and lane benches calibrate the driver's segments against 50 ohm at each corner
       (6 at tt, 8 at ss, 5 at ff) and the lane at ff shows the eye; the retime tap stays open
       (``retime_margin_ss``)
   * - L8
     - With every wire load doubled at ff, the whole lane's held operating point was not found:
       dynamic gmin stepping stalled where every divider held in reset sat between its states,
       true gmin and source stepping failed, and ngspice's last fallback, a transient from zero
       at its default step, stopped at ck8. The trained deskew code decided it (25 failed, 36
       converged, with single loads too).
     - the held deck gives that last fallback 5 ps steps over 5 ns with the supplies ramped
       over 1 ns (``optran``); the three DC methods still run first, so a deck that converged
       keeps its operating point exactly
     - ``tests/test_lane.py``; the lane at ff with doubled wires (``runs/doubled/lane_ff.txt``,
       commit 29cd90a), and the lane at tt and ff with single loads, whose figures did not move
   * - L9
     - The deskew bench checked its read edges against half periods from a rising lead edge
       with a 1 ps tolerance, so it also bounded the spine's duty cycle, and at ss with doubled
       wires it stopped at code 0 on a spine high phase of 59.6 ps with no edge missing.
     - each read edge is checked against the edge of its own direction a period earlier; the
       bench prints the spine's duty-cycle error
     - ``tests/test_deskew.py`` (a lost pulse, a runt and a read edge 1.5 ps off still fail);
       ``runs/doubled/deskew_ss.txt`` (commit 71dd7b2), which now runs to code 63
       (``deskew_line_duty_cycle``)
   * - L10
     - At ss and 0 C and at ff with 1.2 passives the crosstalk bench's pattern deck, which
       skips gmin stepping, lost its operating point with source stepping, with and without KLU.
     - a block deck that skips gmin stepping runs once more with it as its last start
     - ``tests/test_blocks.py``; ``runs/crossed/xtalk_ss_cold.txt`` and
       ``xtalk_ff_passives.txt`` (commit 2f3b2ad)
   * - L11
     - With 11 mV sigma on every device line the clock receiver gave no clock for 2, 8 and 0 of
       the offset bench's 32 seeds at tt, ss and ff, and a duty-cycle error at clock_vref 24 of
       up to 32.1, 47.1 and 44.0 ps on the others (sign-off run of commit 035a678), so a sample
       without a clock could not train. Each wide matched device carried one device's offset.
     - every matched device of the first two stages drawn as units with their own draws (input
       pair in 2-fin units, loads, cross pair, mirrors, pulls and latch in 1-fin units), totals
       unchanged
     - the offset bench's clock figures at every corner (0 seeds without a clock, errors of
       -12.1 to +11.7, -19.0 to +19.2 and -11.4 to +8.3 ps outside the sign-off at commit
       c95b962); ``runs/blocks/clock_receiver_*.txt``, within 0.012 % of the whole devices
   * - L12
     - At ss the clock receiver's duty-cycle error under mismatch stopped the deskewed clocks
       during the sweeps at clock_vref 24.
     - clock_vref walked on a spine duty-cycle detector in step 1, dividers held in reset
     - row ``training_clock``; logic cases ``spine_duty_high_ss`` and ``spine_duty_low_ss``

Findings still open
-------------------

These findings of the reviews, the crossed corners and the sign-off's own cost are not fixed.
No sign-off check fails under them. Those that leave a part of the specification not done
(``deskew_line_duty_cycle``) also stand in ``signoff/pending``. The crossings of
``crossed_corner_rows`` are not sign-off corners, so their misses are listed here only.

``zero_skew_code_tt``
   The zero-skew code is 23 at tt (2.5 UI point 46 ps after code 0), so the model bench at tt flags pin 6 (-19.8 ps) and pin 9 (-23 ps); the logic bench's tt cases pass on the committed parameters, with no margin; a one-stage spine that fixed it broke the whole lane's operating point.

``mux_driver_duty_cycle_ss``
   mux2 adds about 1.7 ps of duty-cycle error at ss (target 2 ps at its output with the bench clock's 1.1 ps); the driver's own error at the pad is now 0.35 ps at ss.

``retime_margin_ss``
   At ss the deserialiser outputs change 12.6 ps before the retime clock edge at deskew 35, and the retime tap's two phases overlap 20 to 23 ps at ss with doubled wires. With the clock receiver characterised on clock_vref codes 20 to 28, the stretch lane at ss with doubled wire loads (prbs_doubled_wires) now runs to its end at deskew 38 with 34 of 128 bits wrong: the odd deserialiser's outputs change about 22 ps before the retime clock, which does not pass through the deskew line, so the odd half of each word is retimed a cycle late. The retime phase must follow the deskew code, or the retime clock must sit later in the window; the capture margin with single wire loads at high deskew codes was not measured.

``clock_receiver_hysteresis``
   The clock receiver has 5.4 mV of DC hysteresis at tt and 9.2 mV at ss where the design aimed for none.

``sampler_kick_band``
   Each sampler's trip depends on the other sampler's last decision over 1 to 3.5 mV, and at nonzero trims on the last nanosecond of decisions by up to 2 mV at ff; the model carries neither.

``bench_cpu_budgets``
   The whole sign-off of commit e244df6 (runs/signoff.txt) took 140.0 CPU minutes with the unit tests, within its 150, and 29 min 41 s of wall time, within the 30 minutes that CI aims at. Four benches are still over their own budgets in the architecture: the offset bench (584, 582 and 616 CPU s at tt, ss and ff against 480; its searches were cut from about 55 to about 37 periods a seed, and each period is device evaluation of 531 device lines), the deskew bench (302 to 311 against 120, and 288 to 308 again under its fault; two passes showed that a longer time-step cap moves the delays by 0.95 to 4.8 ps and that an earlier read edge misses the settled delay by up to 0.36 ps at ss, see the design notes, Deskew bench cost), the lane bench (785 to 886 against 720) and the model bench at ss (268 against 240). The crosstalk bench (106) and the logic bench (199, on Verilator, now 14 cases) are within theirs. The clock walk bench (481 CPU s at ss) has no budget in the architecture. The lane runs took 17 to 52 CPU s more than in the run of commit 4e9a9e4, with the duty-cycle detector's 124 devices now in their decks, and the offset runs, which did not change, took 45 to 62 CPU s less, so part of either move is the host. The same run of commit 2aabcb1 (documents, records and an unused import changed) gave the same figures in 153.9 CPU minutes and 33 min 51 s, over both caps, with every bench 1 to 32 % slower on the same host (the deskew fault's runs 288 to 413 CPU s, the clock walk 634), so the sign-off now sits at its cap and the 150 CPU minutes hold only on a quiet host. The clock walk then held each code for one period instead of two, which took its run at ss under ``make clock-walk`` from 571 to 382 CPU s. The OpenROAD flow took about 216 CPU minutes against 12 and is not in the sign-off. On a slower host the sign-off is over its cap: ``.ci/run`` on a clean clone of commit 5bafbd6 gave the same figures in 256.6 CPU minutes and 56 min 25 s of wall time on 8 cores, and the vref_dac block bench there took 132 CPU s against the 57.1 of its record, so the 150 CPU minutes hold only on a host about as fast as the one of the recorded run.

``crossed_corner_margins``
   At the crossed corners (runs/crossed/summary.txt) the driver's far-end high level is 187.3 mV at ss with 0.8 passives against the voltage budget's 190 mV, and at a fixed clock_vref the clock receiver's duty-cycle error reaches +4.55 ps at ss and 0 C and the clock path's -16.6 ps at code 63 at ss with 0.8 passives; clock_vref training is meant to null them, and the lane at ss and 0 C trains them out with no bit error (``crossed_corner_rows``). With the front end reworked for mismatch, its crossings were run again: the preamplifier's gain falls to 1.76 at ss_passives against 2, and the sampler's trim range to +-56 mV at ff_passives against 64 mV; no block bench stopped working there.

``deskew_line_duty_cycle``
   At the top codes the deskew line grows the spine's duty-cycle error, because its nodes no longer settle within a half period. At ss with doubled wires the deskew bench now runs to its end (largest step 3.86 ps, 94.7 and 93.1 ps of range, no reversal) but fails at code 63, where the odd divider toggles 64.2 ps after clkb against a UI: the spine's -2.9 ps became -17.9 ps at clk. Held at code 63 outside the sign-off, the line lost the clock at n16 from +3.4 ps at the spine, the clock receiver's error at ss before clock_vref training. Delay stages of 12 fins instead of 10 kept the clock there and left 45.6 ps from code 0 to 32 at ff; they are not adopted, because the line's delay also moves the lane's training, the model and the energy (design notes, Open: line grows the duty-cycle error at code 63 with doubled wires). With single wire loads at ss the line keeps the clock at code 63 only for spine errors from about -6.5 to +5 ps, so training centres clock_vref on the spine's duty-cycle detector before its sweeps (L12).

``crossed_corner_rows``
   The row benches were run at the four crossings outside the sign-off (``make crossed-rows``, runs/crossed/summary.txt). The lane compares 128 bits without error at ss and 0 C and at ff, 0.665 V and 105 C, and the deskew and residual offset rows hold at all four. Runs stopped in block measurements: at ss_passives the clock pad swings 0 to 142 mV and the receiver gives no spine edge at clock_vref 26 and 28 of the fixed codes 20 to 28; at ff_passives the front end's delay search (reach about +2.8 ps) misses the samplers' 3.2 ps; and the offset bench at ff_passives had no clock result for seed 26 until the clock receiver was drawn in units (L11), after which every seed toggles at ff_passives and ss_passives. Trials with the codes 16 to 24 and with an extra 8 ps search step ran both lanes with no bit error, and are not adopted until the locked corners are run with them. The crosstalk loss exceeds 35 mV at ss_cold (35.95 mV), ff_hot_low (42.78 mV) and ff_passives (64.77 mV), and is 46.15 mV at the locked ff corner, where the row does not apply. The contour falls under 60 mV at ff_hot_low (58.70 mV) and, on the codes trial, at ss_passives (56.21 mV).
