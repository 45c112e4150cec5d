* ============================================================================
* clocking.sp  ring oscillator, DAC and eight phase buffers
* ============================================================================

.subckt clocking band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4
+ fine3 fine2 fine1 fine0 ring_en ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd vss

* ----------------------------------------------------------------------------
* Current DAC
* ----------------------------------------------------------------------------
xdac band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2
+ fine1 fine0 ring_en vring enb vdd vss ring_dac

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------
* Stages 2 and 4 are mirrored (outp on the n rail) so that each rail carries
* two force devices. Only stage 1 is forced; the others hold en high and enb
* low so that every phase node sees the same load.
xs1 n4 p4 p1 n1 ring_en enb vring vss ring_cell
xs2 n1 p1 n2 p2 vdd     vss vring vss ring_cell
xs3 p2 n2 p3 n3 vdd     vss vring vss ring_cell
xs4 n3 p3 n4 p4 vdd     vss vring vss ring_cell

* ----------------------------------------------------------------------------
* Phase buffers
* ----------------------------------------------------------------------------
* Each buffer inverts, so ck_k takes the ring node opposite to its phase.
xb0 n1 ck0 vdd vss clk_buf
xb1 p2 ck1 vdd vss clk_buf
xb2 n3 ck2 vdd vss clk_buf
xb3 p4 ck3 vdd vss clk_buf
xb4 p1 ck4 vdd vss clk_buf
xb5 n2 ck5 vdd vss clk_buf
xb6 p3 ck6 vdd vss clk_buf
xb7 n4 ck7 vdd vss clk_buf

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cwvr  vring vss {wire_cap}
cwenb enb   vss {wire_cap}
cwp1  p1    vss {wire_cap}
cwp2  p2    vss {wire_cap}
cwp3  p3    vss {wire_cap}
cwp4  p4    vss {wire_cap}
cwn1  n1    vss {wire_cap}
cwn2  n2    vss {wire_cap}
cwn3  n3    vss {wire_cap}
cwn4  n4    vss {wire_cap}

.ends clocking
