outifa_adc, fast mode, slow ramp across the middle 17 thresholds, a tenth of an LSB a sample

.param vdd=1.2 mode=1
.param tsample=4n nsamp=176 skip=7 vlow=-0.11 vhigh=0.10875
.include ../spice/outifa_adc.spice
.include ramp.inc

.end
