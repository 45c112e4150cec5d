# Logic bench end-code cases, attempt 1: the front end before the larger CTLE bank

The logic bench has two cases for the ends of the CTLE peaking search. channel_short runs a
tenth of the trace and expects the search to end on code 0 with its end flag, and channel_long
runs twice the trace and expects code 15 with the flag.

## Change

None to the search. The cases ran on the front end as it stood before the CTLE's capacitor bank
was enlarged, with the model file of that time.

## Run

The logic bench (`python3 benches/logic.py`, model and logic) on that model file.

## Codes reached

| Case | Expected | Ended on |
| --- | --- | --- |
| channel_short | 0 with the flag | 5 |
| channel_long | 15 with the flag | 15 with the flag |

## Analysis

The long case passed, because the smaller bank's greatest code did not equalise twice the
trace. The short case missed by five codes. The search balances late less early votes of
transitions after a run against those after a single bit (doc/logic.rst, section 6), and a
tenth of the trace balances well above code 0. The bank was enlarged afterwards for the crossed
corner with ss devices and passives at 0.8 (doc/notes/crossed-ctle-boost.md), which attempt 2
ran on.
