ringstart: clocking ring start from the equal-output latch state
* ============================================================================
* ringstart.sp  ring start from the equal-output state
* ============================================================================

* blocks and kit cells
.include $ROOT/spice/clocking.sp
.include /opt/pdk/asap7/netlist/asap7sc7p5t_28_R.sp

* ----------------------------------------------------------------------------
* Supply and controls
* ----------------------------------------------------------------------------
* Every control pin is driven by a kit inverter, so each source holds the
* complement of the wanted level. Band 0 with fine code 0 is the least ring
* current and the slowest start.
vdd    vdd 0 {vdd}
ven    ien  0 0
vlow   ilo  0 {vdd}

xien  0 vdd ien ring_en INVx1_ASAP7_75t_R
xib3  0 vdd ilo band3   INVx1_ASAP7_75t_R
xib2  0 vdd ilo band2   INVx1_ASAP7_75t_R
xib1  0 vdd ilo band1   INVx1_ASAP7_75t_R
xib0  0 vdd ilo band0   INVx1_ASAP7_75t_R
xif9  0 vdd ilo fine9   INVx1_ASAP7_75t_R
xif8  0 vdd ilo fine8   INVx1_ASAP7_75t_R
xif7  0 vdd ilo fine7   INVx1_ASAP7_75t_R
xif6  0 vdd ilo fine6   INVx1_ASAP7_75t_R
xif5  0 vdd ilo fine5   INVx1_ASAP7_75t_R
xif4  0 vdd ilo fine4   INVx1_ASAP7_75t_R
xif3  0 vdd ilo fine3   INVx1_ASAP7_75t_R
xif2  0 vdd ilo fine2   INVx1_ASAP7_75t_R
xif1  0 vdd ilo fine1   INVx1_ASAP7_75t_R
xif0  0 vdd ilo fine0   INVx1_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Clocking and phase loads
* ----------------------------------------------------------------------------
* 14 fF a phase stands for one slicer clock input and the demux and divider
* clocks.
xclk band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2
+ fine1 fine0 ring_en ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd 0 clocking

cl0 ck0 0 14f
cl1 ck1 0 14f
cl2 ck2 0 14f
cl3 ck3 0 14f
cl4 ck4 0 14f
cl5 ck5 0 14f
cl6 ck6 0 14f
cl7 ck7 0 14f

* ----------------------------------------------------------------------------
* Equal-output state
* ----------------------------------------------------------------------------
* Both outputs of each stage equal, stages alternating low and high. This
* state is consistent through the ring and is held only by its own symmetry.
.ic v(xclk.p1)=0   v(xclk.n1)=0   v(xclk.p2)=0.3 v(xclk.n2)=0.3
+   v(xclk.p3)=0   v(xclk.n3)=0   v(xclk.p4)=0.3 v(xclk.n4)=0.3

* The operating point of a held ring can fail at ff. A node shunt of 1e-14 S
* guards it and is far below any current in the block.
.option rshunt=1e14
.tran 1p 10n

* ----------------------------------------------------------------------------
* Start time
* ----------------------------------------------------------------------------
* Four full-swing cycles of ck0 have passed once it has risen through 90 % and
* fallen through 10 % of vdd five times each. Both measures start from a
* sentinel of 1 s, which a failed measure keeps, so a ring that never starts
* prints 1e6.
.control
run
let vhigh = 0.9*v(vdd)[0]
let vlow = 0.1*v(vdd)[0]
let t_rise5 = 1
let t_fall5 = 1
meas tran t_rise5 when v(ck0)=$&vhigh rise=5 > /dev/null
meas tran t_fall5 when v(ck0)=$&vlow fall=5 > /dev/null
let t_start = t_rise5
if t_fall5 > t_start
  let t_start = t_fall5
end
if t_start > 1e-6
  let t_start = 1e-3
end
let start_ns = t_start*1e9
echo start_ns = $&start_ns
.endc

.end
