# Outifa

Outifa is a 6-bit interpolating flash ADC hard macro on IHP SG13G2 (1.2 V sg13_lv devices,
AVDD 1.08 to 1.32 V, 0 to 85 C). It digitises one receive channel of a wearable ultrasound patch
at 250 MS/s, or at 62.5 MS/s in a low-power mode selected by the `mode` pin. The input is
0.8 Vpp differential at a 0.8 V common mode, so one LSB is 12.5 mV.

A bootstrapped track-and-hold samples onto cap_cmim hold capacitors that drive 32
double-balanced differential-difference preamps directly. The preamps take their thresholds
from a 64-unit rppd ladder, their outputs are joined by averaging resistors, and an end dummy
at each end terminates the averaging network. 63 StrongARM latches compare either the two
outputs of one preamp or one output each of two neighbours, so the preamps interpolate by two.
A bubble-correcting encoder in SystemVerilog turns the thermometer code into binary and runs
inside ngspice through d_cosim. No offset is trimmed.

```
inp,inn --50R--> outifa_th --vhp,vhn--> outifa_preamp_array --op/on--> outifa_latch_array --t[62:0]--> outifa_encoder --> code[5:0]
reft,refb --50R--> outifa_ladder --taps--^        ^ tails, bleeds          ^ strobe                   ^ dclk
clk --50R--> outifa_clkgen --phi,phib--> T/H, --eqb--> preamps, --strobe--> latches, --dclk--> encoder
mode --> outifa_bias (x1 or x1/4) --> preamp tails and bleeds; mode --> array loads (x1 or x4); mode --> clkgen (clk or clk/4)
```

## Results

Every figure below comes from the schematic (transistors with estimated wire loads; nothing is
drawn yet) and from one run: `signoff run signoff/outifa.toml` in CI on commit 7b803f6
(2026-12-20), whose circuits and benches are those of this tree. Its verdict was SIGNOFF OPEN
after 81 minutes. Corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, 0 C) and
ff_cold (1.32 V, 0 C). The datasheet (doc/datasheet.rst) gives ports, timing and every figure.

| Figure | Limit | Result | Source |
|---|---|---|---|
| Codes seen, fast-mode 128-sample full-scale ramp | 64 at every corner | 64 at every corner | schematic |
| Low-power 40-sample ramp: first code, last code, reversals | 0, 63, 0 | 0, 63, 0 at every corner | schematic |
| Largest DNL, latch-input zero crossings, fast mode, 10 mismatch samples | 0.5 LSB | 0.257 LSB (ss_hot) | schematic |
| Largest DNL, low-power mode, tt, 10 mismatch samples | 0.5 LSB | 0.226 LSB | schematic |
| Slice offset sigma, 30 mismatch samples, both modes | 4.0 mV | 3.84 mV (ff_cold, fast) | schematic |
| AVDD power, fast mode, tt, encoder excluded | 14 mW | 12.74 mW (clock generator 0.93 mW) | schematic |
| AVDD power, low-power mode, tt | 4 mW | 3.54 mW (clock generator 0.25 mW) | schematic |
| Bias core current 2 us after AVDD reaches 1.08 V, 0 and 85 C | at least 10 uA | 15.6 to 32.6 uA | schematic |
| Model SNDR at the slow corners, and model against transistors | 33.5 dB, 1.5 dB | not built | none |

![Fast-mode ramp at tt](doc/ramp_fast_tt.png) ![DNL at tt](doc/dnl_fast_tt.png)

Rows still open stand in `signoff/pending`: the error and noise model with its two rows, the
encoder's own bench and stock flow, the drawn preamp array, the four planted faults, and the
track-and-hold bandwidth at the slow corners (589 MHz at ss_hot against 700 MHz), which is one
of the project's own rows.

## Use

From a clone:

    make quick       # the whole converter on a 20-sample fast-mode ramp at tt (about 10 minutes of one core)
    make ramp        # the 128-sample fast-mode ramp at tt (about 40 minutes)
    make test        # the project's tests, then signoff run on every configuration in signoff/

`make test` is what CI runs (`.ci/run`, which also builds the Python environment, the encoder
for d_cosim and the layout). `make layout` draws the preamp array into build/layout/ with Magic,
`make netlists` rewrites the generated ladder, array and top-level netlists from
`spice/generate.py`, `make crossings` runs each block's bench at the corners that lie between
the sign-off corners (bench/design.toml), `make offset-long` runs 200 mismatch samples of the
slice at its worst corner, and `make plots` redraws the plots from the records of the last
`make test`.

## Tools

The project needs ngspice 45 with KLU, its XSPICE code models and ivlng (Icarus under
d_cosim), Icarus Verilog, Magic and KLayout with the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3
with numpy, scipy and pytest (installed by `make venv`), and the `signoff` command. `signoff`
is the project's sign-off: it runs the benches at every corner, draws the mismatch samples,
checks the layout (DRC, LVS, extraction) and judges every figure against the limits in
`signoff/outifa.limits.toml` and `signoff/outifa_preamp_array.limits.toml`. Only a run whose
last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands
on the pending list, `signoff/pending`.
