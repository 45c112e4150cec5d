# Logic bench end-code cases, attempt 3: the slicers' kick in the model, and longer traces

## Change

The slicers' kick added to the model (doc/notes/lane-start-phase-kickback.md), and the long
case run at three and four times the trace as well as twice.

## Run

Development runs of the logic bench (`python3 benches/logic.py`, model and logic) with the kick
in the model.

## Codes reached

| Case | Expected | Ended on |
| --- | --- | --- |
| channel_short (a tenth of the trace) | 0 with the flag | 3 |
| channel_long (twice the trace) | 15 with the flag | 7 |
| three times the trace | 15 with the flag | 15 with the flag, no lock |
| four times the trace | 15 with the flag | 6, no lock |

## Analysis

At three and four times the trace the eye is closed, the loop does not lock and the search's
result is noise, so no longer trace gives the long case a valid end. The top boost can't be
lowered to let twice the trace exceed it, because the crossed corner with ss devices and
passives at 0.8 needs the larger bank (doc/notes/crossed-ctle-boost.md). The least code is flat
as the boost row wants, so no passive channel balances at code 0 (attempt 2).

Neither case can pass on this front end with any trace length. The row logic_failures stays
listed at these two failures as out of reach. The end codes and the flag are checked by the CTLE
search's unit test in tests/rtl, and the low end on the model by channel_short_typed, with the
typed-in CTLE of model.params.synthetic().
