# AMI clock: ticks left out without a word

AMI_GetWave writes at most wave_size / (samples per UI) + 1 clock times in a call, which is the room that its caller is asked to give. A ring that runs faster than the unit interval over a call makes more ticks than that, and the model left the surplus out and said nothing. Without noise the loop holds the ring to the transmitter, so a call ran out of room only with the ring set well off the unit interval. Once the ring carries its noise, the tracking gear slips cycles at the plan's tt figures.

The run that showed it called the library through ctypes from a short script that is not kept in the repository. It gave GetWave 20,000 bits of an alternating pattern in one call, through the flat code, with the parameters of tests/cases/ami/ring_noise.ami (3.0e-8 and 1.7e-7 √s, 90 MHz) and seeds 1 to 16. The runs made 19,992 to 20,003 ticks, of which 20,001 fit, so seeds 7, 13 and 14 lost one or two ticks.

GetWave now counts the ticks that find no room and returns the count over all its calls as dropped_ticks in its output parameters. benches/ami_eye.py reads it after each GetWave and fails when it is not zero. tests/test_ami.py checks the count on a ring set 1 % fast, where 8 of 1,009 ticks find no room. The slips themselves come from ring noise that the tracking gear can't follow, and the model shows them as they are.
