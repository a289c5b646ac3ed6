outifa preamp array, static thresholds from a dc sweep, fast mode

.param vdd=1.2 mode=1
.include dc_sweep.inc

.end
