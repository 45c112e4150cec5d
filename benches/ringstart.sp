ringstart: clocking ring start from the equal-output latch state
* ============================================================================
* ringstart.sp  ring start from the equal-output state
* ============================================================================

* blocks
.include $ROOT/spice/frontend.sp
.include $ROOT/spice/slicers.sp
.include $ROOT/spice/clocking.sp
.include $ROOT/spice/demux.sp
.include $ROOT/spice/rx_analog.sp

* kit cells
.include $ROOT/build/kit/cells.sp

* ----------------------------------------------------------------------------
* Supply and codes
* ----------------------------------------------------------------------------
* Every code pin is driven by a kit inverter, so ione gives a 1 and izero a 0.
* Band 0 with fine code 0 is the least ring current and the slowest start.
* The CTLE runs at the lane's codes (peaking 0110, gain 010).
vdd    vdd    0 {vdd}
vone   ione   0 0
vzero  izero  0 {vdd}

xien   0 vdd ione   ring_en     INVx1_ASAP7_75t_R
xicen  0 vdd ione   ctle_en     INVx1_ASAP7_75t_R
xib3   0 vdd izero  band3       INVx1_ASAP7_75t_R
xib2   0 vdd izero  band2       INVx1_ASAP7_75t_R
xib1   0 vdd izero  band1       INVx1_ASAP7_75t_R
xib0   0 vdd izero  band0       INVx1_ASAP7_75t_R
xif9   0 vdd izero  fine9       INVx1_ASAP7_75t_R
xif8   0 vdd izero  fine8       INVx1_ASAP7_75t_R
xif7   0 vdd izero  fine7       INVx1_ASAP7_75t_R
xif6   0 vdd izero  fine6       INVx1_ASAP7_75t_R
xif5   0 vdd izero  fine5       INVx1_ASAP7_75t_R
xif4   0 vdd izero  fine4       INVx1_ASAP7_75t_R
xif3   0 vdd izero  fine3       INVx1_ASAP7_75t_R
xif2   0 vdd izero  fine2       INVx1_ASAP7_75t_R
xif1   0 vdd izero  fine1       INVx1_ASAP7_75t_R
xif0   0 vdd izero  fine0       INVx1_ASAP7_75t_R
xip3   0 vdd izero  ctle_peak3  INVx1_ASAP7_75t_R
xip2   0 vdd ione   ctle_peak2  INVx1_ASAP7_75t_R
xip1   0 vdd ione   ctle_peak1  INVx1_ASAP7_75t_R
xip0   0 vdd izero  ctle_peak0  INVx1_ASAP7_75t_R
xig2   0 vdd izero  ctle_gain2  INVx1_ASAP7_75t_R
xig1   0 vdd ione   ctle_gain1  INVx1_ASAP7_75t_R
xig0   0 vdd izero  ctle_gain0  INVx1_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Analog slice
* ----------------------------------------------------------------------------
* The pads are left open as with an idle far end, so the termination holds
* both slicer inputs at the front end's output common mode and the eight
* phases carry the slicers, the demux and its divider.
xrx rxp rxn data0 data1 data2 data3 data4 data5 data6 data7 data8 data9
+ data10 data11 data12 data13 data14 data15 edge0 edge1 edge2 edge3 edge4
+ edge5 edge6 edge7 edge8 edge9 edge10 edge11 edge12 edge13 edge14 edge15
+ clk1g band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3
+ fine2 fine1 fine0 ctle_peak3 ctle_peak2 ctle_peak1 ctle_peak0 ctle_gain2
+ ctle_gain1 ctle_gain0 ring_en ctle_en vdd 0 rx_analog

* ----------------------------------------------------------------------------
* Output and wire loads
* ----------------------------------------------------------------------------
* 0.6 fF is one logic input pin on every data, edge and clk1g output.
cl_data0   data0   0 0.6f
cl_data1   data1   0 0.6f
cl_data2   data2   0 0.6f
cl_data3   data3   0 0.6f
cl_data4   data4   0 0.6f
cl_data5   data5   0 0.6f
cl_data6   data6   0 0.6f
cl_data7   data7   0 0.6f
cl_data8   data8   0 0.6f
cl_data9   data9   0 0.6f
cl_data10  data10  0 0.6f
cl_data11  data11  0 0.6f
cl_data12  data12  0 0.6f
cl_data13  data13  0 0.6f
cl_data14  data14  0 0.6f
cl_data15  data15  0 0.6f
cl_edge0   edge0   0 0.6f
cl_edge1   edge1   0 0.6f
cl_edge2   edge2   0 0.6f
cl_edge3   edge3   0 0.6f
cl_edge4   edge4   0 0.6f
cl_edge5   edge5   0 0.6f
cl_edge6   edge6   0 0.6f
cl_edge7   edge7   0 0.6f
cl_edge8   edge8   0 0.6f
cl_edge9   edge9   0 0.6f
cl_edge10  edge10  0 0.6f
cl_edge11  edge11  0 0.6f
cl_edge12  edge12  0 0.6f
cl_edge13  edge13  0 0.6f
cl_edge14  edge14  0 0.6f
cl_edge15  edge15  0 0.6f
cl_clk1g   clk1g   0 0.6f

cw_rxp     rxp     0 {wire_cap}
cw_rxn     rxn     0 {wire_cap}
cw_data0   data0   0 {wire_cap}
cw_data1   data1   0 {wire_cap}
cw_data2   data2   0 {wire_cap}
cw_data3   data3   0 {wire_cap}
cw_data4   data4   0 {wire_cap}
cw_data5   data5   0 {wire_cap}
cw_data6   data6   0 {wire_cap}
cw_data7   data7   0 {wire_cap}
cw_data8   data8   0 {wire_cap}
cw_data9   data9   0 {wire_cap}
cw_data10  data10  0 {wire_cap}
cw_data11  data11  0 {wire_cap}
cw_data12  data12  0 {wire_cap}
cw_data13  data13  0 {wire_cap}
cw_data14  data14  0 {wire_cap}
cw_data15  data15  0 {wire_cap}
cw_edge0   edge0   0 {wire_cap}
cw_edge1   edge1   0 {wire_cap}
cw_edge2   edge2   0 {wire_cap}
cw_edge3   edge3   0 {wire_cap}
cw_edge4   edge4   0 {wire_cap}
cw_edge5   edge5   0 {wire_cap}
cw_edge6   edge6   0 {wire_cap}
cw_edge7   edge7   0 {wire_cap}
cw_edge8   edge8   0 {wire_cap}
cw_edge9   edge9   0 {wire_cap}
cw_edge10  edge10  0 {wire_cap}
cw_edge11  edge11  0 {wire_cap}
cw_edge12  edge12  0 {wire_cap}
cw_edge13  edge13  0 {wire_cap}
cw_edge14  edge14  0 {wire_cap}
cw_edge15  edge15  0 {wire_cap}
cw_clk1g   clk1g   0 {wire_cap}

* ----------------------------------------------------------------------------
* Equal-output state
* ----------------------------------------------------------------------------
* Both outputs of each stage equal, stages alternating low and high. This
* state is consistent through the ring and is held only by its own symmetry.
.ic v(xrx.xck.p1)=0   v(xrx.xck.n1)=0   v(xrx.xck.p2)=0.3 v(xrx.xck.n2)=0.3
+   v(xrx.xck.p3)=0   v(xrx.xck.n3)=0   v(xrx.xck.p4)=0.3 v(xrx.xck.n4)=0.3

* The operating point of a held ring can fail at ff, and the parked demux
* flops hold only leakage at ss and -40 C. A node shunt of 1e-12 S guards
* both and is far below any current in the block.
.option rshunt=1e12

* ----------------------------------------------------------------------------
* Cleared slicer latches, shift registers and divider
* ----------------------------------------------------------------------------
* With the ring held, every phase parks near mid-rail, and the operating
* point of the demux and divider fails in gmin and source stepping alike.
* Holding the slicer latches, the shift registers and the divider counter at
* 0 lets it converge with KLU, though not with the default solver. The
* transient releases them at once.
.ic v(xrx.d0)=0                v(xrx.d1)=0                v(xrx.d2)=0                v(xrx.d3)=0
+   v(xrx.e0)=0                v(xrx.e1)=0                v(xrx.e2)=0                v(xrx.e3)=0
.ic v(xrx.xdm.shift_d0_0)=0    v(xrx.xdm.shift_d0_1)=0    v(xrx.xdm.shift_d0_2)=0    v(xrx.xdm.shift_d0_3)=0
+   v(xrx.xdm.shift_e0_0)=0    v(xrx.xdm.shift_e0_1)=0    v(xrx.xdm.shift_e0_2)=0    v(xrx.xdm.shift_e0_3)=0
+   v(xrx.xdm.shift_d1_0)=0    v(xrx.xdm.shift_d1_1)=0    v(xrx.xdm.shift_d1_2)=0    v(xrx.xdm.shift_d1_3)=0
+   v(xrx.xdm.shift_e1_0)=0    v(xrx.xdm.shift_e1_1)=0    v(xrx.xdm.shift_e1_2)=0    v(xrx.xdm.shift_e1_3)=0
+   v(xrx.xdm.shift_d2_0)=0    v(xrx.xdm.shift_d2_1)=0    v(xrx.xdm.shift_d2_2)=0    v(xrx.xdm.shift_d2_3)=0
+   v(xrx.xdm.shift_e2_0)=0    v(xrx.xdm.shift_e2_1)=0    v(xrx.xdm.shift_e2_2)=0    v(xrx.xdm.shift_e2_3)=0
+   v(xrx.xdm.shift_d3_0)=0    v(xrx.xdm.shift_d3_1)=0    v(xrx.xdm.shift_d3_2)=0    v(xrx.xdm.shift_d3_3)=0
+   v(xrx.xdm.shift_e3_0)=0    v(xrx.xdm.shift_e3_1)=0    v(xrx.xdm.shift_e3_2)=0    v(xrx.xdm.shift_e3_3)=0
.ic v(xrx.xdm.load_a)=0        v(xrx.xdm.load_b)=0        v(xrx.xdm.xdivider.q1)=0   v(clk1g)=0

.option klu

* ----------------------------------------------------------------------------
* Start time
* ----------------------------------------------------------------------------
* Four full-swing cycles of ck0 have passed once it has risen through 90 % and
* fallen through 10 % of vdd five times each. The loaded slice is slow to
* simulate, so the run pauses every 0.25 ns from 1.25 ns on and stops once
* both counts reach five. The measures run only then, because a failed
* measure voids the run. A ring that has not made four cycles by the end of
* the transient keeps the sentinel of 1 s and prints 1e6.
.tran 1p 6n

.control
let t_stop = 6e-9
let t_pause = 1.25e-9
let t_start = 1
stop when time > $&t_pause
run
let vhigh = 0.9*v(vdd)[0]
let vlow = 0.1*v(vdd)[0]

while t_start > 0.5
  let last = length(time) - 1
  let before = last - 1
  let high = v(xrx.ck0) gt vhigh
  let low = v(xrx.ck0) lt vlow
  let rises = mean(high[1,$&last] gt high[0,$&before])*last
  let falls = mean(low[1,$&last] gt low[0,$&before])*last

  if rises >= 5 & falls >= 5
    meas tran t_rise5 when v(xrx.ck0)=$&vhigh rise=5 > /dev/null
    meas tran t_fall5 when v(xrx.ck0)=$&vlow fall=5 > /dev/null
    let t_start = t_rise5
    if t_fall5 > t_start
      let t_start = t_fall5
    end
    break
  end
  if t_pause > t_stop - 0.125e-9
    break
  end

  let t_pause = t_pause + 0.25e-9
  delete all
  stop when time > $&t_pause
  resume
end

if t_start > 1e-6
  let t_start = 1e-3
end
let start_ns = t_start*1e9
echo start_ns = $&start_ns
.endc

.end
