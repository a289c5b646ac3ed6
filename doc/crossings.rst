Crossings of the operating ranges
=================================

The sign-off corners pair slow devices with low supply and fast devices with high supply, and
the passives with the devices. Each block's bench was also run once, without mismatch, at the
crossings that those corners leave out:

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - AVDD (V)
     - Temperature (C)
     - rppd and cap_cmim
   * - ff_hot_low
     - fast
     - 1.08
     - 85
     - best case
   * - ss_cold_bcs
     - slow
     - 1.08
     - 0
     - best case
   * - ss_hot_bcs
     - slow
     - 1.08
     - 85
     - best case
   * - ff_cold_wcs
     - fast
     - 1.32
     - 0
     - worst case

The corners are in bench/design.toml, which includes the sign-off configuration, and
``make crossings`` runs them. The figures below come from ``signoff sim bench/design.toml BENCH
--corner CORNER --samples 0``, with the drawn array from its extracted netlist. The track-and-hold,
overdrive, DC, slice and mode benches were run again on commit 99252a1 (2026-12-22), after the
array's supply grid, the bootstrap and the shared front end changed and the slice benches took the
present clock generator's timing; ``bias_startup`` and ``clkgen``, whose circuits did not change,
are from commit 7ab45af (2026-12-21). ``bias_startup`` also runs at 0 and 85 C at every corner.

.. list-table::
   :header-rows: 1

   * - Bench
     - ff_hot_low
     - ss_cold_bcs
     - ss_hot_bcs
     - ff_cold_wcs
   * - ``bias_startup``: core current (uA), settling
     - 21.5 to 30.6, met
     - 21.0 to 29.9, met
     - 21.0 to 29.9, met
     - 16.1 to 24.2, met
   * - ``mode_change``: settling after each change
     - met
     - met
     - met
     - met
   * - ``slice_offset``: slice gain, fast and low-power mode
     - 2.83 and 1.78
     - 3.32 and 4.16
     - 3.07 and 3.57
     - 3.63 and 4.90
   * - ``slice_offset``: hysteresis, fast mode (mV)
     - -0.08
     - -0.08
     - -0.08
     - -0.05
   * - ``dc_fast``: output common mode (V), array gain
     - 0.633, 1.57
     - 0.761, 3.15
     - 0.635, 2.53
     - 1.015, 3.39
   * - ``dc_fast``: edge DNL (LSB, limit 0.1 at tt)
     - **0.202**
     - 0.043
     - **0.186**
     - 0.071
   * - ``overdrive``: shift (mV, limit 1.25)
     - **2.87**
     - **2.84**
     - **10.40**
     - 0.33
   * - ``clkgen``: crossing and skew (ps)
     - 7.8 and 5.2
     - 1.3 and 3.8 on commit 6667d35 (stopped on 7ab45af)
     - 4.5 and 3.8
     - 4.7 and 5.0
   * - ``th``: residue (mV), HD3 (dBc)
     - 3.36, -42.4
     - 4.62, -40.5
     - 4.77, -38.7
     - 0.17, -63.7
   * - ``th``: crossing (ps), reopening (ps), hold (ns)
     - **10.15**, 179, 1.92
     - 2.81, 226, 1.91
     - 6.58, 196, 1.93
     - 7.59, 270, 1.89
   * - ``th``: largest voltage across a T/H device (V, limit 1.32)
     - 1.14
     - 1.24
     - 1.19
     - **1.40**
   * - ``th``: track bandwidth (MHz)
     - 463
     - 512
     - 440
     - 600

Four findings stand open and are listed in ``signoff/pending``:

- The constant-gm bias sets its current inversely to the square of R_S, so the drop across the
  preamp loads rises as the rppd sheet resistance falls. With the passives at their best case
  and hot devices at 1.08 V, the preamp output common mode falls to 0.63 V, the input pairs
  leave saturation at the 1.0 V end of the range, and the array gain falls to 1.6 to 2.5. The
  edge DNL then misses its 0.1 LSB, the overdrive shift reaches 2.9 and 10.4 mV, and the slice
  gain falls to 1.8 in low-power mode, which raises the latch's share of the slice offset.
- At ss_cold_bcs the common mode and gain hold, but the overdrive shift is 2.8 mV. The track
  delay of the clock generator is an rppd and cap_cmim pair, which is shorter with the passives
  at their best case, and the equaliser closes from a delayed strobe until the track phase, so
  its window is probably too short there. This was not run further. A load common mode held
  by a replica of the load, or a tail current that follows the resistors, would remove it.
- At ss_cold_bcs the clock generator bench stopped with a time step too small at node selb
  (the low-power select NAND) 3.7 ns into the run. The stop came with the former T/H: with the
  outifa_th of commit f7d3838 and today's clock generator and bench it stops again at 3.742 ns,
  while the T/H of commit 6667d35 runs to the end with a crossing of 1.31 ps and a skew of 3.79 ps
  in both modes (``signoff sim bench/design.toml clkgen --corner ss_cold_bcs --samples 0``,
  2026-12-22, 67 s of CPU). In fast mode selb is static, held high through xpb of the NAND, and the
  step collapses shortly before the first hold edge at 3.93 ns, so it was a stall of the solver on
  the former bootstrap's hold edge rather than a node that never settles. The cause inside the
  former T/H was not traced further, and the bench needs no change.
- At ff_hot_low phi and phib cross 10.15 ps apart at the track-and-hold, against 10 ps.

The ``th`` record that was refused at ss_cold_bcs and ss_hot_bcs, its tone 0.0023 and 0.0039 of
a bin off its bin, is accepted on the converter's own loads through the shared front end. Its
residue, HD3 and bandwidth miss their rows there as they do at the slow sign-off corners, and the
largest device voltage misses at ff_cold_wcs as it does at ff_cold.
