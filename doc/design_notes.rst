Design notes
============

Each note records a failure met while the first cut was built, what caused it and what was
changed. Figures name the run that gave them. All are from the schematic.

Preamp gain below the plan
--------------------------

The plan sets the preamp gain at 4 before averaging from (gm/Id)(D/2) with bleeds. The first
preamp (16 um x 0.5 um input devices, 7 kOhm loads, 64 uA bleeds) gave 3.0 at tt and 2.7 at
ss_hot in a DC sweep of one preamp. The cause is output conductance: each output node carries
the drains of two input devices (35 uS each at L = 0.5 um) and a bleed at the edge of saturation
(37 uS), against 143 uS for R_L, so the node resistance is about 4 kOhm rather than 7 kOhm.
Longer input devices lose as much gm/Id as they gain in output resistance at equal area. The
gain was left at about 3. The array's latch-input gain is 3.1 at tt and 2.8 at ss_hot
(``dc_fast``), and the slice offset sigma is at most 3.84 mV against 4.0 mV in the CI run of
commit 7b803f6, a thin margin that the latch note below explains.

Bias core stuck in triode
-------------------------

The first constant-gm core used 4 um x 2 um PMOS mirrors. Their gate-source voltage of about
1 V left the k = 8 NMOS with 50 mV across it, so the core current hardly followed R_S
(a 40% change in R_S moved it by 10%). The PMOS mirrors were widened to 16 um and the unit
NMOS to 4 um. The core now gives 19 to 27 uA over 0 to 85 C at tt after a supply ramp from
0 V (``bias_startup``).

Track-and-hold phase after the strobe
-------------------------------------

With a 24 fF delay capacitor, the track phase started 407 ps after the strobe at ss_cold,
leaving 1.59 ns of hold against the 1.7 ns budget. Without the capacitor it is 295 ps at
ss_cold, 185 ps at tt and 123 ps at ff_cold, measured on the clock generator alone with
lumped loads. The ff_cold figure is below the 150 ps of the plan. It still follows the latch
strobe, whose regeneration is faster at that corner too.

Phase alignment of phi and phib
-------------------------------

The two track-and-hold phases cross within 15 to 27 ps at tt and ff_cold but up to 73 ps apart
at ss_cold, against 10 ps in the plan. A matched pass gate in the phib path and cross-coupled
inverters between the two drivers were not enough at the slow corner. These figures are from the
clock generator alone with lumped loads; with the track-and-hold's own load and drivers sized like
the clock generator's, the ``th`` bench saw 8 to 10 ps at tt. No bench measures the alignment in
the full chip yet, so it stays open and listed.

Held input pulled toward mid-scale during hold
----------------------------------------------

The first full-chip ramp at tt converted a full-scale ramp to codes 6 to 57 only. The held
differential voltage fell by a fifth of its value within 0.5 ns of the start of each hold
(from -0.405 V to -0.310 V for a -0.40 V input). The preamp outputs swing during the hold,
and the drain overlap of the input devices couples that swing back onto the hold capacitors.
For inputs near full scale the overdriven output fell far enough to push the input device on
the 1.0 V side into triode, which couples much harder.

Two changes fixed it, measured on a short bench of clock generator, track-and-hold, ladder and
preamp array: a cap_cmim of 2.7 um x 2.7 um from each input gate to the opposite output
(Miller neutralisation, also on the tap inputs so that the ladder is not kicked), and a pair of
long-channel NMOS diodes across each preamp's outputs that limit the overdriven swing. The
hold error at the strobe went from 97 mV to 4.6 mV at -0.40 V and from 41 mV to -1.6 mV at
-0.20 V. The array gain fell from 3.20 to 3.13 at tt. The 11-sample ramp at tt then gave
codes 0 to 63.

Full-chip CPU time
------------------

The first 20-cycle full-chip run at tt (with a stand-in track-and-hold) took 990 s, 49 s a
cycle, against 8 s in the plan. It took 718 timepoints a cycle at reltol = 1e-4 with a maximum
step of 20 ps, and ngspice lowers trtol to 1 whenever XSPICE devices are present. Each PSP
evaluation costs about 9 us. The ramp benches run at reltol = 1e-3 with a maximum step of
250 ps; a 20-cycle run with the final track-and-hold then took 9.7 minutes, 29 s a cycle. In the
CI run of commit 7b803f6 ``ramp_fast`` took 63 to 70 minutes a corner and the whole CI run
81 minutes.

Raising trtol back to 7 (``set xtrtol=7``) made Icarus report a time reversal every few
cycles. The cause was the encoder's 10 ps output delay under d_cosim, shorter than the analog
step. When the encoder's output changes inside an accepted step, d_cosim cuts that step back to
3 ps after the encoder's own time. If ngspice then rejects the shortened step, the next attempt
lies before the time that Icarus has already reached. With the output delay at 300 ps, longer
than the largest step, an output is always scheduled ahead and no step is cut back. The codes
still change 0.3 ns after the rising edge of dclk, far from the mid-period instant at which
they are read.

With that delay, trtol at 7 and ``.options klu``, a 9-cycle fast-mode run at tt took 158 s of
CPU against 308 s before (1,114 accepted timepoints against 2,241), on the same netlists, with
the same codes and power within 0.01% and no error line; trtol at 7 with the old delay gave two
time-reversal errors in the same run. A 13-sample low-power run at tt took 451 s with no error
line. KLU alone gave 0.85 of the time in the overdrive bench (0.78 there, the same shift to
0.1 uV).
Encoder under d_cosim
---------------------

Icarus under d_cosim (ivlng) carries at most 32 bits a port and silently garbles wider ports,
so the wrapper has one port a signal group rather than one input vector. The adc_bridge gives
an unknown value between its in_low and in_high, and the encoder took 0 to x to 1 as two
clock edges, so both thresholds are set at half the supply. XSPICE bridges and d_cosim each
default to 1 ns of delay, so every delay is set explicitly (10 ps in the input bridges, 300 ps in
d_cosim for the reason in the note above, 20 ps edges out). ngspice lowers the
case of the quoted sim_args path, so the project path must be lower case when a deck names the
compiled design directly (signoff links it into the run folder instead).

Overdrive memory at ss_hot
--------------------------

The ``overdrive`` bench alternates full-scale overdrive with an input 4 mV above threshold 31
and compares the latch-input difference at the strobe with that of a steady input. Without the
equaliser the preamp output kept 3.4 mV (input-referred) of the previous overdrive at tt, as the
second review predicted. With a 2 um equaliser the shift was -0.79 mV at tt but 2.9 mV at ss_hot,
because the equaliser's on-resistance at 1.08 V and 85 C left part of the overdriven swing when
the hold began. A 6 um equaliser, and a driver twice as wide for its gate line, brought the
shift to -1.01 mV at ss_hot, -0.38 mV at tt, -0.44 mV at ss_cold and 0.03 mV at ff_cold
(``signoff sim ... overdrive``, every corner).

Operating point in hold
-----------------------

Benches whose clock started low found the operating point with the track-and-hold in hold, so
the hold capacitors and boost nodes floated, and the operating point failed or fell back to a
transient one. Every clocked bench now starts its clock high, so the operating point is found in
track in fast mode, and ngspice's rshunt option (1 TOhm to ground at every node) keeps floating
nodes defined. At 1 pA the droop it adds over a 8 ns hold is below 10 nV.

Track-and-hold bootstrap
------------------------

The first bootstrap drove the switch gate to only 0.88 V above the input at tt, because the
pull-up on the gate of the boost PMOS fought the turn-on device as tracking began and drained
the boost capacitor. That pull-up was made weak and the boost capacitor enlarged to 1.2 pF.
At hold start the gate pull-down then dragged the boost capacitor through the boost PMOS, which
kicked the input through the bottom-plate switch while the main switch was still closed
(8.3 mV common-mode and 2.0 mV differential pedestal at tt). A 40 fF capacitor from phib onto
the boost PMOS gate now turns that device off first. A larger kick lagged the boost PMOS gate
behind the bottom plate at track start and put 1.4 V across it, so the kick, the device and
its keeper were sized together. The bottom-plate reset was at first driven from a delayed phase
and stayed on as tracking began; it is now a NOR of phi and delayed phi.

Track bandwidth at the slow corners
-----------------------------------

With the array load and the 50 ohm source the track bandwidth is 713 MHz at tt and 793 MHz at
ff_cold, but 620 MHz at ss_cold and 589 MHz at ss_hot against 700 MHz (``th``, each corner). An
ideal 5 ohm switch gives 982 MHz at ss_cold, so the switch is the limit. A 48 um switch reached
686 MHz and pushed the differential pedestal to 1.21 mV at ff_cold, over its 1 mV budget, so the
36 um switch was kept and the bandwidth row stays open.

Latch offset and hysteresis
---------------------------

The slice bench (``slice_offset``) ramps the input in three passes of decreasing step around the
preamp zero crossing and reports the midpoint of the first high and last low decision. Two latch
faults showed up in it. The latch holds its last decision over about +-10 mV at its inputs
(+-2.9 mV at the slice input, tt, fast mode) because the NAND set-reset latch loads the two
StrongARM outputs differently depending on its stored state. Equal inverters between the
StrongARM outputs and the set-reset latch removed it in a trial copy (threshold from +3.0 mV to
-0.1 mV at tt). The latch offset alone is 8.7 mV sigma (10 samples, tt) against the 3.5 mV budget,
because the 2 um x 0.13 um regeneration devices (7.6 mV of threshold sigma each) were left out of
the budget; four times their area gave 5.5 mV for the same draws. With 30 fixed-seed samples the
slice sigma is 3.63 mV at tt, 3.28 mV at ss_hot and 3.74 mV at ss_cold in fast mode, and 2.9 to
3.1 mV in low-power mode, so the row is met, but earlier sets of draws on earlier netlists gave
4.1 to 4.4 mV. Both latch fixes add devices to the full-chip runs and are left for the mismatch
work that follows this first cut.

Dummy latch loads
-----------------

The four dummy latches loaded op0 and on64 twice but on0 and op64 once, so each end dummy's two
outputs carried unequal kickback. Each end now has three dummy latches, so that the end preamp's
outer output and both outputs of the end dummy see two latch inputs each. Five inputs can't be
shared in pairs among three nodes, so the sixth input at each end is grounded. The array has 69
latches.

Bias start-up over other supply ramps
-------------------------------------

The start-up row was shown for a 10 us supply ramp only. With a 1 ms ramp, AVDD is still
rising 2 us after it passes 1.08 V, and the core current there (18.2 uA at tt and 0 C) lay
3.9% under its value at 1.2 V, which the bench took as a settling error. The core follows the
supply at about 33% a volt, so the bench now compares the current with a DC sweep of the same
circuit at the supply of that instant. The core is settled within 0.01% for 100 ns, 10 us and
1 ms ramps at 0 and 85 C (``bias_startup``, tt, and the crossings).
