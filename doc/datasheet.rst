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
     - every analog block and the clock generator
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
is high; phi follows cks 120 to 300 ps after the strobe, so the hold ends after the latches have
started to regenerate, and the falling edge of phi is the sampling instant. The preamp outputs
are shorted from 0.5 ns after the strobe until the hold begins, so each hold starts from a zero
difference. The encoder registers the thermometer code on the rising edge of dclk, which is the
falling edge of cks, and presents the code two dclk cycles after its sample.

Power-up: ``rst_n`` must be held low until at least 2 us after AVDD has reached 1.08 V, with
``mode`` static and clk running, so that the bias core has settled. Codes are valid from the
fourth dclk cycle after ``rst_n`` rises. After a change of ``mode``, made with ``rst_n`` low,
codes are valid 2 us later.

Figures
-------

Each figure comes from the schematic, with estimated wire loads, at the corner named; the
runs are ``signoff sim signoff/outifa.toml BENCH --corner CORNER`` on this commit. Corners:
tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, 0 C), ff_cold (1.32 V, 0 C), with the
passives' worst case on the slow corners and best case on the fast one.

.. list-table::
   :header-rows: 1

   * - Figure
     - Fast mode
     - Low-power mode
     - Run
   * - Codes seen, full-scale ramp (128 or 40 samples), tt
     - 64 of 64
     - 34 of 40 samples, codes 0 to 63, no reversal
     - ramp_fast tt, ramp_lp tt
   * - AVDD power, tt, encoder excluded
     - 12.64 mW
     - 3.51 mW
     - ramp_fast tt, ramp_lp tt
   * - Clock generator share, tt
     - 0.84 mW
     - 0.23 mW
     - ramp_fast tt, ramp_lp tt
   * - Bias core current, 2 us after AVDD reaches 1.08 V
     - 15.6 uA (ss, 0 C) to 32.6 uA (ff, 85 C)
     - same core
     - bias_startup, every corner
   * - Preamp zero-crossing shift after a full-scale overdrive, tt
     - -0.79 mV
     - not run
     - overdrive tt

Not run
-------

The error and noise model, and so model SNDR and its comparison with the transistors, are not
built. The encoder has not been through its own bench or the stock flow. Nothing is drawn, so
every figure is from the schematic and no extracted figure exists. Low-power mode has no
overdrive bench.
