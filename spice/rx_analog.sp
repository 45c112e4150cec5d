* ============================================================================
* rx_analog.sp  analog slice from pads to 16-bit words
* ============================================================================

.subckt rx_analog rxp rxn data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15
+ edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 edge8 edge9 edge10 edge11 edge12 edge13 edge14 edge15
+ clk1g band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ ctle_peak3 ctle_peak2 ctle_peak1 ctle_peak0 ctle_gain2 ctle_gain1 ctle_gain0 ring_en ctle_en vdd vss

* front end
xfe rxp rxn slp sln ctle_peak3 ctle_peak2 ctle_peak1 ctle_peak0 ctle_gain2 ctle_gain1 ctle_gain0 ctle_en vdd vss frontend

* slicers
xsl slp sln ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 d0 d1 d2 d3 e0 e1 e2 e3 vdd vss slicers

* clocking
xck band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ring_en ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd vss clocking

* demux
xdm d0 d1 d2 d3 e0 e1 e2 e3 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15
+ edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 edge8 edge9 edge10 edge11 edge12 edge13 edge14 edge15 clk1g vdd vss demux

* local nets
cw_slp   slp   vss {wire_cap}
cw_sln   sln   vss {wire_cap}
cw_ck0   ck0   vss {wire_cap}
cw_ck1   ck1   vss {wire_cap}
cw_ck2   ck2   vss {wire_cap}
cw_ck3   ck3   vss {wire_cap}
cw_ck4   ck4   vss {wire_cap}
cw_ck5   ck5   vss {wire_cap}
cw_ck6   ck6   vss {wire_cap}
cw_ck7   ck7   vss {wire_cap}
cw_d0    d0    vss {wire_cap}
cw_d1    d1    vss {wire_cap}
cw_d2    d2    vss {wire_cap}
cw_d3    d3    vss {wire_cap}
cw_e0    e0    vss {wire_cap}
cw_e1    e1    vss {wire_cap}
cw_e2    e2    vss {wire_cap}
cw_e3    e3    vss {wire_cap}

.ends rx_analog
