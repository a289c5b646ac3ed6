* shared by dc_fast and dc_lp
* supply, mode and references
vavdd avdd 0 {vdd}
vmode mode 0 {mode*vdd}
vreft reftsrc 0 1.0
rreft reftsrc reft 50
vrefb refbsrc 0 0.6
rrefb refbsrc refb 50

* differential input around 0.8 V, each side from 50 ohm
vdiff diff 0 0
einp inpsrc 0 vol='0.8 + v(diff)/2'
rinp inpsrc inp 50
einn innsrc 0 vol='0.8 - v(diff)/2'
rinn innsrc inn 50

* averaging switch and resistor at the output common mode, 1 mV across each, sized as xsa and xra in the array
ecmhigh cmhigh 0 vol='(v(op31) + v(on31))/2'
ecmlow cmlow 0 vol='(v(op31) + v(on31))/2 - 1m'
vswitch cmhigh switchin 0
xswitch switchin 0 cmlow avdd sg13_lv_pmos w=24u l=0.13u ng=3
vresistor cmhigh resistorin 0
xresistor resistorin cmlow 0 rppd w=1u l=10.4u

* input devices overdriven at full scale: the pair-a device of preamp 1 and the pair-b device of preamp 63,
* where the outputs swing furthest, copied at their own terminal voltages for the model's saturation voltage;
* the tails are named as in the extracted array
elowg lowg 0 vol='v(vhp)'
elowd lowd 0 vol='v(on1)'
elows lows 0 vol='v(xarray.xp1_taila)'
xlow lowd lowg lows 0 sg13_lv_nmos w=16u l=0.5u ng=4
ehighg highg 0 vol='v(vhn)'
ehighd highd 0 vol='v(op63)'
ehighs highs 0 vol='v(xarray.xp63_tailb)'
xhigh highd highg highs 0 sg13_lv_nmos w=16u l=0.5u ng=4

* KLU gives the same sweep in less time
.options klu

* track-and-hold held in track, equaliser open
vphi phi 0 {vdd}
vphib phib 0 0
veqb eqb 0 {vdd}

* The latch array is left out: at dc its inputs are gates and draw no current, so the sweep gives the
* same thresholds without it (equal figures, mismatch samples included, at tt) in about 60% of the time.
xbias avdd 0 mode ibn ibp outifa_bias
xcm avdd 0 tap31 ibn ibp vbleed mode outifa_cm_loop
xth avdd 0 inp inn vhp vhn phi phib outifa_th
xladder reft refb 0 tap1 tap3 tap5 tap7 tap9 tap11 tap13 tap15 tap17 tap19 tap21 tap23 tap25 tap27 tap29 tap31 tap33 tap35 tap37 tap39 tap41 tap43 tap45 tap47 tap49 tap51 tap53 tap55 tap57 tap59 tap61 tap63 outifa_ladder
xarray avdd 0 vhp vhn refb reft tap1 tap3 tap5 tap7 tap9 tap11 tap13 tap15 tap17 tap19 tap21 tap23 tap25 tap27 tap29 tap31 tap33 tap35 tap37 tap39 tap41 tap43 tap45 tap47 tap49 tap51 tap53 tap55 tap57 tap59 tap61 tap63 ibn vbleed mode eqb op0 on0 op1 on1 op3 on3 op5 on5 op7 on7 op9 on9 op11 on11 op13 on13 op15 on15 op17 on17 op19 on19 op21 on21 op23 on23 op25 on25 op27 on27 op29 on29 op31 on31 op33 on33 op35 on35 op37 on37 op39 on39 op41 on41 op43 on43 op45 on45 op47 on47 op49 on49 op51 on51 op53 on53 op55 on55 op57 on57 op59 on59 op61 on61 op63 on63 op64 on64 outifa_preamp_array

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vswitch) i(vresistor) v(lowd) v(lows) v(highd) v(highs) @n.xlow.nsg13_lv_nmos[vdss] @n.xhigh.nsg13_lv_nmos[vdss] v(op0) v(on0) v(op1) v(on1) v(op3) v(on3) v(op5) v(on5) v(op7) v(on7) v(op9) v(on9) v(op11) v(on11) v(op13) v(on13) v(op15) v(on15) v(op17) v(on17) v(op19) v(on19) v(op21) v(on21) v(op23) v(on23) v(op25) v(on25) v(op27) v(on27) v(op29) v(on29) v(op31) v(on31) v(op33) v(on33) v(op35) v(on35) v(op37) v(on37) v(op39) v(on39) v(op41) v(on41) v(op43) v(on43) v(op45) v(on45) v(op47) v(on47) v(op49) v(on49) v(op51) v(on51) v(op53) v(on53) v(op55) v(on55) v(op57) v(on57) v(op59) v(on59) v(op61) v(on61) v(op63) v(on63) v(op64) v(on64)
dc vdiff -0.42 0.42 4m
let d1 = v(op1)-v(on1)
let d2 = v(op1)-v(on3)
let d3 = v(op3)-v(on3)
let d4 = v(op3)-v(on5)
let d5 = v(op5)-v(on5)
let d6 = v(op5)-v(on7)
let d7 = v(op7)-v(on7)
let d8 = v(op7)-v(on9)
let d9 = v(op9)-v(on9)
let d10 = v(op9)-v(on11)
let d11 = v(op11)-v(on11)
let d12 = v(op11)-v(on13)
let d13 = v(op13)-v(on13)
let d14 = v(op13)-v(on15)
let d15 = v(op15)-v(on15)
let d16 = v(op15)-v(on17)
let d17 = v(op17)-v(on17)
let d18 = v(op17)-v(on19)
let d19 = v(op19)-v(on19)
let d20 = v(op19)-v(on21)
let d21 = v(op21)-v(on21)
let d22 = v(op21)-v(on23)
let d23 = v(op23)-v(on23)
let d24 = v(op23)-v(on25)
let d25 = v(op25)-v(on25)
let d26 = v(op25)-v(on27)
let d27 = v(op27)-v(on27)
let d28 = v(op27)-v(on29)
let d29 = v(op29)-v(on29)
let d30 = v(op29)-v(on31)
let d31 = v(op31)-v(on31)
let d32 = v(op31)-v(on33)
let d33 = v(op33)-v(on33)
let d34 = v(op33)-v(on35)
let d35 = v(op35)-v(on35)
let d36 = v(op35)-v(on37)
let d37 = v(op37)-v(on37)
let d38 = v(op37)-v(on39)
let d39 = v(op39)-v(on39)
let d40 = v(op39)-v(on41)
let d41 = v(op41)-v(on41)
let d42 = v(op41)-v(on43)
let d43 = v(op43)-v(on43)
let d44 = v(op43)-v(on45)
let d45 = v(op45)-v(on45)
let d46 = v(op45)-v(on47)
let d47 = v(op47)-v(on47)
let d48 = v(op47)-v(on49)
let d49 = v(op49)-v(on49)
let d50 = v(op49)-v(on51)
let d51 = v(op51)-v(on51)
let d52 = v(op51)-v(on53)
let d53 = v(op53)-v(on53)
let d54 = v(op53)-v(on55)
let d55 = v(op55)-v(on55)
let d56 = v(op55)-v(on57)
let d57 = v(op57)-v(on57)
let d58 = v(op57)-v(on59)
let d59 = v(op59)-v(on59)
let d60 = v(op59)-v(on61)
let d61 = v(op61)-v(on61)
let d62 = v(op61)-v(on63)
let d63 = v(op63)-v(on63)
let cm31 = (v(op31) + v(on31))/2
meas dc out_cm_v find cm31 when d31=0
meas dc switch_current find i(vswitch) when d31=0
meas dc resistor_current find i(vresistor) when d31=0
let switch_share_pct = 100*resistor_current/(resistor_current + switch_current)
* a tail net that the array's netlist lacks would float at ground here, so it stops the run
if vecmin(v(lows)) lt 0.1 or vecmin(v(highs)) lt 0.1
  echo "the tail nets xp1_taila and xp63_tailb are not in the array's netlist"
  quit 1
end
let low_margin = v(lowd) - v(lows) - @n.xlow.nsg13_lv_nmos[vdss]
let high_margin = v(highd) - v(highs) - @n.xhigh.nsg13_lv_nmos[vdss]
meas dc low_margin_v find low_margin at=0.4
meas dc high_margin_v find high_margin at=-0.4
let margins = vector(2)
let margins[0] = low_margin_v
let margins[1] = high_margin_v
let saturation_margin_mv = 1000*vecmin(margins)
print switch_share_pct saturation_margin_mv
wrdata dc.dat d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39 d40 d41 d42 d43 d44 d45 d46 d47 d48 d49 d50 d51 d52 d53 d54 d55 d56 d57 d58 d59 d60 d61 d62 d63
.endc


