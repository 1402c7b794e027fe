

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
