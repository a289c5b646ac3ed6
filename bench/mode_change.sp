outifa_bias and the preamp array settling after mode changes

.param vdd=1.2
.param tdown=1u tup=5u tstop=9u
.csparam tdown={tdown}
.csparam tup={tup}
.csparam tstop={tstop}

vavdd avdd 0 {vdd}

* mode pin, 50 ohm and 50 ps edges, low power from tdown to tup
vmode modesrc 0 pwl(0 {vdd} {tdown} {vdd} {tdown + 50p} 0 {tup} 0 {tup + 50p} {vdd})
rmode modesrc mode 50

* references and a held input at mid-scale, each from 50 ohm
vreft reftsrc 0 1.0
rreft reftsrc reft 50
vrefb refbsrc 0 0.6
rrefb refbsrc refb 50
vhpsrc hpsrc 0 0.8
rhp hpsrc vhp 50
vhnsrc hnsrc 0 0.8
rhn hnsrc vhn 50

* equaliser open, as between strobes
veqb eqbsrc 0 {vdd}
req eqbsrc eqb 50

xbias avdd 0 mode ibn ibp outifa_bias
xcm avdd 0 tap31 ibn ibp vbleed mode outifa_cm_loop
xladder reft refb 0 tap1 tap3 tap5 tap7 tap9 tap11 tap13 tap15 tap17 tap19 tap21 tap23 tap25 tap27 tap29 tap31 tap33 tap35 tap37 tap39 tap41 tap43 tap45 tap47 tap49 tap51 tap53 tap55 tap57 tap59 tap61 tap63 outifa_ladder
xarray avdd 0 vhp vhn refb reft tap1 tap3 tap5 tap7 tap9 tap11 tap13 tap15 tap17 tap19 tap21 tap23 tap25 tap27 tap29 tap31 tap33 tap35 tap37 tap39 tap41 tap43 tap45 tap47 tap49 tap51 tap53 tap55 tap57 tap59 tap61 tap63 ibn vbleed mode eqb op0 on0 op1 on1 op3 on3 op5 on5 op7 on7 op9 on9 op11 on11 op13 on13 op15 on15 op17 on17 op19 on19 op21 on21 op23 on23 op25 on25 op27 on27 op29 on29 op31 on31 op33 on33 op35 on35 op37 on37 op39 on39 op41 on41 op43 on43 op45 on45 op47 on47 op49 on49 op51 on51 op53 on53 op55 on55 op57 on57 op59 on59 op61 on61 op63 on63 op64 on64 outifa_preamp_array

* estimated bias wiring, as in the top level
xwbn ibn 0 cparasitic c=50f
xwbp ibp 0 cparasitic c=50f
xwbl vbleed 0 cparasitic c=50f

.control
set num_threads=1
save i(vavdd) v(op31) v(on31)
tran 5n $&tstop 0 5n

* supply current 2 us after each change, against its value just before the next one
let tdownok = tdown + 2u
let tdownend = tup - 0.05u
let tupok = tup + 2u
let tupend = tstop - 0.05u
meas tran ifast find i(vavdd) at=0.95u
meas tran idown find i(vavdd) at=$&tdownok
meas tran idownend find i(vavdd) at=$&tdownend
meas tran iup find i(vavdd) at=$&tupok
meas tran iupend find i(vavdd) at=$&tupend
let settle_lp_pct = 100*(idown/idownend - 1)
let settle_fast_pct = 100*(iup/iupend - 1)
let ratio = idownend/iupend
let array_fast_ma = -iupend*1e3
print settle_lp_pct settle_fast_pct ratio array_fast_ma
.endc

.end
