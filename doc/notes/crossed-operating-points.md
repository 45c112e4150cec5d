# Benches: no operating point at ss and -40 °C

At ss, 0.665 V and -40 °C the ringstart deck and the blocks bench's slicer run stopped before
their transients with no operating point. The parked dff_c flops of the demux and of the slicer's
load have inner nodes that see only leakage while their clock is held, and cold slow devices leak
too little to define them. One dff_c with its clock held low at that corner shows it. A node
shunt of 1e-14 S did not converge and 1e-12 S did, so both decks now carry `.option
rshunt=1e12`, as the lane's runs do. The same crossings showed two more faults of the blocks
bench: a DAC sweep whose step rounded past its span, and ring runs too short for the slowest
band. Both are fixed in the bench (doc/crossed_corners.rst, section 5.4).
