# Model: statistical eye cut the jitter off at 6 sigma

The BER estimate now convolves the statistical eye with the loop's measured phase error as well
as the transmitter's RJ and SJ. It was checked against a known answer, a Gaussian phase error of
sigma s convolved with 0.01 UIrms of RJ, which must give the BER of an RJ of
sqrt(0.01^2 + s^2) alone. On the synthetic parameter set at peaking code 8, with 1 mVrms of
noise and 0.2 UIpp of SJ, s = 0.05 UI gave log10 BER -13.33 by convolution and -13.98 by the
summed RJ, 0.65 decades apart.

The RJ density stopped at 6 sigma, where its tail holds 2e-9 of the probability. A sample
moved that far lands at the bit's edge, where the BER is near one half, so the tail alone is
worth about 1e-9 and decides a BER of 1e-12. The convolution of two densities, each cut at
6 sigma, reaches further than one density of their summed sigma cut at 6 sigma, so the two
answers differed.

Each Gaussian now reaches 8 sigma, where the tail holds 1.2e-15. The same check then gave
-12.4616 and -12.4619 at s = 0.05 UI, and -7.7822 and -7.7823 at s = 0.07 UI, and
tests/test_model_noise.py keeps it on a tilted pulse. Figures far below 1e-12 still depend on
the cut and are not margins.
