| Typed-in AMI parameters for tests/test_ami.py: pole_zero.ami with the
| ring noise at the plan's tt figures (3.0e-8 and 1.7e-7 sqrt(s), 90 MHz)
| and no DAC floor.
(rx_test
 (Reserved_Parameters
  (AMI_Version          (Usage Info) (Type String)  (Value "7.1"))
  (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True))
  (GetWave_Exists       (Usage Info) (Type Boolean) (Value True)))
 (Model_Specific
  (ctle_peak       (Usage In) (Type Integer) (Range 3 0 15))
  (acquire_updates (Usage In) (Type Integer) (Range 64 0 1000000))
  (fine_start      (Usage In) (Type Float)   (Range 512.5 0 1023.99))
  (clock_start     (Usage In) (Type Float)   (Range 0 0 1))
  (unit_interval   (Usage In) (Type Float)   (Value 6.25e-11))
  (sampling_delay  (Usage In) (Type Float)   (Value 5e-12))
  (dac_step        (Usage In) (Type Float)   (Value 3e-4))
  (ring_tau        (Usage In) (Type Float)   (Value 2.5e-9))
  (loop_delay      (Usage In) (Type Integer) (Value 3))
  (kick_acquire    (Usage In) (Type Integer) (Value 6))
  (kick_track      (Usage In) (Type Integer) (Value 1))
  (gain_acquire    (Usage In) (Type Integer) (Value 64))
  (gain_track      (Usage In) (Type Integer) (Value 1))
  (ring_kappa      (Usage In) (Type Float)   (Value 3e-8))
  (dac_kappa       (Usage In) (Type Float)   (Value 1.7e-7))
  (dac_corner      (Usage In) (Type Float)   (Value 9e7))
  (dac_floor_kappa (Usage In) (Type Float)   (Value 0))
  (noise_seed      (Usage In) (Type Integer) (Range 1 0 2147483647))
  (ctle
   (code_0
    (gain      (Usage In) (Type Float) (Value 1))
    (zero_1_re (Usage In) (Type Float) (Value -1e11))
    (zero_1_im (Usage In) (Type Float) (Value 0))
    (pole_1_re (Usage In) (Type Float) (Value -1e11))
    (pole_1_im (Usage In) (Type Float) (Value 0)))
   (code_1
    (gain      (Usage In) (Type Float) (Value 1.1))
    (zero_1_re (Usage In) (Type Float) (Value -2e9))
    (zero_1_im (Usage In) (Type Float) (Value 0))
    (pole_1_re (Usage In) (Type Float) (Value -8e9))
    (pole_1_im (Usage In) (Type Float) (Value 0)))
   (code_2
    (gain      (Usage In) (Type Float) (Value 1.2))
    (zero_1_re (Usage In) (Type Float) (Value -2e9))
    (zero_1_im (Usage In) (Type Float) (Value 0))
    (pole_1_re (Usage In) (Type Float) (Value -8e9))
    (pole_1_im (Usage In) (Type Float) (Value 0)))
   (code_3
    (gain      (Usage In) (Type Float) (Value 1.3))
    (zero_1_re (Usage In) (Type Float) (Value -2e9))
    (zero_1_im (Usage In) (Type Float) (Value 0))
    (pole_1_re (Usage In) (Type Float) (Value -8e9))
    (pole_1_im (Usage In) (Type Float) (Value 0)))
   (code_4
    (gain      (Usage In) (Type Float) (Value 1.4))
    (zero_1_re (Usage In) (Type Float) (Value -2e9))
    (zero_1_im (Usage In) (Type Float) (Value 0))
    (pole_1_re (Usage In) (Type Float) (Value -8e9))
    (pole_1_im (Usage In) (Type Float) (Value 0)))
   (code_5
    (gain      (Usage In) (Type Float) (Value 1.5))
    (zero_1_re (Usage In) (Type Float) (Value -2e9))
    (zero_1_im (Usage In) (Type Float) (Value 0))
    (pole_1_re (Usage In) (Type Float) (Value -8e9))
    (pole_1_im (Usage In) (Type Float) (Value 0)))
   (code_6
    (gain      (Usage In) (Type Float) (Value 1.6))
    (zero_1_re (Usage In) (Type Float) (Value -2e9))
    (zero_1_im (Usage In) (Type Float) (Value 0))
    (pole_1_re (Usage In) (Type Float) (Value -8e9))
    (pole_1_im (Usage In) (Type Float) (Value 0)))
   (code_7
    (gain      (Usage In) (Type Float) (Value 1.7))
    (zero_1_re (Usage In) (Type Float) (Value -2e9))
    (zero_1_im (Usage In) (Type Float) (Value 0))
    (pole_1_re (Usage In) (Type Float) (Value -8e9))
    (pole_1_im (Usage In) (Type Float) (Value 0)))
   (code_8
    (gain      (Usage In) (Type Float) (Value 1.8))
    (zero_1_re (Usage In) (Type Float) (Value -2e9))
    (zero_1_im (Usage In) (Type Float) (Value 0))
    (pole_1_re (Usage In) (Type Float) (Value -8e9))
    (pole_1_im (Usage In) (Type Float) (Value 0)))
   (code_9
    (gain      (Usage In) (Type Float) (Value 1.9))
    (zero_1_re (Usage In) (Type Float) (Value -2e9))
    (zero_1_im (Usage In) (Type Float) (Value 0))
    (pole_1_re (Usage In) (Type Float) (Value -8e9))
    (pole_1_im (Usage In) (Type Float) (Value 0)))
   (code_10
    (gain      (Usage In) (Type Float) (Value 2))
    (zero_1_re (Usage In) (Type Float) (Value -2e9))
    (zero_1_im (Usage In) (Type Float) (Value 0))
    (pole_1_re (Usage In) (Type Float) (Value -8e9))
    (pole_1_im (Usage In) (Type Float) (Value 0)))
   (code_11
    (gain      (Usage In) (Type Float) (Value 2.1))
    (zero_1_re (Usage In) (Type Float) (Value -2e9))
    (zero_1_im (Usage In) (Type Float) (Value 0))
    (pole_1_re (Usage In) (Type Float) (Value -8e9))
    (pole_1_im (Usage In) (Type Float) (Value 0)))
   (code_12
    (gain      (Usage In) (Type Float) (Value 2.2))
    (zero_1_re (Usage In) (Type Float) (Value -2e9))
    (zero_1_im (Usage In) (Type Float) (Value 0))
    (pole_1_re (Usage In) (Type Float) (Value -8e9))
    (pole_1_im (Usage In) (Type Float) (Value 0)))
   (code_13
    (gain      (Usage In) (Type Float) (Value 2.3))
    (zero_1_re (Usage In) (Type Float) (Value -2e9))
    (zero_1_im (Usage In) (Type Float) (Value 0))
    (pole_1_re (Usage In) (Type Float) (Value -8e9))
    (pole_1_im (Usage In) (Type Float) (Value 0)))
   (code_14
    (gain      (Usage In) (Type Float) (Value 2.4))
    (zero_1_re (Usage In) (Type Float) (Value -2e9))
    (zero_1_im (Usage In) (Type Float) (Value 0))
    (pole_1_re (Usage In) (Type Float) (Value -8e9))
    (pole_1_im (Usage In) (Type Float) (Value 0)))
   (code_15
    (gain      (Usage In) (Type Float) (Value 2.5))
    (zero_1_re (Usage In) (Type Float) (Value -2e9))
    (zero_1_im (Usage In) (Type Float) (Value 0))
    (pole_1_re (Usage In) (Type Float) (Value -8e9))
    (pole_1_im (Usage In) (Type Float) (Value 0))))))
