outifa output common-mode loop with the bias and the preamp array: start-up from a 0 V supply and loop gain

.param vdd=1.2 mode=1
.param tramp=100n
.param tstop={tramp + 3u}
.csparam tstop={tstop} tramp={tramp}

* supply and mode ramp together; the dc values set the operating point of the ac run
vavdd avdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vmode mode 0 dc {mode*vdd} pwl(0 0 {tramp} {mode*vdd})

* references from 50 ohm, both moved in the ac run
vreft reftsrc 0 dc 1.0 ac 1
rreft reftsrc reft 50
vrefb refbsrc 0 dc 0.6 ac 1
rrefb refbsrc refb 50

* held input at 0.8 V, equaliser open
vhpsrc hpsrc 0 0.8
rhp hpsrc vhp 50
vhnsrc hnsrc 0 0.8
rhn hnsrc vhn 50
veqb eqbsrc 0 dc {vdd} pwl(0 0 {tramp} {vdd})
req eqbsrc eqb 50

* KLU gives the same result in less time; it is kept out of .noise decks only
.options klu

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
save v(avdd) v(op31) v(on31) v(tap31) v(xcm.rep)

* start-up: the common mode 2 us after avdd reaches 1.08 V, against the operating point
tran 5n $&tstop 0 5n
let cm = (v(op31) + v(on31))/2
meas tran supply_at_start_v find v(avdd) at=0
meas tran tvalid when v(avdd)=1.0799 rise=1
let tcheck = tvalid + 2u
meas tran cm_start find cm at=$&tcheck
op
let out_cm_v = (v(op31) + v(on31))/2
let startup_error_mv = 1000*(tran1.cm_start - out_cm_v)
print out_cm_v startup_error_mv

* loop gain from the closed-loop response of the replica to its reference, L = H/(1 - H)
ac dec 20 1k 1g
let response = v(xcm.rep)/v(tap31)
let loop = response/(1 - response)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac dc_gain_db find loop_db at=1k
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase at=unity_hz
let unity_mhz = unity_hz/1e6
let phase_margin_deg = 180 + phase_at_unity
print dc_gain_db unity_mhz phase_margin_deg
.endc

.end
