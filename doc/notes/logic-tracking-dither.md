# Logic: tracking dither 2.5 times the budget, and lock lost in run

The first closed loop on the model (logic bench, synthetic parameters) locked in every case but
showed 0.073 to 0.085 UIpp of tracking dither at a 0.02 % fine step and 0.064 UIpp at 0.025 %,
against 0.032 UIpp in the plan, and `locked` fell in 6 of 46 run windows (late ahead of early by
62 to 107 votes in a window of about 1,030 transitions). `cdr_filter` drove the DAC with the
integrator's integer part alone. The ring then ran up to a whole LSB off the transmitter, and the
one-cycle tracking kicks ran the same way for about seven updates at a time to hold the phase.

The fraction now reaches the DAC through a first-order sigma-delta carry, so the ring runs at
the integrator's mean code. The vote leaves `cdr_pd` unregistered, which takes one update out of
the loop. The dither was then 0.037 UIpp at 0.025 %, because the ring's supply lag (about 2.5 ns)
and the demux add about two updates to the latency that the plan counted. The tracking kick is
therefore given at every second update, and the tracking integral gain is 1/256 LSB. The logic
bench then gave 0.018 to 0.026 UIpp at 0.015 to 0.025 % and no lock loss in any case.
