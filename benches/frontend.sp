frontend AC bench: CTLE boost and input return loss
* ============================================================================
* frontend.sp  CTLE boost and input return loss
* ============================================================================
* blocks
.include $ROOT/spice/frontend.sp
* kit cells
.include $ROOT/build/kit/cells.sp

* supply and code levels
vdd  vdd  0 {vdd}
vhi  hi   0 {vdd}
vlo  lo   0 0

* ----------------------------------------------------------------------------
* Least peaking code, gain 010
* ----------------------------------------------------------------------------
* The source is the 100 ohm differential reference. Its DC blocks leave the
* pads at the common mode that the term sets.
vsp_lo  src_p_lo  0 dc 0 ac 0.5
vsn_lo  src_n_lo  0 dc 0 ac 0.5 180
rsp_lo  src_p_lo  blk_p_lo 50
rsn_lo  src_n_lo  blk_n_lo 50
cbp_lo  blk_p_lo  rxp_lo 100n
cbn_lo  blk_n_lo  rxn_lo 100n

xi_p3_lo  0 vdd hi  peak3_lo  INVx1_ASAP7_75t_R
xi_p2_lo  0 vdd hi  peak2_lo  INVx1_ASAP7_75t_R
xi_p1_lo  0 vdd hi  peak1_lo  INVx1_ASAP7_75t_R
xi_p0_lo  0 vdd hi  peak0_lo  INVx1_ASAP7_75t_R
xi_g2_lo  0 vdd hi  gain2_lo  INVx1_ASAP7_75t_R
xi_g1_lo  0 vdd lo  gain1_lo  INVx1_ASAP7_75t_R
xi_g0_lo  0 vdd hi  gain0_lo  INVx1_ASAP7_75t_R
xi_en_lo  0 vdd lo  en_lo     INVx1_ASAP7_75t_R
xi_ck_lo  0 vdd hi  clk_lo    INVx1_ASAP7_75t_R

xfe_lo rxp_lo rxn_lo outp_lo outn_lo peak3_lo peak2_lo peak1_lo peak0_lo
+ gain2_lo gain1_lo gain0_lo en_lo vdd 0 frontend

* slicers, clock held low
xsa0_lo clk_lo outp_lo outn_lo qp0_lo qn0_lo vdd 0 strongarm
xsa1_lo clk_lo outp_lo outn_lo qp1_lo qn1_lo vdd 0 strongarm
xsa2_lo clk_lo outp_lo outn_lo qp2_lo qn2_lo vdd 0 strongarm
xsa3_lo clk_lo outp_lo outn_lo qp3_lo qn3_lo vdd 0 strongarm
xsa4_lo clk_lo outp_lo outn_lo qp4_lo qn4_lo vdd 0 strongarm
xsa5_lo clk_lo outp_lo outn_lo qp5_lo qn5_lo vdd 0 strongarm
xsa6_lo clk_lo outp_lo outn_lo qp6_lo qn6_lo vdd 0 strongarm
xsa7_lo clk_lo outp_lo outn_lo qp7_lo qn7_lo vdd 0 strongarm

cw_rxp_lo   rxp_lo   0 {wire_cap}
cw_rxn_lo   rxn_lo   0 {wire_cap}
cw_outp_lo  outp_lo  0 {wire_cap}
cw_outn_lo  outn_lo  0 {wire_cap}

* ----------------------------------------------------------------------------
* Greatest peaking code, gain 010
* ----------------------------------------------------------------------------
vsp_hi  src_p_hi  0 dc 0 ac 0.5
vsn_hi  src_n_hi  0 dc 0 ac 0.5 180
rsp_hi  src_p_hi  blk_p_hi 50
rsn_hi  src_n_hi  blk_n_hi 50
cbp_hi  blk_p_hi  rxp_hi 100n
cbn_hi  blk_n_hi  rxn_hi 100n

xi_p3_hi  0 vdd lo  peak3_hi  INVx1_ASAP7_75t_R
xi_p2_hi  0 vdd lo  peak2_hi  INVx1_ASAP7_75t_R
xi_p1_hi  0 vdd lo  peak1_hi  INVx1_ASAP7_75t_R
xi_p0_hi  0 vdd lo  peak0_hi  INVx1_ASAP7_75t_R
xi_g2_hi  0 vdd hi  gain2_hi  INVx1_ASAP7_75t_R
xi_g1_hi  0 vdd lo  gain1_hi  INVx1_ASAP7_75t_R
xi_g0_hi  0 vdd hi  gain0_hi  INVx1_ASAP7_75t_R
xi_en_hi  0 vdd lo  en_hi     INVx1_ASAP7_75t_R
xi_ck_hi  0 vdd hi  clk_hi    INVx1_ASAP7_75t_R

xfe_hi rxp_hi rxn_hi outp_hi outn_hi peak3_hi peak2_hi peak1_hi peak0_hi
+ gain2_hi gain1_hi gain0_hi en_hi vdd 0 frontend

xsa0_hi clk_hi outp_hi outn_hi qp0_hi qn0_hi vdd 0 strongarm
xsa1_hi clk_hi outp_hi outn_hi qp1_hi qn1_hi vdd 0 strongarm
xsa2_hi clk_hi outp_hi outn_hi qp2_hi qn2_hi vdd 0 strongarm
xsa3_hi clk_hi outp_hi outn_hi qp3_hi qn3_hi vdd 0 strongarm
xsa4_hi clk_hi outp_hi outn_hi qp4_hi qn4_hi vdd 0 strongarm
xsa5_hi clk_hi outp_hi outn_hi qp5_hi qn5_hi vdd 0 strongarm
xsa6_hi clk_hi outp_hi outn_hi qp6_hi qn6_hi vdd 0 strongarm
xsa7_hi clk_hi outp_hi outn_hi qp7_hi qn7_hi vdd 0 strongarm

cw_rxp_hi   rxp_hi   0 {wire_cap}
cw_rxn_hi   rxn_hi   0 {wire_cap}
cw_outp_hi  outp_hi  0 {wire_cap}
cw_outn_hi  outn_hi  0 {wire_cap}

* ----------------------------------------------------------------------------
* Middle peaking codes 0111 and 1000, gain 010
* ----------------------------------------------------------------------------
* The boost must rise across the code's largest step, where a slip in the
* bank's bit order would show first.
vsp_c7  src_p_c7  0 dc 0 ac 0.5
vsn_c7  src_n_c7  0 dc 0 ac 0.5 180
rsp_c7  src_p_c7  blk_p_c7 50
rsn_c7  src_n_c7  blk_n_c7 50
cbp_c7  blk_p_c7  rxp_c7 100n
cbn_c7  blk_n_c7  rxn_c7 100n

xi_p3_c7  0 vdd hi  peak3_c7  INVx1_ASAP7_75t_R
xi_p2_c7  0 vdd lo  peak2_c7  INVx1_ASAP7_75t_R
xi_p1_c7  0 vdd lo  peak1_c7  INVx1_ASAP7_75t_R
xi_p0_c7  0 vdd lo  peak0_c7  INVx1_ASAP7_75t_R
xi_g2_c7  0 vdd hi  gain2_c7  INVx1_ASAP7_75t_R
xi_g1_c7  0 vdd lo  gain1_c7  INVx1_ASAP7_75t_R
xi_g0_c7  0 vdd hi  gain0_c7  INVx1_ASAP7_75t_R
xi_en_c7  0 vdd lo  en_c7     INVx1_ASAP7_75t_R
xi_ck_c7  0 vdd hi  clk_c7    INVx1_ASAP7_75t_R

xfe_c7 rxp_c7 rxn_c7 outp_c7 outn_c7 peak3_c7 peak2_c7 peak1_c7 peak0_c7
+ gain2_c7 gain1_c7 gain0_c7 en_c7 vdd 0 frontend

xsa0_c7 clk_c7 outp_c7 outn_c7 qp0_c7 qn0_c7 vdd 0 strongarm
xsa1_c7 clk_c7 outp_c7 outn_c7 qp1_c7 qn1_c7 vdd 0 strongarm
xsa2_c7 clk_c7 outp_c7 outn_c7 qp2_c7 qn2_c7 vdd 0 strongarm
xsa3_c7 clk_c7 outp_c7 outn_c7 qp3_c7 qn3_c7 vdd 0 strongarm
xsa4_c7 clk_c7 outp_c7 outn_c7 qp4_c7 qn4_c7 vdd 0 strongarm
xsa5_c7 clk_c7 outp_c7 outn_c7 qp5_c7 qn5_c7 vdd 0 strongarm
xsa6_c7 clk_c7 outp_c7 outn_c7 qp6_c7 qn6_c7 vdd 0 strongarm
xsa7_c7 clk_c7 outp_c7 outn_c7 qp7_c7 qn7_c7 vdd 0 strongarm

cw_rxp_c7   rxp_c7   0 {wire_cap}
cw_rxn_c7   rxn_c7   0 {wire_cap}
cw_outp_c7  outp_c7  0 {wire_cap}
cw_outn_c7  outn_c7  0 {wire_cap}

vsp_c8  src_p_c8  0 dc 0 ac 0.5
vsn_c8  src_n_c8  0 dc 0 ac 0.5 180
rsp_c8  src_p_c8  blk_p_c8 50
rsn_c8  src_n_c8  blk_n_c8 50
cbp_c8  blk_p_c8  rxp_c8 100n
cbn_c8  blk_n_c8  rxn_c8 100n

xi_p3_c8  0 vdd lo  peak3_c8  INVx1_ASAP7_75t_R
xi_p2_c8  0 vdd hi  peak2_c8  INVx1_ASAP7_75t_R
xi_p1_c8  0 vdd hi  peak1_c8  INVx1_ASAP7_75t_R
xi_p0_c8  0 vdd hi  peak0_c8  INVx1_ASAP7_75t_R
xi_g2_c8  0 vdd hi  gain2_c8  INVx1_ASAP7_75t_R
xi_g1_c8  0 vdd lo  gain1_c8  INVx1_ASAP7_75t_R
xi_g0_c8  0 vdd hi  gain0_c8  INVx1_ASAP7_75t_R
xi_en_c8  0 vdd lo  en_c8     INVx1_ASAP7_75t_R
xi_ck_c8  0 vdd hi  clk_c8    INVx1_ASAP7_75t_R

xfe_c8 rxp_c8 rxn_c8 outp_c8 outn_c8 peak3_c8 peak2_c8 peak1_c8 peak0_c8
+ gain2_c8 gain1_c8 gain0_c8 en_c8 vdd 0 frontend

xsa0_c8 clk_c8 outp_c8 outn_c8 qp0_c8 qn0_c8 vdd 0 strongarm
xsa1_c8 clk_c8 outp_c8 outn_c8 qp1_c8 qn1_c8 vdd 0 strongarm
xsa2_c8 clk_c8 outp_c8 outn_c8 qp2_c8 qn2_c8 vdd 0 strongarm
xsa3_c8 clk_c8 outp_c8 outn_c8 qp3_c8 qn3_c8 vdd 0 strongarm
xsa4_c8 clk_c8 outp_c8 outn_c8 qp4_c8 qn4_c8 vdd 0 strongarm
xsa5_c8 clk_c8 outp_c8 outn_c8 qp5_c8 qn5_c8 vdd 0 strongarm
xsa6_c8 clk_c8 outp_c8 outn_c8 qp6_c8 qn6_c8 vdd 0 strongarm
xsa7_c8 clk_c8 outp_c8 outn_c8 qp7_c8 qn7_c8 vdd 0 strongarm

cw_rxp_c8   rxp_c8   0 {wire_cap}
cw_rxn_c8   rxn_c8   0 {wire_cap}
cw_outp_c8  outp_c8  0 {wire_cap}
cw_outn_c8  outn_c8  0 {wire_cap}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
ac dec 50 1e7 1e10
let pad = v(rxp_lo) - v(rxn_lo)
let out = v(outp_lo) - v(outn_lo)
let current = (i(vsn_lo) - i(vsp_lo)) / 2
wrdata frontend_low.dat pad out current
let pad = v(rxp_hi) - v(rxn_hi)
let out = v(outp_hi) - v(outn_hi)
let current = (i(vsn_hi) - i(vsp_hi)) / 2
wrdata frontend_high.dat pad out current
let pad = v(rxp_c7) - v(rxn_c7)
let out = v(outp_c7) - v(outn_c7)
let current = (i(vsn_c7) - i(vsp_c7)) / 2
wrdata frontend_code7.dat pad out current
let pad = v(rxp_c8) - v(rxn_c8)
let out = v(outp_c8) - v(outn_c8)
let current = (i(vsn_c8) - i(vsp_c8)) / 2
wrdata frontend_code8.dat pad out current
.endc

.end
