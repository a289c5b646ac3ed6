outifa_adc, fast mode, 128-sample coherent sine at 61/128 of the clock, -1 dBFS

.param vdd=1.2 mode=1
* nsamp and phase are set for each segment when the record is run in parts side by side
.param tsample=4n nsamp=128 skip=7 phase=0
.param fin={61/(128*tsample)}
.param amplitude=0.3565 $ differential peak, 1 dB under the 0.4 V full scale
.include ../spice/outifa_adc.spice
.include chip.inc

* phase in degrees at time 0
vinp inpsrc 0 sin(0.8 {amplitude/2} {fin} 0 0 {phase})
rinp inpsrc inp 50
vinn innsrc 0 sin(0.8 {-amplitude/2} {fin} 0 0 {phase})
rinn innsrc inn 50

.control
set num_threads=1
* ngspice lowers trtol to 1 whenever an XSPICE device is present, which doubles the time points
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(dclk) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(xdut.phi)
tran 100p $&tstop 0 250p
wrdata sine.dat v(dclk) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(xdut.phi)
.endc

.end
