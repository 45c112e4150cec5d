# Lane: ring correction off by 0.06 % after the band change

After the band segments of `ring_dac` were widened, the lane at tt and ss missed its ring row
(-0.045 and -0.060 % against the corrected model) and drifted 0.15 and 0.19 UI over the compared
bits, with no bit error. The settling run of the whole slice is 4 ns, and its ring frequency came
from an exponential fit through its last nine periods. The ring's periods repeat every four with
the divider's loads, and the fit read that pattern as settling and extrapolated 0.06 % high at tt.
The ring alone had also not settled in its 20 ns prerun at ss (still 0.05 % off in its last
2.5 ns), because its start is 4.5 % off and its time constant there is 4.3 ns.

The prerun is now 40 ns, and both runs give the mean frequency over whole clk1g cycles (groups of
four ring periods) that end at their last edge, with no extrapolation.

With the mean in place the lane meets its ring row at tt and ff (0.013 and 0.006 %) but not at
ss (0.036 %), and its drift at ss is -0.099 UI against the row's 0.1 UI. At ss the ring supply's
time constant is 4.3 ns, so the whole-slice settling run of 4 ns ends while the ring still moves
after the clock loads join it. A longer settling run costs 1.7 CPU seconds a UI, and a faster
ring supply needs a smaller vbp hold capacitor in `ring_dac`. Neither is done yet, and the row is
listed in signoff/pending.

Figures from the lane runs of `make wire-load-study` at 0.15 fF (`signoff sim signoff/rx.toml lane --corner tt,ss,ff --at wire_cap=0.15e-15`, schematic with the model and logic), before and after the change.
