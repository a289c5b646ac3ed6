outifa_clkgen into its own loads: phase crossing, strobe skew, track-and-hold delay and supply current

.param vdd=1.2 mode=1
.csparam vhalf={vdd/2}

* edges are read to a picosecond, so the tolerance of the full-chip runs is enough
.options klu reltol=1e-3

* the clock generator and the track-and-hold have their own supplies, so that their currents are read apart
vclkdd clkdd 0 {vdd}
vthdd thdd 0 {vdd}
vavdd avdd 0 {vdd}
vmode mode 0 {mode*vdd}

* clock from 50 ohm with 50 ps edges, starting high
vclk clksrc 0 pulse({vdd} 0 3n 50p 50p 1.95n 4n)
rclk clksrc clk 50

xclk clkdd 0 clk mode strobe phi phib eqb dclk outifa_clkgen

* track-and-hold on a mid-scale input from 50 ohm
vin insrc 0 0.8
rinp insrc inp 50
rinn insrc inn 50
xth thdd 0 inp inn vhp vhn phi phib outifa_th
xwhp vhp 0 cparasitic c=100f
xwhn vhn 0 cparasitic c=100f
xwph phi 0 cparasitic c=30f
xwpb phib 0 cparasitic c=30f

* equaliser gates of the 32 preamps and the two four-cell dummies, outputs at their common mode
vout outcm 0 0.85
xeqp outcm eqb outcm avdd sg13_lv_pmos w=192u l=0.13u ng=32 $ 32 preamps of 6 um
xeqd outcm eqb outcm avdd sg13_lv_pmos w=48u l=0.13u ng=8 $ two dummies of 24 um
xweq eqb 0 cparasitic c=100f

* encoder clock input and wiring
xwdclk dclk 0 cparasitic c=20f

* latch inputs, 5 mV apart at the preamp output common mode, from 50 ohm
vhigh highsrc 0 0.855
rhigh highsrc inhigh 50
vlow lowsrc 0 0.845
rlow lowsrc inlow 50

* strobe line along the 67 latches in array order, fed at its middle
* Metal3 1 um wide at 0.088 ohm/sq and 6 um a latch gives 0.53 ohm a segment. Each segment also carries
* 3 fF, the 200 fF that outifa_clkgen already lumps at its driver spread once more along the line, so the
* line's capacitance is counted twice and the skew is pessimistic.
rs1 s2 s1 0.53
xws1 s1 0 cparasitic c=3f
xd0 avdd 0 inhigh inlow s1 q1 qb1 outifa_latch
rs2 s3 s2 0.53
xws2 s2 0 cparasitic c=3f
xd1 avdd 0 inhigh inlow s2 q2 qb2 outifa_latch
rs3 s4 s3 0.53
xws3 s3 0 cparasitic c=3f
xl1 avdd 0 inhigh inlow s3 q3 qb3 outifa_latch
rs4 s5 s4 0.53
xws4 s4 0 cparasitic c=3f
xl2 avdd 0 inhigh inlow s4 q4 qb4 outifa_latch
rs5 s6 s5 0.53
xws5 s5 0 cparasitic c=3f
xl3 avdd 0 inhigh inlow s5 q5 qb5 outifa_latch
rs6 s7 s6 0.53
xws6 s6 0 cparasitic c=3f
xl4 avdd 0 inhigh inlow s6 q6 qb6 outifa_latch
rs7 s8 s7 0.53
xws7 s7 0 cparasitic c=3f
xl5 avdd 0 inhigh inlow s7 q7 qb7 outifa_latch
rs8 s9 s8 0.53
xws8 s8 0 cparasitic c=3f
xl6 avdd 0 inhigh inlow s8 q8 qb8 outifa_latch
rs9 s10 s9 0.53
xws9 s9 0 cparasitic c=3f
xl7 avdd 0 inhigh inlow s9 q9 qb9 outifa_latch
rs10 s11 s10 0.53
xws10 s10 0 cparasitic c=3f
xl8 avdd 0 inhigh inlow s10 q10 qb10 outifa_latch
rs11 s12 s11 0.53
xws11 s11 0 cparasitic c=3f
xl9 avdd 0 inhigh inlow s11 q11 qb11 outifa_latch
rs12 s13 s12 0.53
xws12 s12 0 cparasitic c=3f
xl10 avdd 0 inhigh inlow s12 q12 qb12 outifa_latch
rs13 s14 s13 0.53
xws13 s13 0 cparasitic c=3f
xl11 avdd 0 inhigh inlow s13 q13 qb13 outifa_latch
rs14 s15 s14 0.53
xws14 s14 0 cparasitic c=3f
xl12 avdd 0 inhigh inlow s14 q14 qb14 outifa_latch
rs15 s16 s15 0.53
xws15 s15 0 cparasitic c=3f
xl13 avdd 0 inhigh inlow s15 q15 qb15 outifa_latch
rs16 s17 s16 0.53
xws16 s16 0 cparasitic c=3f
xl14 avdd 0 inhigh inlow s16 q16 qb16 outifa_latch
rs17 s18 s17 0.53
xws17 s17 0 cparasitic c=3f
xl15 avdd 0 inhigh inlow s17 q17 qb17 outifa_latch
rs18 s19 s18 0.53
xws18 s18 0 cparasitic c=3f
xl16 avdd 0 inhigh inlow s18 q18 qb18 outifa_latch
rs19 s20 s19 0.53
xws19 s19 0 cparasitic c=3f
xl17 avdd 0 inhigh inlow s19 q19 qb19 outifa_latch
rs20 s21 s20 0.53
xws20 s20 0 cparasitic c=3f
xl18 avdd 0 inhigh inlow s20 q20 qb20 outifa_latch
rs21 s22 s21 0.53
xws21 s21 0 cparasitic c=3f
xl19 avdd 0 inhigh inlow s21 q21 qb21 outifa_latch
rs22 s23 s22 0.53
xws22 s22 0 cparasitic c=3f
xl20 avdd 0 inhigh inlow s22 q22 qb22 outifa_latch
rs23 s24 s23 0.53
xws23 s23 0 cparasitic c=3f
xl21 avdd 0 inhigh inlow s23 q23 qb23 outifa_latch
rs24 s25 s24 0.53
xws24 s24 0 cparasitic c=3f
xl22 avdd 0 inhigh inlow s24 q24 qb24 outifa_latch
rs25 s26 s25 0.53
xws25 s25 0 cparasitic c=3f
xl23 avdd 0 inhigh inlow s25 q25 qb25 outifa_latch
rs26 s27 s26 0.53
xws26 s26 0 cparasitic c=3f
xl24 avdd 0 inhigh inlow s26 q26 qb26 outifa_latch
rs27 s28 s27 0.53
xws27 s27 0 cparasitic c=3f
xl25 avdd 0 inhigh inlow s27 q27 qb27 outifa_latch
rs28 s29 s28 0.53
xws28 s28 0 cparasitic c=3f
xl26 avdd 0 inhigh inlow s28 q28 qb28 outifa_latch
rs29 s30 s29 0.53
xws29 s29 0 cparasitic c=3f
xl27 avdd 0 inhigh inlow s29 q29 qb29 outifa_latch
rs30 s31 s30 0.53
xws30 s30 0 cparasitic c=3f
xl28 avdd 0 inhigh inlow s30 q30 qb30 outifa_latch
rs31 s32 s31 0.53
xws31 s31 0 cparasitic c=3f
xl29 avdd 0 inhigh inlow s31 q31 qb31 outifa_latch
rs32 s33 s32 0.53
xws32 s32 0 cparasitic c=3f
xl30 avdd 0 inhigh inlow s32 q32 qb32 outifa_latch
rs33 s34 s33 0.53
xws33 s33 0 cparasitic c=3f
xl31 avdd 0 inhigh inlow s33 q33 qb33 outifa_latch
rs34 strobe s34 0.26
xws34 s34 0 cparasitic c=3f
xl32 avdd 0 inhigh inlow s34 q34 qb34 outifa_latch
rs35 s34 s35 0.53
xws35 s35 0 cparasitic c=3f
xl33 avdd 0 inhigh inlow s35 q35 qb35 outifa_latch
rs36 s35 s36 0.53
xws36 s36 0 cparasitic c=3f
xl34 avdd 0 inhigh inlow s36 q36 qb36 outifa_latch
rs37 s36 s37 0.53
xws37 s37 0 cparasitic c=3f
xl35 avdd 0 inhigh inlow s37 q37 qb37 outifa_latch
rs38 s37 s38 0.53
xws38 s38 0 cparasitic c=3f
xl36 avdd 0 inhigh inlow s38 q38 qb38 outifa_latch
rs39 s38 s39 0.53
xws39 s39 0 cparasitic c=3f
xl37 avdd 0 inhigh inlow s39 q39 qb39 outifa_latch
rs40 s39 s40 0.53
xws40 s40 0 cparasitic c=3f
xl38 avdd 0 inhigh inlow s40 q40 qb40 outifa_latch
rs41 s40 s41 0.53
xws41 s41 0 cparasitic c=3f
xl39 avdd 0 inhigh inlow s41 q41 qb41 outifa_latch
rs42 s41 s42 0.53
xws42 s42 0 cparasitic c=3f
xl40 avdd 0 inhigh inlow s42 q42 qb42 outifa_latch
rs43 s42 s43 0.53
xws43 s43 0 cparasitic c=3f
xl41 avdd 0 inhigh inlow s43 q43 qb43 outifa_latch
rs44 s43 s44 0.53
xws44 s44 0 cparasitic c=3f
xl42 avdd 0 inhigh inlow s44 q44 qb44 outifa_latch
rs45 s44 s45 0.53
xws45 s45 0 cparasitic c=3f
xl43 avdd 0 inhigh inlow s45 q45 qb45 outifa_latch
rs46 s45 s46 0.53
xws46 s46 0 cparasitic c=3f
xl44 avdd 0 inhigh inlow s46 q46 qb46 outifa_latch
rs47 s46 s47 0.53
xws47 s47 0 cparasitic c=3f
xl45 avdd 0 inhigh inlow s47 q47 qb47 outifa_latch
rs48 s47 s48 0.53
xws48 s48 0 cparasitic c=3f
xl46 avdd 0 inhigh inlow s48 q48 qb48 outifa_latch
rs49 s48 s49 0.53
xws49 s49 0 cparasitic c=3f
xl47 avdd 0 inhigh inlow s49 q49 qb49 outifa_latch
rs50 s49 s50 0.53
xws50 s50 0 cparasitic c=3f
xl48 avdd 0 inhigh inlow s50 q50 qb50 outifa_latch
rs51 s50 s51 0.53
xws51 s51 0 cparasitic c=3f
xl49 avdd 0 inhigh inlow s51 q51 qb51 outifa_latch
rs52 s51 s52 0.53
xws52 s52 0 cparasitic c=3f
xl50 avdd 0 inhigh inlow s52 q52 qb52 outifa_latch
rs53 s52 s53 0.53
xws53 s53 0 cparasitic c=3f
xl51 avdd 0 inhigh inlow s53 q53 qb53 outifa_latch
rs54 s53 s54 0.53
xws54 s54 0 cparasitic c=3f
xl52 avdd 0 inhigh inlow s54 q54 qb54 outifa_latch
rs55 s54 s55 0.53
xws55 s55 0 cparasitic c=3f
xl53 avdd 0 inhigh inlow s55 q55 qb55 outifa_latch
rs56 s55 s56 0.53
xws56 s56 0 cparasitic c=3f
xl54 avdd 0 inhigh inlow s56 q56 qb56 outifa_latch
rs57 s56 s57 0.53
xws57 s57 0 cparasitic c=3f
xl55 avdd 0 inhigh inlow s57 q57 qb57 outifa_latch
rs58 s57 s58 0.53
xws58 s58 0 cparasitic c=3f
xl56 avdd 0 inhigh inlow s58 q58 qb58 outifa_latch
rs59 s58 s59 0.53
xws59 s59 0 cparasitic c=3f
xl57 avdd 0 inhigh inlow s59 q59 qb59 outifa_latch
rs60 s59 s60 0.53
xws60 s60 0 cparasitic c=3f
xl58 avdd 0 inhigh inlow s60 q60 qb60 outifa_latch
rs61 s60 s61 0.53
xws61 s61 0 cparasitic c=3f
xl59 avdd 0 inhigh inlow s61 q61 qb61 outifa_latch
rs62 s61 s62 0.53
xws62 s62 0 cparasitic c=3f
xl60 avdd 0 inhigh inlow s62 q62 qb62 outifa_latch
rs63 s62 s63 0.53
xws63 s63 0 cparasitic c=3f
xl61 avdd 0 inhigh inlow s63 q63 qb63 outifa_latch
rs64 s63 s64 0.53
xws64 s64 0 cparasitic c=3f
xl62 avdd 0 inhigh inlow s64 q64 qb64 outifa_latch
rs65 s64 s65 0.53
xws65 s65 0 cparasitic c=3f
xl63 avdd 0 inhigh inlow s65 q65 qb65 outifa_latch
rs66 s65 s66 0.53
xws66 s66 0 cparasitic c=3f
xd63 avdd 0 inhigh inlow s66 q66 qb66 outifa_latch
rs67 s66 s67 0.53
xws67 s67 0 cparasitic c=3f
xd64 avdd 0 inhigh inlow s67 q67 qb67 outifa_latch

.control
set num_threads=1
save v(phi) v(phib) v(s1) v(s34) v(s67) i(vclkdd) i(vthdd)

* fast mode, edges of the second sample, current over two periods
tran 20p 15.5n 0 100p
meas tran fast_phi_hold when v(phi)=$&vhalf fall=2
meas tran fast_phib_hold when v(phib)=$&vhalf rise=2
meas tran fast_phi_track when v(phi)=$&vhalf rise=2
meas tran fast_phib_track when v(phib)=$&vhalf fall=2
meas tran fast_middle when v(s34)=$&vhalf rise=2
meas tran fast_left when v(s1)=$&vhalf rise=2
meas tran fast_right when v(s67)=$&vhalf rise=2
meas tran fast_first when v(phi)=$&vhalf fall=1
meas tran fast_last when v(phi)=$&vhalf fall=3
meas tran fast_clock avg i(vclkdd) from=$&fast_first to=$&fast_last
meas tran fast_th avg i(vthdd) from=$&fast_first to=$&fast_last
let fast_hold_gap = abs(fast_phi_hold - fast_phib_hold)
let fast_track_gap = abs(fast_phi_track - fast_phib_track)
let fast_far = (fast_left + fast_right + abs(fast_left - fast_right))/2
let crossing_ps = (fast_hold_gap + fast_track_gap + abs(fast_hold_gap - fast_track_gap))/2*1e12
let skew_ps = (fast_far - fast_middle)*1e12
let reopen_ps = ((fast_phi_track + fast_phib_track - abs(fast_phi_track - fast_phib_track))/2 - fast_far)*1e12
let hold_ns = (fast_middle - fast_phi_hold)*1e9
let clock_fast_ua = -fast_clock*1e6
let th_fast_ua = -fast_th*1e6
print crossing_ps skew_ps reopen_ps hold_ns clock_fast_ua th_fast_ua

* low-power mode, from the first hold after the divider has settled, current over one period
alterparam mode=0
reset
tran 20p 42n 0 250p
meas tran slow_phi_hold when v(phi)=$&vhalf fall=1 td=9n
meas tran slow_phib_hold when v(phib)=$&vhalf rise=1 td=9n
meas tran slow_middle when v(s34)=$&vhalf rise=1 td=$&slow_phi_hold
meas tran slow_left when v(s1)=$&vhalf rise=1 td=$&slow_phi_hold
meas tran slow_right when v(s67)=$&vhalf rise=1 td=$&slow_phi_hold
meas tran slow_phi_track when v(phi)=$&vhalf rise=1 td=$&slow_phi_hold
meas tran slow_phib_track when v(phib)=$&vhalf fall=1 td=$&slow_phi_hold
meas tran slow_next when v(phi)=$&vhalf fall=2 td=9n
meas tran slow_clock avg i(vclkdd) from=$&slow_phi_hold to=$&slow_next
meas tran slow_th avg i(vthdd) from=$&slow_phi_hold to=$&slow_next
let slow_hold_gap = abs(slow_phi_hold - slow_phib_hold)
let slow_track_gap = abs(slow_phi_track - slow_phib_track)
let slow_far = (slow_left + slow_right + abs(slow_left - slow_right))/2
let crossing_lp_ps = (slow_hold_gap + slow_track_gap + abs(slow_hold_gap - slow_track_gap))/2*1e12
let skew_lp_ps = (slow_far - slow_middle)*1e12
let reopen_lp_ps = ((slow_phi_track + slow_phib_track - abs(slow_phi_track - slow_phib_track))/2 - slow_far)*1e12
let hold_lp_ns = (slow_middle - slow_phi_hold)*1e9
let clock_lp_ua = -slow_clock*1e6
let th_lp_ua = -slow_th*1e6
print crossing_lp_ps skew_lp_ps reopen_lp_ps hold_lp_ns clock_lp_ua th_lp_ua
.endc

.end
