# Logic: fine code at the end of its range after refinement

On the ring table measured at tt, the logic bench's band_move case (target at code 1015 of band
8, band 9 0.2 % higher) locked in band 8 with the code at 1015 to 1017, inside the end margin
that should have moved the band. Its fine_end_low case (target at code 24 of band 0) failed with
code 1. The measured fine curve bends over its 21 to 25 % span, so the code computed from counts
at 256 and 768 was off by more than the margin, and the band move was tested only on that code.
At band 0 the search then failed instead of refining.

The margin is now tested again on the refined code, where a band move repeats the slope and the
refinement, and a code that can't move the band is held inside the margin and left to the
refinement, whose last count decides. Both cases then locked, band_move in band 9 at 21.4 µs. The
sequencer's frequency time-out was raised to 34 µs to cover four passes.
