* outifa_clkgen

.subckt outifa_clkgen avdd avss clk mode strobe phi phib eqb dclk

* clock input buffer
XI1P ckb clk avdd avdd sg13_lv_pmos w=2u l=0.13u $ squares the 50 ps clock edge
XI1N ckb clk avss avss sg13_lv_nmos w=1u l=0.13u $ squares the 50 ps clock edge
XI2P ck ckb avdd avdd sg13_lv_pmos w=4u l=0.13u $ fan-out of four into the flops and gates
XI2N ck ckb avss avss sg13_lv_nmos w=2u l=0.13u $ fan-out of four into the flops and gates

* divide by four, two-stage johnson counter, every state on the cycle
XF1 avdd avss ck ckb q2b q1 q1b outifa_clkgen_flop $ first johnson stage
XF2 avdd avss ck ckb q1 q2 q2b outifa_clkgen_flop $ second johnson stage, its inverted output closes the ring

* mode select, cks is clk in fast mode and clk/4 in low-power mode
XMP modeb mode avdd avdd sg13_lv_pmos w=1u l=0.13u $ static mode, minimum
XMN modeb mode avss avss sg13_lv_nmos w=0.5u l=0.13u $ static mode, minimum
XA1 avdd avss ck mode sela outifa_clkgen_nand $ passes ck in fast mode
XA2 avdd avss q1 modeb selb outifa_clkgen_nand $ passes q1 in low-power mode
XA3 avdd avss sela selb cks outifa_clkgen_nand $ joins the two, cks

* latch strobe, fan-out of four to 67 latches
XS1P s1 cks avdd avdd sg13_lv_pmos w=2u l=0.13u $ fan-out of three
XS1N s1 cks avss avss sg13_lv_nmos w=1u l=0.13u $ fan-out of three
XS2P s2 s1 avdd avdd sg13_lv_pmos w=6u l=0.13u $ fan-out of three
XS2N s2 s1 avss avss sg13_lv_nmos w=3u l=0.13u $ fan-out of three
XS3P s3 s2 avdd avdd sg13_lv_pmos w=16u l=0.13u ng=2 $ fan-out of three
XS3N s3 s2 avss avss sg13_lv_nmos w=8u l=0.13u ng=2 $ fan-out of three
XS4P strobe s3 avdd avdd sg13_lv_pmos w=48u l=0.13u ng=8 $ 1.3 pF of latch clocks in 80 ps
XS4N strobe s3 avss avss sg13_lv_nmos w=24u l=0.13u ng=4 $ 1.3 pF of latch clocks in 80 ps
XWS strobe avss cparasitic c=200f $ estimated strobe tree wiring

* track-and-hold phases, delayed so that the hold ends after the latches regenerate
* The delay of the track edge is mostly an rppd and cap_cmim pair, which varies far less over the corners
* than gates. The gates after it are faster than the strobe buffer, so their share shrinks against the
* strobe at the slow corner. xdb bypasses the pair on the hold edge, so the hold stays long at ss_cold.
XD1P d1 cks avdd avdd sg13_lv_pmos w=16u l=0.13u $ stiff against the delay resistor
XD1N d1 cks avss avss sg13_lv_nmos w=8u l=0.13u $ stiff against the delay resistor
XDR d1 delayed avss rppd w=1u l=4.4u $ with xdc, tracking starts 170 ps after the strobe at ff_cold
XDC delayed avss cap_cmim w=11.5u l=11.5u $ 200 fF
XDB delayed cks avdd avdd sg13_lv_pmos w=2u l=0.13u $ hold edge, adds 0.1 ns of hold at ss_cold
XD2P d4 delayed avdd avdd sg13_lv_pmos w=16u l=0.13u $ squares the slow ramp and drives the split
XD2N d4 delayed avss avss sg13_lv_nmos w=8u l=0.13u $ squares the slow ramp and drives the split

* phase split, one inverter against an always-on pass gate and inverter, so that phi and phib cross together
XE1P e1 d4 avdd avdd sg13_lv_pmos w=8u l=0.13u $ fan-out of four into xphp
XE1N e1 d4 avss avss sg13_lv_nmos w=4u l=0.13u $ fan-out of four into xphn
XEGN d4 avdd e2 avss sg13_lv_nmos w=4u l=0.13u $ matches the delay of xe1
XEGP d4 avss e2 avdd sg13_lv_pmos w=8u l=0.13u $ matches the delay of xe1
XPHP phi e1 avdd avdd sg13_lv_pmos w=32u l=0.13u ng=2 $ bootstrap turn-on and hold-side phases
XPHN phi e1 avss avss sg13_lv_nmos w=16u l=0.13u ng=2 $ bootstrap turn-on and hold-side phases
XPBP phib e2 avdd avdd sg13_lv_pmos w=36u l=0.13u ng=2 $ pmos switches, gate pull-down and kick, 2.3 times phi's load
XPBN phib e2 avss avss sg13_lv_nmos w=23.4u l=0.13u ng=2 $ wider than 2:1, phib falls with phi rising at ss_cold
XKAP phib phi avdd avdd sg13_lv_pmos w=4u l=0.13u $ cross-coupling pulls the two crossings together
XKAN phib phi avss avss sg13_lv_nmos w=2u l=0.13u $ cross-coupling, a quarter of the drivers
XKBP phi phib avdd avdd sg13_lv_pmos w=4u l=0.13u $ matched to xkap
XKBN phi phib avss avss sg13_lv_nmos w=2u l=0.13u $ matched to xkan

* preamp equaliser, closed from 0.5 ns after the strobe until the hold begins
XQ1P q1d strobe avdd avdd sg13_lv_pmos w=1u l=0.5u $ slow stage, about 100 ps
XQ1N q1d strobe avss avss sg13_lv_nmos w=0.5u l=0.5u $ slow stage, about 100 ps
XQ2P q2d q1d avdd avdd sg13_lv_pmos w=1u l=0.5u $ slow stage, about 100 ps
XQ2N q2d q1d avss avss sg13_lv_nmos w=0.5u l=0.5u $ slow stage, about 100 ps
XQ5 avdd avss q2d d4 eqn outifa_clkgen_nand $ equaliser on while both are high
XQ6P eqd eqn avdd avdd sg13_lv_pmos w=4u l=0.13u $ fan-out of four into xq7
XQ6N eqd eqn avss avss sg13_lv_nmos w=2u l=0.13u $ fan-out of four into xq7
XQ7P eqb eqd avdd avdd sg13_lv_pmos w=16u l=0.13u ng=2 $ 240 um of equaliser gates
XQ7N eqb eqd avss avss sg13_lv_nmos w=8u l=0.13u ng=2 $ 240 um of equaliser gates

* encoder clock, rising on the falling edge of cks
XK1P dclk cks avdd avdd sg13_lv_pmos w=2u l=0.13u $ one encoder clock input
XK1N dclk cks avss avss sg13_lv_nmos w=1u l=0.13u $ one encoder clock input

.ends outifa_clkgen

.subckt outifa_clkgen_nand avdd avss a b y
XPA y a avdd avdd sg13_lv_pmos w=2u l=0.13u $ minimum gate
XPB y b avdd avdd sg13_lv_pmos w=2u l=0.13u $ matched to xpa
XNA y a mid avss sg13_lv_nmos w=2u l=0.13u $ minimum gate, stacked
XNB mid b avss avss sg13_lv_nmos w=2u l=0.13u $ matched to xna
.ends outifa_clkgen_nand

.subckt outifa_clkgen_flop avdd avss ck ckb d q qb
XTAN d ckb m avss sg13_lv_nmos w=0.5u l=0.13u $ master pass gate, minimum
XTAP d ck m avdd sg13_lv_pmos w=1u l=0.13u $ master pass gate, minimum
XM1P mb m avdd avdd sg13_lv_pmos w=1u l=0.13u $ master latch, minimum
XM1N mb m avss avss sg13_lv_nmos w=0.5u l=0.13u $ master latch, minimum
XM2P mf mb avdd avdd sg13_lv_pmos w=0.5u l=0.13u $ weak master feedback
XM2N mf mb avss avss sg13_lv_nmos w=0.5u l=0.13u $ weak master feedback
XTBN mf ck m avss sg13_lv_nmos w=0.5u l=0.13u $ master feedback gate
XTBP mf ckb m avdd sg13_lv_pmos w=0.5u l=0.13u $ master feedback gate
XTCN mb ck qb avss sg13_lv_nmos w=0.5u l=0.13u $ slave pass gate
XTCP mb ckb qb avdd sg13_lv_pmos w=1u l=0.13u $ slave pass gate
XS1P q qb avdd avdd sg13_lv_pmos w=1u l=0.13u $ slave latch and output
XS1N q qb avss avss sg13_lv_nmos w=0.5u l=0.13u $ slave latch and output
XS2P sf q avdd avdd sg13_lv_pmos w=0.5u l=0.13u $ weak slave feedback
XS2N sf q avss avss sg13_lv_nmos w=0.5u l=0.13u $ weak slave feedback
XTDN sf ckb qb avss sg13_lv_nmos w=0.5u l=0.13u $ slave feedback gate
XTDP sf ck qb avdd sg13_lv_pmos w=0.5u l=0.13u $ slave feedback gate
.ends outifa_clkgen_flop
