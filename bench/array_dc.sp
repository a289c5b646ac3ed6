outifa preamp array, extracted, static thresholds from a dc sweep with its ladder, fast mode

.param vdd=1.2 mode=1

* supply, mode, equaliser open
vavdd avdd 0 {vdd}
vmode modesrc 0 {mode*vdd}
rmode modesrc mode 50
veqb eqbsrc 0 {vdd}
reqb eqbsrc eqb 50

* references, each from 50 ohm
vreft reftsrc 0 1.0
rreft reftsrc reft 50
vrefb refbsrc 0 0.6
rrefb refbsrc refb 50

* held input around 0.8 V, each side from 50 ohm
vdiff diff 0 0
einp inpsrc 0 vol='0.8 + v(diff)/2'
rinp inpsrc vhp 50
einn innsrc 0 vol='0.8 - v(diff)/2'
rinn innsrc vhn 50

xbias avdd 0 mode ibn ibp outifa_bias
xcm avdd 0 tap31 ibn ibp vbleed mode outifa_cm_loop
xladder reft refb 0 tap1 tap3 tap5 tap7 tap9 tap11 tap13 tap15 tap17 tap19 tap21 tap23 tap25 tap27 tap29 tap31 tap33 tap35 tap37 tap39 tap41 tap43 tap45 tap47 tap49 tap51 tap53 tap55 tap57 tap59 tap61 tap63 outifa_ladder
xarray avdd 0 vhp vhn refb reft tap1 tap3 tap5 tap7 tap9 tap11 tap13 tap15 tap17 tap19 tap21 tap23 tap25 tap27 tap29 tap31 tap33 tap35 tap37 tap39 tap41 tap43 tap45 tap47 tap49 tap51 tap53 tap55 tap57 tap59 tap61 tap63 ibn vbleed mode eqb op0 on0 op1 on1 op3 on3 op5 on5 op7 on7 op9 on9 op11 on11 op13 on13 op15 on15 op17 on17 op19 on19 op21 on21 op23 on23 op25 on25 op27 on27 op29 on29 op31 on31 op33 on33 op35 on35 op37 on37 op39 on39 op41 on41 op43 on43 op45 on45 op47 on47 op49 on49 op51 on51 op53 on53 op55 on55 op57 on57 op59 on59 op61 on61 op63 on63 op64 on64 outifa_preamp_array

* two latch inputs on every output, 13 fF each
xlp0 op0 0 cap_cmim w=4.2u l=4.2u
xln0 on0 0 cap_cmim w=4.2u l=4.2u
xlp1 op1 0 cap_cmim w=4.2u l=4.2u
xln1 on1 0 cap_cmim w=4.2u l=4.2u
xlp3 op3 0 cap_cmim w=4.2u l=4.2u
xln3 on3 0 cap_cmim w=4.2u l=4.2u
xlp5 op5 0 cap_cmim w=4.2u l=4.2u
xln5 on5 0 cap_cmim w=4.2u l=4.2u
xlp7 op7 0 cap_cmim w=4.2u l=4.2u
xln7 on7 0 cap_cmim w=4.2u l=4.2u
xlp9 op9 0 cap_cmim w=4.2u l=4.2u
xln9 on9 0 cap_cmim w=4.2u l=4.2u
xlp11 op11 0 cap_cmim w=4.2u l=4.2u
xln11 on11 0 cap_cmim w=4.2u l=4.2u
xlp13 op13 0 cap_cmim w=4.2u l=4.2u
xln13 on13 0 cap_cmim w=4.2u l=4.2u
xlp15 op15 0 cap_cmim w=4.2u l=4.2u
xln15 on15 0 cap_cmim w=4.2u l=4.2u
xlp17 op17 0 cap_cmim w=4.2u l=4.2u
xln17 on17 0 cap_cmim w=4.2u l=4.2u
xlp19 op19 0 cap_cmim w=4.2u l=4.2u
xln19 on19 0 cap_cmim w=4.2u l=4.2u
xlp21 op21 0 cap_cmim w=4.2u l=4.2u
xln21 on21 0 cap_cmim w=4.2u l=4.2u
xlp23 op23 0 cap_cmim w=4.2u l=4.2u
xln23 on23 0 cap_cmim w=4.2u l=4.2u
xlp25 op25 0 cap_cmim w=4.2u l=4.2u
xln25 on25 0 cap_cmim w=4.2u l=4.2u
xlp27 op27 0 cap_cmim w=4.2u l=4.2u
xln27 on27 0 cap_cmim w=4.2u l=4.2u
xlp29 op29 0 cap_cmim w=4.2u l=4.2u
xln29 on29 0 cap_cmim w=4.2u l=4.2u
xlp31 op31 0 cap_cmim w=4.2u l=4.2u
xln31 on31 0 cap_cmim w=4.2u l=4.2u
xlp33 op33 0 cap_cmim w=4.2u l=4.2u
xln33 on33 0 cap_cmim w=4.2u l=4.2u
xlp35 op35 0 cap_cmim w=4.2u l=4.2u
xln35 on35 0 cap_cmim w=4.2u l=4.2u
xlp37 op37 0 cap_cmim w=4.2u l=4.2u
xln37 on37 0 cap_cmim w=4.2u l=4.2u
xlp39 op39 0 cap_cmim w=4.2u l=4.2u
xln39 on39 0 cap_cmim w=4.2u l=4.2u
xlp41 op41 0 cap_cmim w=4.2u l=4.2u
xln41 on41 0 cap_cmim w=4.2u l=4.2u
xlp43 op43 0 cap_cmim w=4.2u l=4.2u
xln43 on43 0 cap_cmim w=4.2u l=4.2u
xlp45 op45 0 cap_cmim w=4.2u l=4.2u
xln45 on45 0 cap_cmim w=4.2u l=4.2u
xlp47 op47 0 cap_cmim w=4.2u l=4.2u
xln47 on47 0 cap_cmim w=4.2u l=4.2u
xlp49 op49 0 cap_cmim w=4.2u l=4.2u
xln49 on49 0 cap_cmim w=4.2u l=4.2u
xlp51 op51 0 cap_cmim w=4.2u l=4.2u
xln51 on51 0 cap_cmim w=4.2u l=4.2u
xlp53 op53 0 cap_cmim w=4.2u l=4.2u
xln53 on53 0 cap_cmim w=4.2u l=4.2u
xlp55 op55 0 cap_cmim w=4.2u l=4.2u
xln55 on55 0 cap_cmim w=4.2u l=4.2u
xlp57 op57 0 cap_cmim w=4.2u l=4.2u
xln57 on57 0 cap_cmim w=4.2u l=4.2u
xlp59 op59 0 cap_cmim w=4.2u l=4.2u
xln59 on59 0 cap_cmim w=4.2u l=4.2u
xlp61 op61 0 cap_cmim w=4.2u l=4.2u
xln61 on61 0 cap_cmim w=4.2u l=4.2u
xlp63 op63 0 cap_cmim w=4.2u l=4.2u
xln63 on63 0 cap_cmim w=4.2u l=4.2u
xlp64 op64 0 cap_cmim w=4.2u l=4.2u
xln64 on64 0 cap_cmim w=4.2u l=4.2u

.include ../spice/outifa_bias.spice
.include ../spice/outifa_cm_loop.spice
.include ../spice/outifa_ladder.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(op1) v(on1) v(op3) v(on3) v(op5) v(on5) v(op7) v(on7) v(op9) v(on9) v(op11) v(on11) v(op13) v(on13) v(op15) v(on15) v(op17) v(on17) v(op19) v(on19) v(op21) v(on21) v(op23) v(on23) v(op25) v(on25) v(op27) v(on27) v(op29) v(on29) v(op31) v(on31) v(op33) v(on33) v(op35) v(on35) v(op37) v(on37) v(op39) v(on39) v(op41) v(on41) v(op43) v(on43) v(op45) v(on45) v(op47) v(on47) v(op49) v(on49) v(op51) v(on51) v(op53) v(on53) v(op55) v(on55) v(op57) v(on57) v(op59) v(on59) v(op61) v(on61) v(op63) v(on63)
dc vdiff -0.42 0.42 4m

* latch k compares op(k) with on(k) when k is odd, op(k-1) with on(k+1) when even
let k = 1
set columns = ( )
while k < 64
  let odd = k - 2 * floor(k / 2)
  let low = k - 1 + odd
  let high = k + 1 - odd
  set name = d$&k
  set p = op$&low
  set n = on$&high
  let $name = v($p) - v($n)
  set columns = ( $columns $name )
  let k = k + 1
end
wrdata dc.dat $columns

* every node with the ladder and both inputs at 0.8 V, where all tails see one drain voltage, for the
* rail drop and the tail currents
save all
alter vreft dc=0.8
alter vrefb dc=0.8
set filetype=ascii
op
write op.raw
.endc

.end
