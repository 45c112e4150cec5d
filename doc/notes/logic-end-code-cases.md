# Logic bench: the CTLE search's end codes on the measured front end

The logic bench has two cases for the ends of the CTLE peaking search. channel_short runs a
tenth of the trace and expects the search to end on code 0 with its end flag, and channel_long
runs twice the trace and expects code 15 with the flag. Both fail on the model of the front end
as built, so the row logic_failures reads 2, and both stay in the bench as listed misses.

The search balances late less early votes of transitions after a run against those after a
single bit (doc/logic.rst, section 6). The balance D was computed from the model's pulse for
each code and trace length (model/eye.py, parameters of the lane's blocks runs at tt, ss and
ff, 0.15 fF). The least code is flat, 0.3 to 0.4 dB of boost at 8 GHz, as the boost row wants
(3 dB or less at ss). With a thousandth of the trace, D at code 0 is +0.002 to +0.004 UI, that
is under-equalised, and a longer trace only adds to it, so no passive channel ends the search
on code 0. A tenth of the trace balances between codes 3 and 5, where the boost is 9 to 13 dB
at tt, far above what the least code may have at ss. At the other end, the CTLE's greatest code
gives 16.7 to 18.4 dB, and twice the trace balances at code 10. At three and four times the
trace the eye is closed, the loop does not lock, and the search's result is noise. The top
boost can't be lowered to let twice the trace exceed it, because the crossed corner with ss
devices and passives at 0.8 needs the larger capacitor bank (doc/notes/crossed-ctle-boost.md).

Attempts, all with the logic bench (`python3 benches/logic.py`, model and logic):

1. Front end before the CTLE's capacitor bank was enlarged, with the model file of that time:
   channel_short ended on code 5 and channel_long on code 15 with the flag.
2. Front end with the larger bank, model file from a blocks run at tt of that design
   (development run of `signoff sim signoff/rx.toml blocks --corner tt`): channel_short on 3,
   channel_long on 10. The committed model file, from the lane's blocks runs at tt, gives the
   same.
3. The slicers' kick added to the model (doc/notes/lane-start-phase-kickback.md, development
   runs): channel_short on 3 and channel_long on 7. Runs of the same case at three and four
   times the trace ended on code 15 with the flag without a lock, and on code 6 without a lock.

Neither case can pass on this front end with any trace length, so the row stays in
signoff/pending at 2 failures, out of reach. The end codes and the flag are checked by the CTLE
search's unit test in tests/rtl, and the low end on the model by channel_short_typed, with the
typed-in CTLE of model.params.synthetic().
