# AMI clock recovery: handover from the acquisition gear

The first AMI ran the acquisition gear for a fixed 64 updates (one lock window) and then the tracking gear. On an alternating pattern through the flat code, with start phases of 0.1 to 0.9 UI and the transmitter at 0 and ±300 ppm, GetWave left the ring up to 470 ppm off the transmitter over the first 256 bits after the handover. The tracking gear's kick of one LSB for 1 ns in every 4 ns holds only about 75 ppm, and its integral step of 1/256 LSB an update needs 8,000 bits for each LSB, so the phase wandered as far as 0.49 UI from the crossings, took up to 13,000 bits to come within 0.05 UI, and slipped 2.8 and 4.8 UI in two of the 15 runs over 20,000 bits. The acquisition gear's kicks of 6 LSB hold a limit cycle of about ±0.2 UI, and the integrator, at 0.25 LSB an update, is caught anywhere in it at the handover.

The slice runs in the tracking gear once trained, and the lane starts there too, so the AMI now starts in the tracking gear by default (acquire_updates 0) and keeps the acquisition gear for a board team that asks for it. From any start phase the tracking gear came within 0.03 UI in 8,700 bits or fewer at up to 100 ppm, and Ignore_Bits is 10,000. The logic keeps the tracking gear for 1,000 updates before the CTLE search, in which the integral can move about 4 LSB; that sequence is judged by the logic bench, not by the AMI.
