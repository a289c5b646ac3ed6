Outifa datasheet
================

Outifa converts a 0.8 Vpp differential input at a 0.8 V common mode to a 6-bit binary code at
250 MS/s (fast mode) or 62.5 MS/s (low-power mode). The clock pin always takes 250 MHz. In
low-power mode the clock generator divides it by four and the bias scales every tail and bleed
current by a quarter, while the preamp loads, averaging resistors and dummy loads are four times
larger, so gain, output common mode and averaging are the same in both modes.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply AVDD
     - 1.08 to 1.32 V, 1.2 V nominal
   * - Temperature
     - 0 to 85 C
   * - Devices
     - sg13_lv_nmos and sg13_lv_pmos, rppd, cap_cmim
   * - Input
     - 0.6 to 1.0 V each side, 0.8 V common mode, from 50 ohm
   * - References
     - reft 1.0 V and refb 0.6 V, each from 50 ohm, 103 uA through the ladder

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - avdd, avss
     - supply
     - 1.2 V nominal
     - every analog block but the clock generator
   * - cvdd
     - supply
     - 1.2 V nominal, with avdd
     - clock generator, returned through avss
   * - inp, inn
     - in
     - 0.6 to 1.0 V
     - differential input
   * - reft, refb
     - in
     - 1.0 V, 0.6 V
     - ladder ends
   * - clk
     - in
     - CMOS, 250 MHz
     - sample clock
   * - mode
     - in
     - CMOS, static
     - 1 fast, 0 low power
   * - rst_n
     - in
     - CMOS
     - encoder reset, active low, synchronous to dclk
   * - code0 to code5
     - out
     - CMOS
     - binary code, code0 is the LSB
   * - dclk
     - out
     - CMOS
     - encoder clock; code changes on its rising edge

Timing
------

The sample clock cks is clk in fast mode and clk/4 in low-power mode. The latches are strobed on
the rising edge of cks and reset while it is low. The track-and-hold tracks while its phase phi
is high; tracking starts 180 to 340 ps after the strobe, so the hold ends after the latches have
started to regenerate, and the falling edge of phi is the sampling instant. The hold lasts at
least 1.85 ns in fast mode. The preamp outputs
are shorted from 0.5 ns after the strobe until the hold begins, so each hold starts from a zero
difference. The encoder registers the thermometer code on the rising edge of dclk, which is the
falling edge of cks, and presents the code two dclk cycles after its sample.

Power-up: ``rst_n`` must be held low until at least 2 us after AVDD has reached 1.08 V, with
``mode`` static and clk running, so that the bias core has settled. Codes are valid from the
fourth dclk cycle after ``rst_n`` rises. After a change of ``mode``, made with ``rst_n`` low,
codes are valid 2 us later.

Figures
-------

The figures of the whole converter, static linearity, the blocks and the model come from one
run: ``.ci/run`` on a clean clone of commit a0d3b50 (2026-12-22). Its ``signoff run
signoff/outifa.toml`` ended in SIGNOFF OPEN, every failing item being on the pending list, with
all three planted faults caught, and ``signoff run signoff/outifa_preamp_array.toml`` in SIGNOFF
PASS. The preamp array is simulated from its capacitance-only extracted netlist in the
converter's benches and from its resistance-extracted netlist in its own configuration; the other blocks are schematic with estimated wire loads. Corners: tt (1.2 V,
27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, 0 C), ff_cold (1.32 V, 0 C), with the passives'
worst case on the slow corners and best case on the fast one. Mismatch figures use the kit's
mismatch models with signoff's fixed seeds. The model's figures come from later runs, which its
section names.

.. list-table:: Whole converter (``ramp_fast``, ``ramp_lp``)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Codes seen, fast-mode 128-sample ramp
     - 64
     - 64
     - 64
     - 64
   * - Low-power 40-sample ramp: first, last code, reversals
     - 0, 63, 0
     - 0, 63, 0
     - 0, 63, 0
     - 0, 63, 0
   * - Analog-supply power (avdd and cvdd), fast mode (mW)
     - 13.59
     - 12.07
     - 9.18
     - 16.67
   * - of which clock generator, cvdd (mW)
     - 1.09
     - 0.86
     - 0.85
     - 1.37
   * - Analog-supply power (avdd and cvdd), low-power mode (mW)
     - 3.76
     - 3.35
     - 2.52
     - 4.63
   * - of which clock generator, cvdd (mW)
     - 0.29
     - 0.23
     - 0.23
     - 0.36

The power limits (14 mW and 4 mW) apply at tt only, where the margins are 0.41 mW and 0.24 mW.
The clock generator's share is read from its own supply pin, cvdd.
The power moves with the constant-gm bias, whose current rises with temperature and falls at
the slow corner.

.. list-table:: Static linearity and matching
   :header-rows: 1

   * - Figure
     - Result
     - Limit
   * - Largest DNL from latch-input zero crossings of a DC sweep, latch offsets not included,
       fast mode, 10 samples at each corner
     - 0.142 LSB (tt), 0.201 LSB (ss_hot), 0.133 LSB (ss_cold), 0.142 LSB (ff_cold)
     - 0.5 LSB (stretch 0.3 LSB, met)
   * - Largest DNL from latch-input zero crossings of a DC sweep, latch offsets not included,
       low-power mode, tt, 10 samples
     - 0.156 LSB
     - 0.5 LSB
   * - Largest DNL of the resistance-extracted array alone with its ladder (``array_dc``), 10
       samples
     - 0.215 LSB (tt), 0.232 LSB (ss_hot), 0.198 LSB (ss_cold), 0.218 LSB (ff_cold)
     - 0.5 LSB
   * - Array supply drop (avdd drop plus avss rise) and tail-current spread, no mismatch
     - 2.42 mV and 0.36% (tt), 2.25 mV and 0.31% (ss_hot), 1.69 mV and 0.32% (ss_cold),
       2.89 mV and 0.42% (ff_cold)
     - 3 mV and 1% (the project's own)
   * - Edge DNL without mismatch, fast and low-power mode, each corner
     - at most 0.087 LSB and 0.063 LSB, both at ss_hot
     - 0.1 LSB (the project's own)
   * - Slice offset sigma, 30 samples, each corner and mode
     - 3.00 to 3.72 mV, worst at ss_hot, fast mode; before the 0.5 um bleeds of the loop the worst
       was ff_cold, with 3.46 mV from 200 samples there (``make offset-long``, commit 75e7079, with
       the former slice clock chain)
     - 4.0 mV (design target 3.3 mV)
   * - Array gain at the latch inputs and output common mode, fast mode, no mismatch
     - 3.23 and 0.787 V (tt), 2.78 and 0.776 V (ss_hot), 3.16 and 0.784 V (ss_cold), 3.37 and
       0.794 V (ff_cold), with the common-mode loop
     - none (plan: gain 3 after averaging, common mode 0.75 to 0.95 V)

.. list-table:: Output common-mode loop, drawn array without mismatch (``signoff sim signoff/outifa.toml`` of ``dc_fast``, ``dc_lp`` and ``cm_loop`` on commit 8e05c75, 2026-12-22)
   :header-rows: 1

   * - Figure
     - Result
     - Limit
   * - Output common mode at a preamp's threshold, fast and low-power mode
     - 0.776 to 0.794 V and 0.780 to 0.793 V over the four corners; 0.772 V at the crossing
       ss_hot_bcs
     - at least 0.75 V (the project's own)
   * - Array gain at the latch inputs, fast mode
     - 3.23 (tt), 2.78 (ss_hot), 3.16 (ss_cold), 3.37 (ff_cold)
     - none
   * - Edge DNL, fast and low-power mode, each corner
     - at most 0.087 LSB (ss_hot) and 0.063 LSB (ss_hot)
     - 0.1 LSB (the project's own)
   * - Averaging switch's share of the fast-mode averaging resistance
     - 6.5% (ff_cold) to 8.7% (ss_cold)
     - 15% (the project's own)
   * - Loop gain at 1 kHz, unity-gain frequency and phase margin, both modes
     - 38.7 to 46.1 dB, 6.1 to 15.0 MHz, 63.1 to 73.6 degrees
     - phase margin at least 60 degrees (the project's own)
   * - Output common mode 2 us after AVDD reaches 1.08 V from 0 V, against its settled value
     - within 0.1 uV, both modes, each corner
     - 5 mV (the project's own)
   * - Most overdriven input devices at full scale, drain-source over saturation voltage
     - -175 mV (tt), -231 mV (ss_hot), -137 mV (ss_cold), -171 mV (ff_cold)
     - at least 0 (the project's own), missed

The loop (outifa_cm_loop) holds a replica of one preamp output at balance at tap 31 by driving the
bleed gates of the replica and of the array. Its amplifier takes the bias block's bleed current
as its tail, so the mode scales it with the rest of the bias. The tails, and so the power, are not
set by the loop; the replica and the amplifier's output branches add about 80 uA in fast mode.

.. list-table:: Blocks, fast mode, extracted array (the CI run of commit a0d3b50, but the latch decision time, from ``signoff sim`` on 2026-12-21)
   :header-rows: 1

   * - Figure
     - Result
     - Budget
   * - T/H held difference off a straight line at the strobe, -0.4 to +0.4 V
     - 5.05 mV (tt), 4.19 mV (ss_hot), 2.35 mV (ss_cold), 5.85 mV (ff_cold)
     - 1 mV, missed
   * - T/H HD3 at 119 MHz, -1 dBFS, read at the strobe
     - -41.0 dBc (tt), -40.2 dBc (ss_hot), -49.6 dBc (ss_cold), -39.8 dBc (ff_cold)
     - -45 dBc, missed but at ss_cold
   * - T/H track bandwidth, 50 ohm source and array load
     - 440 MHz (ss_hot), 456 MHz (ss_cold); 567 MHz (tt) and 637 MHz (ff_cold), read in the same
       runs' logs
     - 700 MHz at the slow corners, missed
   * - Phase crossing of phi and phib
     - 3.9 to 7.8 ps
     - 10 ps
   * - Tracking after the strobe, and hold
     - 181 to 344 ps, at least 1.85 ns
     - at least 150 ps, at least 1.7 ns
   * - Largest voltage across any terminal pair, bulk included, of any device of the front end
       and the clock generator (``device_stress``)
     - 2.06 V (tt), 1.96 V (ss_hot), 1.96 V (ss_cold), 2.20 V (ff_cold), at the bootstrap
       switches' drain-bulk junctions
     - 1.32 V, missed
   * - Strobe skew over the latch clock inputs (``clkgen``, schematic)
     - 3.8 to 5.5 ps, both modes
     - 20 ps
   * - Slice offset sigma, 30 samples, each corner and mode (``slice_offset``)
     - 3.00 to 3.72 mV
     - 4.0 mV (design target 3.3 mV)
   * - Slice hysteresis, without mismatch, each corner and mode
     - -0.14 to -0.05 mV
     - 0.3 mV
   * - Latch decision from 1 mV, strobe to q
     - 438 ps (tt), 787 ps (ss_cold)
     - 0.5 ns, missed at the slow corners
   * - Preamp zero-crossing shift after a full-scale overdrive
     - 0.44 mV (tt), 4.10 mV (ss_hot), 3.47 mV (ss_cold), 0.11 mV (ff_cold)
     - 1.25 mV, missed at the slow corners with the drawn array
   * - Bias core current 2 us after AVDD reaches 1.08 V, 0 and 85 C, 100 ns to 1 ms ramps
     - 15.6 uA (slow, 0 C) to 32.6 uA (fast, 85 C), settled within 0.01%
     - at least 10 uA
   * - Bias and array supply current 2 us after a mode change
     - settled to 0.01%
     - 2%

The latch decision time and the slice figures come from the slice bench and from a latch bench
outside the sign-off; the strobe skew comes from the clock generator bench with the schematic
array. The runs at the crossings of the operating ranges are in "Crossings of the operating ranges".

.. image:: ramp_fast_tt.png
.. image:: dnl_fast_tt.png

Both plots are drawn by ``make plots`` (measurements/plots.py) from the records of the CI run above: the
codes of the fast-mode ramp at tt, and the DNL of mismatch sample 1 at tt, both with the
extracted array.

Error and noise model
---------------------

The model (``model/adc.py``) converts a coherent record in the terms of the converter's
equations. The sample that the latches see is the input at the sampling instant plus 1 ps rms
jitter, delayed by the T/H pole's phase and scaled by the front end's gain g, then bent as
y = x + a2 x^2 + a3 x^3, plus the kT/C noise of both hold capacitors. Gain, a2 and a3 are read
where the decisions are made, at the latch inputs, so they hold the T/H, the drift of the held
value during the hold and the preamps' memory of the sample before. Threshold k is the array's
nominal DC threshold, plus the preamp offsets drawn from N(0, sigma_pre) and spread by the array's
averaging response h(n), plus a latch offset drawn from N(0, sigma_latch) and divided by the array
gain. Each latch's switching
point moves by the measured hysteresis against its previous decision, and comparator noise is
added at each decision. The code is the count of thresholds below the held sample.

.. begin model parameters, generated by
   ``python -m measurements.results_table RUN doc/datasheet.rst --parameters NAME``

Every parameter is simulated at the corner by the command bench ``model_slow`` on the sign-off
netlists, with the extracted array. The figures are those of its parameter files in the clean-clone
CI run of commit a0d3b50 (2026-12-22) (``model_slow/CORNER/parameters.json``):

.. list-table::
   :header-rows: 1

   * - Parameter
     - Bench inside ``model_slow``
     - ss_hot
     - ss_cold
   * - sigma_pre, preamp crossing sigma
     - 24 slices side by side, kit mismatch models, seed 7001, DC sweep
     - 2.96 mV
     - 2.94 mV
   * - sigma_latch, at the latch input
     - the same slices, switching point bisected in 12 clocked decisions, preamp part removed
     - 5.85 mV
     - 5.43 mV
   * - threshold sigma of a latch
     - sigma_pre through h(n), and sigma_latch over the array gain
     - 2.53 mV
     - 2.22 mV
   * - h(0) and array gain
     - array DC deck, extracted, 4 mV on one tap input of preamp 31
     - h(0) 0.41, gain 2.83
     - h(0) 0.39, gain 3.17
   * - nominal thresholds, span error and INL
     - the same deck without the offset
     - -1.78%, INL 0.13 LSB
     - -2.01%, INL 0.07 LSB
   * - hysteresis, slice gain
     - the slice bench without mismatch
     - -0.11 mV, 2.90
     - -0.14 mV, 3.28
   * - T/H pole
     - the T/H bench on the chip's own clock stack, 20 mV step
     - 440 MHz
     - 456 MHz
   * - front-end gain, HD2, HD3 at the latch inputs
     - the same bench with a 32-sample tone in bin 15 (117.2 MHz, -1 dBFS), each strobe's latch
       inputs referred to the input through the array's DC thresholds and slopes
     - 0.959, -57.0 dBc, -54.3 dBc (a3 +0.07 per square volt)
     - 0.966, -68.0 dBc, -46.6 dBc (a3 +0.16 per square volt)
   * - hold capacitance
     - from the T/H pole and on-resistance behind 50 ohm
     - 4.29 pF
     - 4.18 pF
   * - kT/C noise, both hold nodes
     - sqrt(2kT/C) at the corner's temperature
     - 48.0 uV
     - 42.5 uV
   * - comparator noise (estimate)
     - ``.noise`` of one slice preamp, 1 kHz to 20 GHz, input-referred
     - 236 uV
     - 183 uV

.. end model parameters

Comparator noise is an estimate: the latch is clocked and its own noise can't be had from a
small-signal analysis, while the preamp's is integrated over a wider band than a decision sees.
The end dummies take the averaging response of the middle preamp with half its sigma. The
front end's polynomial is fitted on a tone whose consecutive samples are nearly opposite, as at
61/128 of the clock, so it holds the preamps' memory of the sample before as it acts there; an
input whose consecutive samples are close would exercise that memory differently. The hold node
itself compresses more than the decisions do (design notes, held value against the decisions).

Model SNDR is the median over 64 fixed-seed draws of mismatch, noise, jitter and sine phase,
each a 128-sample record at 61/128 of the clock, -1 dBFS, fast mode. The threshold sigma that
the parameters give is 2.53 mV (ss_hot) and 2.22 mV (ss_cold).

.. list-table:: Model SNDR, fast mode, -1 dBFS at 61/128 of the clock (``model_slow`` in the CI run of commit a0d3b50)
   :header-rows: 1

   * - Figure
     - ss_hot
     - ss_cold
     - Limit
   * - SNDR, median of 64 draws
     - 35.1 dB
     - 35.9 dB
     - 33.5 dB (stretch 35.5 dB)
   * - SNDR, 10th percentile of the draws
     - 34.4 dB
     - 35.2 dB
     - none
   * - Front end at the latch inputs: gain, HD2, HD3
     - 0.959, -57.0 dBc, -54.3 dBc
     - 0.966, -68.0 dBc, -46.6 dBc
     - none

Model SNDR is met at both slow corners, and the stretch figure at ss_cold only. The planted
latch fault (input pair 1 um wide) takes it to 33.20 dB at ss_hot (34.09 dB at ss_cold) and is caught in the same run. While the model
read the T/H's HD3 at the hold node (-38.4 dBc at ss_hot), it gave 33.3 dB at ss_hot (CI run of
commit 52d1dbe). The hold node compresses during the hold, as the overdriven preamps' input
devices enter triode, but the decisions see far less of it, because the preamps' memory of the
nearly opposite sample before offsets it (design notes, held value against the decisions).

The comparison with the transistors (``sndr_compare``) runs the whole converter, with the
extracted array, on a 128-sample coherent sine at 61/128 of the clock, -1 dBFS, fast mode, tt,
and the model on the same hold instants with parameters measured at tt and no mismatch, noise,
jitter or random phase. The transistors give 37.04 dB and the model 36.02 dB, 1.02 dB apart
against the 1.5 dB allowed (CI run of commit a0d3b50), against 36.80 and 36.96 dB, 0.16 dB apart,
in the CI run of commit 79c41ad before the common-mode loop. The transient runs in four parts of 32
samples side by side, each after its own seven-cycle start-up with the tone advanced to where the
whole record stands; the parts give the same 128 codes as one 137-cycle run (design notes).
With the model's T/H input read at the hold node, the CI run of commit 52d1dbe gave 0.85 dB. At
ss_hot, where CI has no room for it, ``make sine-slow`` on the circuits and model of commit
79c41ad gives 36.30 dB for the transistors and 36.79 dB for the model on the same hold instants,
0.49 dB apart (2026-12-22). On commit 9705e86, before the bootstrap, load and supply grid
changes, the same comparison gave 36.61 and 36.60 dB, against 34.93 dB for the model with the
hold node's HD3.

.. image:: model_spectrum_ss_hot.png

The spectrum is that of the draw at the median, from the CI run's record (``make plots``).

Encoder
-------

The encoder registers the 63 latch outputs on the rising edge of dclk, corrects single bubbles
with a three-input majority vote, ORs the Gray codes of every top of the ones, and registers the
binary code, two dclk cycles after its sample. A double bubble that survives the vote leaves two
tops d codes apart, and the code then lies within d - 1 of one of them (21 codes at worst).

A self-checking testbench in Icarus (``tb/outifa_encoder_tb.sv``) holds a behavioural reference
of that rule. It drives every clean code up and down, every single bubble, every double bubble up
to three bits apart and every pair within four bits of the top, 4,000 fixed-seed random pairs,
and resets of one to three cycles in the middle of a record: 20,806 checked cycles. The reset
test (``tb/outifa_encoder_reset_tb.sv``) starts from unknown inputs and state and counts every
unknown output bit from the first reset edge on.

The stock OpenROAD flow places and routes the encoder on IHP SG13G2 in a 151.4 um x 151.4 um
block (614 cells, 69 registers), timed at 250 MHz at the slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) corners with a 5% derate and the extracted capacitance scaled by 1.12 and 0.88. The
thermometer inputs arrive up to 3.2 ns after dclk (half a period at a 55% duty cycle, the
strobe's buffer chain and 0.8 ns of latch decision). The routed block's input loads (4 to
8 fF a bit, 16 fF on clk) are in ``flow/encoder_loads.csv`` and, with an estimate of the wire to
the block, in every full-chip deck.

.. list-table:: Encoder (``encoder_bench`` and ``encoder_flow`` in the CI run of commit 52d1dbe)
   :header-rows: 1

   * - Figure
     - Result
     - Limit
   * - Mismatches against the reference
     - 0
     - 0
   * - Unknown output bits after reset
     - 0
     - 0
   * - Worst setup slack, slow and fast corners
     - 0.66 ns (slow)
     - at least 0
   * - Worst hold slack, slow and fast corners
     - 0.18 ns (fast)
     - at least 0
   * - Detailed-route violations
     - 0
     - 0

Layout
------

The preamp array, the core of the macro, is drawn: 32 preamps and two end dummies, each four
preamps wide, at a 26 um pitch, with common-centroid input pairs, dummy devices closing each
row, the averaging and termination resistors, and the ladder taps in order along one edge. It
measures about 1,072 um x 130 um, 139,230 um2 (``signoff run signoff/outifa_preamp_array.toml``
on 2026-12-21). avdd and avss run on 30 um TopMetal2 straps over TopMetal1 straps the whole length
of the array, joined to every slot's metal3 rails by a via stack, and are labelled once each on
their strap at the middle of the array. The top level should join the straps along their length.
The straps keep 5 um apart, the kit's recommended TopMetal2 space beside a line wider than 5 um
over a run of more than 50 um (TM2.bR). The sign-off's drc check runs the kit's KLayout deck,
which leaves two facing wide lines unchecked in its wide-line rules (TM2.bR, M1.e, M1.f, Mn.e,
Mn.f); the project's own check of that case finds no such pair in the array
(``layout/wide_spacing.py``, 2026-12-24; ``signoff/pending``).

The array's own configuration simulates its extraction with the wiring's resistance, in which
the nets that carry no DC current (inputs, taps, mode, equaliser) are merged to one node each.
There the worst avdd drop plus avss rise is 1.7 to 2.6 mV and the tail currents per unit width
spread by 0.30 to 0.42% over the corners (``signoff sim signoff/outifa_preamp_array.toml array_dc
--samples 0``, each corner, 2026-12-22). The converter's benches use the capacitance-only
extraction, with parallel fingers merged: on the converter's DC sweep at ss_hot the resistance
moves DNL from 0.1156 to 0.1244 LSB and the array gain from 2.693 to 2.647 (``signoff sim
signoff/outifa.toml dc_fast --corner ss_hot --samples 0`` with each netlist, 2026-12-22). The other
blocks are schematic, with estimated wire loads.

.. image:: outifa_preamp_array.png

Not run
-------

Only the preamp array is drawn; the track-and-hold, ladder, latches, bias and clock generator
are schematic with estimated wire loads, and the encoder's routed block gives only its pin loads
to the full-chip decks, which run its RTL under d_cosim. The array's supply drop is checked on
its own configuration only, the full-chip benches see its capacitance alone, and electromigration,
LEF, antenna and density are not checked. Low-power mode has no overdrive bench and no model. The model's comparator noise
is an estimate from ``.noise``, and the model's threshold sigma has been set against clocked
thresholds of the whole converter only at tt and for two seeds (``make threshold-check``: 2.26 mV
clocked, 1.81 to 3.02 mV at 95%, against the model's 2.39 mV, 2026-12-21). Full linearity from a
long record, and SNDR of the transistors at corners other than tt, are not run. The converter's
DNL from its codes, which includes the latches' offsets, is not run.
