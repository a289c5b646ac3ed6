outifa preamp array, static thresholds from a dc sweep, low-power mode

.param vdd=1.2 mode=0
.include dc_sweep.inc

.end
