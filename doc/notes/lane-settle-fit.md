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
