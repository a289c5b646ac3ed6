outifa_th on the chip's own clock generator and front end

.include ../spice/outifa_front.spice

.param vdd=1.2 mode=1
.param amplitude=0.17825 fin={250meg*10/21} itest=500u
.csparam vhalf={vdd/2} itest={itest}

* 31 clock periods of 2,100 transistors take too long at the kit's usual tolerances, so the truncation
* error is relaxed as in the full-chip runs. KLU takes a fifth less time. Its first, plain Newton
* attempt at the operating point meets a singular matrix at tt, so the operating point starts with
* gmin stepping, which every corner needs anyway. With 1 um latch inputs (the planted latch fault)
* gmin stepping at ss_cold failed within ngspice's 100 Newton iterations a step and found the point
* with 1000, so the limit is raised: a limit on the search alone, which leaves the circuit as it is.
.options reltol=1e-3 trtol=20 klu noopiter itl1=1000

* supply, mode, references and clock from 50 ohm with 50 ps edges
* The clock starts high, so that the operating point is found in track with the held nodes driven.
vavdd avdd 0 {vdd}
vmode mode 0 {mode*vdd}
vreft reftsrc 0 1.0
rreft reftsrc reft 50
vrefb refbsrc 0 0.6
rrefb refbsrc refb 50
vclk clksrc 0 pulse({vdd} 0 3n 50p 50p 1.95n 4n)
rclk clksrc clk 50

* input levels, one a sample, each changed 1.2 ns after the clock rises, which is after the strobe at every corner
* Sample 0 settles at -0.6 V, so that each level of samples 1 to 5 (-0.4 to +0.4 V) follows the same 0.2 V step.
* Samples 6 and 9 carry the on-resistance test current, sample 8 steps 20 mV late in its track for the bandwidth, and
* samples 10 to 30 hold the tone that starts at 42.2 ns.
vinpstep inpstep 0 pwl(0 0.5 6.2n 0.5 6.3n 0.6 10.2n 0.6 10.3n 0.7 14.2n 0.7 14.3n 0.8 18.2n 0.8 18.3n 0.9 22.2n 0.9 22.3n 1 30.2n 1 30.3n 0.8 34.9n 0.8 34.95n 0.81 38.2n 0.81 38.25n 0.8)
vinnstep innstep 0 pwl(0 1.1 6.2n 1.1 6.3n 1 10.2n 1 10.3n 0.9 14.2n 0.9 14.3n 0.8 18.2n 0.8 18.3n 0.7 22.2n 0.7 22.3n 0.6 30.2n 0.6 30.3n 0.8 34.9n 0.8 34.95n 0.79 38.2n 0.79 38.25n 0.8)
vinpsine inpsrc inpstep sin(0 {amplitude} {fin} 42.2n)
rinp inpsrc inp 50
vinnsine innsrc innstep sin(0 {-amplitude} {fin} 42.2n)
rinn innsrc inn 50

* on-resistance test current, drawn from vhp and fed into vhn through the tracks of samples 6 and 9
iholdp vhp 0 pwl(0 0 26.2n 0 26.25n {itest} 28n {itest} 28.05n 0 38.2n 0 38.25n {itest} 40n {itest} 40.05n 0)
iholdn 0 vhn pwl(0 0 26.2n 0 26.25n {itest} 28n {itest} 28.05n 0 38.2n 0 38.25n {itest} 40n {itest} 40.05n 0)

xclk avdd 0 clk mode strobe phi phib eqb dclk outifa_clkgen
xfront avdd 0 inp inn reft refb mode phi phib eqb strobe dclk vhp vhn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 outifa_front

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* every node voltage, but not the model-internal nodes of each MOS, for device_stress
save nointernals
tran 20p 126.3n 0 250p
set filetype=binary
write th_nodes.raw
let vhd = v(vhp) - v(vhn)
let vhc = (v(vhp) + v(vhn))/2

* held difference and common mode at the strobe
meas tran held_m040 find vhd when v(strobe)=$&vhalf rise=2
meas tran held_m020 find vhd when v(strobe)=$&vhalf rise=3
meas tran held_000 find vhd when v(strobe)=$&vhalf rise=4
meas tran held_p020 find vhd when v(strobe)=$&vhalf rise=5
meas tran held_p040 find vhd when v(strobe)=$&vhalf rise=6
meas tran common_m040 find vhc when v(strobe)=$&vhalf rise=2
meas tran common_m020 find vhc when v(strobe)=$&vhalf rise=3
meas tran common_000 find vhc when v(strobe)=$&vhalf rise=4
meas tran common_p020 find vhc when v(strobe)=$&vhalf rise=5
meas tran common_p040 find vhc when v(strobe)=$&vhalf rise=6

* gain and residue from the straight line through the five levels (sum of levels is 0)
let gain = (-0.4*held_m040 - 0.2*held_m020 + 0.2*held_p020 + 0.4*held_p040)/0.4
let offset = (held_m040 + held_m020 + held_000 + held_p020 + held_p040)/5
let error_m040 = abs(held_m040 - offset + 0.4*gain)
let error_m020 = abs(held_m020 - offset + 0.2*gain)
let error_000 = abs(held_000 - offset)
let error_p020 = abs(held_p020 - offset - 0.2*gain)
let error_p040 = abs(held_p040 - offset - 0.4*gain)
let residues = vector(5)
let residues[0] = error_m040
let residues[1] = error_m020
let residues[2] = error_000
let residues[3] = error_p020
let residues[4] = error_p040
let residue_mv = vecmax(residues)*1e3
let gain_error_pct = (gain - 1)*100
let offset_mv = offset*1e3
let commons = vector(5)
let commons[0] = abs(common_m040 - 0.8)
let commons[1] = abs(common_m020 - 0.8)
let commons[2] = abs(common_000 - 0.8)
let commons[3] = abs(common_p020 - 0.8)
let commons[4] = abs(common_p040 - 0.8)
let pedestal_cm_mv = vecmax(commons)*1e3
print gain_error_pct offset_mv residue_mv pedestal_cm_mv

* phase crossings at the hold edge of sample 3 and the track edge of sample 4, hold and reopening
meas tran phi_hold when v(phi)=$&vhalf fall=4
meas tran phib_hold when v(phib)=$&vhalf rise=4
meas tran phi_track when v(phi)=$&vhalf rise=4
meas tran phib_track when v(phib)=$&vhalf fall=4
meas tran strobe_3 when v(strobe)=$&vhalf rise=4
let crossing_hold_ps = abs(phi_hold - phib_hold)*1e12
let crossing_track_ps = abs(phi_track - phib_track)*1e12
let crossing_ps = (crossing_hold_ps + crossing_track_ps + abs(crossing_hold_ps - crossing_track_ps))/2
let reopen_ps = ((phi_track + phib_track - abs(phi_track - phib_track))/2 - strobe_3)*1e12
let hold_ns = (strobe_3 - (phi_hold + phib_hold)/2)*1e9
print crossing_hold_ps crossing_track_ps crossing_ps reopen_ps hold_ns

* track bandwidth from the 20 mV step at 34.9 ns, between 20% and 70% of it, which a single pole crosses
* ln(8/3) time constants apart; the upper level keeps the reading inside the track at ff_cold
meas tran step_base find vhd at=34.89n
let step20_level = step_base + 4m
let step70_level = step_base + 14m
meas tran step20 when vhd=$&step20_level rise=1 from=34.9n
meas tran step70 when vhd=$&step70_level rise=1 from=34.9n
let track_bw_mhz = ln(8/3)/(2*pi*(step70 - step20))/1e6
print track_bw_mhz

* on-resistance 200 ps before the hold edges of samples 6 and 9, each side at 0.6, 0.8 and 1.0 V
* The hold edge kicks the inputs through the 50 ohm sources, so the reading keeps clear of it.
meas tran hold_6 when v(phi)=$&vhalf fall=7
meas tran hold_9 when v(phi)=$&vhalf fall=10
let read_6 = hold_6 - 200p
let read_9 = hold_9 - 200p
meas tran pin_100 find v(inp) at=$&read_6
meas tran phold_100 find v(vhp) at=$&read_6
meas tran nin_060 find v(inn) at=$&read_6
meas tran nhold_060 find v(vhn) at=$&read_6
meas tran pin_080 find v(inp) at=$&read_9
meas tran phold_080 find v(vhp) at=$&read_9
meas tran nin_080 find v(inn) at=$&read_9
meas tran nhold_080 find v(vhn) at=$&read_9
let ron_p_080 = (pin_080 - phold_080)/itest
let ron_n_080 = (nhold_080 - nin_080)/itest
let ron_p_100 = (pin_100 - phold_100)/itest
let ron_n_060 = (nhold_060 - nin_060)/itest
print ron_n_060 ron_p_080 ron_n_080 ron_p_100

* tone record for th_post
wrdata th.dat vhd v(strobe)

.endc

.end
