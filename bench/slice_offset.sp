outifa slice offset, one preamp and one latch at preamp position 31

.param mode=1
.param period={mode > 0.5 ? 4n : 16n}
.param threshold=-12.5m span=8m resolution=40u cycles=48
.param tstop={(cycles+1)*period} maxstep=1n
.csparam period={period}
.csparam tstop={tstop}
.csparam maxstep={maxstep}
.csparam span={span}
.csparam resolution={resolution}
.csparam cycles={cycles}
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
vcentre centre 0 {threshold}
vstep vd centre dc 0 pwl(0 0)
einp inpsource cm vd 0 0.5
einn innsource cm vd 0 -0.5
rinp inpsource inp 50 $ source impedance
rinn innsource inn 50 $ source impedance

.param strobe_wiring=1p $ estimate, 65 more latch clocks at 12 fF and 200 fF of wiring
.include slice_clock.inc

* slice
xpre avdd 0 inp refa inn refb outp outn ibn vbleed modeb eqb outifa_preamp
xlatch avdd 0 outp outn strobe q qb outifa_latch
xneighbour avdd 0 outp outn strobe nq nqb outifa_latch $ input load of the interpolating neighbour

.control
set num_threads=1
save v(outp) v(outn) v(q)

* preamp zero crossing, latches in reset
dc vstep -25m 25m 0.5m
let crossing_v = 1
meas dc crossing_v when v(outp)=v(outn)
if crossing_v lt 0.5
  let preamp_offset_mv = 1000*crossing_v
  print preamp_offset_mv
  let gain = deriv(v(outp) - v(outn))
  let gain_at_crossing = 0
  meas dc gain_at_crossing find gain at=crossing_v
  if gain_at_crossing gt 0
    let slice_gain = gain_at_crossing
    print slice_gain
  end
end
if crossing_v gt 0.5
  quit 1
end

* Both switching points are bisected in one transient, which stops after every decision so
* that the next level can be chosen. A low decision makes the next one a test from below and
* a high decision a test from above, so every cycle narrows one of the two brackets. Each
* decision is read, and the next level applied, 5/8 of a period into its cycle, while the
* equaliser shorts the preamp outputs.

* reset, because stop refuses times below the last value of the dc sweep
reset
let readfirst = 5*period/8
let cycle = 0
while cycle lt cycles
  let readtime = readfirst + cycle*period
  stop when time = $&readtime
  let cycle = cycle + 1
end

let level = crossing_v - span
set crossing = "$&crossing_v"
alter @vstep[pwl] = [ 0 $&level 1n $&level ]
tran $&period $&tstop 0 $&maxstep

* vectors made before the transient stay in the dc plot
let crossing = $crossing
let level = crossing - span

* A bracket end found after a large jump in level can be contradicted later, because the
* decision also depends on the level before it (about 5% of the jump). Such an end is moved
* out by a small step first, doubled each time.
let widen = span/8
let readfirst = 5*period/8
let upperlow = crossing - span
let upperhigh = crossing + span
let lowerlow = crossing - span
let lowerhigh = crossing + span
let upperlowseen = 0
let upperhighseen = 0
let lowerlowseen = 0
let lowerhighseen = 0
let side = 0
let done = 0
let cycle = 0

* A pause can come a cycle late (seen once at ss_cold), which only repeats the last level, so
* the cycle is taken from the time of the pause.
while cycle lt cycles
  let last = length(time) - 1
  let cycle = floor((time[last] - readfirst)/period + 0.5)
  let readtime = readfirst + cycle*period
  if abs(time[last] - readtime) gt 1p or cycle ge cycles
    break
  end
  let high = v(q)[last] gt vhalf

  * from below the decision moves the upper switching point's bracket
  if side eq 1
    if high
      let upperhigh = level
      let upperhighseen = 1
      if upperlow ge upperhigh
        let upperlow = upperhigh - widen
        let widen = 2*widen
        let upperlowseen = 0
      end
    else
      let upperlow = level
      let upperlowseen = 1
      if upperhigh le upperlow
        let upperhigh = upperlow + widen
        let widen = 2*widen
        let upperhighseen = 0
      end
    end
  end

  * from above it moves the lower switching point's bracket
  if side eq 2
    if high
      let lowerhigh = level
      let lowerhighseen = 1
      if lowerlow ge lowerhigh
        let lowerlow = lowerhigh - widen
        let widen = 2*widen
        let lowerlowseen = 0
      end
    else
      let lowerlow = level
      let lowerlowseen = 1
      if lowerhigh le lowerlow
        let lowerhigh = lowerlow + widen
        let widen = 2*widen
        let lowerhighseen = 0
      end
    end
  end

  * next level, an unseen bracket end is tested once the bracket is narrow
  let upperdone = (upperhigh - upperlow le resolution) and upperlowseen and upperhighseen
  let lowerdone = (lowerhigh - lowerlow le resolution) and lowerlowseen and lowerhighseen
  if upperdone and lowerdone
    let done = 1
    break
  end
  let present = level
  if high
    let side = 2
    let level = lowerhigh
    if lowerhighseen
      let level = lowerlow
    end
    if lowerhigh - lowerlow gt resolution
      let level = (lowerlow + lowerhigh)/2
    end
  else
    let side = 1
    let level = upperlow
    if upperlowseen
      let level = upperhigh
    end
    if upperhigh - upperlow gt resolution
      let level = (upperlow + upperhigh)/2
    end
  end

  let edge = readtime + 10p
  let edgeend = readtime + 60p
  alter @vstep[pwl] = [ 0 $&present $&edge $&present $&edgeend $&level ]
  let cycle = cycle + 1
  resume
end

if done
  let upper = (upperlow + upperhigh)/2
  let lower = (lowerlow + lowerhigh)/2
  let offset_mv = 500*(upper + lower)
  let hysteresis_mv = 500*(upper - lower)
  let search_cycles = cycle + 1
  print offset_mv hysteresis_mv search_cycles
end
if done eq 0
  echo "slice search did not converge"
  quit 1
end
.endc

.end
