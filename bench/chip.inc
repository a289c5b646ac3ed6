* the converter and its supply, mode, reset, clock and references, shared by the full-chip decks
* tsample, nsamp and skip come from the deck that includes this; inp and inn are driven there

.param tclk=4n
.param trst={4*tsample + 3n - 2n*mode}
.param tstop={(skip + nsamp + 2)*tsample}
.param tcount={skip*tsample}
.csparam tstop={tstop} tcount={tcount} supply={vdd}

* full-chip runs are too long at the kit's usual tolerances, so the truncation error is relaxed here
* KLU gives the same waveforms in less time; it must stay out of .noise decks. Its first, plain
* Newton attempt at the operating point can meet a singular matrix (the sine deck with the input at
* its peak), so the operating point starts with gmin stepping, which it needed anyway.
.options reltol=1e-3 klu noopiter

* supplies, mode, reset
vavdd avdd 0 {vdd}
vcvdd cvdd 0 {vdd}
vmode mode 0 {mode*vdd}
vrst rstsrc 0 pwl(0 0 {trst} 0 {trst + 50p} {vdd})
rrst rstsrc rst_n 50

* clock and references from 50 ohm, 50 ps edges
* the clock starts high, so that in fast mode the operating point is found in track with the held nodes driven
vclk clksrc 0 pulse({vdd} 0 3n 50p 50p {tclk/2 - 50p} {tclk})
rclk clksrc clk 50
vreft reftsrc 0 1.0
rreft reftsrc reft 50
vrefb refbsrc 0 0.6
rrefb refbsrc refb 50

xdut avdd cvdd 0 inp inn reft refb clk mode rst_n code0 code1 code2 code3 code4 code5 dclk outifa_adc
