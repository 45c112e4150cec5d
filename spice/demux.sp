* ============================================================================
* demux.sp  slicer phases to data16 and edge16 on clk1g
* ============================================================================

.subckt demux d0 d1 d2 d3 e0 e1 e2 e3 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11
+ data12 data13 data14 data15 edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7
+ edge8 edge9 edge10 edge11 edge12 edge13 edge14 edge15 clk1g vdd vss

* Every slicer k shifts on ck(k+4), mid-way through its own decision. Slicers 0 to 3
* (d0 e0 d1 e1) load on load_a and slicers 4 to 7 (d2 e2 d3 e3) on load_b, each
* edge in the gap where all four shift registers of its group hold still.

* ----------------------------------------------------------------------------
* Divider
* ----------------------------------------------------------------------------
xdivider ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 load_a load_b clk1g vdd vss divider

* ----------------------------------------------------------------------------
* data phase 0, shift on ck4, load on load_a
* ----------------------------------------------------------------------------
xshift_d0_0 ck4  d0           shift_d0_0   vdd vss dff_c
xshift_d0_1 ck4  shift_d0_0   shift_d0_1   vdd vss dff_c
xshift_d0_2 ck4  shift_d0_1   shift_d0_2   vdd vss dff_c
xshift_d0_3 ck4  shift_d0_2   shift_d0_3   vdd vss dff_c

xload_d0_0 load_a shift_d0_3    data0        vdd vss dff_c
xload_d0_1 load_a shift_d0_2    data4        vdd vss dff_c
xload_d0_2 load_a shift_d0_1    data8        vdd vss dff_c
xload_d0_3 load_a shift_d0_0    data12       vdd vss dff_c

* ----------------------------------------------------------------------------
* edge phase 0, shift on ck5, load on load_a
* ----------------------------------------------------------------------------
xshift_e0_0 ck5  e0           shift_e0_0   vdd vss dff_c
xshift_e0_1 ck5  shift_e0_0   shift_e0_1   vdd vss dff_c
xshift_e0_2 ck5  shift_e0_1   shift_e0_2   vdd vss dff_c
xshift_e0_3 ck5  shift_e0_2   shift_e0_3   vdd vss dff_c

xload_e0_0 load_a shift_e0_3    edge0        vdd vss dff_c
xload_e0_1 load_a shift_e0_2    edge4        vdd vss dff_c
xload_e0_2 load_a shift_e0_1    edge8        vdd vss dff_c
xload_e0_3 load_a shift_e0_0    edge12       vdd vss dff_c

* ----------------------------------------------------------------------------
* data phase 1, shift on ck6, load on load_a
* ----------------------------------------------------------------------------
xshift_d1_0 ck6  d1           shift_d1_0   vdd vss dff_c
xshift_d1_1 ck6  shift_d1_0   shift_d1_1   vdd vss dff_c
xshift_d1_2 ck6  shift_d1_1   shift_d1_2   vdd vss dff_c
xshift_d1_3 ck6  shift_d1_2   shift_d1_3   vdd vss dff_c

xload_d1_0 load_a shift_d1_3    data1        vdd vss dff_c
xload_d1_1 load_a shift_d1_2    data5        vdd vss dff_c
xload_d1_2 load_a shift_d1_1    data9        vdd vss dff_c
xload_d1_3 load_a shift_d1_0    data13       vdd vss dff_c

* ----------------------------------------------------------------------------
* edge phase 1, shift on ck7, load on load_a
* ----------------------------------------------------------------------------
xshift_e1_0 ck7  e1           shift_e1_0   vdd vss dff_c
xshift_e1_1 ck7  shift_e1_0   shift_e1_1   vdd vss dff_c
xshift_e1_2 ck7  shift_e1_1   shift_e1_2   vdd vss dff_c
xshift_e1_3 ck7  shift_e1_2   shift_e1_3   vdd vss dff_c

xload_e1_0 load_a shift_e1_3    edge1        vdd vss dff_c
xload_e1_1 load_a shift_e1_2    edge5        vdd vss dff_c
xload_e1_2 load_a shift_e1_1    edge9        vdd vss dff_c
xload_e1_3 load_a shift_e1_0    edge13       vdd vss dff_c

* ----------------------------------------------------------------------------
* data phase 2, shift on ck0, load on load_b
* ----------------------------------------------------------------------------
xshift_d2_0 ck0  d2           shift_d2_0   vdd vss dff_c
xshift_d2_1 ck0  shift_d2_0   shift_d2_1   vdd vss dff_c
xshift_d2_2 ck0  shift_d2_1   shift_d2_2   vdd vss dff_c
xshift_d2_3 ck0  shift_d2_2   shift_d2_3   vdd vss dff_c

xload_d2_0 load_b shift_d2_3    data2        vdd vss dff_c
xload_d2_1 load_b shift_d2_2    data6        vdd vss dff_c
xload_d2_2 load_b shift_d2_1    data10       vdd vss dff_c
xload_d2_3 load_b shift_d2_0    data14       vdd vss dff_c

* ----------------------------------------------------------------------------
* edge phase 2, shift on ck1, load on load_b
* ----------------------------------------------------------------------------
xshift_e2_0 ck1  e2           shift_e2_0   vdd vss dff_c
xshift_e2_1 ck1  shift_e2_0   shift_e2_1   vdd vss dff_c
xshift_e2_2 ck1  shift_e2_1   shift_e2_2   vdd vss dff_c
xshift_e2_3 ck1  shift_e2_2   shift_e2_3   vdd vss dff_c

xload_e2_0 load_b shift_e2_3    edge2        vdd vss dff_c
xload_e2_1 load_b shift_e2_2    edge6        vdd vss dff_c
xload_e2_2 load_b shift_e2_1    edge10       vdd vss dff_c
xload_e2_3 load_b shift_e2_0    edge14       vdd vss dff_c

* ----------------------------------------------------------------------------
* data phase 3, shift on ck2, load on load_b
* ----------------------------------------------------------------------------
xshift_d3_0 ck2  d3           shift_d3_0   vdd vss dff_c
xshift_d3_1 ck2  shift_d3_0   shift_d3_1   vdd vss dff_c
xshift_d3_2 ck2  shift_d3_1   shift_d3_2   vdd vss dff_c
xshift_d3_3 ck2  shift_d3_2   shift_d3_3   vdd vss dff_c

xload_d3_0 load_b shift_d3_3    data3        vdd vss dff_c
xload_d3_1 load_b shift_d3_2    data7        vdd vss dff_c
xload_d3_2 load_b shift_d3_1    data11       vdd vss dff_c
xload_d3_3 load_b shift_d3_0    data15       vdd vss dff_c

* ----------------------------------------------------------------------------
* edge phase 3, shift on ck3, load on load_b
* ----------------------------------------------------------------------------
xshift_e3_0 ck3  e3           shift_e3_0   vdd vss dff_c
xshift_e3_1 ck3  shift_e3_0   shift_e3_1   vdd vss dff_c
xshift_e3_2 ck3  shift_e3_1   shift_e3_2   vdd vss dff_c
xshift_e3_3 ck3  shift_e3_2   shift_e3_3   vdd vss dff_c

xload_e3_0 load_b shift_e3_3    edge3        vdd vss dff_c
xload_e3_1 load_b shift_e3_2    edge7        vdd vss dff_c
xload_e3_2 load_b shift_e3_1    edge11       vdd vss dff_c
xload_e3_3 load_b shift_e3_0    edge15       vdd vss dff_c

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
cwire0   load_a       vss {wire_cap}
cwire1   load_b       vss {wire_cap}
cwire2   shift_d0_0   vss {wire_cap}
cwire3   shift_d0_1   vss {wire_cap}
cwire4   shift_d0_2   vss {wire_cap}
cwire5   shift_d0_3   vss {wire_cap}
cwire6   shift_e0_0   vss {wire_cap}
cwire7   shift_e0_1   vss {wire_cap}
cwire8   shift_e0_2   vss {wire_cap}
cwire9   shift_e0_3   vss {wire_cap}
cwire10  shift_d1_0   vss {wire_cap}
cwire11  shift_d1_1   vss {wire_cap}
cwire12  shift_d1_2   vss {wire_cap}
cwire13  shift_d1_3   vss {wire_cap}
cwire14  shift_e1_0   vss {wire_cap}
cwire15  shift_e1_1   vss {wire_cap}
cwire16  shift_e1_2   vss {wire_cap}
cwire17  shift_e1_3   vss {wire_cap}
cwire18  shift_d2_0   vss {wire_cap}
cwire19  shift_d2_1   vss {wire_cap}
cwire20  shift_d2_2   vss {wire_cap}
cwire21  shift_d2_3   vss {wire_cap}
cwire22  shift_e2_0   vss {wire_cap}
cwire23  shift_e2_1   vss {wire_cap}
cwire24  shift_e2_2   vss {wire_cap}
cwire25  shift_e2_3   vss {wire_cap}
cwire26  shift_d3_0   vss {wire_cap}
cwire27  shift_d3_1   vss {wire_cap}
cwire28  shift_d3_2   vss {wire_cap}
cwire29  shift_d3_3   vss {wire_cap}
cwire30  shift_e3_0   vss {wire_cap}
cwire31  shift_e3_1   vss {wire_cap}
cwire32  shift_e3_2   vss {wire_cap}
cwire33  shift_e3_3   vss {wire_cap}

.ends demux
