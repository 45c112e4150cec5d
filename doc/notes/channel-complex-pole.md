# Channel subcircuit: complex pole pair driven twice

The first generated channel subcircuit gave an S21 in the ngspice AC run that was 12% low at 10 MHz and 20% high at 8 GHz, while the rational fit itself matched the trace to 0.1%. The vector fit had returned one complex pole pair, and the netlist writer fed the incident wave into both nodes of the pair. Only the real-part node of a pair takes the input, and the imaginary-part node is driven by the coupling alone. With that fixed, the ngspice S21 matches the fit to within 2e-5 over 10 MHz to 20 GHz, and the pair is covered by the AC and pulse tests in tests/test_channel.py.
