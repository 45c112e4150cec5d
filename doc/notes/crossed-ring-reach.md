# Ring: 3.6 GHz out of reach at fast crossed corners

At ff with 0.665 V, 125 °C and passives at 0.8 the blocks bench stopped with "no band reaches
3.6 GHz": band 0, fine 0 ran at 4.26 GHz, and at ss with passives at 0.8 at 3.77 GHz. The ring
current is (VDD - VSG) / RREF mirrored, and at low supply the rvt PMOS's VSG moves so much with
temperature that the reference current is 1.5 times larger hot than cold. RREF's ±20 % and the
supply add to it. The locked corners hide this because there process and temperature pull the
ring in opposite directions.

The band segments of `ring_dac` went from 8, 16, 32 and 64 fins to 16, 32, 64 and 128, with
NREF0 at 80 fins. The review of that change named a faster corner, ff at 0.735 V and 125 °C with
passives at 0.8, where band 0 still ran at 3.64 GHz. The segments are now 20, 40, 80 and 160
fins, band 0 runs at 3.25 GHz there and the top band at 4.62 GHz at ss, 0.665 V, -40 °C. The
band steps grow to 12 to 17 %, inside a fine span of 17.5 % or more. Both reach rows now stand in
`signoff/rx.toml` and `signoff/rx_crossed.toml` (doc/crossed_corners.rst).

Figures from `signoff sim signoff/rx_crossed.toml blocks` and `signoff sim signoff/rx.toml blocks --corner tt,ss,ff` (schematic), runs CB, V2 and B of doc/crossed_corners.rst.
