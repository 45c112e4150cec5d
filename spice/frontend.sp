* ============================================================================
* frontend.sp  termination, bias and two-stage CTLE
* ============================================================================

.subckt frontend rxp rxn outp outn ctle_peak3 ctle_peak2 ctle_peak1 ctle_peak0
+ ctle_gain2 ctle_gain1 ctle_gain0 ctle_en vdd vss

* termination and input common mode
xterm  rxp rxn vcm vss term
xvcm   ctle_en vcm vdd vss vcm_bias

* tail reference for both stages
xbias  ctle_en vbn vdd vss ctle_bias

* equalizer stages
xstage1 rxp rxn midp midn vbn ctle_peak3 ctle_peak2 ctle_peak1 ctle_peak0
+ ctle_gain2 ctle_gain1 ctle_gain0 vdd vss ctle_stage
xstage2 midp midn outp outn vbn ctle_peak3 ctle_peak2 ctle_peak1 ctle_peak0
+ ctle_gain2 ctle_gain1 ctle_gain0 vdd vss ctle_stage

* local nets
cw_vcm   vcm   vss {wire_cap}
cw_vbn   vbn   vss {wire_cap}
cw_midp  midp  vss {wire_cap}
cw_midn  midn  vss {wire_cap}

.ends frontend
