outifa_bias start-up from a 0 V supply

.param vdd=1.2 mode=1
.param tramp=10u twait=2u
.param tstop={tramp + 4u}
.csparam tstop={tstop}

* supply ramp, mode pin static
vavdd avdd 0 pwl(0 0 {tramp} {vdd})
vmode mode 0 {mode*vdd}

xdut avdd 0 mode ibn ibp outifa_bias

* loads: the preamp array's tail mirror input and the common-mode loop, whose amplifier takes the bleed
* current as its tail, with the array's bleed-gate capacitor on the loop's output
vmeasn ibn ibnload 0
xdn ibnload ibnload 0 0 sg13_lv_nmos w=8u l=1u
xcn ibnload 0 cap_cmim w=26u l=26u
vmeasp ibpload ibp 0
vref ref 0 {0.6+31*6.25m}
xcm avdd 0 ref ibnload ibpload vbleed mode outifa_cm_loop
xcp avdd vbleed cap_cmim w=26u l=26u

.control
set num_threads=1
save v(avdd) i(vmeasn) i(vmeasp) @n.xdut.xn1.nsg13_lv_nmos[ids]
tran 20n $&tstop 0 20n
* codes are declared valid twait after avdd reaches 1.08 V, so the core must be up by then
meas tran tvalid when v(avdd)=1.0799 rise=1
let tcheck = tvalid + 2u
meas tran iref find @n.xdut.xn1.nsg13_lv_nmos[ids] at=$&tcheck
meas tran itail find i(vmeasn) at=$&tcheck
meas tran ibleed find i(vmeasp) at=$&tcheck
meas tran vcheck find v(avdd) at=$&tcheck
set vcheck = $&vcheck

* a slow ramp is still rising at tcheck, so the settled current is taken at that supply from a dc sweep
dc vavdd 0.9 1.4 5m
meas dc istatic find @n.xdut.xn1.nsg13_lv_nmos[ids] at=$vcheck
let iref_ua = tran1.iref*1e6
let tail_ua = tran1.itail*1e6
let bleed_ua = tran1.ibleed*1e6
let settle_pct = 100*(tran1.iref/istatic - 1)
print iref_ua tail_ua bleed_ua settle_pct
.endc

.end
