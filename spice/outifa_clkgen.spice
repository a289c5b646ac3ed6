* outifa_clkgen

.subckt outifa_clkgen avdd avss clk mode strobe phi phib eqb dclk

* clock input buffer
XI1P ckb clk avdd avdd sg13_lv_pmos w=2u l=0.13u
XI1N ckb clk avss avss sg13_lv_nmos w=1u l=0.13u
XI2P ck ckb avdd avdd sg13_lv_pmos w=4u l=0.13u
XI2N ck ckb avss avss sg13_lv_nmos w=2u l=0.13u

* divide by four, two-stage johnson counter, every state on the cycle
XF1 avdd avss ck ckb q2b q1 q1b outifa_clkgen_flop
XF2 avdd avss ck ckb q1 q2 q2b outifa_clkgen_flop

* mode select, cks is clk in fast mode and clk/4 in low-power mode
XMP modeb mode avdd avdd sg13_lv_pmos w=1u l=0.13u
XMN modeb mode avss avss sg13_lv_nmos w=0.5u l=0.13u
XA1 avdd avss ck mode sela outifa_clkgen_nand
XA2 avdd avss q1 modeb selb outifa_clkgen_nand
XA3 avdd avss sela selb cks outifa_clkgen_nand

* latch strobe, fan-out of four to 67 latches
XS1P s1 cks avdd avdd sg13_lv_pmos w=2u l=0.13u
XS1N s1 cks avss avss sg13_lv_nmos w=1u l=0.13u
XS2P s2 s1 avdd avdd sg13_lv_pmos w=6u l=0.13u
XS2N s2 s1 avss avss sg13_lv_nmos w=3u l=0.13u
XS3P s3 s2 avdd avdd sg13_lv_pmos w=16u l=0.13u ng=2
XS3N s3 s2 avss avss sg13_lv_nmos w=8u l=0.13u ng=2
XS4P strobe s3 avdd avdd sg13_lv_pmos w=48u l=0.13u ng=8 $ 1.3 pF of latch clocks in 80 ps
XS4N strobe s3 avss avss sg13_lv_nmos w=24u l=0.13u ng=4 $ 1.3 pF of latch clocks in 80 ps
XWS strobe avss cparasitic c=200f $ estimated strobe tree wiring

* track-and-hold phases, delayed so that the hold ends after the latches regenerate
XD1P d1 cks avdd avdd sg13_lv_pmos w=1u l=0.13u
XD1N d1 cks avss avss sg13_lv_nmos w=0.5u l=0.13u
XD2P d2 d1 avdd avdd sg13_lv_pmos w=1u l=0.13u
XD2N d2 d1 avss avss sg13_lv_nmos w=0.5u l=0.13u
XD3P d3 d2 avdd avdd sg13_lv_pmos w=1u l=0.13u
XD3N d3 d2 avss avss sg13_lv_nmos w=0.5u l=0.13u
XD4P d4 d3 avdd avdd sg13_lv_pmos w=2u l=0.13u
XD4N d4 d3 avss avss sg13_lv_nmos w=1u l=0.13u

* phase split, one inverter and one always-on gate plus inverter, so that phi and phib cross together
XE1P e1 d4 avdd avdd sg13_lv_pmos w=4u l=0.13u
XE1N e1 d4 avss avss sg13_lv_nmos w=2u l=0.13u
XEGN d4 avdd e2 avss sg13_lv_nmos w=2u l=0.13u $ matches the delay of xe1
XEGP d4 avss e2 avdd sg13_lv_pmos w=4u l=0.13u $ matches the delay of xe1
XPHP phi e1 avdd avdd sg13_lv_pmos w=16u l=0.13u ng=2 $ bootstrap and switch gates
XPHN phi e1 avss avss sg13_lv_nmos w=8u l=0.13u ng=2 $ bootstrap and switch gates
XPBP phib e2 avdd avdd sg13_lv_pmos w=16u l=0.13u ng=2 $ matched to xphp
XPBN phib e2 avss avss sg13_lv_nmos w=8u l=0.13u ng=2 $ matched to xphn
XKAP phib phi avdd avdd sg13_lv_pmos w=4u l=0.13u $ cross-coupling, a quarter of the drivers, aligns the crossings
XKAN phib phi avss avss sg13_lv_nmos w=2u l=0.13u
XKBP phi phib avdd avdd sg13_lv_pmos w=4u l=0.13u
XKBN phi phib avss avss sg13_lv_nmos w=2u l=0.13u

* preamp equaliser, closed from 0.5 ns after the strobe until the hold begins
XQ1P q1d strobe avdd avdd sg13_lv_pmos w=1u l=0.5u $ slow stage, about 100 ps
XQ1N q1d strobe avss avss sg13_lv_nmos w=0.5u l=0.5u
XQ2P q2d q1d avdd avdd sg13_lv_pmos w=1u l=0.5u
XQ2N q2d q1d avss avss sg13_lv_nmos w=0.5u l=0.5u
XQ5 avdd avss q2d d4 eqn outifa_clkgen_nand
XQ6P eqd eqn avdd avdd sg13_lv_pmos w=4u l=0.13u
XQ6N eqd eqn avss avss sg13_lv_nmos w=2u l=0.13u
XQ7P eqb eqd avdd avdd sg13_lv_pmos w=16u l=0.13u ng=2 $ 240 um of equaliser gates
XQ7N eqb eqd avss avss sg13_lv_nmos w=8u l=0.13u ng=2

* encoder clock, rising on the falling edge of cks
XK1P dclk cks avdd avdd sg13_lv_pmos w=2u l=0.13u
XK1N dclk cks avss avss sg13_lv_nmos w=1u l=0.13u

.ends outifa_clkgen

.subckt outifa_clkgen_nand avdd avss a b y
XPA y a avdd avdd sg13_lv_pmos w=2u l=0.13u
XPB y b avdd avdd sg13_lv_pmos w=2u l=0.13u
XNA y a mid avss sg13_lv_nmos w=2u l=0.13u
XNB mid b avss avss sg13_lv_nmos w=2u l=0.13u
.ends outifa_clkgen_nand

.subckt outifa_clkgen_flop avdd avss ck ckb d q qb
XTAN d ckb m avss sg13_lv_nmos w=0.5u l=0.13u
XTAP d ck m avdd sg13_lv_pmos w=1u l=0.13u
XM1P mb m avdd avdd sg13_lv_pmos w=1u l=0.13u
XM1N mb m avss avss sg13_lv_nmos w=0.5u l=0.13u
XM2P mf mb avdd avdd sg13_lv_pmos w=0.5u l=0.13u
XM2N mf mb avss avss sg13_lv_nmos w=0.5u l=0.13u
XTBN mf ck m avss sg13_lv_nmos w=0.5u l=0.13u
XTBP mf ckb m avdd sg13_lv_pmos w=0.5u l=0.13u
XTCN mb ck qb avss sg13_lv_nmos w=0.5u l=0.13u
XTCP mb ckb qb avdd sg13_lv_pmos w=1u l=0.13u
XS1P q qb avdd avdd sg13_lv_pmos w=1u l=0.13u
XS1N q qb avss avss sg13_lv_nmos w=0.5u l=0.13u
XS2P sf q avdd avdd sg13_lv_pmos w=0.5u l=0.13u
XS2N sf q avss avss sg13_lv_nmos w=0.5u l=0.13u
XTDN sf ckb qb avss sg13_lv_nmos w=0.5u l=0.13u
XTDP sf ck qb avdd sg13_lv_pmos w=0.5u l=0.13u
.ends outifa_clkgen_flop
