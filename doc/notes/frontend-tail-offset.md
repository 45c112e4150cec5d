# Front end: CTLE tail mismatch

The first CTLE stage had plain 512-fin tails, one per side. A threshold-offset sensitivity run of that prototype netlist (one DELVTRAND step of 20 mV/√fins per device, root sum of squares) gave 3.9 mV of offset sigma at the slicer input at tt with gain code 010, almost all of the 4 mV that the CTLE is allowed. The tails dominated because at about 1 mA a 512-fin tail runs in weak inversion, where gm/Id stays near 30, so its current mismatch falls only with the root of the fin count and reaches the input as ΔI·RS/2. Each tail is now 1024 fins over a 40 ohm source resistor, which halves the remaining current mismatch, and the reference in `ctle_bias` carries eight times that resistor under its 128-fin diode. The same run on the schematic gives 2.1 mV at tt, 1.8 mV at ss and 2.4 mV at ff for the code pair (0110, 010).
