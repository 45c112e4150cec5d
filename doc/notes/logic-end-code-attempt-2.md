# Logic bench end-code cases, attempt 2: the larger CTLE bank

## Change

The front end with the larger CTLE capacitor bank, and a model file from a blocks run at tt of
that design.

## Run

The logic bench (`python3 benches/logic.py`, model and logic) on the model file of a
development run of `signoff sim signoff/rx.toml blocks --corner tt`. The committed model file,
from the lane's blocks runs at tt, gives the same codes.

## Codes reached

| Case | Expected | Ended on |
| --- | --- | --- |
| channel_short | 0 with the flag | 3 |
| channel_long | 15 with the flag | 10 |

## Analysis

The balance D was computed from the model's pulse for each code and trace length (model/eye.py,
parameters of the lane's blocks runs at tt, ss and ff, 0.15 fF). The least code is flat, 0.3 to
0.4 dB of boost at 8 GHz, as the boost row wants (3 dB or less at ss). With a thousandth of the
trace, D at code 0 is +0.002 to +0.004 UI, under-equalised, and a longer trace only adds to it,
so no passive channel ends the search on code 0. A tenth of the trace balances between codes 3
and 5, where the boost is 9 to 13 dB at tt. At the other end the greatest code gives 16.7 to
18.4 dB, and twice the trace balances at code 10, so channel_long can't reach 15 either.
