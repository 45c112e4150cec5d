# Clocking: operating point failures with the ring held

With `ring_en` low and no `.ic`, the operating point of `clocking` failed at tt and ff (gmin and source stepping both failed) and converged only at ss.
With `ring_en` high and an `.ic` on the eight ring nodes and `vring`, it failed at ff for some `vring` values (0.3136 V at band 8, fine code 528) and passed for others a few millivolts away.
The cause was not isolated further. The held ring has one stage in conflict, and at -40 C several nodes see only off devices, so the matrix is close to singular.
A node shunt of 1e-14 S (`.option rshunt=1e14`, about 3 pA at the ring's levels against DAC units near 30 nA) fixed the ff case with `.ic` and the tt case with `ring_en` low, and `benches/ringstart.sp` carries it.
With `ring_en` low and no `.ic` the ff case still failed at that shunt, so no option was found that fixes every case.
A testbench that includes `clocking` should therefore give `.ic` values to the eight ring nodes (with the shunt) instead of relying on the operating point of a held ring.
