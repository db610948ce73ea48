# Line and interpolator bench: the loop's lock point under mismatch

## What was seen

The clean-clone CI run on 81a70e4 ran the ten mismatch samples at tt with the lock point that the loop
itself holds: the vctrl where the whole PFD and the charge pump deliver no net charge a period. Samples 1,
2 and 6 found it at a line error of +8.2, -20.4 and +40.7 ps and gave DNL 0.250, 0.129 and 0.231 LSB. The
other seven ran out of their ten lock rounds. In each of them the charge crosses zero only far from T, near
+115 ps in sample 3, -89 ps in sample 5, -68 ps in sample 7, -84 ps in sample 8, -56 ps in sample 9 and
+89 ps in sample 10, and beyond +217 ps in sample 4, and the search alternates between a point on the line's own lock (charge of -1.6 to
+1.6 fC a period) and a point near that crossing.

## Cause

The search steers on the line's error while that error is over 50 ps, and on the charge below it. Where the
zero-charge point lies more than 50 ps from T, each rule sends the next round to the other side. The
readings themselves say that these samples' PFD and pump put the loop's static error at tens of ps, far
over the 20 ps budget of the PFD input paths and the pump, but that has not been traced to devices, and
the readings have not been checked against a closed-loop run of one sample.

## Where it stands

dnl_mismatch, inl_mismatch and the loop's static error with mismatch are pending. The next steps are a
closed-loop run of sample 3 to confirm its static error, a sensitivity run on the PFD's input paths and the
pump's up and down sources like the one in the note "Fine path: which devices set the code spread under
mismatch", and a lock search that brackets the zero-charge point on the charge alone.

## The search on the charge alone

The search now steers on the charge wherever the line is within T/4 of T, and on the line's error only
beyond that. It stops with a failed lock when every point within T/4 has a charge of one sign and the next
guess lies beyond T/4. A private run of the bench at tt with four samples (build/s/lock4) found the
zero-charge points in four or five rounds: the nominal corner at +4.8 ps (DNL 0.081 LSB), sample 1 at
+8.2 ps (0.249 LSB), sample 2 at -20.4 ps (0.126 LSB) and sample 3 at +130.3 ps. Sample 4 stopped after two
rounds, with -1.37 fC a period at +248.6 ps and its next guess at +481 ps. So the search itself now ends,
and the samples' static error is left as the pump's and PFD's own (note "Pump: the loop's static error
under mismatch").
