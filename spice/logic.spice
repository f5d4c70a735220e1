* rimtank logic co-simulated through d_cosim; the caller defines the model
* rimtank_logic_sim, a d_cosim model whose simulation is rimtank_logic_cosim.so
.subckt rimtank_logic clk rst_n fb reg_we a3 a2 a1 a0 d7 d6 d5 d4 d3 d2 d1 d0
+ b0 b1 b2 p0 p1 p2 p3 p4 hold preset force_up force_dn cp_en pd locked lol cal_fail
+ r7 r6 r5 r4 r3 r2 r1 r0 vss
.param vdd=1.8

* inputs, thresholds at the middle of the supply
Ain [%vd(clk,vss) %vd(rst_n,vss) %vd(fb,vss) %vd(reg_we,vss) %vd(a3,vss) %vd(a2,vss) %vd(a1,vss) %vd(a0,vss)
+ %vd(d7,vss) %vd(d6,vss) %vd(d5,vss) %vd(d4,vss) %vd(d3,vss) %vd(d2,vss) %vd(d1,vss) %vd(d0,vss)]
+ [dclk drst_n dfb dwe da3 da2 da1 da0 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] logic_in
.model logic_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)

* the logic, vectors MSB first
Alogic [dclk drst_n dfb dwe da3 da2 da1 da0 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0]
+ [db2 db1 db0 dp4 dp3 dp2 dp1 dp0 dhold dpreset dforce_up dforce_dn dcp_en dpd dlocked dlol dcal_fail
+ dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0] rimtank_logic_sim

* outputs at the logic's supply, with standard-cell edges
Aout [db0 db1 db2 dp0 dp1 dp2 dp3 dp4 dhold dpreset dforce_up dforce_dn dcp_en dpd dlocked dlol dcal_fail
+ dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0]
+ [%v(b0) %v(b1) %v(b2) %v(p0) %v(p1) %v(p2) %v(p3) %v(p4) %v(hold) %v(preset) %v(force_up) %v(force_dn)
+ %v(cp_en) %v(pd) %v(locked) %v(lol) %v(cal_fail) %v(r7) %v(r6) %v(r5) %v(r4) %v(r3) %v(r2) %v(r1) %v(r0)] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=100p t_fall=100p)
.ends rimtank_logic
