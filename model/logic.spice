* the logic's RTL through d_cosim
* vector order as in rtl/rimtank_logic_cosim.v, most significant bit first; the register
* port nodes reg_we, reg_addr3..0 and reg_wdata7..0 are driven from the parameter file
Vrst_n rst_n 0 pwl(0 0 {reset_time} 0 {reset_time + 100p} {vdd})

Alogic_in [clk rst_n fb reg_we reg_addr3 reg_addr2 reg_addr1 reg_addr0
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0]
+ [clk_d rst_n_d fb_d reg_we_d a3_d a2_d a1_d a0_d w7_d w6_d w5_d w4_d w3_d w2_d w1_d w0_d] to_logic
.model to_logic adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p

Alogic [clk_d rst_n_d fb_d reg_we_d a3_d a2_d a1_d a0_d w7_d w6_d w5_d w4_d w3_d w2_d w1_d w0_d]
+ [b2_d b1_d b0_d p4_d p3_d p2_d p1_d p0_d hold_d preset_d force_up_d force_dn_d cp_en_d pd_d
+ locked_d lol_d cal_fail_d r7_d r6_d r5_d r4_d r3_d r2_d r1_d r0_d] logic_model

Alogic_out [b2_d b1_d b0_d p4_d p3_d p2_d p1_d p0_d hold_d preset_d force_up_d force_dn_d cp_en_d pd_d
+ locked_d lol_d cal_fail_d r7_d r6_d r5_d r4_d r3_d r2_d r1_d r0_d]
+ [b2 b1 b0 p4 p3 p2 p1 p0 hold preset force_up force_dn cp_en pd
+ locked lol cal_fail reg_rdata7 reg_rdata6 reg_rdata5 reg_rdata4 reg_rdata3 reg_rdata2 reg_rdata1 reg_rdata0] from_logic
.model from_logic dac_bridge out_low=0 out_high=1.8 t_rise=100p t_fall=100p
