# Front end: input common-mode divider

The first `vcm_bias` divider of 720 and 1280 ohm with a 32-fin enable switch in the lower leg gave 0.468 V at tt (0.67 VDD) in the prototype netlist, because the switch added about 170 ohm to the lower leg. The switch is now 64 fins (about 85 ohm) and the lower resistor 1190 ohm, which gives 0.447 V at tt (0.639 VDD), 0.641 VDD at ss and 0.638 VDD at ff on the schematic.
