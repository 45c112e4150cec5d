# Lane: ring still settling when the transient started

The first trained lane (schematic, tt, with a guessed ring table) settled the whole slice for
6 ns from rest and took the ring frequency from a fitted settling trend. The ring then ran
0.04 % faster over the compared bits than that figure (4.0015 against 4.0000 GHz at the same
code), against the ±0.03 % row, and drifted -0.115 UI. The frequency was still falling at
6 ns: vring settles with about 2.3 ns, and the DAC's mirror bias moves with it, so a trend
fitted to 4 ns of data missed the end value by 0.05 %.

The ring now settles alone (clocking block with its code drivers, cheap) for 20 ns from a
differential start, and the whole slice starts from that state with the demux at rest and
runs 4 ns. The same run then gave 0.013 % ring error and -0.009 UI of drift.
