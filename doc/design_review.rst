Design review
=============

The plan was reviewed twice before and during the first cut by reading it against the
specification and its locked limits. Each finding names the failing case, its severity, what
was done, and the test or run that covers it. Findings R1 to R6 come from the first review of
the plan, C1 to C3 from the second. Where a row is still open it stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Track-and-hold at ss_cold, 1.08 V, one side at 0.60 V: a plain transmission gate barely
       conducts, its on-resistance varies several times over the input range, the end codes are
       lost and HD3 at 119 MHz misses -45 dBc.
     - blocker
     - The NMOS gate is bootstrapped to the input plus AVDD while tracking; the PMOS and the
       half-size dummies stay. On-resistance is 33 to 36 ohm at ss_cold and HD3 -52 dBc there;
       track bandwidth is 620 MHz at ss_cold, short of 700 MHz and open.
     - ``th`` at ss_cold and ss_hot (on-resistance per side at 0.60, 0.80, 1.00 V, HD3);
       ``ramp_fast`` at every corner, codes counted after the pipeline is full.
   * - R2
     - Preamp with a plain resistive load at ss_hot: the output common mode limits the load drop
       to 0.33 V, the gain to about 2 and the slice sigma to 4.0 to 4.5 mV.
     - major
     - PMOS bleeds mirrored from the bias carry 64% of each output node's current, so R_L is
       7 kOhm. The gain before averaging came out at 2.7 to 3.1, not 4, because the drains of two
       input devices and the bleed halve the output resistance (see the design notes).
     - ``dc_fast`` and ``dc_lp`` (array gain, output common mode), ``slice_offset`` (slice gain)
   * - R3
     - Low-power mode with unscaled loads: output common mode 1.13 V, gain 1.5, slice sigma above
       4 mV, and no bench in that mode.
     - major
     - R_L, R_A and the dummies' loads are four times larger in low-power mode, series segments
       shorted by PMOS switches in fast mode; the bleeds scale with the tails.
     - ``offset_sigma`` in both modes, ``dc_lp``
   * - R4
     - Model divides the whole slice sigma, latch included, by an averaging attenuation taken as
       sum over peak.
     - major
     - The model draws preamp offsets from N(0, sigma_pre) through h(n), measured on the
       extracted array with 4 mV on one preamp's tap input, and latch offsets from
       N(0, sigma_latch) divided by the array gain. sigma_pre and sigma_latch come apart from 24
       slices with the kit's mismatch: the preamp's DC crossing, and the clocked switching point
       less that crossing, times the slice gain.
     - ``tests/test_model.py`` (one offset returns h(n); random offsets are attenuated by the sum
       of h over its root-sum-square); ``model_slow`` prints sigma_pre, sigma_latch and the
       threshold sigma; ``make threshold-check`` gave a clocked threshold sigma of 2.26 mV (95%
       interval 1.81 to 3.02 mV, two seeds) against the model's 2.39 mV at tt (2026-12-21,
       design notes)
   * - R5
     - A 2 us wait after reset in every full-chip run puts ``ramp_fast`` past 60 minutes.
     - blocker
     - Benches hold the mode static and release ``rst_n`` after four cycles. The 20-cycle run was
       timed first and the budget rescaled (see the design notes, CPU time).
     - CPU time of each full-chip bench in the design notes
   * - R6
     - Clock generator power with a large plain switch is about 2 mW.
     - major
     - With the bootstrapped switch the clock generator, switch drivers included, takes 0.93 mW
       at tt in fast mode.
     - ``power_fast``, ``power_lp``; ``ramp_fast`` prints ``clkgen_power_mw``
   * - C1
     - Fast mode, ss_hot: the preamp output node is near 100 fF and settles with a 0.6 to 0.7 ns
       time constant, so an overdrive left from the previous sample moves the next zero
       crossing.
     - major
     - A PMOS equaliser across each preamp's outputs, dummies included, is closed from 0.5 ns
       after the strobe until the hold begins, so every hold starts from a zero difference.
     - ``overdrive_recovery`` (the project's own row, every corner): -1.01 to 0.03 mV against
       +-1.25 mV; 3.4 mV at tt without the equaliser
   * - C2
     - No positive termination resistor can null the edge error when the dummy has the output
       resistance of a normal preamp, since R_dummy + R_T must equal R_A/2.
     - major
     - Each end dummy is four preamp cells wide, so its output resistance is a quarter of a
       preamp's and equals R_A/2 with R_A at half the preamp output resistance. R_T is a
       200 ohm rppd kept for trimming. Edge DNL without mismatch is 0.010 LSB (fast) and
       0.021 LSB (low power) at tt.
     - ``edge_dnl_tt``: edge DNL printed by ``dc_fast`` and ``dc_lp``
   * - C3
     - Power-up: codes were declared valid four ``dclk`` cycles after ``rst_n`` rises, before the
       bias core has started.
     - major
     - ``rst_n`` may rise no earlier than 2 us after AVDD reaches 1.08 V. ``bias_startup``
       measures the core current at exactly that instant, and its settling error.
     - ``bias_startup`` (locked) and ``bias_settled`` (the project's own)

Review of the first cut
-----------------------

The first cut (commit b7c3307) was reviewed by reading its netlists, benches, notes and CI
records, with two short runs of the track-and-hold on the chip's own clock drive. Its
measurement scripts were also run on records with known answers that the project had not seen.
Findings R7 to R11 and S1 to S3 come from that review, L1 to L5 are lesser findings of the same
review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R7
     - The track-and-hold bench drove phi and phib from its own copy of the phase driver, held
       the equaliser open and left out the top level's wire estimates. On the chip's own clock
       stack the held difference moved by 3.2 to 10.3 mV between the hold edge and the strobe,
       phi and phib crossed 29 to 31 ps apart at ss_cold, and the track-and-hold reopened 84 ps
       after the strobe at ff_cold.
     - major
     - The ``th`` bench now runs outifa_clkgen, the bias, the ladder, the array with eqb wired
       and the latch array on the strobe, and reads the held difference at the strobe. The phase
       drivers were resized for phib's 2.3 times larger load and the track delay became an rppd
       and cap_cmim pair with a bypass on the hold edge: crossing 4.6 to 7.1 ps, reopening 182
       to 342 ps, hold at least 1.85 ns. The residue at the strobe (2.9 to 3.9 mV at tt and the
       slow corners), HD3 at ss_hot and the bandwidth stay open.
     - ``th_crossing``, ``th_reopen``, ``th_hold``, ``th_residue``, ``th_hd3`` at every corner
       (the project's own), ``th_bandwidth``; open rows in ``signoff/pending``
   * - R8
     - The NAND set-reset latch loaded the two StrongARM outputs by its state, so the latch held
       its last decision over about 2.9 mV at the slice input.
     - major
     - Equal inverters between the StrongARM outputs and a NOR set-reset latch. The slice bench
       bisects both switching points in one transient and prints their midpoint and
       half-difference.
     - ``slice_hysteresis`` (the project's own) at every corner in both modes
   * - R9
     - The latch's 2 um x 0.13 um regeneration devices were left out of the offset budget, so
       the slice sigma (3.84 mV) met its 4 mV limit by the draw.
     - major
     - Input pair and regeneration devices sized in the offset budget (see the design notes).
       ``make offset-long`` runs 200 samples at the worst corner: 3.46 mV at ff_cold in fast
       mode, over the 3.3 mV target and under the 4.0 mV limit.
     - ``offset_sigma`` (locked), ``make offset-long``
   * - R10
     - The bootstrap's pull-down cascode saw 1.61 V across drain and source at ff_cold.
     - major
     - The cascode became a diode over a cascode with its gate at AVDD, and a small device
       shorts the diode in hold: 0.88 V at most. The turn-on device still sees 1.39 to 1.51 V at
       the start of the hold, so the row stays open.
     - ``th_bootstrap_peak`` (the project's own) at every corner; open in ``signoff/pending``
   * - R11
     - A fast-mode cycle cost 29 s, so CI took 81 minutes. Raising trtol made Icarus report
       time reversals.
     - blocker
     - The time reversal came from the encoder's 10 ps output delay under d_cosim, which cut
       accepted steps back behind the time Icarus had reached. With a 300 ps delay, trtol 7 and
       KLU a cycle costs half the time with no error line. The codes of a 128-sample ramp differ
       from the old settings' in 5 samples at tt and 1 at ss_cold, by one code each, which is
       open (see the design notes). The drawn array adds parallel fingers and row dummies to
       every run.
     - CPU of each full-chip bench and CI's wall time and core-minutes in the design notes
   * - S1
     - A coherent record whose even harmonics are exactly zero was refused, because HD2 came
       out as minus infinity.
     - major
     - A harmonic or error with no power prints at -300 dBc.
     - tests of measurements/spectrum.py: odd harmonics only, a pure tone, an ideal quantiser
   * - S2
     - A tone that is not on its bin was accepted and gave a meaningless SNDR.
     - major
     - The largest bin must be the signal bin, and a sine fit must put the tone within 0.002
       of a bin of it.
     - tests of measurements/spectrum.py at 61.003 to 61.45 bins and at other bins
   * - S3
     - A record that ends in the middle of a number was read as complete.
     - major
     - A record whose last line has no line end is refused as cut short.
     - tests of measurements/records.py and measurements/ramp_post.py
   * - L1
     - The dummy latches loaded op0 and on64 twice and on0 and op64 once.
     - minor
     - Three dummy latches at each end give both outputs of each end dummy and the outer output
       of each end preamp two latch inputs; the sixth input at each end is grounded.
     - spice/generate.py, ``dc_fast`` edge DNL
   * - L2
     - The thermometer bits and dclk carried no wire or input load.
     - minor
     - 12 fF on each bit and 30 fF on dclk, estimates until the encoder is routed.
     - the full-chip netlist
   * - L3
     - The bias start-up was shown for one supply ramp only.
     - minor
     - 100 ns and 1 ms ramps at 0 and 85 C; the settled current is taken at the supply of the
       instant, because a slow ramp is still rising 2 us after it passes 1.08 V.
     - ``bias_startup_ramps``, ``bias_settled_ramps`` (the project's own)
   * - L4
     - No bench showed a mode change.
     - minor
     - ``mode_change`` toggles the mode pin of the bias and array and compares their supply
       current 2 us after each change with its settled value.
     - ``mode_settle_lp``, ``mode_settle_fast`` (the project's own)
   * - L5
     - CI stopped where iverilog was missing.
     - minor
     - .ci/run installs it, as it does make and python3-venv.
     - CI on a clean clone

Review of the drawn array, the model and the encoder
----------------------------------------------------

The landings up to commit 30d2e73 drew the preamp array, added the error and noise model, the
transistor sine comparison and the encoder's bench and flow. They were reviewed by reading the
netlists, benches, layout script, model and notes against the kit's extraction rules, with one
run of the sine comparison at ss_hot. Its measurement scripts were again run on records with
known answers that the project had not seen: 30 of 31 verdicts were right, and a DC sweep written
from the top of the range down was refused (L6).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R12
     - The array's supplies ran on two 0.8 um metal3 tracks a rail, pinned at the left end.
       Extracted with resistance, avss rose 44 mV and avdd fell 49 mV inside the array at
       ss_hot and the array gain fell from 2.69 to 2.39. Every bench used the capacitance-only
       netlist.
     - major
     - avdd and avss on 30 um TopMetal2 straps over TopMetal1 straps the whole length of the
       array, joined to the slot rails by a via stack in every slot, with the pins on the straps
       at the middle of the array (Magic's resistance extraction feeds a net from one label).
       The array's own configuration simulates the resistance-extracted netlist, in which only
       the nets that carry no DC current are merged: rail drop 1.7 to 2.6 mV and tail spread
       0.30 to 0.42% over the corners. On the converter's DC sweep at ss_hot the resistance
       moves DNL by 0.009 LSB, so the full-chip benches keep the capacitance-only netlist. The
       output common mode (0.67 V at ss_hot) and the overdrive recovery with the drawn array are
       still open.
     - ``array_rail_drop`` and ``array_tail_spread`` (the project's own) at every corner;
       ``array_dnl`` and ``array_dnl_corners`` on the same netlist; the planted fault
       ``layout_avss_strap_cut``; open rows in ``signoff/pending``
   * - R13
     - The model took the track-and-hold's HD3 (-38.4 dBc) from the hold node on a 21-sample
       record at ss_hot, while the codes showed -46.8 dBc, so model SNDR missed 33.5 dB there
       and lay 1.67 dB below the transistors.
     - major
     - The hold node does compress, but the latches decide on the held value less most of that
       compression, as the preamps' memory of the nearly opposite previous sample offsets it.
       The model now takes the front end's gain and polynomial where the decisions are made, at
       the latch inputs referred back through the array's DC thresholds, on a 32-sample tone in
       bin 15, and the array's own thresholds. Model SNDR 34.98 dB at ss_hot and 35.68 dB at
       ss_cold (CI run of commit 79c41ad); at ss_hot the model lies 0.49 dB from the transistors
       (36.79 against 36.30 dB, ``make sine-slow`` on the same circuits).
     - ``model_sndr`` at both slow corners; ``model_agreement`` at tt; ``make sine-slow``,
       recorded in the design notes
   * - R14
     - At ss_cold slow latch decisions overlap the next sample's arrival at the preamps.
     - minor
     - None needed: at ss_cold a sample 1 mV above threshold 31 is decided the same way in
       571 to 578 ps whether the next sample is equal or at either end of the range.
     - ``overdrive`` with ``next=1`` at ss_cold, recorded in the design notes
   * - R15
     - The T/H's stress row measured xm13 at the terminals of its first version and listed
       every device's pairs by hand; xm13 reached 1.35 V gate-source at ss_hot.
     - major
     - ``th_post`` takes every terminal pair of every device of outifa_th from the netlist. The
       bootstrap was changed (pass_p pulled to AVDD in hold, a cascode on the turn-on device, a
       30 fF kick capacitor, wider phase inverters): 1.23 to 1.30 V at tt and the slow corners.
       At ff_cold coupling overshoots on the clock edges still put 1.40 V on xlbp, and phi
       itself overshoots AVDD by 24 mV, so the row stays open.
     - ``th_bootstrap_peak`` (the project's own) at every corner; open in ``signoff/pending``
   * - R16
     - The th bench loaded the hold nodes and eqb with 100 fF each that the converter no
       longer had.
     - minor
     - The bias, T/H, ladder, array, latches and the top level's wiring are one subcircuit,
       outifa_front, shared by outifa_adc and the th and overdrive benches.
     - ``th`` and the converter's benches on the same netlist; a test that outifa_adc is
       generated
   * - L6
     - dnl_post refused a DC sweep written from the top of the range down.
     - minor
     - A sweep that falls from its first row to its last is read in rising order; one that
       turns back is refused.
     - tests of measurements/dnl_post.py in both directions

Review of the supply grid, the model's front end and the T/H stress
-------------------------------------------------------------------

The landing of commit 3a0aae5 was reviewed against the files and the records of a clean-clone CI
run of the same commit, with one DC sweep of the array's switches at ss_hot. R12 and R13 were
closed there. The findings below were answered on the circuits of commit 8e05c75 and the stress
measurement merged after it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R17
     - The fast-mode averaging switches (4 um) and the equaliser (6 um) sat at the output common
       mode, 0.66 V at ss_hot, with their gates at 0 V: 3.39 and 2.28 kOhm, so the fast-mode
       averaging resistance was about twice its value and moved with the corner while the
       termination did not. End steps of 0.105 to 0.124 LSB at ss_hot, against 0.025 LSB at tt,
       which the edge rows, run at tt alone, did not see.
     - major
     - An output common-mode loop (outifa_cm_loop) holds the outputs at 0.776 to 0.794 V at every
       corner, 0.772 V at the crossings. The averaging switches are 24 um, 6.5 to 8.7% of the
       fast-mode averaging resistance, and the bleeds 0.5 um long so that they stay saturated at
       ss_hot. Edge DNL at most 0.087 LSB (fast) and 0.063 LSB (low power) on the drawn array.
       The overdrive shift fell from 9.55 to 4.10 mV at ss_hot, half of it from the T/H's settling,
       and stays listed.
     - ``edge_dnl`` and ``edge_dnl_lp``, ``output_common_mode`` and ``output_common_mode_lp``,
       ``switch_share``, ``cm_loop_phase_margin``, ``cm_loop_startup`` at every corner;
       ``overdrive_recovery`` and ``input_saturation_margin`` open in ``signoff/pending``
   * - R18
     - The stress row covered outifa_th alone and left out the bulk pairs, while phi reached
       1.344 V at ff_cold across devices of the clock generator.
     - major
     - ``device_stress`` takes every terminal pair of every device of outifa_front and
       outifa_clkgen from the run's own netlist, the bulk junctions among them, and gate to bulk
       wherever no channel forms. It finds the bootstrap's pull-down devices (xm7, xm13), whose
       drains carry the boosted gate over the grounded substrate, at 1.96 to 2.21 V at every
       corner. Seven attempts on the clock-edge overshoots at ff_cold each broke the phase
       crossing at ff_cold or ss_hot, so none was kept.
     - ``device_stress`` at every corner; open in ``signoff/pending``
   * - R19
     - th_bandwidth's reason used 3.1 to 3.5 pF on the hold node, where the model's own figures
       give 4.13 pF, so the switch was the wrong lever.
     - minor
     - The reason now gives 4.14 pF from the bench's own bandwidth and on-resistance. A th run at
       ss_hot with the hold capacitor as the only change gives 575 MHz at 1.0 pF and 702 MHz at
       0.5 pF, with HD3 and residue worse on rows already missed, so the 1.5 pF stays.
     - ``th`` at ss_hot, recorded in the design notes
   * - R20
     - The datasheet's table of model parameters was labelled as from an older commit than the
       figures above it.
     - minor
     - ``python -m measurements.results_table --parameters`` writes the table from the parameter
       files that ``model_slow`` leaves in a run, between markers, with the run named.
     - tests of the generator on a known parameter file
   * - R21
     - The DC-sweep DNL was given as "Largest DNL", which reads as the codes' DNL, though it
       leaves out the latches' offsets.
     - minor
     - Rows renamed; the codes' DNL is listed as not run.
     - documents only
   * - R24
     - The avss and avdd straps on TopMetal2, 30 um wide over 1,072 um, were 4 um apart against
       the kit's recommended 5 um (TM2.bR); the kit's deck passes two facing wide lines.
     - minor
     - The avss strap sits 1 um lower; the project's own check covers facing wide lines.
     - ``tests/test_wide_spacing.py``; ``kit_wide_line_spacing`` in ``signoff/pending``
