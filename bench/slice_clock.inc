* strobe, hold phases and equaliser of the clock generator, bias and the array's mirror inputs,
* shared by the slice benches; period and strobe_wiring come from the deck that includes this

* The clock generator's strobe, hold delay and equaliser devices are copied here and driven straight
* from the clock, because the whole generator, with its input buffer and divider, takes 2.5 times the
* CPU time of a slice run in fast mode and 3.5 times in low-power mode. A test holds the copy to the
* generator.

* clock, 50 ps edges
vclk clocksource 0 dc 0 pulse(0 {vdd} {period/4} 50p 50p {period/2-50p} {period})
rclk clocksource cks 50 $ source impedance

* latch strobe, fan-out of four to 67 latches
xs1p s1 cks avdd avdd sg13_lv_pmos w=2u l=0.13u $ as in the clock generator
xs1n s1 cks 0 0 sg13_lv_nmos w=1u l=0.13u $ as in the clock generator
xs2p s2 s1 avdd avdd sg13_lv_pmos w=6u l=0.13u $ as in the clock generator
xs2n s2 s1 0 0 sg13_lv_nmos w=3u l=0.13u $ as in the clock generator
xs3p s3 s2 avdd avdd sg13_lv_pmos w=16u l=0.13u ng=2 $ as in the clock generator
xs3n s3 s2 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 $ as in the clock generator
xs4p strobe s3 avdd avdd sg13_lv_pmos w=48u l=0.13u ng=8 $ as in the clock generator
xs4n strobe s3 0 0 sg13_lv_nmos w=24u l=0.13u ng=4 $ as in the clock generator

* track-and-hold phases, delayed so that the hold ends after the latches regenerate
* than gates. The gates after it are faster than the strobe buffer, so their share shrinks against the
* strobe at the slow corner. xdb bypasses the pair on the hold edge, so the hold stays long at ss_cold.
xd1p d1 cks avdd avdd sg13_lv_pmos w=16u l=0.13u $ as in the clock generator
xd1n d1 cks 0 0 sg13_lv_nmos w=8u l=0.13u $ as in the clock generator
xdr d1 delayed 0 rppd w=1u l=4.4u $ as in the clock generator
xdc delayed 0 cap_cmim w=11.5u l=11.5u $ as in the clock generator
xdb delayed cks avdd avdd sg13_lv_pmos w=2u l=0.13u $ as in the clock generator
xd2p d4 delayed avdd avdd sg13_lv_pmos w=16u l=0.13u $ as in the clock generator
xd2n d4 delayed 0 0 sg13_lv_nmos w=8u l=0.13u $ as in the clock generator

* The phase split drives only the track-and-hold, so its gates stand in as a load on d4: 12 um
* of inverter gates and, through the always-on pass gate, 59 um of phib driver gates.
xwd4 d4 0 cparasitic c=80f $ estimate, 71 um of phase-split gates at about 1.1 fF/um

* preamp equaliser, closed from 0.5 ns after the strobe until the hold begins
xq1p q1d strobe avdd avdd sg13_lv_pmos w=1u l=0.5u $ as in the clock generator
xq1n q1d strobe 0 0 sg13_lv_nmos w=0.5u l=0.5u $ as in the clock generator
xq2p q2d q1d avdd avdd sg13_lv_pmos w=1u l=0.5u $ as in the clock generator
xq2n q2d q1d 0 0 sg13_lv_nmos w=0.5u l=0.5u $ as in the clock generator
xq5pa eqn q2d avdd avdd sg13_lv_pmos w=2u l=0.13u $ as in the clock generator
xq5pb eqn d4 avdd avdd sg13_lv_pmos w=2u l=0.13u $ as in the clock generator
xq5na eqn q2d eqm 0 sg13_lv_nmos w=2u l=0.13u $ as in the clock generator
xq5nb eqm d4 0 0 sg13_lv_nmos w=2u l=0.13u $ as in the clock generator
xq6p eqd eqn avdd avdd sg13_lv_pmos w=4u l=0.13u $ as in the clock generator
xq6n eqd eqn 0 0 sg13_lv_nmos w=2u l=0.13u $ as in the clock generator
xq7p eqb eqd avdd avdd sg13_lv_pmos w=16u l=0.13u ng=2 $ as in the clock generator
xq7n eqb eqd 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 $ as in the clock generator

* loads of the generator's outputs
xws strobe 0 cparasitic c={strobe_wiring}
xweq eqb 0 cparasitic c=500f $ estimate, 234 um more of equaliser gates at 1.75 fF/um and wiring

* bias and the mirror inputs of the array
xbias avdd 0 mode ibn ibp outifa_bias
xdn ibn ibn 0 0 sg13_lv_nmos w=8u l=1u $ tail mirror input, as in the array
xcn ibn 0 cap_cmim w=26u l=26u $ as in the array, 1 pF
vcmref cmref 0 {0.6+31*6.25m} $ tap 31, the loop's reference in the converter
xcm avdd 0 cmref ibn ibp vbleed mode outifa_cm_loop $ output common-mode loop, as in the converter
xcp avdd vbleed cap_cmim w=26u l=26u $ as in the array, 1 pF
xwbl vbleed 0 cparasitic c=5p $ estimate, the bleed gates of the other preamps, 640 um2 of gate
xmp modeb mode avdd avdd sg13_lv_pmos w=1u l=0.13u $ mode inverter, as in the array
xmn modeb mode 0 0 sg13_lv_nmos w=0.5u l=0.13u $ mode inverter, as in the array
