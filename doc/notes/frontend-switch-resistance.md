# Front end: CTLE code switch resistance

The first schematic of `ctle_stage` sized the gain switches at 32 to 128 fins and the peaking switches at 16 to 128 fins. At the source voltage of the stages (0.2 to 0.3 V) a gain switch had 15 to 22% of its branch resistance, so the two stages differed and RS drifted over corners, and every peaking capacitor formed a zero with its own switch near 8 GHz. The greatest code lost about 2 dB of boost at 8 GHz at tt (16.3 dB against 18.3 dB with wider switches, schematic AC bench). The gain switches are now four times wider (about 5% of the branch), and each peaking switch puts its zero near 35 GHz. With the stronger peaking the unit capacitor was cut from 60 to 40 fF per side, so that the sixteen codes spread evenly from 0.3 to 16.8 dB at tt.
