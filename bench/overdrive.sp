outifa preamp recovery from a full-scale overdrive in the sample before, and the decision against the sample after

.include ../spice/outifa_front.spice

.param vdd=1.2 mode=1
* 4 mV above threshold 31, and every other sample a full-scale overdrive when swing is set
.param near=-8.5m above=4m swing=0
* next=1 runs the decision of a sample just above threshold 31 against the level of the sample after it
.param next=0 after=0
.csparam above={above} next={next} vhalf={vdd/2}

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
* In the decision runs the input moves to the level after once at 17.5 ns, within that sample's hold at every corner.
vnear near 0 {near}
vswing swung near pulse(0 {swing} 1.5n 50p 50p 3.9n 8n)
vafter diff swung pwl(0 0 17.5n 0 17.55n {after})
einp inpsrc 0 vol='0.8 + v(diff)/2'
rinp inpsrc inp 50
einn innsrc 0 vol='0.8 - v(diff)/2'
rinn innsrc inn 50

xclk avdd 0 clk mode strobe phi phib eqb dclk outifa_clkgen
xfront avdd 0 inp inn reft refb mode phi phib eqb strobe dclk vhp vhn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 outifa_front

.control
set num_threads=1
save v(xfront.op31) v(xfront.on31) v(strobe) v(t30) v(xfront.xlat.xl31.outa) v(xfront.xlat.xl31.outb)
if next = 0
  * both runs at a step of at most 50 ps: at 100 ps the overdriven run at ff_cold stops on a
  * time step too small at 2.46 ns (node reft)
  tran 50p 22n 0 50p
  let d31 = v(xfront.op31) - v(xfront.on31)
  meas tran steady find d31 when v(strobe)=0.6 rise=4
  alterparam swing=0.4085
  reset
  tran 50p 22n 0 50p
  let d31 = v(xfront.op31) - v(xfront.on31)
  meas tran recovered find d31 when v(strobe)=0.6 rise=4
  * input-referred through the gain of this preamp, taken from the steady run
  let overdrive_shift_mv = 1e3*above*(recovered/tran1.steady - 1)
  print overdrive_shift_mv
else
  * threshold 31 from the preamp output at the strobe with the input at two levels 4 mV apart
  alterparam near=-12.5m
  reset
  tran 50p 18.6n 0 100p
  let d31 = v(xfront.op31) - v(xfront.on31)
  meas tran low find d31 when v(strobe)=$&vhalf rise=4
  alterparam near=-8.5m
  reset
  tran 50p 18.6n 0 100p
  let d31 = v(xfront.op31) - v(xfront.on31)
  meas tran high find d31 when v(strobe)=$&vhalf rise=4
  let threshold = -12.5m - 4m*tran1.low/(tran2.high - tran1.low)
  let level = threshold + 1m
  let after_full = 0.4085 - level
  let after_minus_full = -0.4085 - level
  let threshold_mv = threshold*1e3
  print threshold_mv
  * the same sample followed by an equal one, by full scale and by minus full scale
  alterparam near = $&level
  alterparam after = 0
  reset
  tran 50p 20.6n 0 50p
  let core = v(xfront.xlat.xl31.outa) - v(xfront.xlat.xl31.outb)
  let magnitude = abs(core)
  meas tran decided when magnitude=$&vhalf rise=1 from=17.45n
  meas tran strobe_4 when v(strobe)=$&vhalf rise=4
  meas tran strobe_end when v(strobe)=$&vhalf fall=1 from=$&strobe_4
  let read_at = strobe_end - 20p
  meas tran sign find core at=$&read_at
  alterparam after = $&tran2.after_full
  reset
  tran 50p 20.6n 0 50p
  let core = v(xfront.xlat.xl31.outa) - v(xfront.xlat.xl31.outb)
  let magnitude = abs(core)
  meas tran decided when magnitude=$&vhalf rise=1 from=17.45n
  meas tran strobe_4 when v(strobe)=$&vhalf rise=4
  meas tran strobe_end when v(strobe)=$&vhalf fall=1 from=$&strobe_4
  let read_at = strobe_end - 20p
  meas tran sign find core at=$&read_at
  alterparam after = $&tran2.after_minus_full
  reset
  tran 50p 20.6n 0 50p
  let core = v(xfront.xlat.xl31.outa) - v(xfront.xlat.xl31.outb)
  let magnitude = abs(core)
  meas tran decided when magnitude=$&vhalf rise=1 from=17.45n
  meas tran strobe_4 when v(strobe)=$&vhalf rise=4
  meas tran strobe_end when v(strobe)=$&vhalf fall=1 from=$&strobe_4
  let read_at = strobe_end - 20p
  meas tran sign find core at=$&read_at
  * outa falls when op31 wins, so a decision of 0 reads the sample as above the threshold
  let decision_equal = tran3.sign gt 0
  let decision_full = tran4.sign gt 0
  let decision_minus_full = tran5.sign gt 0
  let delay_equal_ps = (tran3.decided - tran3.strobe_4)*1e12
  let delay_full_ps = (tran4.decided - tran4.strobe_4)*1e12
  let delay_minus_full_ps = (tran5.decided - tran5.strobe_4)*1e12
  print decision_equal decision_full decision_minus_full delay_equal_ps delay_full_ps delay_minus_full_ps
end
.endc

.end
