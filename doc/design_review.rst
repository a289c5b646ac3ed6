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
     - The model will draw preamp offsets through the measured averaging response and latch
       offsets divided by the array gain.
     - not built yet (model rows pending)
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
