outifa_adc, fast mode, 20-sample full-scale ramp

.param vdd=1.2 mode=1
.param tsample=4n nsamp=20 skip=7 vlow=-0.4 vhigh=0.4
.include ../spice/outifa_adc.spice
.include ramp.inc

.end
