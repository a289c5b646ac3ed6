# Outifa

Outifa is a 6-bit interpolating flash ADC hard macro on IHP SG13G2 (1.2 V sg13_lv devices,
AVDD 1.08 to 1.32 V, 0 to 85 C). It digitises one receive channel of a wearable ultrasound patch
at 250 MS/s, or at 62.5 MS/s in a low-power mode selected by the `mode` pin. The input is
0.8 Vpp differential at a 0.8 V common mode, so one LSB is 12.5 mV.

A bootstrapped track-and-hold samples onto cap_cmim hold capacitors that drive 32
double-balanced differential-difference preamps directly. The preamps take their thresholds
from a 64-unit rppd ladder, their outputs are joined by averaging resistors, and an end dummy
at each end terminates the averaging network. A common-mode loop holds the preamp outputs at
tap 31 of the ladder (0.79 V) at every corner by setting the bleed currents from a replica of one
preamp output. 63 StrongARM latches compare either the two
outputs of one preamp or one output each of two neighbours, so the preamps interpolate by two.
A bubble-correcting encoder in SystemVerilog turns the thermometer code into binary and runs
inside ngspice through d_cosim. No offset is trimmed.

```
inp,inn --50R--> outifa_th --vhp,vhn--> outifa_preamp_array --op/on--> outifa_latch_array --t[62:0]--> outifa_encoder --> code[5:0]
reft,refb --50R--> outifa_ladder --taps--^        ^ tails, bleeds          ^ strobe                   ^ dclk
clk --50R--> outifa_clkgen --phi,phib--> T/H, --eqb--> preamps, --strobe--> latches, --dclk--> encoder
mode --> outifa_bias (x1 or x1/4) --> preamp tails, outifa_cm_loop (replica on tap31) --> bleed gates; mode --> array loads (x1 or x4); mode --> clkgen (clk or clk/4)
```

## Results

The table below is the sign-off table of one run: `.ci/run` on a clean clone of commit
a0d3b50 (2026-12-22), which ran `signoff run` on signoff/outifa.toml and
signoff/outifa_preamp_array.toml. It ended in SIGNOFF OPEN for signoff/outifa.toml, every item
that failed being listed in `signoff/pending` (six rows of the project's own), with all three
planted faults caught, and in SIGNOFF PASS for the array, after 46 minutes and about 315
core-minutes on 8 cores. The table is written by `python -m measurements.results_table` from that run's
sign-off tables. The Netlist column names what each row was taken on: the blocks' schematics with
estimated wire loads, and the drawn preamp array from its extraction with capacitance only (C)
in the converter's benches or with the wiring's resistance as well (RC) in its own configuration.
Corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, 0 C) and ff_cold (1.32 V,
0 C), with the passives' worst case on the slow corners and best case on the fast one. The
[Outifa datasheet](doc/datasheet.rst) gives ports, timing and the block figures, and
[Crossings of the operating ranges](doc/crossings.rst) the runs at the crossings.

| Row | Limit | Worst | Unit | Where | Netlist | Status |
|---|---|---|---|---|---|---|
| Codes seen, fast-mode 128-sample ramp, typical (transistors) | at least 64 | 64 | codes | tt | schematic, extracted array (C) | met |
| Codes seen, fast-mode 128-sample full-scale ramp, every corner (transistors) | at least 64 | 64 | codes | tt | schematic, extracted array (C) | met |
| First code, low-power 40-sample ramp (transistors) | at most 0 | 0 | code | tt | schematic, extracted array (C) | met |
| Last code, low-power 40-sample ramp (transistors) | at least 63 | 63 | code | tt | schematic, extracted array (C) | met |
| Decreasing steps, low-power 40-sample ramp (transistors) | at most 0 | 0 | steps | tt | schematic, extracted array (C) | met |
| Largest \|DNL\|, fast mode, 10 mismatch samples, every corner (extracted array once drawn) | at most 0.5 | 0.20136 | LSB | ss_hot sample 4 | schematic, extracted array (C) | met |
| Largest \|DNL\|, low-power mode, 10 mismatch samples, typical | at most 0.5 | 0.15583 | LSB | tt sample 10 | schematic, extracted array (C) | met |
| Largest \|DNL\| within 0.3 LSB, fast mode (stretch) | at most 0.3 | 0.20136 | LSB | ss_hot sample 4 | schematic, extracted array (C) | met (stretch) |
| Input-referred offset sigma of one slice before averaging, both modes (transistors) | at most 4 | 3.7171 | mV | ss_hot mode=1, sigma of 30 samples | schematic | met |
| Model SNDR, fast mode, input at 61/128 of the clock, -1 dBFS, slow corners | at least 33.5 | 35.12 | dB | ss_hot | schematic, extracted array (C) | met |
| Model SNDR of at least 35.5 dB (stretch) | at least 35.5 | 35.12 | dB | ss_hot | schematic, extracted array (C) | missed (stretch) |
| \|model - transistor\| SNDR, 128-sample coherent record, typical, fast mode | at most 1.5 | 1.0176 | dB | tt | schematic, extracted array (C) | met |
| Analog-supply power, fast mode, typical (transistors) | at most 14 | 13.592 | mW | tt | schematic, extracted array (C) | met |
| Analog-supply power, low-power mode, typical (transistors) | at most 4 | 3.7639 | mW | tt | schematic, extracted array (C) | met |
| Bias core current after a supply ramp from 0 V, at 0 and 85 C, every corner | at least 10 | 15.623 | uA | ss_hot temp=0 | schematic | met |
| Encoder self-checking bench against the model | at most 0 | 0 | mismatches | tt | RTL in Icarus | met |
| Unknown output bits after reset in Icarus | at most 0 | 0 | bits | tt | RTL in Icarus | met |
| Worst setup slack at 250 MHz, slow and fast corners, 5% derate | at least 0 | 0.6622 | ns | tt | routed encoder, stock flow | met |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.1826 | ns | tt | routed encoder, stock flow | met |
| Violations left after detailed routing | at most 0 | 0 | violations | tt | routed encoder, stock flow | met |
| Largest \|DNL\| of the two steps at each end, fast mode, no mismatch | at most 0.1 | 0.087223 | LSB | ss_hot | schematic, extracted array (C) | met |
| Largest \|DNL\| of the two steps at each end, low-power mode, no mismatch | at most 0.1 | 0.062893 | LSB | ss_hot | schematic, extracted array (C) | met |
| Preamp output common mode at a preamp's own threshold, fast mode, no mismatch | at least 0.75 | 0.77604 | V | ss_hot | schematic, extracted array (C) | met |
| Preamp output common mode at a preamp's own threshold, low-power mode, no mismatch | at least 0.75 | 0.78037 | V | ss_hot | schematic, extracted array (C) | met |
| On-resistance of an averaging switch at the output common mode, as a share of the fast-mode averaging resistance | at most 15 | 8.7449 | % | ss_cold | schematic, extracted array (C) | met |
| Drain-source voltage over the saturation voltage of the most overdriven input devices, at full-scale input, fast mode | at least 0 | -231.14 | mV | ss_hot | schematic, extracted array (C) | missed |
| Phase margin of the output common-mode loop, from its closed-loop response to the references, both modes | at least 60 | 63.072 | degrees | ff_cold mode=0 | schematic, extracted array (C) | met |
| Output common mode 2 us after AVDD reaches 1.08 V from 0 V, against its operating point, both modes | at least -5, at most 5 | 3.7997e-05 | mV | ss_hot mode=1 | schematic, extracted array (C) | met |
| Core current 2 us after AVDD reaches 1.08 V, against its final value | at least -2, at most 2 | -0.00076627 | % | ss_hot temp=85 | schematic | met |
| Input-referred shift of a preamp zero crossing after a full-scale overdrive in the sample before, fast mode | at least -1.25, at most 1.25 | 4.1042 | mV | ss_hot | schematic, extracted array (C) | missed |
| Half the distance between the slice switching points reached from below and from above, input-referred, both modes (transistors) | at least -0.3, at most 0.3 | -0.14062 | mV | tt mode=1 | schematic | met |
| Track-and-hold HD3 at 119 MHz, -1 dBFS, read at the strobe on the chip's own clock generator and loads (schematic) | at most -45 | -39.842 | dBc | ff_cold | schematic, extracted array (C) | missed |
| Held difference at the strobe, -0.4 to +0.4 V, less its straight line, on the chip's own clock generator and loads (schematic) | at most 1 | 5.8494 | mV | ff_cold | schematic, extracted array (C) | missed |
| Time between the phi and phib crossings at the hold and track edges, in the track-and-hold bench (schematic) | at most 10 | 7.81 | ps | ff_cold | schematic, extracted array (C) | met |
| Strobe to the start of tracking, so the hold ends after the latches regenerate (schematic) | at least 150 | 181.25 | ps | ff_cold | schematic, extracted array (C) | met |
| Hold edge to the strobe, fast mode (schematic) | at least 1.7 | 1.8491 | ns | ss_cold | schematic, extracted array (C) | met |
| Largest voltage across any terminal pair of any MOS device of the front end and the clock generator (gate-bulk only without a channel) and across each of their capacitors, th bench (extracted array) | at most 1.32 | 2.2017 | V | ff_cold | schematic, extracted array (C) | missed |
| Track bandwidth with the 50 ohm source and the array load (schematic) | at least 700 | 440.29 | MHz | ss_hot | schematic, extracted array (C) | missed |
| Time between the phi and phib crossings, fast mode (schematic) | at most 10 | 6.406 | ps | ff_cold | schematic | met |
| Time between the phi and phib crossings, low-power mode (schematic) | at most 10 | 6.21 | ps | ff_cold | schematic | met |
| Strobe skew over the 67 latch clock inputs along the estimated strobe line, fast mode (schematic) | at most 20 | 5.529 | ps | ff_cold | schematic | met |
| Strobe skew over the 67 latch clock inputs along the estimated strobe line, low-power mode (schematic) | at most 20 | 5.54 | ps | ff_cold | schematic | met |
| Bias core current 2 us after AVDD reaches its level, supply ramps of 100 ns and 1 ms | at least 10 | 15.623 | uA | ss_hot temp=0 tramp=100n | schematic | met |
| Core current 2 us after AVDD reaches its level against its final value, supply ramps of 100 ns and 1 ms | at least -2, at most 2 | -0.00076627 | % | ss_hot temp=85 tramp=100n | schematic | met |
| Bias and array supply current 2 us after the mode pin falls, against its settled value | at least -2, at most 2 | 0 | % | tt | schematic, extracted array (C) | met |
| Bias and array supply current 2 us after the mode pin rises, against its settled value | at least -2, at most 2 | 0 | % | tt | schematic, extracted array (C) | met |
| Largest \|DNL\| from the latch-input zero crossings of a DC sweep of the extracted preamp array with its ladder, fast mode, 10 mismatch samples | at most 0.5 | 0.21514 | LSB | tt sample 4 | schematic, extracted array (RC) | met |
| Largest \|DNL\| from the latch-input zero crossings of a DC sweep of the extracted array, fast mode, 10 mismatch samples at the slow and fast corners | at most 0.5 | 0.23157 | LSB | ss_hot sample 4 | schematic, extracted array (RC) | met |
| Worst drop of avdd plus worst rise of avss over every piece of the array's supply wiring, against the pins, fast mode, no mismatch | at most 3 | 2.8894 | mV | ff_cold | schematic, extracted array (RC) | met |
| Spread of the preamps' tail currents per unit width, largest less smallest over the mean, with the ladder and both inputs at 0.8 V, fast mode, no mismatch | at most 1 | 0.41912 | % | ff_cold | schematic, extracted array (RC) | met |

The DNL rows are taken from the latch-input zero crossings of a DC sweep, as the specification
defines them, so they leave out the latches' own offsets.

At tt the analog supply takes 13.59 mW in fast mode and 3.76 mW in low-power mode, 0.41 mW and
0.24 mW under the limits, of which the clock generator's own supply pin (cvdd) takes 1.09 mW and
0.29 mW (the ramp benches of the same CI run). The drawn array measures 139,230 um2, about
1,072 um x 130 um. Its supplies run on TopMetal2 and TopMetal1 straps over the whole array, and
on its resistance-extracted netlist the worst supply drop is 2.89 mV and the tail currents spread
by 0.42% (ff_cold, same run).

![Fast-mode ramp at tt](doc/ramp_fast_tt.png) ![DNL at tt](doc/dnl_fast_tt.png)
![Preamp array layout](doc/outifa_preamp_array.png)

Every row that is not met stands in `signoff/pending` with its best figure: the track-and-hold's
residue at the strobe and HD3 read at the hold node, worst at ff_cold and tt since the loop lowered
the output common mode there, and its bandwidth at the slow corners, the
overdrive recovery at the slow corners with the drawn array, the device stress over the front end
and the clock generator, whose bootstrap junctions see up to 2.2 V, the saturation margin of the
overdriven input devices at full scale, and two cases found at the crossings. The list also holds
the kit's wide-line spacing rules, which the kit's deck leaves unchecked for two facing wide lines
and for which the project's own check stands in. `make test` prints the list after the sign-off.

The model takes the front end where the decisions are made, at the latch inputs referred back
through the array's DC thresholds, and gives 35.12 dB at ss_hot and 35.91 dB at ss_cold against
33.5 dB, and 36.02 dB against the transistors' 37.04 dB at tt (same run), 1.02 dB apart against
0.16 dB in the CI run of commit 79c41ad, before the common-mode loop. At ss_hot `make
sine-slow` compares it with the transistors on the same hold instants: 36.79 dB against 36.30 dB,
0.49 dB apart, on the circuits and model of commit 79c41ad (2026-12-22, 3,007 s of CPU, 670 s of
wall time on the idle machine).

![Model spectrum at ss_hot](doc/model_spectrum_ss_hot.png)

## Use

From a clone:

    make quick       # the whole converter on a 20-sample fast-mode ramp at tt (about 10 minutes of one core)
    make ramp        # the 128-sample fast-mode ramp at tt (about 40 minutes)
    make test        # the project's tests, signoff run on every configuration in signoff/, then signoff/pending

`make test` is what CI runs (`.ci/run`, which also builds the Python environment, the encoder
for d_cosim and the layout). `make layout` draws the preamp array into build/layout/ with Magic
and extracts it twice, with capacitance for the converter's benches and with resistance for the
array's own; it draws again only when the layout's sources or the kit's Magic set-up change.
`make netlists` rewrites the generated ladder, array and top-level netlists from
`spice/generate.py`, `make crossings` runs each block's bench at the corners that lie between
the sign-off corners (bench/design.toml), `make offset-long` runs 200 mismatch samples of the
slice at its worst corner, `make threshold-check` sets the model's threshold sigma against the
clocked thresholds of the whole converter for two mismatch seeds at tt (about 2.5 hours of CPU),
`make sine-slow` compares the model with the transistors at ss_hot (about 80 CPU-minutes, which CI
has no room for), and `make plots` redraws the plots from the records of the last `make test`.

## Tools

The project needs ngspice 45 with KLU, its XSPICE code models and ivlng (Icarus under
d_cosim), Icarus Verilog, Magic and KLayout with the IHP SG13G2 PDK under `$PDK_ROOT`,
OpenROAD-flow-scripts under `$FLOW_HOME` with its ihp-sg13g2 platform (the encoder's stock flow,
`flow/run.sh`), Python 3 with numpy, scipy and pytest (installed by `make venv`), KLayout's
Python module under `$PYTHON_EXE` or `python3` (the layout scripts and the wide-line spacing
check, `layout/wide_spacing.py`), and the `signoff` command. `signoff`
is the project's sign-off: it runs the benches at every corner, draws the mismatch samples,
checks the layout (DRC, LVS, extraction) and judges every figure against the limits in
`signoff/outifa.limits.toml` and `signoff/outifa_preamp_array.limits.toml`. Only a run whose
last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands
on the pending list, `signoff/pending`.
