# Fault: no circuit fault moved a row of the model

Both circuit faults were caught by schematic rows: the band-bit fault by the ring bench's
band-order row and the CTLE bit-order fault by the frontend's boost step. The acquisition rows
of the model sat in the blocks bench, behind the 100,000-update tracking run, so a fault aimed
at them reran that run at three corners.

The blocks bench now makes the block runs, the model's fit and the two acquisition runs alone,
and the tracking run and the jitter tolerance search moved to the tracking bench. The band-bit
fault was tried first on the short bench's acquisition_frequency row. In a patched copy at tt
(`signoff sim signoff/rx.toml blocks --corner tt`, model and logic with the ring's noise) it read
0.060 % against 0.038 % without the fault: both starts locked on another band, and the miss came
from the noise's lock losses alone, which the quiet ring will remove. The band-bit fault stays
on band_order.

A second slip was planted instead: ring_dac's fine bus wired in reverse, so that fine0 drives
the 512-fin leg. In the same run the training failed at both starts with the frequency 3.0 and
3.5 % off, so acquisition_frequency read 3.47 % and acquisition_lock 60 us. That run first ended
in an error, because the loop model at the failed training's code met a falling fine step; the
bench now runs the loop model only after both starts have locked, and a start that never locks
reads at least the training's time-out (60 us) instead of the 5.3 us at which a failed training
stops. The fault entry fine_bus_reversed names acquisition_lock, which every corner meets
without the fault (13.9 to 17.4 us), since acquisition_frequency itself misses at tt and ss
with the ring's noise on and would leave the fault only ff to be judged at.
