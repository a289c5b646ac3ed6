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
* the clock generator's share is the sum of its pmos devices that source from avdd, so this list follows outifa_clkgen
save v(dclk) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) i(vavdd) @n.xdut.xclk.xi1p.nsg13_lv_pmos[ids] @n.xdut.xclk.xi2p.nsg13_lv_pmos[ids] @n.xdut.xclk.xf1.xm1p.nsg13_lv_pmos[ids] @n.xdut.xclk.xf1.xm2p.nsg13_lv_pmos[ids] @n.xdut.xclk.xf1.xs1p.nsg13_lv_pmos[ids] @n.xdut.xclk.xf1.xs2p.nsg13_lv_pmos[ids] @n.xdut.xclk.xf2.xm1p.nsg13_lv_pmos[ids] @n.xdut.xclk.xf2.xm2p.nsg13_lv_pmos[ids] @n.xdut.xclk.xf2.xs1p.nsg13_lv_pmos[ids] @n.xdut.xclk.xf2.xs2p.nsg13_lv_pmos[ids] @n.xdut.xclk.xmp.nsg13_lv_pmos[ids] @n.xdut.xclk.xa1.xpa.nsg13_lv_pmos[ids] @n.xdut.xclk.xa1.xpb.nsg13_lv_pmos[ids] @n.xdut.xclk.xa2.xpa.nsg13_lv_pmos[ids] @n.xdut.xclk.xa2.xpb.nsg13_lv_pmos[ids] @n.xdut.xclk.xa3.xpa.nsg13_lv_pmos[ids] @n.xdut.xclk.xa3.xpb.nsg13_lv_pmos[ids] @n.xdut.xclk.xq5.xpa.nsg13_lv_pmos[ids] @n.xdut.xclk.xq5.xpb.nsg13_lv_pmos[ids] @n.xdut.xclk.xs1p.nsg13_lv_pmos[ids] @n.xdut.xclk.xs2p.nsg13_lv_pmos[ids] @n.xdut.xclk.xs3p.nsg13_lv_pmos[ids] @n.xdut.xclk.xs4p.nsg13_lv_pmos[ids] @n.xdut.xclk.xd1p.nsg13_lv_pmos[ids] @n.xdut.xclk.xdb.nsg13_lv_pmos[ids] @n.xdut.xclk.xd2p.nsg13_lv_pmos[ids] @n.xdut.xclk.xe1p.nsg13_lv_pmos[ids] @n.xdut.xclk.xphp.nsg13_lv_pmos[ids] @n.xdut.xclk.xpbp.nsg13_lv_pmos[ids] @n.xdut.xclk.xkap.nsg13_lv_pmos[ids] @n.xdut.xclk.xkbp.nsg13_lv_pmos[ids] @n.xdut.xclk.xq1p.nsg13_lv_pmos[ids] @n.xdut.xclk.xq2p.nsg13_lv_pmos[ids] @n.xdut.xclk.xq6p.nsg13_lv_pmos[ids] @n.xdut.xclk.xq7p.nsg13_lv_pmos[ids] @n.xdut.xclk.xk1p.nsg13_lv_pmos[ids]
tran 100p $&tstop 0 250p
let iclkgen = @n.xdut.xclk.xi1p.nsg13_lv_pmos[ids] + @n.xdut.xclk.xi2p.nsg13_lv_pmos[ids] + @n.xdut.xclk.xf1.xm1p.nsg13_lv_pmos[ids] + @n.xdut.xclk.xf1.xm2p.nsg13_lv_pmos[ids] + @n.xdut.xclk.xf1.xs1p.nsg13_lv_pmos[ids] + @n.xdut.xclk.xf1.xs2p.nsg13_lv_pmos[ids] + @n.xdut.xclk.xf2.xm1p.nsg13_lv_pmos[ids] + @n.xdut.xclk.xf2.xm2p.nsg13_lv_pmos[ids] + @n.xdut.xclk.xf2.xs1p.nsg13_lv_pmos[ids] + @n.xdut.xclk.xf2.xs2p.nsg13_lv_pmos[ids] + @n.xdut.xclk.xmp.nsg13_lv_pmos[ids] + @n.xdut.xclk.xa1.xpa.nsg13_lv_pmos[ids] + @n.xdut.xclk.xa1.xpb.nsg13_lv_pmos[ids] + @n.xdut.xclk.xa2.xpa.nsg13_lv_pmos[ids] + @n.xdut.xclk.xa2.xpb.nsg13_lv_pmos[ids] + @n.xdut.xclk.xa3.xpa.nsg13_lv_pmos[ids] + @n.xdut.xclk.xa3.xpb.nsg13_lv_pmos[ids] + @n.xdut.xclk.xq5.xpa.nsg13_lv_pmos[ids] + @n.xdut.xclk.xq5.xpb.nsg13_lv_pmos[ids] + @n.xdut.xclk.xs1p.nsg13_lv_pmos[ids] + @n.xdut.xclk.xs2p.nsg13_lv_pmos[ids] + @n.xdut.xclk.xs3p.nsg13_lv_pmos[ids] + @n.xdut.xclk.xs4p.nsg13_lv_pmos[ids] + @n.xdut.xclk.xd1p.nsg13_lv_pmos[ids] + @n.xdut.xclk.xdb.nsg13_lv_pmos[ids] + @n.xdut.xclk.xd2p.nsg13_lv_pmos[ids] + @n.xdut.xclk.xe1p.nsg13_lv_pmos[ids] + @n.xdut.xclk.xphp.nsg13_lv_pmos[ids] + @n.xdut.xclk.xpbp.nsg13_lv_pmos[ids] + @n.xdut.xclk.xkap.nsg13_lv_pmos[ids] + @n.xdut.xclk.xkbp.nsg13_lv_pmos[ids] + @n.xdut.xclk.xq1p.nsg13_lv_pmos[ids] + @n.xdut.xclk.xq2p.nsg13_lv_pmos[ids] + @n.xdut.xclk.xq6p.nsg13_lv_pmos[ids] + @n.xdut.xclk.xq7p.nsg13_lv_pmos[ids] + @n.xdut.xclk.xk1p.nsg13_lv_pmos[ids]
meas tran iavdd avg i(vavdd) from=$&tcount to=$&tstop
meas tran iclk avg iclkgen from=$&tcount to=$&tstop
let avdd_power_mw = -iavdd*supply*1e3
let clkgen_power_mw = iclk*supply*1e3
print avdd_power_mw clkgen_power_mw
wrdata ramp.dat v(dclk) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
.endc
