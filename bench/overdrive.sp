outifa preamp recovery from a full-scale overdrive in the sample before

.param vdd=1.2 mode=1
* 4 mV above threshold 31, and every other sample a full-scale overdrive when swing is set
.param near=-8.5m above=4m swing=0
.csparam above={above}

* same tolerance as the full-chip runs
.options reltol=1e-3 klu

* supply, mode, references and clock from 50 ohm
* the clock starts high, so that the operating point is found in track with the held nodes driven
vavdd avdd 0 {vdd}
vmode mode 0 {mode*vdd}
vreft reftsrc 0 1.0
rreft reftsrc reft 50
vrefb refbsrc 0 0.6
rrefb refbsrc refb 50
vclk clksrc 0 pulse({vdd} 0 3n 50p 50p 1.95n 4n)
rclk clksrc clk 50

* input: overdrive over the samples held at 3.6, 11.6 and 19.6 ns, near the threshold over 7.6 and 15.6 ns;
* the strobe at 17.45 ns decides the sample of 15.6 ns
vnear near 0 {near}
vswing diff near pulse(0 {swing} 1.5n 50p 50p 3.9n 8n)
einp inpsrc 0 vol='0.8 + v(diff)/2'
rinp inpsrc inp 50
einn innsrc 0 vol='0.8 - v(diff)/2'
rinn innsrc inn 50

xclk avdd 0 clk mode strobe phi phib eqb dclk outifa_clkgen
xbias avdd 0 mode ibn ibp outifa_bias
xth avdd 0 inp inn vhp vhn phi phib outifa_th
xladder reft refb 0 tap1 tap3 tap5 tap7 tap9 tap11 tap13 tap15 tap17 tap19 tap21 tap23 tap25 tap27 tap29 tap31 tap33 tap35 tap37 tap39 tap41 tap43 tap45 tap47 tap49 tap51 tap53 tap55 tap57 tap59 tap61 tap63 outifa_ladder
xarray avdd 0 vhp vhn refb reft tap1 tap3 tap5 tap7 tap9 tap11 tap13 tap15 tap17 tap19 tap21 tap23 tap25 tap27 tap29 tap31 tap33 tap35 tap37 tap39 tap41 tap43 tap45 tap47 tap49 tap51 tap53 tap55 tap57 tap59 tap61 tap63 ibn ibp mode eqb op0 on0 op1 on1 op3 on3 op5 on5 op7 on7 op9 on9 op11 on11 op13 on13 op15 on15 op17 on17 op19 on19 op21 on21 op23 on23 op25 on25 op27 on27 op29 on29 op31 on31 op33 on33 op35 on35 op37 on37 op39 on39 op41 on41 op43 on43 op45 on45 op47 on47 op49 on49 op51 on51 op53 on53 op55 on55 op57 on57 op59 on59 op61 on61 op63 on63 op64 on64 outifa_preamp_array
xlatch avdd 0 strobe op0 on0 op1 on1 op3 on3 op5 on5 op7 on7 op9 on9 op11 on11 op13 on13 op15 on15 op17 on17 op19 on19 op21 on21 op23 on23 op25 on25 op27 on27 op29 on29 op31 on31 op33 on33 op35 on35 op37 on37 op39 on39 op41 on41 op43 on43 op45 on45 op47 on47 op49 on49 op51 on51 op53 on53 op55 on55 op57 on57 op59 on59 op61 on61 op63 on63 op64 on64 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 outifa_latch_array

.control
set num_threads=1
save v(op31) v(on31) v(strobe)
tran 50p 22n 0 100p
let d31 = v(op31) - v(on31)
meas tran steady find d31 when v(strobe)=0.6 rise=4
alterparam swing=0.4085
reset
tran 50p 22n 0 100p
let d31 = v(op31) - v(on31)
meas tran recovered find d31 when v(strobe)=0.6 rise=4
* input-referred through the gain of this preamp, taken from the steady run
let overdrive_shift_mv = 1e3*above*(recovered/tran1.steady - 1)
print overdrive_shift_mv
.endc

.end
