# BER estimate: the phase error's histogram had no tail

The BER estimate convolved the statistical eye with the histogram of the tracking run's phase
error. 100,000 correlated updates hold about 15,000 independent samples (the count that the
tracking bench now prints as ber_independent_samples), which reach about 4 sigma, while 1e-12
needs about 7, so the histogram cut the tail off and the estimate came out far too good once the
phase error was small. It was hidden while the loop lost lock, since a phase error spread evenly
over the unit interval has no tail to lose.

The phase error now enters as its mean and a Gaussian of its rms. Where the run applied SJ, the
part at the SJ's frequency is fitted by least squares and enters as the arcsine density of its
fitted amplitude (model/eye.py, section on the phase error of the clock recovery). On a known eye
(tests/test_phase_error_ber.py), a Gaussian phase error of 0.06 UI rms gives 10^-11.83 against
10^-11.82 from direct integration, where the histogram of the same 200,000 samples gave 10^-33
to 10^-40. On the tt eye of the blocks run with the same synthetic phase error the width at 1e-12
taken by the phase error grows from 0.49 to 0.60 UI. With today's loop, which slips, the two
methods agree within 0.15 decade.
