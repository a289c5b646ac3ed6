outifa slice offset, one preamp and one latch at preamp position 31

.param mode=1
.param period={mode > 0.5 ? 4n : 16n}
.param threshold=-12.5m coarse=24m medium=4m fine=1.2m settle=2 steps=10
.param jump={(settle-1)*period} rampstart={(settle+0.25)*period} rampend={rampstart+steps*period}
.param tstop={(settle+steps+1)*period} maxstep=1n
.csparam period={period}
.csparam tstop={tstop}
.csparam maxstep={maxstep}
.csparam jump={jump}
.csparam jumpend={jump+50p}
.csparam rampstart={rampstart}
.csparam rampend={rampend}
.csparam threshold={threshold}
.csparam coarse={coarse}
.csparam medium={medium}
.csparam fine={fine}
.csparam settle={settle}
.csparam steps={steps}
.csparam vhalf={vdd/2}

vavdd avdd 0 {vdd}

* mode pin, static and driven directly, because behind 50 ohm its node stopped a
* low-power run with a time step too small
vmode mode 0 {mode*vdd}

* taps 31 and 33
vrefa refasource 0 {0.6+31*6.25m}
rrefa refasource refa 50 $ source impedance
vrefb refbsource 0 {1.0-31*6.25m}
rrefb refbsource refb 50 $ source impedance

* differential input at 0.8 V common mode
vcm cm 0 0.8
* vcentre is moved onto the preamp zero crossing before the first ramp and onto the
* result of each ramp before the next, so each ramp spans only what is still unknown
vcentre centre 0 {threshold}
* every ramp starts from well below the threshold, because the latch holds its last
* decision over a few millivolts
vramp vd centre dc 0 pwl(0 {-coarse} {rampstart} {-coarse} {rampend} {coarse})
einp inpsource cm vd 0 0.5
einn innsource cm vd 0 -0.5
rinp inpsource inp 50 $ source impedance
rinn innsource inn 50 $ source impedance

* clock, 50 ps edges
vclk clocksource 0 dc 0 pulse(0 {vdd} {period/4} 50p 50p {period/2-50p} {period})
rclk clocksource cks 50 $ source impedance

* strobe driver
xs1p s1 cks avdd avdd sg13_lv_pmos w=2u l=0.13u $ as in the clock generator
xs1n s1 cks 0 0 sg13_lv_nmos w=1u l=0.13u $ as in the clock generator
xs2p s2 s1 avdd avdd sg13_lv_pmos w=6u l=0.13u $ as in the clock generator
xs2n s2 s1 0 0 sg13_lv_nmos w=3u l=0.13u $ as in the clock generator
xs3p s3 s2 avdd avdd sg13_lv_pmos w=16u l=0.13u ng=2 $ as in the clock generator
xs3n s3 s2 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 $ as in the clock generator
xs4p strobe s3 avdd avdd sg13_lv_pmos w=48u l=0.13u ng=8 $ as in the clock generator
xs4n strobe s3 0 0 sg13_lv_nmos w=24u l=0.13u ng=4 $ as in the clock generator
xws strobe 0 cparasitic c=1p $ estimate, 65 more latch clocks at 12 fF and 200 fF of wiring

* hold phase
xd1p d1 cks avdd avdd sg13_lv_pmos w=1u l=0.13u $ as in the clock generator
xd1n d1 cks 0 0 sg13_lv_nmos w=0.5u l=0.13u $ as in the clock generator
xd2p d2 d1 avdd avdd sg13_lv_pmos w=1u l=0.13u $ as in the clock generator
xd2n d2 d1 0 0 sg13_lv_nmos w=0.5u l=0.13u $ as in the clock generator
xd3p d3 d2 avdd avdd sg13_lv_pmos w=1u l=0.13u $ as in the clock generator
xd3n d3 d2 0 0 sg13_lv_nmos w=0.5u l=0.13u $ as in the clock generator
xd4p d4 d3 avdd avdd sg13_lv_pmos w=2u l=0.13u $ as in the clock generator
xd4n d4 d3 0 0 sg13_lv_nmos w=1u l=0.13u $ as in the clock generator
xwd4 d4 0 cparasitic c=20f $ estimate, 12 um of phase-split gates at 1.75 fF/um

* equaliser, closed after the strobe until the hold begins
xq1p q1d strobe avdd avdd sg13_lv_pmos w=1u l=0.5u $ as in the clock generator
xq1n q1d strobe 0 0 sg13_lv_nmos w=0.5u l=0.5u $ as in the clock generator
xq2p q2d q1d avdd avdd sg13_lv_pmos w=1u l=0.5u $ as in the clock generator
xq2n q2d q1d 0 0 sg13_lv_nmos w=0.5u l=0.5u $ as in the clock generator
xq5pa eqn q2d avdd avdd sg13_lv_pmos w=2u l=0.13u $ as in the clock generator
xq5pb eqn d4 avdd avdd sg13_lv_pmos w=2u l=0.13u $ as in the clock generator
xq5na eqn q2d eqm 0 sg13_lv_nmos w=2u l=0.13u $ as in the clock generator
xq5nb eqm d4 0 0 sg13_lv_nmos w=2u l=0.13u $ as in the clock generator
xq6p eqd eqn avdd avdd sg13_lv_pmos w=4u l=0.13u $ as in the clock generator
xq6n eqd eqn 0 0 sg13_lv_nmos w=2u l=0.13u $ as in the clock generator
xq7p eqb eqd avdd avdd sg13_lv_pmos w=16u l=0.13u ng=2 $ as in the clock generator
xq7n eqb eqd 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 $ as in the clock generator
xweq eqb 0 cparasitic c=500f $ estimate, 234 um more of equaliser gates at 1.75 fF/um and wiring

* bias and the mirror inputs of the array
xbias avdd 0 mode ibn ibp outifa_bias
xdn ibn ibn 0 0 sg13_lv_nmos w=8u l=1u $ tail mirror input, as in the array
xcn ibn 0 cap_cmim w=26u l=26u $ as in the array, 1 pF
xdp ibp ibp avdd avdd sg13_lv_pmos w=8u l=1u $ bleed mirror input, as in the array
xcp avdd ibp cap_cmim w=26u l=26u $ as in the array, 1 pF
xmp modeb mode avdd avdd sg13_lv_pmos w=1u l=0.13u $ mode inverter, as in the array
xmn modeb mode 0 0 sg13_lv_nmos w=0.5u l=0.13u $ mode inverter, as in the array

* slice
xpre avdd 0 inp refa inn refb outp outn ibn ibp modeb eqb outifa_preamp
xlatch avdd 0 outp outn strobe q qb outifa_latch
xneighbour avdd 0 outp outn strobe nq nqb outifa_latch $ input load of the interpolating neighbour

.control
set num_threads=1
save v(outp) v(outn) v(q)

* preamp zero crossing, latches in reset
dc vramp -25m 25m 0.5m
let crossing_v = 1
meas dc crossing_v when v(outp)=v(outn)
if crossing_v < 0.5
  let preamp_offset_mv = 1000*crossing_v
  print preamp_offset_mv
  let gain = deriv(v(outp) - v(outn))
  meas dc slice_gain find gain at=crossing_v
end

* clocked ramps, each one about the result of the one before
set found = 0
if crossing_v < 0.5
  let centre = threshold + crossing_v
  set centre = "$&centre"
  set found = 1
end
foreach half $&coarse $&medium $&fine
  if $found eq 1
    set found = 0
    alter vcentre dc = $centre
    alter @vramp[pwl] = [ 0 -$&coarse $&jump -$&coarse $&jumpend -$half $&rampstart -$half $&rampend $half ]
    * with the default step limit, low-power runs stopped at a strobe edge with a
    * time step too small
    tran $&period $&tstop 0 $&maxstep
    linearize v(q)

    * decisions, read a quarter period before the next strobe
    let count = steps + 1
    let decision = v(q)[settle+1, settle+count] gt vhalf
    let index = vector(count)
    let firsthigh = vecmin(index + count*(1 - decision))
    let lastlow = vecmax(index - count*decision)

    * midpoint of the first high and the last low decision
    if decision[0] eq 0 and decision[steps] eq 1
      let middle = $centre - $half + $half*(firsthigh + lastlow)/steps
      set centre = "$&middle"
      set found = 1
    end
  end
end
if $found eq 1
  let offset_mv = 1000*($centre - threshold)
  print offset_mv
end
.endc

.end
