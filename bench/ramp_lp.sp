outifa_adc, low-power mode, 40-sample full-scale ramp

.param vdd=1.2 mode=0
.param tsample=16n nsamp=40 skip=8 vlow=-0.45 vhigh=0.45
.include ../spice/outifa_adc.spice
.include ramp.inc

.end
