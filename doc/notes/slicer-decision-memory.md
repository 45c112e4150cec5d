# Slicer decision memory

Each decision of the slicer shifted the threshold of the next one toward the opposite sign. With the input ramped by 0.1 mV a cycle at ss, decisions alternated over a band of 1.5 mV when the dp and dn nodes had no reset device, and still over 0.5 mV with the reset in place (schematic transients). The remainder came from the SR latch: the PMOS gate driven by sb or rb sees a drain at vdd or at vss depending on the held state, so the two strongarm outputs were loaded unequally in a way that followed the last decision. Replacing the latch with fixed inverter loads removed the band, which confirmed the cause. The fix keeps the 2-fin dp and dn resets, cuts the set PMOS of each NAND to 2 fins and makes its input NMOS, whose load does not depend on the state, 6 fins. The band is now one ramp step (0.1 mV) at ss.
