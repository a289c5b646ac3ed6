outifa_th track-and-hold into the preamp array: on-resistance, track bandwidth, pedestal, droop and distortion

.param vdd=1.2
.param amplitude=0 itest=0
.param p0=0.8 p1=0.8 p2=0.8 p3=0.8 n0=0.8 n1=0.8 n2=0.8 n3=0.8 t1=1u t2=2u t3=3u

vavdd avdd 0 {vdd}

* sample clock, 50 ohm and 50 ps edges, holding from 3 ns + 4k ns to 5 ns + 4k ns
* The run starts in track, so that the operating point finds the held nodes driven, not floating.
vclk clksrc 0 pulse({vdd} 0 3n 50p 50p 1.95n 4n)
rclk clksrc clk 50 $ source impedance

* phase drivers, sized as in the clock generator
xb1p clkb clk avdd avdd sg13_lv_pmos w=2u l=0.13u $ input buffer of the clock generator
xb1n clkb clk 0 0 sg13_lv_nmos w=1u l=0.13u $ input buffer of the clock generator
xb2p ck clkb avdd avdd sg13_lv_pmos w=4u l=0.13u $ input buffer of the clock generator
xb2n ck clkb 0 0 sg13_lv_nmos w=2u l=0.13u $ input buffer of the clock generator
xe1p e1 ck avdd avdd sg13_lv_pmos w=4u l=0.13u $ phase split, fan-out of four
xe1n e1 ck 0 0 sg13_lv_nmos w=2u l=0.13u $ phase split, fan-out of four
xegn ck avdd e2 0 sg13_lv_nmos w=2u l=0.13u $ always on, matches the delay of xe1p
xegp ck 0 e2 avdd sg13_lv_pmos w=4u l=0.13u $ always on, matches the delay of xe1p
xphp phi e1 avdd avdd sg13_lv_pmos w=16u l=0.13u ng=2 $ phase driver of the clock generator
xphn phi e1 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 $ phase driver of the clock generator
xpbp phib e2 avdd avdd sg13_lv_pmos w=16u l=0.13u ng=2 $ matched to xphp
xpbn phib e2 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 $ matched to xphn
xkap phib phi avdd avdd sg13_lv_pmos w=4u l=0.13u $ cross-coupling, aligns the crossings
xkan phib phi 0 0 sg13_lv_nmos w=2u l=0.13u $ cross-coupling, aligns the crossings
xkbp phi phib avdd avdd sg13_lv_pmos w=4u l=0.13u $ cross-coupling, aligns the crossings
xkbn phi phib 0 0 sg13_lv_nmos w=2u l=0.13u $ cross-coupling, aligns the crossings

* input, each side a step source and a sine in series, from 50 ohm
vinpstep inpstep 0 pwl(0 {p0} {t1} {p0} {t1+50p} {p1} {t2} {p1} {t2+50p} {p2} {t3} {p2} {t3+50p} {p3})
vinpsine inpsrc inpstep sin(0 {amplitude} 119.140625meg)
rinp inpsrc inp 50 $ source impedance
vinnstep innstep 0 pwl(0 {n0} {t1} {n0} {t1+50p} {n1} {t2} {n1} {t2+50p} {n2} {t3} {n2} {t3+50p} {n3})
vinnsine innsrc innstep sin(0 {-amplitude} 119.140625meg)
rinn innsrc inn 50 $ source impedance

* test current for the on-resistance, zero in the other runs
iholdp vhp 0 {itest} $ 6 to 10 mV across the switch
iholdn vhn 0 {itest} $ 6 to 10 mV across the switch

xth avdd 0 inp inn vhp vhn phi phib outifa_th

* load: ladder from 50 ohm and the preamp array in fast mode
vreft reftsrc 0 1.0
rreft reftsrc reft 50 $ source impedance
vrefb refbsrc 0 0.6
rrefb refbsrc refb 50 $ source impedance
xladder reft refb 0 tap1 tap3 tap5 tap7 tap9 tap11 tap13 tap15 tap17 tap19 tap21 tap23 tap25 tap27 tap29 tap31 tap33 tap35 tap37 tap39 tap41 tap43 tap45 tap47 tap49 tap51 tap53 tap55 tap57 tap59 tap61 tap63 outifa_ladder
xarray avdd 0 vhp vhn refb reft tap1 tap3 tap5 tap7 tap9 tap11 tap13 tap15 tap17 tap19 tap21 tap23 tap25 tap27 tap29 tap31 tap33 tap35 tap37 tap39 tap41 tap43 tap45 tap47 tap49 tap51 tap53 tap55 tap57 tap59 tap61 tap63 ibn ibp avdd avdd op0 on0 op1 on1 op3 on3 op5 on5 op7 on7 op9 on9 op11 on11 op13 on13 op15 on15 op17 on17 op19 on19 op21 on21 op23 on23 op25 on25 op27 on27 op29 on29 op31 on31 op33 on33 op35 on35 op37 on37 op39 on39 op41 on41 op43 on43 op45 on45 op47 on47 op49 on49 op51 on51 op53 on53 op55 on55 op57 on57 op59 on59 op61 on61 op63 on63 op64 on64 outifa_preamp_array

* array bias, 50 uA into ibn and 32 uA out of ibp at tt
xrbias avdd nbias 0 rppd w=1u l=60u $ 50 uA reference at tt
xmbias nbias nbias 0 0 sg13_lv_nmos w=8u l=1u $ as the array's own mirror input
xmsinkp ibp nbias 0 0 sg13_lv_nmos w=5.4u l=1u $ 32 uA out of ibp
xmsinkn pbias nbias 0 0 sg13_lv_nmos w=8u l=1u $ 50 uA into the pmos mirror
xmdiode pbias pbias avdd avdd sg13_lv_pmos w=8u l=1u $ matched to xmsource
xmsource ibn pbias avdd avdd sg13_lv_pmos w=8u l=1u $ 50 uA into ibn

* latch inputs
xcp0 op0 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcn0 on0 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcp1 op1 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcn1 on1 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcp3 op3 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcn3 on3 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcp5 op5 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcn5 on5 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcp7 op7 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcn7 on7 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcp9 op9 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcn9 on9 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcp11 op11 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcn11 on11 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcp13 op13 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcn13 on13 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcp15 op15 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcn15 on15 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcp17 op17 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcn17 on17 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcp19 op19 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcn19 on19 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcp21 op21 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcn21 on21 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcp23 op23 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcn23 on23 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcp25 op25 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcn25 on25 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcp27 op27 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcn27 on27 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcp29 op29 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcn29 on29 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcp31 op31 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcn31 on31 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcp33 op33 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcn33 on33 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcp35 op35 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcn35 on35 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcp37 op37 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcn37 on37 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcp39 op39 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcn39 on39 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcp41 op41 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcn41 on41 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcp43 op43 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcn43 on43 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcp45 op45 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcn45 on45 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcp47 op47 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcn47 on47 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcp49 op49 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcn49 on49 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcp51 op51 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcn51 on51 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcp53 op53 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcn53 on53 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcp55 op55 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcn55 on55 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcp57 op57 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcn57 on57 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcp59 op59 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcn59 on59 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcp61 op61 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcn61 on61 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcp63 op63 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcn63 on63 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcp64 op64 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input
xcn64 on64 0 cap_cmim w=2.6u l=2.6u $ 10 fF latch input

.control
set num_threads=1
save v(inp) v(inn) v(vhp) v(vhn)

* on-resistance: 250 uA out of each held node, input 0.6, 0.8 and 1.0 V, each read at the end of its second track
alterparam itest=250u
alterparam p0=0.6
alterparam p1=0.8
alterparam p2=1.0
alterparam p3=1.0
alterparam n0=0.6
alterparam n1=0.8
alterparam n2=1.0
alterparam n3=1.0
alterparam t1=11.6n
alterparam t2=19.6n
alterparam t3=40n
reset
* trtol 20 cuts a quarter of the time points. Against the default of 7 it moved HD3 by 0.05 dB on a 32-sample
* record and the pedestals by under 0.04 mV at tt. It must follow each reset, which restores the default.
option trtol=20
tran 20p 27.05n 0 100p
meas tran pin_060 find v(inp) at=11n
meas tran phold_060 find v(vhp) at=11n
meas tran nin_060 find v(inn) at=11n
meas tran nhold_060 find v(vhn) at=11n
meas tran pin_080 find v(inp) at=19n
meas tran phold_080 find v(vhp) at=19n
meas tran nin_080 find v(inn) at=19n
meas tran nhold_080 find v(vhn) at=19n
meas tran pin_100 find v(inp) at=27n
meas tran phold_100 find v(vhp) at=27n
meas tran nin_100 find v(inn) at=27n
meas tran nhold_100 find v(vhn) at=27n
let ron_p_060 = (pin_060 - phold_060)/250u
let ron_n_060 = (nin_060 - nhold_060)/250u
let ron_p_080 = (pin_080 - phold_080)/250u
let ron_n_080 = (nin_080 - nhold_080)/250u
let ron_p_100 = (pin_100 - phold_100)/250u
let ron_n_100 = (nin_100 - nhold_100)/250u
print ron_p_060 ron_p_080 ron_p_100 ron_n_060 ron_n_080 ron_n_100

* bandwidth from a 20 mV step at 9.8 ns, pedestal at full scale, droop with the input flipped during the hold
alterparam itest=0
alterparam p0=0.8
alterparam p1=0.81
alterparam p2=1.0
alterparam p3=0.6
alterparam n0=0.8
alterparam n1=0.79
alterparam n2=0.6
alterparam n3=1.0
alterparam t1=9.8n
alterparam t2=11.5n
alterparam t3=23.625n
reset
option trtol=20
tran 20p 25.1n 0 100p
let vhd = v(vhp) - v(vhn)
meas tran step10 when vhd=2m rise=1 from=9.8n
meas tran step90 when vhd=18m rise=1 from=9.8n
meas tran ptrack find v(vhp) at=19n
meas tran ntrack find v(vhn) at=19n
meas tran phold find v(vhp) at=20n
meas tran nhold find v(vhn) at=20n
meas tran droop_start find vhd at=24.025n
meas tran droop_end find vhd at=25.025n
* a single pole crosses 10% and 90% 2.197 time constants apart
let track_bw_mhz = 2.197/(2*pi*(step90 - step10))/1e6
let pedestal_diff_mv = abs((phold - ptrack) - (nhold - ntrack))*1e3
let pedestal_cm_mv = abs((phold - ptrack) + (nhold - ntrack))/2*1e3
* the window skips the input step and the dummies' edges, and is scaled to the 2 ns hold
let droop_mv = abs(droop_end - droop_start)*2*1e3
print track_bw_mhz pedestal_diff_mv pedestal_cm_mv droop_mv

* distortion: -1 dBFS at 61/128 of 250 MHz, 128 held samples from 12.7 ns
alterparam p0=0.8
alterparam p1=0.8
alterparam p2=0.8
alterparam p3=0.8
alterparam n0=0.8
alterparam n1=0.8
alterparam n2=0.8
alterparam n3=0.8
alterparam amplitude=0.178250
reset
* The record integrates by trapezoids, with a quarter fewer time points than gear. On a 32-sample record at tt
* both came within 0.05 dB of HD3 with gear at the default trtol.
option trtol=20 method=trap
tran 20p 521n 0 200p
let vhd = v(vhp) - v(vhn)
set wr_singlescale
set wr_vecnames
wrdata th.dat vhd
.endc

.end
