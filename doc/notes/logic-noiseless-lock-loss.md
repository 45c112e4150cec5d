# Logic: one lock window failed without noise at tt

The blocks bench's noiseless tracking run at tt (`signoff sim signoff/rx.toml blocks --corner
tt`, model and logic, 20,000 updates after lock) lost lock once after about 25 µs of clean
tracking. One window of the lock test counted 655 late and 373 early transitions against an
allowed imbalance of 257, while the phase held at -0.07 UI and a window's imbalance is
typically 60. The sequencer went back to the acquisition gear and the phase slipped one UI.
ss and ff ran their 20,000 updates without a loss, and the logic bench's dither case passed.

The cause was not found. A window that sees the phase sit near an edge of the eye for most of
its 64 updates would give such a count, and the loop's dither with the registered sigma-delta
carry is a candidate. The blocks bench prints the updates that its dither figure covers
(dither_updates), which shows the loss. It was not run again.
