* ============================================================================
* slicers.sp  quarter-rate data and edge slicers
* ============================================================================

.subckt slicers inp inn ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7
+ d0 d1 d2 d3 e0 e1 e2 e3 vdd vss

* outn falls when inp > inn at the rising clock edge, so it drives sb and sets q.

* ----------------------------------------------------------------------------
* Data slicers on ck0, ck2, ck4, ck6
* ----------------------------------------------------------------------------
xsa_data0 ck0 inp inn data0_outp data0_outn vdd vss strongarm
xsr_data0 data0_outn data0_outp d0 data0_qb vdd vss sr_latch
xsa_data1 ck2 inp inn data1_outp data1_outn vdd vss strongarm
xsr_data1 data1_outn data1_outp d1 data1_qb vdd vss sr_latch
xsa_data2 ck4 inp inn data2_outp data2_outn vdd vss strongarm
xsr_data2 data2_outn data2_outp d2 data2_qb vdd vss sr_latch
xsa_data3 ck6 inp inn data3_outp data3_outn vdd vss strongarm
xsr_data3 data3_outn data3_outp d3 data3_qb vdd vss sr_latch

* data wire loads
cdata0_outp  data0_outp  vss {wire_cap}
cdata0_outn  data0_outn  vss {wire_cap}
cdata0_qb    data0_qb    vss {wire_cap}
cdata1_outp  data1_outp  vss {wire_cap}
cdata1_outn  data1_outn  vss {wire_cap}
cdata1_qb    data1_qb    vss {wire_cap}
cdata2_outp  data2_outp  vss {wire_cap}
cdata2_outn  data2_outn  vss {wire_cap}
cdata2_qb    data2_qb    vss {wire_cap}
cdata3_outp  data3_outp  vss {wire_cap}
cdata3_outn  data3_outn  vss {wire_cap}
cdata3_qb    data3_qb    vss {wire_cap}

* ----------------------------------------------------------------------------
* Edge slicers on ck1, ck3, ck5, ck7
* ----------------------------------------------------------------------------
xsa_edge0 ck1 inp inn edge0_outp edge0_outn vdd vss strongarm
xsr_edge0 edge0_outn edge0_outp e0 edge0_qb vdd vss sr_latch
xsa_edge1 ck3 inp inn edge1_outp edge1_outn vdd vss strongarm
xsr_edge1 edge1_outn edge1_outp e1 edge1_qb vdd vss sr_latch
xsa_edge2 ck5 inp inn edge2_outp edge2_outn vdd vss strongarm
xsr_edge2 edge2_outn edge2_outp e2 edge2_qb vdd vss sr_latch
xsa_edge3 ck7 inp inn edge3_outp edge3_outn vdd vss strongarm
xsr_edge3 edge3_outn edge3_outp e3 edge3_qb vdd vss sr_latch

* edge wire loads
cedge0_outp  edge0_outp  vss {wire_cap}
cedge0_outn  edge0_outn  vss {wire_cap}
cedge0_qb    edge0_qb    vss {wire_cap}
cedge1_outp  edge1_outp  vss {wire_cap}
cedge1_outn  edge1_outn  vss {wire_cap}
cedge1_qb    edge1_qb    vss {wire_cap}
cedge2_outp  edge2_outp  vss {wire_cap}
cedge2_outn  edge2_outn  vss {wire_cap}
cedge2_qb    edge2_qb    vss {wire_cap}
cedge3_outp  edge3_outp  vss {wire_cap}
cedge3_outn  edge3_outn  vss {wire_cap}
cedge3_qb    edge3_qb    vss {wire_cap}

.ends slicers
