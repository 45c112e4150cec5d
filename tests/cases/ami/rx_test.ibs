| Typed-in IBIS file for tests/test_ami.py: 50 ohm and 200 fF per leg, with
| the AMI parameter file that the test copies in as rx_test.ami.
[IBIS Ver]      7.1
[File Name]     rx_test.ibs
[File Rev]      1.0
[Component]     rx_test
[Manufacturer]  selfclock-receiver
[Package]
R_pkg         0           NA          NA
L_pkg         0           NA          NA
C_pkg         0           NA          NA
[Pin]  signal_name  model_name  R_pin  L_pin  C_pin
1      rxp          rx_input
2      rxn          rx_input
[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max
1           2        0.01V  0ns         NA          NA
[Model]         rx_input
Model_type      Input
Vinl = 0.35
Vinh = 0.45
C_comp        0.2p         NA          NA
[Temperature Range]   25     NA     NA
[Voltage Range]       0.7    NA     NA
[GND Clamp]
   -0.7000   -0.007000
    0.0000    0.000000
    0.7000    0.007000
    1.4000    0.014000
[POWER Clamp]
   -0.7000    0.007000
    0.0000    0.000000
    0.7000   -0.007000
    1.4000   -0.014000
[Algorithmic Model]
Executable  linux_gcc_64  librx_ami.so  rx_test.ami
[End Algorithmic Model]
[End]
