Design review
=============

The plan of the slice was reviewed before design work by reviewers who had no part in it. They
worked concrete cases through it by hand and ran no simulation. Each finding below changed the
plan. The last column names the test or run that covers the finding today or, where its part is
not built yet, the row of ``signoff/pending`` that will.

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
     - the lane bench prints the clock delay at every code at its corner (``deskew_range_ps``);
       the deskew bench at every corner is pending (``haglane:spec:deskew_range_early``, ``_late``)
   * - 2
     - Alignment at one fixed code samples an unskewed pin on the crossing at ss and 19 ps early
       at ff, so the word-phase vote is taken on noise.
     - serious
     - align during a deskew sweep with self-seeding checkers
     - pending: ``haglane:spec:logic_failures`` and ``alignment_vote_common_phase``
   * - 3
     - Even and odd samplers share one code, so the clock receiver's threshold error becomes
       duty-cycle error (7.7 ps per sigma at ss).
     - serious
     - train clock_vref on the median even-less-odd centre
     - the lane prints the even and odd sampling-time difference (``even_odd_skew_ps``);
       training is pending (``clock_vref_training``), the 32-seed figure waits for the offset bench
   * - 4
     - Far-end crosstalk spikes on the neighbours' edges close 33 to 46 mV at ss when a
       neighbour arrives 10 to 30 ps off.
     - serious
     - xtalk bench sweeps the arrival offset over -40 to +40 ps
     - pending: ``haglane:spec:crosstalk_loss``
   * - 5
     - The preamp delay and the sampler aperture were never measured, so the trained code can
       sit at the contour's edge at ss.
     - serious
     - a pad-to-decision timing bench at each corner
     - the lane bench measures the pad-to-decision delay (``pad_to_decision_ps``) and prints
       the trained sampling position (``sample_offset_even_ps`` and ``sample_offset_odd_ps``)
   * - 6
     - A binary-weighted code is not monotonic by construction at 31 to 32.
     - moderate
     - seven identical thermometer groups of 8 units spread over every node
     - the lane bench sweeps all 64 codes at its corner (``deskew_step_max_ps``,
       ``deskew_reversals``); the deskew bench is pending
   * - 7
     - CAL tied the pad to vref, so the termination loaded the ladder and left 11.5 mV across
       the inputs.
     - moderate
     - a series pad switch opened by CAL, with the tie on the gate side
     - the preamplifier's CAL switch is built; the offset bench with the termination on the pad
       is pending (``haglane:spec:offset_residual``)
   * - 8
     - A reset with the forwarded clock held also stops the RX clock, so a synchronous RX reset
       never acts.
     - moderate
     - sequencer in the TX domain, RX reset asynchronous
     - the lane resets every divider while the clocks are held; the Icarus reset test is pending
       (``haglane:spec:logic_reset``)
   * - 9
     - Deserialiser outputs move with code and corner, so an unplaced capture edge can slip a word.
     - moderate
     - retime on a spine 2 GHz phase placed mid-window
     - the transistor lane includes retime (``bit_errors``)
   * - 10
     - Trims trained on a model with seeded offsets were applied to transistors with none.
     - moderate
     - the lane measures the untrimmed offsets on the same netlist at that corner
     - the lane bench measures the nominal offsets pad-referred and prints the residual at the
       chosen trims (``residual_offset_mv``); the logic's trims are pending
   * - 11
     - A code jump from 63 to 0 while the clock runs leaves a 14 ps runt that can drop a divider
       count.
     - moderate
     - codes move one step at a time (serpentine scan)
     - pending: ``deskew_control_skew_case``
   * - 12
     - A failed .meas keeps its old value, so an out-of-range seed inherits an earlier trip point.
     - moderate
     - every search step must give a fresh finite value or the bench fails
     - ``tests/test_measure.py`` and ``tests/test_lane.py`` feed missing, garbled and
       out-of-range inputs, which must raise
   * - 13
     - The ISI budget of 30 mV was short at ss, leaving a pad eye near 100 mV.
     - moderate
     - driver sized so 8 segments give about 45 ohm at ss, ISI budgeted at 40 mV
     - the lane's pulse response and pad eye at every corner (``pad_eye_mv``)
   * - 14
     - The CPU budget left out the stretch lane and the faults.
     - moderate
     - faults aimed at short benches, the whole run timed
     - the wall time of one whole sign-off run is recorded in the README

Second review
-------------

A second reading of the plan and the specification found five more cases. Each was checked
against the design as built; the parts of the logic are not built yet, so their rules stand
in ``signoff/pending`` until the training logic and its bench exist.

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
       -20 ps with one at +20 ps from 15 at +20 ps with one at +60 ps. In codes the window is
       18 at tt, 14 at ss and 23 at ff, so a fixed code window flags good pins at ff and locks
       a late pin at ss.
     - serious
     - measure codes per UI from the eye edges of the alignment sweep, derive the zero-skew
       code, and centre the window on it
     - pending: ``lock_window_codes_per_ui``
   * - 2
     - Taking each pin's phase at its widest clean run lets early pins choose the next UI's
       run, so the vote picks a late phase and flags good pins.
     - serious
     - vote for the common phase that gives the most pins a whole clean run inside the range,
       the earliest on a tie
     - pending: ``alignment_vote_common_phase``
   * - 3
     - Nothing restores the word boundary. At ss every pin has a whole eye in two UIs, and
       PRBS7's odd period hides a one-bit word shift from every PRBS check.
     - serious
     - a marker word on all pins after centring sets the word shift in the RX logic; the logic
       bench checks ordinary data words
     - pending: ``word_boundary_marker``
   * - 4
     - A clock path of 1.5 UI leaves about 47 ps for the receiver, spine and an unloaded line,
       which is too short; the next point, 2.5 UI, needs more range than 139 ps.
     - serious
     - the clock path is budgeted for 2.5 UI: the deskew line is sized for about 2.6 ps a code
       and 164 ps of range at tt
     - the lane bench's code sweep (``deskew_step_max_ps``, ``deskew_range_ps``); the
       deskew bench at every corner is pending
   * - 5
     - From code 31 to 32 the locally decoded top bits can arrive late, drop the line to code 0
       for a moment, shorten a half period below 62.5 ps and slip a divider.
     - serious
     - the seven groups are driven as a thermometer code from flops in the logic, not decoded in
       the line, so a late bit moves the line by at most seven units
     - the deskew line's ports (``g0`` to ``g6``); the lane's code sweep steps one code at a time
       with the clock running; the bench case with skewed control bits is pending
       (``deskew_control_skew_case``)
