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
line. KLU alone took 0.78 of the time in the overdrive bench, with the same shift to 0.1 uV.

Whole 137-cycle ``ramp_fast`` runs on one snapshot of the netlists (schematic array), four at a
time on a machine loaded to about 10 runs on 8 cores, compare the two settings:

.. list-table::
   :header-rows: 1

   * - Corner
     - CPU, old settings
     - CPU, new settings
     - Accepted timepoints, old and new
     - Codes that differ
   * - tt
     - 4,646 s (33.9 s a cycle)
     - 2,323 s (17.0 s a cycle)
     - 36,173 and 17,619
     - 5 of 128, each by one code
   * - ss_cold
     - 4,534 s
     - 2,377 s (17.4 s a cycle)
     - 35,691 and 17,020
     - 1 of 128, by one code

Neither run has an error line, and both see all 64 codes with the same power to 0.02%. The
ramp rises half an LSB a sample, so samples fall close to thresholds, and the runs differ only
there. At reltol = 1e-3 the held voltage is solved to about 1 mV in either setting, so neither
set of codes is the more accurate one, but the codes are not the same, which the rule for this
change asked of it. The new settings are kept, because the old ones cost twice the time, and
the question of a reference run at a tighter reltol stays open. Scaled by the 1.17 that the
loaded machine cost against the 29 s measured before on an idle core, a fast cycle of the first
cut costs about 14.5 s on an idle core.

The repairs of this work add devices to every full-chip run: two inverters in each latch, two
more dummy latches, the bootstrap and clock-generator changes, and the extracted array, whose
parallel fingers are merged (1,226 MOS instances to 508) but whose 5,543 wiring capacitors stay.
In the clean-clone CI run of commit 6f43b88, with eight ramp runs on eight cores,
``ramp_fast`` took 2,810 to 3,088 s a corner (21 to 23 s a cycle) and ``ramp_lp`` 1,878 to
1,981 s. The 15 s a cycle of the plan is missed by about a third.
That CI run took 78 minutes of wall time and about 560 core-minutes on 8 cores (the CPU of its
process tree, sampled every 20 s), against the 75 minutes aimed at. The eight ramp runs started
first and held every core for 31 to 33 minutes; the slice, DC, track-and-hold and clock
generator runs filled the cores after the low-power ramps ended, and the drawn array's own
configuration, with its planted fault, took the last 5 minutes.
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

Latch regeneration devices and decision time
--------------------------------------------

At 0.13 um the regeneration devices dominated the latch offset, because the kit's 2 nm length
spread does not shrink with area: four times the width took the latch alone only from 8.0 to
7.3 mV (20 samples, tt, on a latch fed from 3 kOhm and 100 fF). At 0.26 um they count far less.
The input pair was made wide and short (10 um x 0.3 um, the same 3 um2) rather than long,
because a longer pair takes its channel charge from the supply every cycle (0.6 to 0.8 um cost
3.3 uA a latch for 0.26 mV). The latch alone is about 4.3 mV against the 3.5 mV of the plan,
and reaching 3.5 mV would take about 2.5 times its power. The slice sigma is 2.96 to 3.29 mV
(30 samples, every corner and mode, ``signoff sim ... slice_offset``). The long run at the worst
corner (``make offset-long``: ff_cold, fast mode, 200 samples, 6,047 s of CPU, on commit 75e7079)
gives 3.46 mV, so the 3.3 mV design target is missed while the 4.0 mV limit holds with 0.54 mV
to spare; the 30 samples of CI gave 3.26 mV at that corner. Each latch now takes 26.8 uA at tt (2.15 mW for the array against 2.1 mW in the plan).
From 1 mV the decision takes 438 ps at tt but 787 ps at ss_cold against 0.5 ns, because at
1.08 V and 0 C both core outputs sit near 0.47 V, where neither cross-coupled pair has much
overdrive. That budget is not met. The hold still ends after every latch has started to
regenerate.

Equal inverters and the slice search
------------------------------------

With equal inverters on the StrongARM outputs and a NOR set-reset latch behind them, the
hysteresis is -0.08 to 0 mV at the slice input at every corner in both modes (30 samples).
The slice bench bisects both switching points in one transient, which stops after every
decision to choose the next level, and prints their midpoint and half-difference. An initial
bracket of +-4 mV was too narrow for a sample 3.7 sigma out, so it is +-8 mV with 48 decisions
at most. A pause came one cycle late in 2 of 186 runs, so the cycle is now taken from the time
of the pause. A decision moves by about 4% of the jump from the level before (0.08 mV for
2 mV), which gives the small negative readings of hysteresis. One slice run costs about 23 s
against 45 s before. In the ngspice control language ``>`` inside ``let`` redirects output, so
comparisons are written ``gt`` and ``lt``.

Track-and-hold on the chip's own clock stack
--------------------------------------------

On the chip's own clock generator, with eqb working and the latch array on the strobe, the
track-and-hold showed what the stand-in bench had hidden. At ss_cold the strobe comes about
0.9 ns after the clock edge, so the bench's fixed-time input steps landed inside the hold and
read +0.4 V as 0.314 V; the steps now come 1.2 ns after the clock. phib carries about 2.3 times
the load of phi, which put the two crossings 17 to 31 ps apart, so the phib driver is wider
(36 um and 23.4 um against 32 um and 16 um): 4.6 to 7.1 ps now. A gate chain varies about 2.4
times between ff_cold and ss_cold, so it can't both reopen the track-and-hold 150 ps after the
strobe at ff_cold and leave 1.7 ns of hold at ss_cold. The track delay is now an rppd and
cap_cmim pair between two stiff inverters, with a PMOS that bypasses it on the hold edge:
reopening 182 ps (ff_cold) to 342 ps (ss_cold), hold 1.85 ns at least. KLU with reltol 1e-3
stopped with a time step too small at ss_cold, so the bench runs without KLU at trtol 20, whose
accuracy against the default tolerances was not checked.

The held difference at the strobe still departs from a straight line by 2.9 to 3.9 mV at tt and
the slow corners (0.37 mV at ff_cold), and HD3 at ss_hot is -37.2 dBc, because the preamp
outputs swing after the hold edge and couple back through the partly neutralised input
devices. The track bandwidth is 511 to 532 MHz at the slow corners: the hold nodes carry about
3.1 to 3.5 pF with the array, so even an ideal switch gives about 900 MHz behind 50 ohm.

Bootstrap stress
----------------

The pull-down cascode of the bootstrap saw 1.61 V across drain and source at ff_cold, because a
cascode whose gate sits at AVDD only conducts with the input plus a threshold across it. It is
now a diode in series with a cascode, 0.88 V at most, and a small device (xm13) shorts the diode
in hold so that the switch gate ends at 0.02 V. A first version of that device went to the bottom
plate and left 0.07 to 0.23 V at ss_cold.

The th bench then took its terminal pairs from a hand-kept list, which still named the first
terminals of xm13 and so missed its gate-source voltage. ``th_post`` now takes the pairs from the
netlist itself: it follows the deck's hierarchy to the one instance of outifa_th, and takes the
peak of gate-source, gate-drain and drain-source of every MOS device, and of the voltage across
every cap_cmim, from 5 ns on, out of a record of every node of the T/H that the bench writes
(``th_nodes.dat``). A node missing from the record or a device model it does not know fails the
run. The estimated wiring capacitors are not devices and are left out, and so are the bulk pairs,
since the gate of any bootstrapped NMOS switch sits at the input plus AVDD over a grounded body.
On the node record of commit 30d2e73 at ss_hot it gives 1.499 V across gate and drain of xm6n, as
the hand list did, and 1.352 V gate-source on xm13n (``signoff sim signoff/outifa.toml th
--corner ss_hot --samples 0`` with the node record added, 542 s of CPU).

Both came from pass_p at the hold edge. The kick capacitor and xm5, whose source was the top
plate, lifted pass_p toward the input plus AVDD while the bottom plate still sat at the input, so
pass_p reached 1.48 V at ss_hot with phi already low on the gate of xm6 and pull_p already near
ground under xm13. Now xm5 pulls pass_p to AVDD, a cascode (xm14, gate at AVDD) keeps pass_p off
the drain of xm6, and xm6 and xm14 are 4 um each, twice the single device they replace, since they
conduct in series. The kick capacitor was tried at 20, 30 and 40 fF in a deck of the T/H and the clock
generator alone with 1.7 pF on each hold node (not kept): at 40 fF xm13 still saw 1.34 V at
ss_cold, at 20 fF HD3 at ss_hot on the th bench with its former loads was 0.36 dB worse than
before (-38.06 against -38.42 dBc), and 30 fF is kept.
With the whole T/H now checked, the phase inverter that drives phi_late turned out too small, as
the gates of xrp2 and xrn2 pulled phi_late below ground at ff_cold, so that inverter is four
times wider and the one before it twice.

.. list-table:: th bench, 30 fF kick capacitor, shared front end (``signoff sim signoff/outifa.toml th --corner C --samples 0`` on commit b3986cd, 2026-12-22)
   :header-rows: 1

   * - Corner
     - Peak voltage, device and pair
     - HD3
     - Residue
     - Bandwidth
     - Crossing
     - Reopen
     - Hold
     - CPU
   * - tt
     - 1.297 V, xlbp drain-source
     - -45.0 dBc
     - 3.55 mV
     - 578 MHz
     - 6.23 ps
     - 235 ps
     - 1.90 ns
     - 474 s
   * - ss_hot
     - 1.228 V, xlbp drain-source
     - -38.2 dBc
     - 4.56 mV
     - 474 MHz
     - 6.74 ps
     - 301 ps
     - 1.87 ns
     - 460 s
   * - ss_cold
     - 1.255 V, xlbp drain-source
     - -48.0 dBc
     - 2.59 mV
     - 478 MHz
     - 3.96 ps
     - 344 ps
     - 1.84 ns
     - 478 s
   * - ff_cold
     - 1.401 V, xlbp drain-source
     - -62.9 dBc
     - 0.32 mV
     - 659 MHz
     - 7.21 ps
     - 182 ps
     - 1.93 ns
     - 462 s

Before the change (CI run of commit 52d1dbe) the figures were 1.499 V, -38.4 dBc, 4.62 mV,
456 MHz, 7.09 ps, 301 ps and 1.87 ns at ss_hot, and HD3 was -45.1, -47.4 and -64.7 dBc and the
residue 3.47, 2.34 and 0.29 mV at tt, ss_cold and ff_cold. With the bench's former loads the new
T/H alone gives HD3 -45.21 dBc and a residue of 3.41 mV at tt, and 2.33 mV at ss_cold, so there
it is as good as before, and the losses at tt and ss_cold in the table come from the converter's
loads (front end shared with the converter, below). HD3 at ss_hot is 0.24 dB worse, less than the
0.3 dB that KLU alone moved it (CPU of the sign-off, below), and at tt it now meets -45 dBc by
0.003 dB.

ff_cold is still missed: 34 devices of the T/H see 1.32 to 1.40 V there, each from a coupling
overshoot a few tens of picoseconds long on a clock edge. The clock generator's phi overshoots
AVDD by up to 24 mV at 1.32 V, so every device with phi on its gate and a rail on its source
exceeds 1.32 V whatever the T/H does (xrn1, 1.344 V gate-source). Inside the T/H, the bottom plate
dips 80 mV below ground as tracking starts, because the switch gate draws charge from the boost
capacitor after xm4 has let the bottom plate go and before xm9 holds it at the input, which puts
1.39 V gate-source on xm6. phi_late and the source of the pull-down cascode (cascode_p) dip 65 to
80 mV below ground on the edges of their neighbours, which puts 1.38 to 1.40 V on xlbp, xrp2,
xrn2 and xm12. In the T/H-only deck phi_late dipped 130 mV before its inverters were widened.

Device stress over the front end and the clock generator
--------------------------------------------------------

The th bench now judges every device of outifa_front (T/H, ladder, preamp array, latch array and
bias) and of outifa_clkgen against the 1.32 V limit, through ``measurements.device_stress``, in
place of the T/H-only check of ``th_post``. The script reads the deck that the run simulated
(``run.sp`` and ``cells.spice`` in the run folder), follows the hierarchy from the instances xfront
and xclk down to the kit's devices, and so takes the extracted preamp array with its own device
names and nets. The voltages come from a binary raw file
of every node (``save nointernals``, which leaves out the three model-internal nodes of each PSP
device). An unknown device model, an element other than a wiring R or C, a node missing from the
raw file, or a raw file whose size does not match its header fails the run.

.. list-table:: Terminal pairs of device_stress
   :header-rows: 1

   * - Device
     - Pairs
   * - sg13_lv_nmos, sg13_lv_pmos
     - gate-source, gate-drain, drain-source, drain-bulk, source-bulk, and gate-bulk at the instants
       without a channel
   * - cap_cmim
     - across the plates
   * - rppd
     - none, since the resistor is poly over field oxide
   * - cparasitic, extracted R and C
     - none, wiring only

Gate-bulk counts where the gate is less than 0.6 V past both ends of the channel in the device's own
sense (NMOS: gate minus the lower of drain and source, PMOS: the higher of drain and source minus
gate). Only without a channel does the oxide see gate to bulk; with one it sees gate to channel,
which lies between gate-source and gate-drain. The 0.6 V lies above the kit's largest thresholds
(0.50 V and 0.47 V at the shortest length), so the rule counts gate-bulk at every instant at which a
channel may be missing. The figure is ``device_stress_v``, the largest pair from 5 ns on, and the run
also prints ``junction_stress_v`` (drain-bulk and source-bulk) and ``oxide_stress_v`` (every other
pair) with the ten largest pairs, their devices and instants.

The raw file holds 2,032 vectors at about 2,800 time points, 45 MB at tt and 48 MB at ff_cold, and
the script reads it and checks 13,709 pairs of 2,808 devices in 0.7 s of CPU. The whole ``signoff
sim signoff/outifa.toml th --corner tt`` took 254.0 s of user CPU on commit 6667d35 and 253.4 s on
commit 691b9c4 without the change, the two run side by side on the same machine
(2026-12-22), so the change adds about 0.7 s, and 59 MB to ngspice's memory.

.. list-table:: device_stress on the circuits of commit 6667d35 (``signoff sim signoff/outifa.toml th --corner C``, 2026-12-22)
   :header-rows: 1

   * - Corner
     - Figure
     - Devices above 1.32 V
     - Largest pair
   * - tt
     - 2.061 V
     - 629
     - xm13p and xm7p drain-bulk
   * - ss_hot
     - 1.959 V
     - 16
     - xm13p and xm7p drain-bulk
   * - ss_cold
     - 1.962 V
     - 27
     - xm13p and xm7p drain-bulk
   * - ff_cold
     - 2.209 V
     - 1,808 of 2,808
     - xm13n and xm7n drain-bulk

Two findings set the figure. The bootstrap's pull-down diode (xm7) and the device that shorts it
(xm13) carry the switch gate, which sits at the input plus AVDD, on a drain over the grounded
substrate, and the diode's source (pull_p) follows about 0.45 V below, so their drain-bulk junctions see
1.9 to 2.2 V at every corner. The diode's gate-source voltage also stays under 0.6 V there, so the
rule counts its gate-bulk at the same 2.2 V. No overshoot fix reaches this. The pull-down path would
have to sit in a well of its own, or be split so that no device with a grounded body touches the
boosted gate. Apart from the bootstrap, at ff_cold every node that swings from rail to rail counts, since
AVDD is 1.32 V there: the latch array's worst is 1.538 V (drain-source of xbp2), the clock
generator's 1.706 V (drain-source of xq2n, where the slow equaliser stage q2d overshoots 0.39 V
through the gates of xq5), the preamp array's 1.488 V, the bias 1.320 V, and the T/H's gate and
channel pairs 1.400 V (xlbp drain-source). At tt the latch array (535 devices, 1.422 V on xbp2),
the preamp array (70 devices, 1.341 V), the clock generator (16) and the T/H (8) exceed 1.32 V. At
ss_hot and ss_cold it is the T/H (14 devices), the clock generator's xq2n and xq5 (1.36 to 1.38 V)
and, at ss_cold, 11 latches by up to 9 mV.

Overshoots at ff_cold
~~~~~~~~~~~~~~~~~~~~~

The overshoots named in the bootstrap note come from overlap kicks. An edge on the gate of an
inverter couples through the gate-drain overlap onto its output, which still rests on a rail, before
the output turns, so the output first moves past the rail. phi rises to 1.344 V as e1 rises at the
hold edge (xphp and xphn, 48 um together). In the T/H, phi_b, phi_late, reset_mid and cascode_p are
kicked the same way by phi, phi_b and phib. Each fix adds a capacitor from a node that moves the
other way at the same instant, which cancels the kick instead of slowing the edge. The values were
chosen in a deck of the T/H and the clock generator with lumped loads (not kept). Every figure
below is from ``signoff sim signoff/outifa.toml th --corner ff_cold`` on 2026-12-22 with the
circuits of the attempt on commit 6667d35.

.. list-table:: Attempts on the overshoots at ff_cold
   :header-rows: 1

   * - Attempt
     - phi over AVDD
     - Largest T/H node excursion
     - T/H gate and channel pairs
     - Crossing
     - HD3, residue
   * - Before
     - 24 mV
     - phi_late 80 mV, bottom_p 69 mV, cascode_p 65 mV
     - 1.400 V, xlbp drain-source
     - 7.2 ps
     - -63.0 dBc, 0.328 mV
   * - 1
     - 21 mV
     - bottom_p 55 mV, bottom_reset 50 mV, phi_late 23 mV
     - 1.393 V, xm6n gate-source
     - 12.0 ps
     - -61.5 dBc, 0.343 mV
   * - 2
     - 19 mV
     - bottom_reset 61 mV, bottom_p 49 mV, cascode_p 30 mV
     - 1.385 V, xm6p gate-source
     - 9.99 ps
     - -62.2 dBc, 0.356 mV
   * - 3
     - 8.7 mV
     - cascode_p 78 mV, bottom_reset 72 mV, phi_late 66 mV
     - 1.399 V, xm12n gate-source
     - 10.13 ps
     - -63.9 dBc, 0.265 mV
   * - 4
     - 8.8 mV
     - cascode_p 90 mV, phi_late 74 mV, bottom_reset 68 mV
     - 1.410 V, xm12n gate-source
     - 10.02 ps
     - -61.0 dBc, 0.197 mV
   * - 5
     - 9.1 and 7.9 mV
     - as attempt 3
     - as attempt 3
     - 11.65 and 11.44 ps
     - -62.8 dBc, 0.440 mV and -61.6 dBc, 0.281 mV
   * - 6
     - 11.9 mV
     - as attempt 3
     - as attempt 3
     - 9.41 ps
     - -61.6 dBc, 0.298 mV
   * - 7
     - 11.3 mV
     - phi_late 73 mV, cascode_p 73 mV, bottom_p 67 mV
     - 1.397 V, xm6p gate-source
     - 6.47 ps
     - -63.7 dBc, 0.288 mV

Attempt 1 put 45 fF from e2 to phi and from e1 to phib in the clock generator, and in the T/H
3.4 fF from phib to phi_b, 6 fF from phi to phi_late, from phi to each cascode node, and from phib
to reset_mid. phi_late, phi_b, reset_mid and cascode_p came within 6 to 23 mV of the rails, but the
T/H's capacitors on phi push phi up again as phi_late and the cascode nodes follow it, and the
larger load on phi made it cross 12 ps after phib as tracking starts. Attempt 2 moved the clock
generator's capacitors to 84 fF on phi and 14 fF on phib to restore the crossing, which came to
9.99 ps, with no room left and HD3 and the residue worse. The bottom plate still dips as tracking
starts, because the switch gate draws its charge from the boost capacitor, which no capacitor on a
phase cancels.

Attempts 3 to 7 keep the T/H as it was and cancel only phi's own kick, with xphk from e2 to phi and
xpbk from e1 to phib. With 74 and 18 fF (attempt 3) phi's overshoot fell to 9 mV, but phi's track
edge came 10.13 ps after phib's. The lumped deck did not predict the crossing of the th bench: 108
and 6 fF (attempt 4), chosen there to bring the edges 2 ps closer, gave 10.02 ps. xphk loads phi
while it turns and e1 carries xpbk, so the th bench's phi edge is late by the time e1 takes. A wider
xphp (36 um, attempt 5, with 45 and 45 fF and with 74 and 18 fF) loads e1 further and made it
worse, a narrower one (28 um, attempt 6) gave 9.41 ps. Attempt 7 keeps 74 and 18 fF and makes xe1
25% wider (10 um and 5 um), which brings e1 back to e2 and the track crossing to 6.47 ps at
ff_cold, with HD3 and the residue better there too. At the other corners the hold edges drift
apart instead: the hold crossing is 9.55 ps at tt (2.18 ps before) and 19.04 ps at ss_hot (4.98 ps
before), where HD3 is also 0.13 dB worse (-38.27 against -38.41 dBc). No attempt is kept, and the
circuits stay those of commit 6667d35.

The T/H's own kicks (phi_late, cascode_p, bottom_p) are not fixed either, since their capacitors on
phi undo phi's fix and the crossing, and the row is set by the bootstrap's junctions and the latches
in any case. It stays in ``signoff/pending`` with its figures above.

Front end shared with the converter
-----------------------------------

The th bench carried 100 fF on each hold node and on eqb for top-level wiring that outifa_adc no
longer has since the array was drawn, so the T/H rows and the model's T/H inputs were taken on
loads the converter does not have. The bias, T/H, ladder, array, latches and the top level's
wiring estimates are now one generated subcircuit, outifa_front, which outifa_adc instantiates
with the clock generator and the encoder, and the th and overdrive benches with the clock
generator. The clock generator stays at the top level on a supply pin of its own (cvdd), from which
the ramps read its power.
The converter's flattened netlist, every device with its nodes and values and the front end's
level taken out of the instance names, is the same 2,907 lines before and after.

On the new T/H the converter's loads raise the bandwidth by 16 to 21 MHz, and move HD3 and the
residue both ways (``signoff sim signoff/outifa.toml th --corner C --samples 0``, 2026-12-22, the
former loads put back in a copy of the bench):

.. list-table:: th bench on the converter's loads against the former ones
   :header-rows: 1

   * - Corner
     - HD3
     - Residue
     - Bandwidth
   * - tt
     - -45.00 against -45.21 dBc
     - 3.55 against 3.41 mV
     - 578 against 562 MHz
   * - ss_hot (20 fF kick capacitor)
     - -37.99 against -38.06 dBc
     - 4.66 against 4.73 mV
     - 474 against 453 MHz
   * - ss_cold
     - -47.96 dBc, against a record that th_post refused
     - 2.59 against 2.33 mV
     - 478 against 458 MHz

With the former loads at ss_cold the held tone came out 0.0022 of a bin off its bin, and
th_post refused the record as not coherent. These three runs took 486 s, 468 s and 451 s of CPU.
On the same front end the overdrive bench gives a shift of 0.45 mV at tt, 8.33 mV at ss_hot,
2.89 mV at ss_cold and 0.17 mV at ff_cold, against 0.41, 7.55, 2.54 and 0.15 mV in the CI run of
commit 52d1dbe (``signoff sim signoff/outifa.toml overdrive --corner C --samples 0``, 2026-12-22,
277 to 321 s of CPU a corner).

Decision against the next sample at ss_cold
-------------------------------------------

At ss_cold the track-and-hold reopens 342 ps after the strobe, while a latch given 1 mV takes
longer than that to decide, so the next sample reaches the preamp outputs during regeneration.
The overdrive bench, run with ``next=1``, finds threshold 31 from the preamp output at the strobe
(-12.34 mV at ss_cold) and holds a sample 1 mV above it. During that sample's hold, 0.35 ns before
its strobe at ss_cold, the input moves to the same level, to +0.4085 V or to -0.4085 V, which the
track-and-hold takes up as it reopens. All three read the sample as above the threshold, and the
latch core reaches half the supply 577 ps, 571 ps and 578 ps after the strobe (``signoff sim
signoff/outifa.toml overdrive --corner ss_cold --samples 0 --at next=1`` on the deck of commit
8a0ce79, 2026-12-22, 639 s of CPU). The decision does not depend on the next sample there, and
no row is added for it.

Overdrive recovery with the drawn array
---------------------------------------

On the schematic array the preamp output shift after a full-scale overdrive is 1.02 mV at
ss_hot, but with the extracted array it is 7.55 mV against 1.25 mV (0.41 mV at tt, ``signoff sim
... overdrive``). The old clock generator gave 5.18 mV and the old latch 6.99 mV with the same
extracted array, so the layout is the cause. Each preamp output carries about 70 fF of wiring,
22 fF of it to the other output of the same preamp, which the equaliser must discharge within
the track phase. Releasing the equaliser before the hold edge, tried against the residue of
the track-and-hold, made the shift worse (5.9 mV at tt), because the preamps then follow a
track-and-hold that is still settling from the overdrive and saturate again. The output pair is
still to be spaced apart in the layout, or the equaliser widened, so the row stands open.

Supply drop along the drawn array
---------------------------------

The first drawing carried avdd and avss on two 0.8 um metal3 rails each along the 1,072 um array,
with the pins and the bias diodes at the left end. An extraction with wiring resistance gave 34.5
ohm from the avss pin to its farthest node and 48.7 ohm for avdd, and at ss_hot the far preamps
lost about 90 mV of supply and their tails up to 44 mV of gate drive (array gain 2.39 against
2.69 on the capacitance-only netlist). That netlist hid it, since no bench saw the wiring.

The supplies now run on TopMetal2 straps along the whole array (avss 30 um wide, avdd two straps
of 30 um bridged every fourth slot), with TopMetal1 under them over the slots. Each slot joins
its rails to the straps through a metal4 and metal5 pad at each end, with two rows of via3 cuts
on every rail and via4 and via5 arrays, and a TopMetal1 plate across the slot with a via6 array. A supply terminal of a
device takes a column of via1 cuts and two via2 cuts, because single cuts of 9 ohm each dropped
about 0.5 mV under every tail finger. Each supply has one pin, on its strap at the middle of the
array: Magic's resistance extraction feeds a net from one label, and a feed at the middle sees
the same worst drop as one from both ends.

Two intermediate drawings missed the new rows. With pins at both ends, the extraction took the
left label alone and gave 7.2 mV of rail drop at ss_hot; a 3 um via stack a slot and a pin at the
middle gave 3.8 mV, and stacks across the slot with multi-cut supply drops 2.9 mV at ss_hot and
3.1 mV at ff_cold, the avss strap alone accounting for 0.7 mV from the middle to the ends
(``signoff sim`` of ``array_dc`` with ``--samples 0`` on each drawing, 2026-12-21).

The tail-current spread is read with the ladder and both inputs at 0.8 V. At the sweep's own
operating point each pair's input sets its tail's drain voltage, and the tails' output
conductance alone spreads the currents by about 1% with ideal supplies, whatever the grid.

The drawn array now gives, without mismatch (``signoff sim signoff/outifa_preamp_array.toml
array_dc --corner C --samples 0``, 2026-12-22):

.. list-table::
   :header-rows: 1

   * - Corner
     - Rail drop (mV)
     - Tail spread (%)
     - Largest DNL (LSB)
     - Array gain
   * - tt
     - 2.36
     - 0.36
     - 0.028
     - 3.22
   * - ss_hot
     - 2.43
     - 0.30
     - 0.124
     - 2.65
   * - ss_cold
     - 1.72
     - 0.31
     - 0.018
     - 3.16
   * - ff_cold
     - 2.58
     - 0.42
     - 0.060
     - 3.40

About half of each rail's share is the drop in the supply terminals' own cuts, the same in every
slot, and the rest grows from the middle of the array to its ends. The straps add about 6 fF to
each preamp output and about 100 fF to each hold node (capacitance-only netlist), most of it to
avss. The overdrive shift at ss_hot grew from 7.55 to 8.87 mV with metal5 plates across the
slots and is 8.72 mV with metal5 kept to the pads (``signoff sim signoff/outifa.toml overdrive
--corner ss_hot``, 2026-12-22).

Spacing of the supply straps
----------------------------

The avss strap and the lower avdd strap on TopMetal2 are each 30 um wide and run side by side
over the whole array, so the kit's recommended rule TM2.bR asks 5 um between them; they were
drawn 4 um apart. The kit's KLayout deck, which the sign-off's drc check runs, passed it: the deck
writes TM2.bR, and M1.e, M1.f, Mn.e and Mn.f in the same form, as a separation check of the layer
against its own wide part, and KLayout reports nothing there when both facing lines are wide.
The avss strap now spans -4 to 26 um, 5 um below the avdd strap, with its width unchanged, and
``layout/wide_spacing.py`` checks facing wide lines for those rules as a space check of the wide
part (``tests/test_wide_spacing.py``). The array's worst rail drop at ff_cold is 2.889 mV on the
redrawn layout (``signoff sim signoff/outifa_preamp_array.toml array_dc --corner ff_cold
--samples 0``, 2026-12-24).

Resistance-extracted netlist for the DC benches
-----------------------------------------------

Magic's resistance extraction of the array holds 22,500 resistors and 1,226 MOS fingers, whose
DC sweep took 94 s of ngspice CPU at ss_hot (KLU), against 6.6 s for the capacitance-only
netlist. ``layout/merge_extracted.py --keep`` shorts the wiring of the nets that carry no DC
current (the inputs, taps, references, mode and equaliser nets), keeps that of the supplies, the
bias lines and every signal net, and merges the fingers that then share all their nets: 986 MOS
and 21,000 resistors, 34 s. Shorting the signal nets as well (704 MOS, 14 s) lowered the DC
sweep's figures by too much, through the source and output wiring:

.. list-table:: ``array_dc`` at ss_hot, no mismatch, each netlist of the drawing with metal5 plates across the slots (2026-12-22)
   :header-rows: 1

   * - Netlist
     - Largest DNL (LSB)
     - Array gain
     - Rail drop (mV)
     - Tail spread (%)
   * - Resistance extraction, whole
     - 0.12438
     - 2.6467
     - 2.4022
     - 0.30275
   * - Gate-only nets shorted (used)
     - 0.12436
     - 2.6470
     - 2.4022
     - 0.30273
   * - Every net but supplies and bias shorted
     - 0.11933
     - 2.6863
     - 2.4042
     - 0.30413

Keeping only the output nets' wiring (0.1179 LSB, gain 2.663) or only that of the tails, load
midpoints and averaging nets (0.1259 LSB, 2.672) did not close the gap either. With 10 mismatch
samples a corner on the netlist used (same drawing), the largest DNL is 0.173 LSB at tt, 0.305 at ss_hot, 0.188
at ss_cold and 0.175 at ff_cold (``signoff sim ... array_dc --corner C --samples 10 -j 3``,
2026-12-22). Those 44 runs took 41 CPU-minutes on the loaded machine, one ``signoff sim`` a
corner, about 50 s a run with the netlist check that each call repeats, so the array's
configuration grows from about 13 to about 45 core-minutes.

The full-chip benches keep the capacitance-only netlist. ``dc_fast`` at ss_hot without mismatch
gives a largest DNL of 0.1156 LSB on it and 0.1244 LSB with the resistance-extracted netlist in
its place, 0.009 LSB apart (array gain 2.693 and 2.647, output common mode 0.676 and 0.668 V;
``signoff sim`` on a copy of the configuration, 2026-12-22).

Model decks at the deck's own supply
------------------------------------

The model's command composes its block decks from the corner's header and the sign-off netlist.
In the first version the decks' own ``.param vdd=1.2`` came after the header, so the T/H, array
and slice decks of the ss_hot run ran at 1.2 V and gave 33.9 dB. signoff restates the corner's
parameters after a deck, and the model's decks now do the same; the ss_hot run at 1.08 V gives
33.3 dB. The slices deck sets no supply of its own and was right in both runs.

A 128-sample record's quantisation error depends on where the sine's samples fall between the
thresholds, by a few tenths of a dB. With one phase for every draw, the model's SNDR moved by
0.4 dB between two runs whose parameters differed only in the T/H pole, which shifts that phase.
Each draw now starts the sine at a phase drawn with its seed, and the median of 64 draws moves
by about 0.1 dB between those runs. The comparison with the transistors keeps their instants.

Held-signal compression at ss_hot
---------------------------------

Model SNDR at ss_hot is 33.3 dB against 33.5 dB (``signoff sim signoff/outifa.toml model_slow
--corner ss_hot``, 2026-12-21). Its largest term is the T/H's third harmonic at -38.1 dBc,
which alone costs about 1.3 dB; quantisation and threshold errors (2.33 mV sigma) take the rest.
A sine fit to the 21 held samples at the strobe of the CI run of commit 6f43b88 gives a gain of
0.937 and a third-order term of -0.38 of the first at ss_hot (1.004 and -0.17 at tt, 0.994 and
-0.12 at ss_cold), with both ends compressed alike, so the loss is differential and odd.
Three changes were tried at ss_hot with the th bench, each leaving HD3 where it was:

.. list-table::
   :header-rows: 1

   * - Attempt
     - HD3 (dBc)
     - Track bandwidth (MHz)
     - Residue (mV)
   * - none (CI run of commit 6f43b88)
     - -38.1
     - 458
     - 4.70
   * - PMOS switches twice as wide, with their dummies
     - -38.2
     - 481
     - 4.34
   * - NMOS switches 1.5 times as wide, with their dummies
     - -38.2
     - 542
     - 4.45
   * - bleed legs of the bias 17% wider, array output common mode 0.74 V rather than 0.68 V
     - -38.4
     - 463
     - 3.52
   * - switch gate pull-down (xm7, xm12, xm10) twice as wide, for a faster turn-off
     - -38.5
     - 365
     - 5.07

The switch's on-resistance, its turn-off edge and the array's common mode are therefore not the
cause, and none of the changes was kept: the bleed change lowered the array gain at tt and
ff_cold by 7% and 9%, and the faster pull-down loaded the gate and cut the bandwidth. The held
value at the strobe includes what the preamp outputs couple back onto the hold nodes while they
develop through the hold, and that coupling follows the preamps' limiting transfer, which would
give an odd, compressive error like this one and the residue of the same rows. Model SNDR with
each switch variant's HD2, HD3 and bandwidth in place of the baseline's, all else from the ss_hot
run: 33.3 dB (wider PMOS) and 33.1 dB (wider NMOS).

The cause was then found in the held record itself. Read at fixed times before each strobe in the
th records of the CI run of commit c1a4d75, HD3 at ss_hot is -42.8 dBc 1.2 ns before the strobe,
-38.7 dBc 0.4 ns before it and -38.1 dBc at it (tt: -61.2, -49.7 and -45.1 dBc; ss_cold: -57.7,
-52.1 and -47.4 dBc), so the distortion grows during the hold, after the switch has opened. Over
those 1.2 ns the held difference at ss_hot falls toward zero by 4.3% at 343 mV, 3.9% at 290 mV,
3.3% at 220 mV and 2.8% at 120 mV. A th run at ss_hot that also saved preamps 1, 31 and 63
(``signoff sim signoff/outifa.toml th --corner ss_hot`` with KLU and extra saves, 2026-12-21)
shows why: with the held difference at +329 mV, vhp falls from 0.992 V to 0.957 V and vhn from
0.645 V to 0.628 V between the end of the equaliser and the strobe. In preamp 1, whose input is
far above its tap, the input device's drain (on1) falls from 0.567 V to 0.431 V and its source
(taila) from 0.469 V to 0.377 V, leaving 54 mV across a device with about 0.58 V of gate drive:
it is in triode. The overdriven preamps' input devices, about half of the array at full scale,
then couple the falling potential of their channels onto the hold node: by estimate about 125 fF
of channel each (16 um by 0.5 um), of the order of 1 pF for those on one node against 3.3 pF on
the node, which is the size needed for the 35 mV. The more preamps are overdriven the
more the held value falls, so the error is odd and compressive, and it is largest at ss_hot,
where the preamp outputs sit lowest (0.67 V common mode). The decisions see it, because the
preamps near their thresholds read the same hold nodes.

A fifth attempt aimed at that cause: swing clamps twice as strong (xcp and xcn at 2 um rather than
4 um) keep the low output higher. On the schematic array at ss_hot (th bench with KLU), HD3 went
from -37.2 to -38.2 dBc and the residue from 3.90 to 3.11 mV, so a clamp alone does not reach the
-45 dBc of the track-and-hold row or the 33.5 dB of model SNDR. What would: input devices that
stay saturated when overdriven, by a cascode on the input pairs or a higher output common mode at
ss_hot; either changes the drawn array and its bias, and is left for the array's next revision.
The decisions see much less of this compression than the hold node does, as the next note shows.

Held value against the decisions at ss_hot
------------------------------------------

The model took its T/H distortion from the hold node at the strobe, -38.4 dBc of HD3 at ss_hot,
while the codes of the converter's sine comparison at the same corner show -46.8 dBc (an ideal
quantiser at that amplitude and phase gives -51.1 dBc). So the model gave 34.93 dB against the
transistors' 36.61 dB on the same hold instants, and 33.3 dB against the 33.5 dB of the
specification's model row.

The short record was not the cause. The th deck was run at ss_hot with a 32-sample tone in bin 15
(117.2 MHz, third harmonic in bin 13, second in bin 2) and with every preamp output and latch
output saved (a copy of the composed deck, 662 s of CPU). The hold node at the strobe gives
-38.2 dBc there, against -38.4 dBc in bin 9 of the 21-sample record. A cubic in the record's own
fundamental fits the 21 held samples to 0.71 mV rms, against 3.0 mV for the sine alone, and a term
for a drift of the tone's amplitude takes nothing more out. The hold node does compress, with a
third-order coefficient of -0.39 per square volt.

The decisions see something else. At each strobe the latch inputs cross zero between two latches,
and the input that the array would need at DC to give the same two latch inputs (each latch's
threshold and slope from the array's DC deck at ss_hot) is the value that the converter decides on.
On that value the same record gives HD3 of -49.7 dBc, a third-order coefficient of +0.12 per square
volt, expansive rather than compressive, and a gain of 0.92. The th deck's own 63 latches give HD3
of -47.0 dBc on their 32 codes. The ladder taps are not the cause: tap 63 less tap 1 moves by
0.2 mV per volt of held signal at the strobe.

What lies between the hold node and the decision is the preamps' memory of the sample before.
A fit of the decided value (read here through the ideal thresholds) against the held value, its
cube and the previous held value leaves 0.8 mV rms, against 8.6 mV without the previous value, and the previous value pulls the decision
toward itself, as in the ``overdrive`` bench (7.55 mV at ss_hot after a full-scale sample). At 117
and 119 MHz consecutive samples lie 169 and 172 degrees apart, so each decision is made just after
the preamps near its threshold were overdriven the other way, by about twice the sample. A pull
that saturates with that overdrive is smaller in proportion for large samples, so it lowers the
gain and adds an expansive third order, which is what the decided values show (gain 0.92 against
0.97 at the hold node). It offsets most of the hold node's compression, and the hold node alone
reads about 11 dB more HD3 than the decided value. One tone cannot split the memory from the
present sample's own terms, because the previous sample is nearly the present one inverted, so
the fit shows the cause and not the size of each part.

The model now takes its front end where the decisions are made. Its T/H deck is the th bench
with the 32-sample tone, which writes every latch input; the decided value of each strobe is
fitted as y = x + a2 x^2 + a3 x^3 in its own fundamental, which gives the front end's gain, a2 and
a3 with their signs. The thresholds are the array's nominal DC thresholds from the same corner,
so its static INL is in the model and not in the polynomial. The latches are read at the strobe's
midpoint, because the StrongARM's tail turns on there; read 0.1 ns earlier, HD3 is 2.6 dB higher.

No separate previous-sample term is added. The decided values already hold the preamps' memory
as it acts when consecutive samples are nearly opposite, the case of the specification's row, and
the overdrive bench's term added on top would count it twice. How much it could move the figure
was checked with the ss_hot front end and no mismatch (median of 64 phases): 36.16 dB without a
term, 35.94 dB with a linear pull of 7.55 mV per 417 mV of jump, and 32.94 dB with a pull of
7.55 mV that saturates at once. The last would give HD3 of about -41 dBc, which the decided values
rule out at this input. An input whose consecutive samples are close (a slow tone, or a mid-scale
sample after a full-scale one) exercises the memory differently, and the model is not claimed
there.

With these inputs (``signoff sim`` on commit 9705e86, 2026-12-22, the four runs side by side on
three cores that other work shared):

.. list-table::
   :header-rows: 1

   * - Run
     - Figure
     - CPU
   * - ``make sine-slow`` (sndr_compare at ss_hot)
     - transistors 36.61 dB, model 36.60 dB, 0.01 dB apart (1.67 dB with the hold node's HD3)
     - 3,759 s
   * - ``model_slow`` at ss_hot
     - 35.10 dB (33.33 dB before), 10th percentile 34.41 dB
     - 978 s
   * - ``model_slow`` at ss_cold
     - 35.81 dB (35.19 dB before), 10th percentile 35.15 dB
     - 1,051 s
   * - ``model_slow`` at ss_hot on a copy with the latch input pair at 1 um
     - 32.40 dB, so the planted fault is caught
     - 1,029 s
   * - sndr_compare at tt, afterwards and alone, on commit 4979577 (the same model and circuits)
     - transistors 36.62 dB, model 36.97 dB, 0.35 dB apart (0.85 dB with the hold node's HD3)
     - 4,461 s

The front end at ss_cold gives a gain of 0.970, HD2 -57.7 dBc and HD3 -47.8 dBc, again with an
expansive third order (+0.14 per square volt), where the hold node read -47.4 dBc. At tt a copy of
the th deck with the 32-sample tone (720 s of CPU) gives a decided HD3 of -81 dBc and a gain of
1.004, against -45.1 dBc at the hold node. The model's T/H deck now simulates 182 ns rather than the
th bench's 126 ns, 662 s of CPU at ss_hot in the copy above.

Model runs under the planted latch fault
----------------------------------------

The first trial of the latch fault at ss_cold stopped the model twice over. The slices' bisection
searched 8 mV either side of each preamp crossing, and with the latch input pair at 1 um a quarter
of the slices ended pinned to the end of the search, so sigma_latch came out clipped at 12.6 mV.
The search now spans 20 mV in 12 decisions, and a slice pinned to an end fails the bench rather
than passing a clipped figure. The T/H record was refused because its best-fit tone lay 0.0022 of
a bin from bin 10 against the 0.002 allowed. That fit guards the sign-off's own T/H rows against a
record that is not coherent; the model takes HD2 and HD3 from the bins of the same strobed record,
whose source and strobe share the bench clock and whose strobe period is checked.

Model thresholds against a clocked run
--------------------------------------

``make threshold-check`` runs the whole converter, with two mismatch seeds at tt, on a slow
ramp across the middle 17 thresholds (a tenth of an LSB a sample, 185 cycles), reads each
threshold from the sample at which its code is first reached, and sets the sigma of those
thresholds about their straight line against the model's threshold sigma at tt. Its first run,
started at low priority beside the CI runs of this work, was stopped by its own 150-minute
time-out. The second, on 2026-12-21 at normal priority beside other trials (the two ramps took
about 80 minutes of wall time), gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - clocked threshold sigma, 2 seeds by 17 thresholds, 30 degrees of freedom
     - 2.26 mV (95% interval 1.81 to 3.02 mV)
   * - model threshold sigma at tt (``model_slow`` at tt in the same make call)
     - 2.39 mV
   * - LSB from the clocked thresholds' slope
     - 12.09 mV
   * - decreasing steps in either ramp
     - 0

The model's figure lies inside the interval of the clocked one, 6% above it, so the way the model
builds a threshold (preamp offsets through h(n), latch offsets through the array gain, finding R4)
agrees with the converter that it stands for, within what two seeds can tell. The ramps ran with
the ramp benches' settings (reltol 1e-3, trtol 7, gear); the model's blocks at theirs.

Stock flow under a parallel make
--------------------------------

In the CI run of commit c1a4d75, which builds with ``make -j 3 test``, the encoder's flow
stopped at once with "No rule to make target 2_1_floorplan.sdc". The outer make had exported
its flags and job server, and the flow's own make then ran its steps out of order. The flow
script now clears MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES before it starts the flow.

Tolerances against a reference run
----------------------------------

The full-chip and track-and-hold benches run at relaxed tolerances (reltol 1e-3 with trtol 7 in
the full-chip decks, reltol 1e-3 with trtol 20 in the th bench, gear throughout). A reference run
at reltol 1e-4, with trtol left at 1 in the full chip (ngspice's own choice with XSPICE present)
and at its default of 7 in the th bench, was made at tt on 2026-12-21 (copies of the project with
only those lines changed, ``signoff sim``):

.. list-table::
   :header-rows: 1

   * - Run
     - Relaxed
     - Reference
     - CPU, relaxed and reference
   * - ``ramp_short`` at tt, codes of 20 samples
     - equal to the reference in 20 of 20; 13.543 mW
     - 13.545 mW
     - 631 s and 2,550 s
   * - th at tt, HD3 and residue
     - -45.13 dBc, 3.47 mV
     - -46.24 dBc, 3.39 mV
     - 654 s and 1,638 s
   * - th at ss_hot, HD3 and residue
     - -38.12 dBc, 4.70 mV (CI run of commit c1a4d75)
     - -38.48 dBc, 4.60 mV
     - about 12 minutes and 1,676 s

So the ramps' codes are those of the reference, which answers the question left open when
trtol 7 came in for the full chip. The th bench's HD3 is pessimistic by 1.1 dB at tt and by 0.4 dB
at ss_hot; two single-lever runs at tt show that trtol causes it: trtol 7 at reltol 1e-3 gave
-46.06 dBc (857 s with KLU) and reltol 1e-4 at trtol 20 gave -46.28 dBc (1,354 s with KLU).
The th bench keeps trtol 20, because the corner that sets the model's missed row, ss_hot, moves by
only 0.4 dB, and that row would still be missed (-38.5 dBc against the -45 dBc of the T/H row).

Trapezoidal integration was tried as a way to cut CI's CPU: it took 27% fewer iterations than
gear in a 12-cycle full-chip run at tt. It ran without error at every corner in ``ramp_short``
and in a 6-sample low-power ramp, with the same low-power codes as gear, but changed one fast
code in 20 at tt and at ss_cold, where the reference agrees with gear, and it moved the th
bench's HD3 at tt from -45.1 to -43.6 dBc, away from the reference. It is not used.

CPU of the sign-off
-------------------

Run alone on the loaded machine of this work, ``model_slow`` took about 11 minutes of wall time
a corner and about 16 CPU-minutes: the T/H bench 9.5 to 10.5 minutes, beside it the 24 slices
3.5 to 4 minutes, then the slice, array (two sweeps, about a minute) and noise decks.
``sndr_compare`` spent about 48 CPU-minutes on its 137-cycle sine (21 s a cycle) as one run, and
runs the model's T/H, slice and array decks at tt beside it. The encoder's flow takes about 5 minutes of
one core, and its testbench and reset test 8 s.

signoff starts runs in the order of the specification's rows, so with eight runs at a time the
eight ramps started first, then about 300 short DC and slice runs, and only then the sine
comparison, which would have ended near 120 minutes. For the CI run of commit c1a4d75 every run of
signoff/outifa.toml was started at once (``-j 400``), with time-outs of 150 minutes a run.

In that clean-clone CI run, CI took 113 minutes of wall time and about 760 core-minutes (the CPU
of its process tree, sampled every 20 s). All eight cores were busy for the first 84 minutes; the
248 slice runs, whose decks are the quickest to write, took most of the first 20, and the long
runs shared the cores with them. From 84 minutes only the four fast ramps and the sine comparison
were left, on five cores, until about 104 minutes, and the planted latch fault's two model runs
took the last 9 on two to three cores. Two ramps of ``make threshold-check`` shared the machine
for part of that time. The same commit landed with CI passing in 107 minutes.

Measured alone at tt on 2026-12-21 (``signoff sim`` with one run at a time, user CPU including
start-up): a slice run takes 20 s in fast mode and 25 s in low-power mode, so the 248 slice runs
take about 93 core-minutes; a DC run of the array 42 s (41 runs in ``dc_fast``, 11 in ``dc_lp``);
``overdrive`` 290 s, ``clkgen`` 125 s, ``mode_change`` 103 s, the six ``bias_startup`` runs of a
corner 43 s; ``ramp_short`` 631 s for 29 cycles (21.8 s a cycle); the th bench 654 s; the drawn
array's own configuration, DRC, LVS, extraction and its 40 DC runs with its planted fault, 13
core-minutes (285 s of wall time). A 12-cycle full-chip run spends 88% of its analysis time in
loading the matrix, that is in evaluating some 2,300 PSP devices, at 3.9 iterations a time point
with a quarter of the time points rejected.

Three changes for this CI, none of which moves a figure beyond what is noted:

* The DC decks leave the latch array out: at DC its inputs are gates, and ``dc_fast`` at tt with
  two mismatch samples gave the same figures to the last digit in 78 s against 127 s.
* The th bench, and with it the model's T/H deck, runs with KLU, 20% faster (526 s against 654 s
  at tt with the same figures to five digits; at ss_hot HD3 -38.42 against -38.12 dBc, at
  ff_cold -64.7 against -63.5 dBc and a residue of 0.29 against 0.43 mV). KLU's first plain
  Newton attempt at the operating point met a singular matrix at tt, which the model's deck runner
  refuses, so the th and full-chip decks start the operating point with gmin stepping
  (``noopiter``), which every run needed anyway after that attempt: the same 8,365 iterations and
  power in a 12-cycle full-chip run.
* The sine comparison runs its 128 samples in four parts of 32 side by side, each after its own
  7-cycle start-up with the tone advanced by 90 degrees a part. On the loaded machine its codes
  were those of the single run of the CI run of commit c1a4d75 in all 128 samples (36.62 dB), and
  the hold instants moved by up to 2.6 ps, which moved the model's SNDR on them from 35.91 to
  35.77 dB. The four parts cost 164 cycles against 137, but none runs longer than a ramp, so
  signoff starts one run a core again, in the rows' order: the eight ramps first, on a core each.
  With the operating points from gmin stepping, ``signoff sim`` of ``sndr_compare`` at tt gave
  36.62 dB and 35.77 dB, 0.85 dB apart, in 20.5 minutes of wall time and 77 CPU-minutes on the
  loaded machine.

The clean-clone CI run of commit 52d1dbe, with these changes, took 91 minutes of wall time and
about 670 core-minutes (sampled as before), and ended in SIGNOFF OPEN for the converter and SIGNOFF
PASS for the array. All eight cores were busy from the fourth minute to the eightieth. The array's
configuration ended after 12 minutes, the low-power ramps after 37 to 41 and the fast ramps after
50 to 58, the DC and slice runs filling the freed cores; the model, the sine comparison's four
parts, the overdrive, th, clock generator and mode runs followed, and the specification's runs
ended after about 84 minutes (the sine comparison last, at 84). The planted faults took the last
7 minutes (417 s), the latch fault's two model runs on two to three cores.

So the 90 minutes that the issue allows are missed by about one minute on eight cores. The
sign-off's runs need about 670 core-minutes, 84 minutes on eight cores with no idle core at all,
and the fault runs can only start after the specification's runs. The levers left relax the
integration: trapezoidal integration changed codes against the reference run (above), and a charge
tolerance ten times the default (chgtol 1e-13), which halved the accepted time points of a 12-cycle
full-chip run at tt, stopped the th bench at tt with a time step too small. Neither is used.

Slice clock chain
-----------------

The slice benches took their strobe and equaliser from a copy of the first cut's clock
generator, whose hold-phase delay was four minimum inverters. The generator has since delayed
the hold edge through an rppd and cap_cmim pair behind wider inverters, so the slice's equaliser
opened at another time than the converter's. The copy now holds the generator's present strobe,
hold-delay and equaliser devices, and a test compares it with the generator device by device.
The phase split, which drives only the track-and-hold, is an 80 fF load on d4. At tt the
hysteresis moved from -0.078 to -0.109 mV in fast mode and from -0.016 to -0.047 mV in
low-power mode, the same figures as with the whole generator instantiated (``signoff sim
signoff/outifa.toml slice_offset --corner tt --samples 0``, 2026-12-21, each way).

The whole generator was not kept. With its input buffer and divider running at the full clock
rate a slice run took 61 s of CPU against 25 s in fast mode and 104 s against 30 s in low-power
mode, which over the 248 slice runs of the sign-off is about 220 core-minutes more. The copy
takes the same time as the old one.

Time step of the low-power ramps
--------------------------------

Between decisions the low-power converter only divides the clock, so a longer largest time step
than the ramps' 250 ps was tried. On an 8-sample low-power ramp at tt (``signoff sim`` of a
temporary copy of ``ramp_lp``, 2026-12-21) a largest step of 1 ns accepted 4,613 time points
against 4,916 and took about 7% less CPU time, with the same codes and the supply power moved
from 3.7405 to 3.7417 mW. The clock edges every 2 ns bound the step more than the largest step
does, so the saving was too small to pay for a moved figure, and the step stays at 250 ps.

Model on the shared front end
-----------------------------

The model's T/H deck, written while the th bench still instantiated the array and latches at its
own level, saved the latch inputs as ``v(op1)`` and the like. Once the bench took them through the
shared front end they lay inside ``xfront``, and ``model_slow`` at ss_hot stopped with "no such
vector on1" (``signoff sim signoff/outifa.toml model_slow --corner ss_hot --samples 0`` on commit
99252a1). The model now names the front end's instance, refuses a T/H deck without it, and reads
the latch inputs inside it: 34.98 dB at ss_hot (the same command on commit a1bb40c, 1,039 s of
CPU, 638 s of wall time), against 35.10 dB on the front end before the bootstrap, load and supply
grid changes.

CPU of the sign-off with the supply grid and the model's front end
------------------------------------------------------------------

The clean-clone CI run of commit 79c41ad took 107 minutes of wall time (6,409 s) and 733
core-minutes (43,988 s of user and system time of .ci/run's process tree, from ``/usr/bin/time``)
on 8 cores, and ended in SIGNOFF OPEN for the converter, every failing item being on the pending
list, and SIGNOFF PASS for the array. For its first 46 minutes a sine comparison at nice 19
shared the machine and took about 25 core-minutes before it was stopped, about 3 minutes of the
wall time. Against the CI run of commit 52d1dbe (91 minutes, about 670 core-minutes) the run grew
by about 63 core-minutes:

* The layout is extracted twice, with capacitance and with resistance, one after the other, so
  the sign-off's first runs started 6 minutes after CI did.
* The array's own configuration simulates its resistance-extracted netlist, 34 s of ngspice a DC
  run against 7 s, and its planted strap fault draws and extracts the layout again. It ended in
  SIGNOFF PASS after about 33 minutes (spec rows 830 s, faults 536 s), and its runs shared the
  cores with the eight ramps, which took 42 to 46 minutes (low power) and 57 to 64 minutes (fast)
  of wall time against 37 to 41 and 50 to 58 before.
* The model's T/H deck runs 182 ns against 126 ns for its 32-sample tone, in each of the five
  model runs (``sndr_compare`` at tt, ``model_slow`` at both slow corners, and the planted latch
  fault's two).

The specification's runs ended after 92 minutes of the converter's sign-off (5,535 s): the model
runs and the sine comparison started after the 248 slice runs, at 70 minutes, and the sine
comparison ended last, at 91. The planted faults then took 572 s, the latch fault's model run at
ss_cold the longest.

So the 100 minutes that CI should stay under on 8 cores are missed by about 7 minutes, and the
120 minutes after which a submission does not land are about 13 minutes away. Two savings were
tried and not kept. Running the two extractions side by side would start the sign-off 2 minutes
earlier, but Magic's resistance extraction then kept 18,940 resistors against 18,932 when run
alone (its node names differ from run to run even alone), so they stay in series until the
cause is known. A longer largest time step in the low-power ramps saved only 6% of their time
points and moved the power (above). What is left moves figures: the array's DC runs on a netlist
that keeps the resistance of the supplies and bias alone take 13.6 s against 34 s but move the
array gain at ss_hot by 1.5%, and a shorter tone for the model's front end changes its
distortion input.

Model against the transistors at ss_hot
---------------------------------------

``make sine-slow`` (``signoff sim signoff/outifa.toml sndr_compare --corner ss_hot``) on the
circuits and model of commit 79c41ad gives 36.30 dB for the transistors and 36.79 dB for the model
on the same hold instants, 0.49 dB apart, in 3,007 s of CPU and 670 s of wall time on the idle
machine (2026-12-22). On commit 9705e86, before the bootstrap, the shared front end's loads and the
array's supply grid, the same comparison gave 36.61 and 36.60 dB, and with the model's T/H input
read at the hold node (commit 30d2e73) 36.61 and 34.93 dB.

Hold capacitor against track bandwidth
--------------------------------------

The th bench reads the track pole from a 20 mV step behind the 50 ohm source and the switch's
on-resistance from a test current, so the capacitance on each hold node follows as
1/(2 pi f (50 ohm + Ron)). On the unchanged circuit at ss_hot that is 1/(2 pi x 453.75 MHz x
(50 + 34.71) ohm) = 4.14 pF, close to the 4.13 pF that ``model_slow`` wrote at ss_hot on commit
9705e86. The hold capacitor itself is 1.65 pF of it at wcs (1.65 fF/um2 and the kit's 40 aF/um of
perimeter), and the switch, bootstrap and preamp gates make up the rest. An ideal switch behind
50 ohm would give 769 MHz, and 700 MHz with this capacitance needs 4.9 ohm of switch, about seven
times wider than the 34.7 ohm of today. The estimate of 3.1 to 3.5 pF and 900 MHz in the note on
the chip's own clock stack is superseded by these figures.

The hold capacitor was then made smaller as the only change, its w and l scaled together, with the
dummies and everything else as drawn. Each column is one run of ``signoff sim
signoff/outifa.toml th --corner ss_hot`` on the circuits of commit 691b9c4 (2026-12-22), the
variants with xchp and xchn at 25.8 um and 18.2 um square.

.. list-table::
   :header-rows: 1

   * - Figure
     - 1.5 pF (as drawn)
     - 1.0 pF
     - 0.5 pF
   * - Hold capacitor at ss_hot, wcs (pF)
     - 1.65
     - 1.10
     - 0.55
   * - Track bandwidth (MHz)
     - 453.8
     - 574.8
     - 702.1
   * - Switch on-resistance, ron_p_080 (ohm)
     - 34.71
     - 34.79
     - 34.78
   * - Hold-node capacitance from the two (pF)
     - 4.14
     - 3.27
     - 2.67
   * - Residue at the strobe (mV)
     - 4.49
     - 4.63
     - 4.69
   * - HD3 at the strobe (dBc)
     - -38.41
     - -37.30
     - -36.12
   * - HD2 at the strobe (dBc)
     - -51.82
     - -52.28
     - -53.78
   * - Common-mode pedestal, worst of the five levels (mV)
     - 7.94
     - 10.13
     - 13.59
   * - Offset and gain error (mV, %)
     - -4.11, -0.27
     - -2.28, -0.42
     - -0.94, -0.53
   * - kT/C noise, sqrt(kT/C) of one hold node at 358 K (uV rms)
     - 34.6
     - 38.9
     - 43.0
   * - Largest voltage across a T/H device (V)
     - 1.228
     - not measured
     - not measured

The bench's own post script refused the tone records of both variants, because the fitted tone
lies 0.0021 and 0.0039 of a bin off bin 10 against the 0.002 allowed, so the variants' HD2 and
HD3 above were read from the same strobed samples with the tolerance at 0.005, outside the
bench. The unchanged circuit's record lies 0.0003 of a bin off and reads the same either way. On
21 samples the third harmonic falls in bin 9, beside the tone, so a held value that drifts more
during the hold pulls the fit off its bin, and the growing offset is itself a sign of that drift.
The stress post script did not run for the variants.

The capacitance on the node fell by 0.87 pF for the first 0.55 pF taken out and by 0.59 pF for the
second, so the 20% to 70% reading is not that of a single pole on a fixed load. kT/C is no
constraint: even at 0.5 pF the differential noise, sqrt(2kT/C), is 61 uV rms against a 12.5 mV
LSB. What limits the trade is the preamp gates' share of the node. The overdriven input devices
couple charge from their channels onto the hold node during the hold (held-signal compression at
ss_hot), and the less capacitance of its own the node keeps, the further that charge moves it, so
HD3, the residue and the common-mode pedestal all get worse as the capacitor shrinks. A 0.5 pF hold
capacitor meets the 700 MHz of th_bandwidth at ss_hot by 2 MHz, but costs 2.3 dB of HD3 and
0.2 mV of residue on rows that are already missed, so the drawn 1.5 pF was kept and th_bandwidth
stays listed. ss_cold was not run. Bandwidth is to be had from the hold capacitor only once the
preamps' input devices stay saturated when overdriven, which is the same change that the HD3 and
residue rows wait for.

Output common mode at the slow corners
--------------------------------------

The constant-gm bias sets its currents by 1/(mu R^2), so the drop across each preamp load, the
tail share less the bleed times the load, grows as mobility and the rppd sheet resistance fall.
With the bleeds a fixed mirror of the bias the output common mode was 0.676 V at ss_hot and
0.63 V at the crossings with best-case passives (``dc_fast``, 2026-12-22 and ``make crossings`` on
commit 99252a1), where the PMOS averaging switches and the equaliser lose their gate drive and the
input devices their headroom.

The bleeds are now set by a loop, outifa_cm_loop, placed beside the bias block. A replica of one
preamp output at balance (half a tail, one input device at its balanced 50 uA with its gate on
tap 31, half a bleed and twice a load with its mode switch) is held at tap 31 (0.794 V) by an
amplifier that drives the bleed gates of the array and of the replica. The amplifier takes the bias
block's bleed current as its tail (32 uA in fast mode, 8 uA in low-power mode), so that its
bandwidth follows the mode, and the array's 1 pF bleed-gate capacitor with the bleeds' gates sets
the dominant pole. The tails, and so the gain and the power, are not changed by the loop. The
replica and the amplifier's output branches add about 80 uA in fast mode.

Two amplifiers failed before the present one, both in operating points at ss_hot on the schematic
array (2026-12-22):

* An NMOS pair of 4 um x 2 um with a PMOS mirror load. The mirror's diode needed 0.80 V of gate
  drive at ss_hot, which left the pair's drains at 0.28 V, below its tail. The loop stood at its
  limit with the bleed gates at 0.30 V and the replica at 0.85 V, 56 mV above its reference.
* A short pair (8 um x 0.25 um), whose higher threshold lowers the tail, with the same single
  mirror. To carry 63 uA at ss_hot the bleeds need their gates at 0.37 V, and the pair's output
  device then had 31 mV across it. The replica sat at 0.733 V.

The bleed gates sit below the pair's tail at ss_hot, so the output must be free to go below the
input pair. The present amplifier is the three-mirror (symmetrical) form, whose output is a PMOS
mirror against an NMOS mirror and can swing to within a saturation voltage of either rail.

With the reference on tap 31 and the bleeds 16 um x 1 um, the bleeds were in triode at ss_hot
(0.28 V across them against a saturation voltage of 0.32 V), the array gain fell from 2.69 to
2.49 and the second step from each end reached 0.106 LSB (``dc_fast`` on the schematic array,
without mismatch). Lower references helped slowly (tap 29: 0.092 LSB, tap 27: 0.079 LSB) while
eating the common-mode margin, and bleeds twice as wide (0.071 LSB, gain 2.79) would not fit the
slot. Bleeds of half the length at the same width have a lower saturation voltage and the same
footprint, since they are drawn centred in the place of the 1 um ones: 0.074 LSB and a gain of
2.71 on the schematic array at tap 31. Their threshold sigma is 0.78 mV against 0.55 mV, which
raises a slice's offset share from the bleeds to about 0.8 mV.

The drawn array sits 14 mV lower than the schematic one for the same bleed gates (0.758 V against
0.772 V at ss_hot with the reference on tap 29, ``cmx`` operating points on commit 51c52c2), from
the layout's own device geometry, which the schematic replica does not share. The reference was
therefore kept on tap 31. On the drawn array (``signoff sim signoff/outifa.toml dc_fast`` and
``dc_lp`` at each corner without mismatch, commit 8e05c75, 2026-12-22):

.. list-table::
   :header-rows: 1

   * - Corner
     - Common mode, fast (V)
     - Common mode, low power (V)
     - Array gain, fast
     - Edge DNL, fast (LSB)
     - Edge DNL, low power (LSB)
   * - tt
     - 0.787
     - 0.788
     - 3.23
     - 0.026
     - 0.039
   * - ss_hot
     - 0.776
     - 0.780
     - 2.78
     - 0.087
     - 0.063
   * - ss_cold
     - 0.784
     - 0.785
     - 3.16
     - 0.024
     - 0.045
   * - ff_cold
     - 0.794
     - 0.793
     - 3.37
     - 0.022
     - 0.051
   * - ff_hot_low (crossing)
     - 0.776
     - 0.777
     - 2.49
     - 0.130
     - 0.148
   * - ss_hot_bcs (crossing)
     - 0.772
     - 0.777
     - 2.66
     - 0.131
     - 0.067

At the crossings the common mode holds, but the end steps stay over 0.1 LSB: at ff_hot_low the
array gain is 2.49 and the INL 0.22 LSB, so the termination, trimmed at tt, no longer matches the
averaging there.

Averaging switches at the output common mode
--------------------------------------------

Each averaging switch (XSA) shorts the low-power segment of its averaging resistor, so in fast mode
it stands in series with the fast-mode averaging resistor XRA. At the output common mode a 4 um
PMOS with its gate at 0 V measured 1.28 kOhm at tt, 1.56 at ss_hot, 1.65 at ss_cold and 1.02 at
ff_cold (operating points at 0.79 V, 2026-12-22), about 40% of the fast-mode averaging resistance,
and the share changed with the corner while the termination does not. The switch is now 24 um
(three fingers of 8 um, the tallest that the PMOS row takes), 0.17 to 0.28 kOhm at the same level.
XRA was lengthened from 7.4 um to 10.4 um so that the fast-mode total at tt keeps the value that
the termination was trimmed against, and XRB shortened from 11.4 um to 9.8 um so that the
low-power total, XRA plus XRB, stays at about 7.9 kOhm. ``dc_fast`` prints the switch's share of
the fast-mode averaging resistance from a copy of XSA and XRA held at the output common mode with
1 mV across each: 6.5% (ff_cold) to 8.7% (ss_cold) on the drawn array, and 10.2% at ss_hot_bcs.

Equaliser width against the overdrive recovery
----------------------------------------------

A 12 um equaliser was tried with the loop in place, so that the preamp outputs clear faster after
a full-scale overdrive. On the schematic array at ss_hot the shift came out at 2.20 mV, against
0.93 mV with the 6 um equaliser and the same loop (``signoff sim signoff/outifa.toml overdrive
--corner ss_hot --schematic``, 2026-12-22), and 2.28 mV with the 12 um equaliser and the old 4 um
averaging switches, so the averaging switches play no part. The wider equaliser was not kept. At
the loop's common mode the 6 um one measures about 1 kOhm at ss_hot, against 2.28 kOhm at the old
0.66 V.

Input devices at full scale
---------------------------

``dc_fast`` prints the drain-source voltage over the saturation voltage of the most overdriven
input devices at full-scale input, the pair-a device of preamp 1 at +0.4 V and the pair-b device of
preamp 63 at -0.4 V, where the outputs swing furthest. A copy of each device held at their terminal
voltages gives the model's saturation voltage. On the drawn array the margin is -175 mV at tt,
-231 mV at ss_hot, -137 mV at ss_cold and -171 mV at ff_cold (commit 8e05c75): the overdriven
devices are deep in triode at every corner, because the swing clamps hold the low output about
50 mV above the tail (0.49 V against 0.45 V at tt). Raising the common mode does not change that
sign, though it moves the margin and the held signal's linearity (output common mode against the
held signal, below).
The th bench at ss_hot on the drawn array gives an HD3 of -40.2 dBc and a residue of 4.19 mV,
against -38.4 dBc and 4.49 mV before the loop (commit 8e05c75 and the CI run of commit 79c41ad), so
the compression of the held signal is only slightly smaller. What it needs is a clamp that holds
the overdriven output above the tail by a saturation voltage, which the present swing clamps,
long NMOS diodes across the outputs, cannot do without limiting the linear range of the preamps
near their thresholds.

The loop's own rows come from ``cm_loop``, which ramps AVDD and the mode pin from 0 V in 100 ns
with the bias, the ladder and the drawn array, reads the output common mode 2 us after AVDD
reaches 1.08 V against the operating point, and then takes the loop gain from the replica's
closed-loop response to the references, L = H/(1 - H). On commit 8e05c75 (2026-12-22) the start-up
error is below 0.1 uV at every corner in both modes, and:

.. list-table::
   :header-rows: 1

   * - Corner
     - Loop gain at 1 kHz, fast / low power (dB)
     - Unity gain, fast / low power (MHz)
     - Phase margin, fast / low power (degrees)
   * - tt
     - 40.0 / 45.9
     - 14.1 / 8.2
     - 70.9 / 64.3
   * - ss_hot
     - 38.7 / 44.4
     - 11.2 / 7.1
     - 73.6 / 66.2
   * - ss_cold
     - 38.8 / 43.2
     - 10.6 / 6.1
     - 72.5 / 65.6
   * - ff_cold
     - 39.5 / 46.1
     - 15.0 / 9.3
     - 70.2 / 63.1

Overdrive recovery with the loop
--------------------------------

With the loop the equaliser sees 0.78 V rather than 0.66 V at ss_hot, and the overdrive shift on
the drawn array fell from 9.55 to 4.10 mV at ss_hot, while ss_cold stayed at 3.47 mV against 3.43
(``signoff sim signoff/outifa.toml overdrive`` on commit 8e05c75, against the CI run of commit
79c41ad). A copy of the bench that also reads the held difference at the strobe (2026-12-22, same
commit) gives 2.07 mV of the 4.10 mV at ss_hot already on the hold nodes: the T/H has not settled
from the full-scale sample in one track phase, since it tracks at 440 MHz there with the array's
gates on its hold nodes (``th_bandwidth``). The other 2 mV is the preamps' own memory. The row
therefore waits on the T/H's bandwidth as well as on the array, and stays listed.

Operating point of the T/H deck under the planted latch fault
-------------------------------------------------------------

The clean-clone CI run of commit 8ba8ab9 ended in SIGNOFF FAIL on the planted latch fault alone:
its model run at ss_cold stopped before the transient, so the model row gave no value there and
the fault counted as not caught. With the latch input pair at 1 um, gmin stepping of the T/H
deck's operating point at ss_cold failed, then source stepping and the transient's own fallback
(a singular matrix at a ladder resistor's internal node), and ngspice wrote no record. The same
deck with the drawn 10 um pair found its point by gmin stepping in 8.7 s. The loop's amplifier and
the 63 latches' set-reset stages are all high-gain. Raising ngspice's limit of 100 Newton
iterations a step of the search to 1000 (``itl1=1000``) found the point in 25 s; a node shunt of
1 GOhm (``rshunt=1e9``) found it as well, but changes the circuit, and is not used. The th bench,
whose lines the model's deck takes, now carries the raised limit. With it the fault's model gives
34.09 dB at ss_cold (met) and 33.20 dB at ss_hot (missed, so the fault is caught), against
35.12 dB at ss_hot without the fault in that CI run (``signoff sim signoff/outifa.toml
model_slow`` at each slow corner on a copy of the project with the fault's patch applied, the model
on parameters simulated with the array's capacitance-only extraction and schematic blocks,
2026-12-22, 454 s and 404 s of user CPU).

Output common mode against the held signal
------------------------------------------

The clean-clone CI run of commit 4de61fe gave the T/H rows at their worst at ff_cold, not at
ss_hot: a residue of 5.85 mV and an HD3 of -39.8 dBc there, and 5.05 mV and -41.0 dBc at tt,
against 0.33 mV and -63.0 dBc at ff_cold and 3.45 mV and -45.3 dBc at tt in the CI run of commit
79c41ad, before the loop. Without the loop the output common mode followed the corner (0.98 V at
ff_cold, 0.84 V at tt, 0.66 V at ss_hot); the loop holds it at 0.79 V at every corner, which
raised it at ss_hot and lowered it at tt and ff_cold. Across the corners of both runs the held
signal is the more linear the higher the common mode, so the overdriven preamps' input devices,
whose drains are the outputs, load the hold nodes through the hold as their common mode falls.

The loop's reference was moved to higher odd taps of the ladder in copies of the project
(``signoff sim signoff/outifa.toml`` with ``--samples 0`` on commit 4de61fe with the reference
changed in the front end and the benches, 2026-12-22; tap 31 from the CI run of that commit;
every figure on the array's capacitance-only extraction with the other blocks from their
schematics, without mismatch):

.. list-table::
   :header-rows: 1

   * - Reference
     - Common mode at ss_hot, fast (V)
     - th_residue, tt / ss_hot / ss_cold / ff_cold (mV)
     - th_hd3, tt / ss_hot / ss_cold / ff_cold (dBc)
     - edge_dnl at ss_hot, fast / low power (LSB)
   * - tap 31, 0.794 V
     - 0.776
     - 5.05 / 4.19 / 2.35 / 5.85
     - -41.0 / -40.2 / -49.6 / -39.8
     - 0.087 / 0.063
   * - tap 39, 0.844 V
     - 0.832
     - 3.29 / 3.86 / not run / 3.95
     - -46.0 / -43.5 / not run / -44.8
     - 0.142 / 0.093
   * - tap 43, 0.869 V
     - 0.860
     - 2.36 / 3.20 / not run / 2.54
     - -48.9 / -46.6 / not run / -48.8
     - 0.168 / 0.135
   * - tap 47, 0.894 V
     - 0.888
     - 1.61 / 2.16 / 0.19 / 1.58
     - -52.3 / -51.9 / -56.5 / -53.9
     - 0.179 / 0.190

With the reference on tap 47 th_hd3 is met at every corner and th_residue at ss_cold, and the
input devices' saturation margin at full scale rises from -175, -231 and -171 mV to -123, -177
and -99 mV at tt, ss_hot and ff_cold; the overdrive recovery does not move (4.05 mV at ss_hot,
3.58 mV at ss_cold); the loop keeps a phase margin of 70.6 to 84.1 degrees at ss_hot and 62.2 to
70.2 degrees at ff_cold, though its gain at ss_hot in fast mode falls from 38.7 to 29.1 dB. Edge
DNL at ss_hot, 0.1 LSB at most, is what a higher reference breaks already at tap 39: at AVDD
1.08 V the bleeds then have 0.25 V or less across them and sit deeper in triode, and the array's
gain at ss_hot falls from 2.78 at tap 31 to 2.44, 2.13 and 1.76 at taps 39, 43 and 47, away
from the termination trimmed at tt (at tt, tap 47 gives a gain of 3.16 and an edge DNL of
0.051 LSB, against 3.23 and 0.026 LSB at tap 31). The reference stays on tap 31, where every DC row holds, and the T/H rows
stay listed. The common mode the held signal wants and the headroom the bleeds need at the low
supply are in conflict at ss_hot only; at tt and ff_cold the supply leaves room for both. A
reference that rises with AVDD above the ss_hot level, or bleeds whose saturation voltage fits in
0.19 V, would give both, and is the next step.

The cm_loop bench wired tap 29 of its ladder and array to tap 31, a slip in the instance lines
that shorted two taps of the bench's ladder. It is fixed, and a test now checks that every bench
lists the taps once and in order. At tt the loop's figures moved by less than 0.1 dB and 0.1
degree (40.09 dB, 14.1 MHz and 71.0 degrees in fast mode; ``signoff sim signoff/outifa.toml
cm_loop --corner tt`` on commit 4de61fe with the fix, 2026-12-22).

CPU of the sign-off with the common-mode loop
---------------------------------------------

The loop adds its own bench and a few devices to every run that holds the array. ``cm_loop`` runs
both modes at each corner, eight runs of about 22 s of user CPU each (``signoff sim
signoff/outifa.toml cm_loop`` at ss_hot and at ff_cold on a copy of commit 4de61fe, 43 s for the
two modes of a corner), so about 3 core-minutes. ``dc_lp`` runs the three corners other than tt
without mismatch for its edge and common-mode rows, about 25 s each. The loop's 14 transistors and
the replica's four resistors are under 1% of the 2,300 PSP devices of a full-chip run, and the
stress measurement reads the T/H bench's record in 0.7 s. No saving was found to pay for these:
KLU in the slice benches did not shorten them, and the array's DC deck cannot skip its operating
point in the mismatch runs without a deck of its own.

The clean-clone CI run of commit 8ba8ab9 took 53 minutes of wall time (3,174 s) and about 351
core-minutes on one 8-core machine, and that of commit 4de61fe 44 minutes (2,617 s) and 294
core-minutes on another (17,667 s of user and system time of .ci/run's process tree, from
``/usr/bin/time``), against 107 minutes and 733 core-minutes for commit 79c41ad on the machine of
that run. Machines differ about twofold (the landing of commit 8ba8ab9 reported 3,388 s of wall
time on its own), so these figures cannot be set against 733 core-minutes as a saving; the
additions above come to about 5 core-minutes and under 1% of the full-chip runs. The clean-clone
CI run of commit a0d3b50, the same sign-off with the cm_loop bench's taps fixed, took 46 minutes
(2,780 s) and 315 core-minutes (18,927 s) on the machine of the run of commit 4de61fe, and that of
commit 88dae84, whose changes are to the documents alone, 45 minutes (2,685 s) and 300
core-minutes (17,982 s) on the same machine, each ending in SIGNOFF OPEN for the converter with
the six listed rows open and all three planted faults caught, and in SIGNOFF PASS for the array.
The clean-clone CI run of commit f377204 took 43 minutes (2,590 s) and 289 core-minutes
(17,352 s) on the same machine, with the same verdicts. The clean-clone CI run of commit e5713eb,
whose changes are to the documents alone and add or save no CPU time, took 113 minutes (6,794 s)
and 787 core-minutes (47,242 s of user and system time from the shell's ``time``) on a slower
machine, near that of commit 79c41ad, with the same verdicts; it ran without the lock beside the
clone, so the lock was not compared.
The clean-clone CI run of commit 030d2e6, with the lock beside it, took 95 minutes (5,720 s) and
658 core-minutes (39,476 s of user and system time, ``/usr/bin/time -v``) on the same slower
machine, with the lock compared and met in both configurations and the same verdicts. The
clean-clone CI run of commit c9558eb, which moved the
avss strap and added the wide-line spacing test (about 2 s), took 69 minutes (4,166 s) and 470
core-minutes (28,218 s) on a machine between the two; the converter's overdrive run at ff_cold
stopped there on a time step too small (time step of the overdrive bench, below), so
overdrive_recovery had no value at that corner. The clean-clone CI run of commit e215812, with the
overdrive bench's step at 50 ps, took 66 minutes (3,998 s) and 452 core-minutes (27,136 s) on the
same machine, with overdrive_recovery valued at every corner (0.14 to 4.12 mV), SIGNOFF OPEN for
the converter with the six listed rows open and all three planted faults caught, the lock met in
both configurations, and SIGNOFF PASS for the array. The clean-clone CI run of commit c4f719b,
whose ``make test`` prints ``signoff/pending`` after the sign-off, took 59 minutes (3,594 s) and
409 core-minutes (24,567 s) on the same machine, with the same verdicts and figures.

Figures that moved with the loop
--------------------------------

Against the CI run of commit 79c41ad, before the loop, the CI run of commit a0d3b50 shows three
moves that no row fails on but that cost margin:

* The slice offset sigma is worst at ss_hot in fast mode, 3.72 mV against the 4.0 mV limit and
  the 3.3 mV design target, where ff_cold was worst at 3.48 mV before. The loop's 0.5 um bleeds
  have a threshold sigma of 0.78 mV against 0.55 mV for the 1 um ones (output common mode at the
  slow corners, above).
* The model and the transistors at tt are 1.02 dB apart (36.02 dB against 37.04 dB) against
  0.16 dB, within the 1.5 dB allowed. The cause is not yet known: the front end's polynomial at
  tt is nearly linear (a3 -0.03 per square volt) and the run has no mismatch or noise. The model
  on that run's parameters gives 36.91 dB on clock-aligned instants instead of the transistors'
  hold instants, and 35.84 to 37.32 dB (median 36.74 dB) as the record's start moves over one
  clock period in 64 steps, so a single 128-sample record of a 6-bit converter moves by about
  1.5 dB with where its samples fall (``model.adc.sndr`` on the run's parameter file, 2026-12-22).
  The hold instants of the run are not kept, so the part of the gap that they carry is not known.
* The fast-mode power at ss_hot rose from 11.79 to 12.07 mW and fell at ff_cold from 16.96 to
  16.67 mW; at tt it stays at 13.59 mW against 13.60 mW.

Capacitance-only netlist in the converter's benches, on the redrawn array
--------------------------------------------------------------------------

The converter's benches keep the capacitance-only netlist of the array while the resistance
extraction moves ``dc_fast``'s DNL at ss_hot by less than 0.02 LSB. On the array redrawn with the
loop's devices (24 um averaging switches, 0.5 um bleeds), ``dc_fast`` at ss_hot without mismatch
gives a largest DNL of 0.0872 LSB on the capacitance-only netlist and 0.0977 LSB with the
resistance-extracted netlist in its place, 0.0104 LSB apart, with an array gain of 2.783 and
2.776, an output common mode of 0.776 and 0.774 V and a switch share of 8.43% and 8.49%
(``signoff sim`` of ``dc_fast --corner ss_hot --samples 0`` on commit 88dae84, once on the
configuration and once on a copy whose extracted netlist is the resistance-extracted one,
2026-12-22). The edge step is the largest on both, so edge_dnl at ss_hot would read 0.098 LSB
against its 0.1 LSB on the resistance-extracted netlist, a margin of 2 thousandths of an LSB.

Time step of the overdrive bench
--------------------------------

With the avss strap moved, the overdriven run of the ``overdrive`` bench at ff_cold stops at
2.46 ns on a time step too small at node reft, after singular-matrix warnings at a preamp's tail
node, while the input steps to full scale; the run without overdrive ends. The extracted array's
capacitances moved by the strap alone, so the stop is numerical: the same run ends with the
step held to at most 50 ps (0.0110 V at the strobe, 102 s of CPU for the overdriven run), or
with reltol at 1e-4 instead of the deck's 1e-3 (159 s), and still stops with maxord=2 or a first
step of 10 ps (ngspice on copies of the run's deck, 2026-12-24). Both runs of the recovery
measurement now take at most 50 ps, so that the steady and the recovered outputs share one step.
The shift is 0.46 mV at tt, 4.12 mV at ss_hot, 3.46 mV at ss_cold and 0.14 mV at ff_cold
(``signoff sim signoff/outifa.toml overdrive --corner C``, schematic with the extracted array,
capacitance only, 2026-12-24; the same in the CI run of commit c4f719b), against 0.44, 4.09, 3.46
mV and no value at 100 ps in the CI run of commit c9558eb. The bench took 201 s of user CPU at
tt against 179 s at 100 ps (13% more), and 182 s at ss_hot, 779 s at ss_cold and 225 s at ff_cold
(1,387 s for the four corners), so at the rate of tt the smaller step costs about 3 core-minutes
a sign-off; the other corners were not timed at 100 ps.
