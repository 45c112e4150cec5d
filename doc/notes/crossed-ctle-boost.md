# CTLE: 11.5 dB of boost with slow devices and low passives

The frontend bench gave 11.5 dB at 8 GHz for the greatest peaking code at ss with passives at
0.8 of nominal, below the 12 dB that the slow corner must give. The smaller RS and CS move the
degeneration zero up, and the slow devices' lower gm lowers the peak of 1 + gm·RS/2, so the weak
points of the locked ss and ff corners meet. The CS bank of `ctle_stage` is now 1.5 times larger
(60 to 480 fF per side) with its switches scaled to keep their RC, which gives 13.2 dB there.
The step from code 7 to code 8 stays above 0.48 dB at every corner. The crossed configuration's
row `boost_high_crossed` holds both slow crossings.

Figures from `signoff sim signoff/rx_crossed.toml frontend` (schematic), runs F and CB of doc/crossed_corners.rst.
