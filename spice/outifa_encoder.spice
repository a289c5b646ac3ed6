.subckt outifa_encoder avdd avss dclk rst_n
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62
+ code0 code1 code2 code3 code4 code5

* input bridges
* in_low equals in_high because the bridge outputs x between them, and the registers
* would take 0 to x to 1 as two rising edges. XSPICE defaults to 1 ns of delay in every
* bridge and in d_cosim, a quarter of a clock period, so each delay is set here.
ainputs
+ [dclk rst_n t62 t61 t60 t59 t58 t57 t56 t55 t54 t53 t52 t51 t50 t49
+ t48 t47 t46 t45 t44 t43 t42 t41 t40 t39 t38 t37 t36 t35 t34 t33
+ t32 t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17
+ t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1
+ t0]
+ [dclk_d rst_n_d t62_d t61_d t60_d t59_d t58_d t57_d t56_d t55_d t54_d t53_d t52_d t51_d t50_d t49_d
+ t48_d t47_d t46_d t45_d t44_d t43_d t42_d t41_d t40_d t39_d t38_d t37_d t36_d t35_d t34_d t33_d
+ t32_d t31_d t30_d t29_d t28_d t27_d t26_d t25_d t24_d t23_d t22_d t21_d t20_d t19_d t18_d t17_d
+ t16_d t15_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d
+ t0_d]
+ encoder_in
.model encoder_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

* encoder
* The output delay is longer than the largest time step of the full-chip runs (250 ps). With a
* shorter one, an output of the encoder truncates the analog step back to the encoder's own time,
* and when ngspice then rejects that step, Icarus is asked to go back in time and reports a time
* reversal.
* ivlng takes the nodes of each port most significant bit first, in the port order of
* outifa_encoder_cosim (clk, rst_n, therm_high, therm_low, code).
aencoder
+ [dclk_d rst_n_d t62_d t61_d t60_d t59_d t58_d t57_d t56_d t55_d t54_d t53_d t52_d t51_d t50_d t49_d
+ t48_d t47_d t46_d t45_d t44_d t43_d t42_d t41_d t40_d t39_d t38_d t37_d t36_d t35_d t34_d t33_d
+ t32_d t31_d t30_d t29_d t28_d t27_d t26_d t25_d t24_d t23_d t22_d t21_d t20_d t19_d t18_d t17_d
+ t16_d t15_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d
+ t0_d]
+ [code5_d code4_d code3_d code2_d code1_d code0_d]
+ encoder_logic
.model encoder_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/outifa_encoder.vvp"]
+ delay=300p

* output bridges
aoutputs [code5_d code4_d code3_d code2_d code1_d code0_d] [code5 code4 code3 code2 code1 code0] encoder_out
.model encoder_out dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p

.ends
