* ramp source and measurements, shared by ramp_fast and ramp_lp
* vlow and vhigh come from the deck that includes this

.include chip.inc

.param tfirst={(skip - 2)*tsample + 3.6n}
.param tlast={tfirst + (nsamp - 1)*tsample}

* ramp held at the bottom until the first counted sample
vinp inpsrc 0 pwl(0 {0.8 + vlow/2} {tfirst} {0.8 + vlow/2} {tlast} {0.8 + vhigh/2} {tstop} {0.8 + vhigh/2})
rinp inpsrc inp 50
vinn innsrc 0 pwl(0 {0.8 - vlow/2} {tfirst} {0.8 - vlow/2} {tlast} {0.8 - vhigh/2} {tstop} {0.8 - vhigh/2})
rinn innsrc inn 50

.control
set num_threads=1
* ngspice lowers trtol to 1 whenever an XSPICE device is present, which doubles the time points
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(dclk) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) i(vavdd) i(vcvdd)
tran 100p $&tstop 0 250p
meas tran iavdd avg i(vavdd) from=$&tcount to=$&tstop
meas tran iclk avg i(vcvdd) from=$&tcount to=$&tstop
let avdd_power_mw = -(iavdd + iclk)*supply*1e3
let clkgen_power_mw = -iclk*supply*1e3
print avdd_power_mw clkgen_power_mw
wrdata ramp.dat v(dclk) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
.endc
