* strobe, hold and equaliser chain of the clock generator, bias and the array's mirror inputs,
* shared by the slice benches; period and strobe_wiring come from the deck that includes this

* clock, 50 ps edges
vclk clocksource 0 dc 0 pulse(0 {vdd} {period/4} 50p 50p {period/2-50p} {period})
rclk clocksource cks 50 $ source impedance

* strobe driver
xs1p s1 cks avdd avdd sg13_lv_pmos w=2u l=0.13u $ as in the clock generator
xs1n s1 cks 0 0 sg13_lv_nmos w=1u l=0.13u $ as in the clock generator
xs2p s2 s1 avdd avdd sg13_lv_pmos w=6u l=0.13u $ as in the clock generator
xs2n s2 s1 0 0 sg13_lv_nmos w=3u l=0.13u $ as in the clock generator
xs3p s3 s2 avdd avdd sg13_lv_pmos w=16u l=0.13u ng=2 $ as in the clock generator
xs3n s3 s2 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 $ as in the clock generator
xs4p strobe s3 avdd avdd sg13_lv_pmos w=48u l=0.13u ng=8 $ as in the clock generator
xs4n strobe s3 0 0 sg13_lv_nmos w=24u l=0.13u ng=4 $ as in the clock generator
xws strobe 0 cparasitic c={strobe_wiring}

* hold phase
xd1p d1 cks avdd avdd sg13_lv_pmos w=1u l=0.13u $ as in the clock generator
xd1n d1 cks 0 0 sg13_lv_nmos w=0.5u l=0.13u $ as in the clock generator
xd2p d2 d1 avdd avdd sg13_lv_pmos w=1u l=0.13u $ as in the clock generator
xd2n d2 d1 0 0 sg13_lv_nmos w=0.5u l=0.13u $ as in the clock generator
xd3p d3 d2 avdd avdd sg13_lv_pmos w=1u l=0.13u $ as in the clock generator
xd3n d3 d2 0 0 sg13_lv_nmos w=0.5u l=0.13u $ as in the clock generator
xd4p d4 d3 avdd avdd sg13_lv_pmos w=2u l=0.13u $ as in the clock generator
xd4n d4 d3 0 0 sg13_lv_nmos w=1u l=0.13u $ as in the clock generator
xwd4 d4 0 cparasitic c=20f $ estimate, 12 um of phase-split gates at 1.75 fF/um

* equaliser, closed after the strobe until the hold begins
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
xweq eqb 0 cparasitic c=500f $ estimate, 234 um more of equaliser gates at 1.75 fF/um and wiring

* bias and the mirror inputs of the array
xbias avdd 0 mode ibn ibp outifa_bias
xdn ibn ibn 0 0 sg13_lv_nmos w=8u l=1u $ tail mirror input, as in the array
xcn ibn 0 cap_cmim w=26u l=26u $ as in the array, 1 pF
xdp ibp ibp avdd avdd sg13_lv_pmos w=8u l=1u $ bleed mirror input, as in the array
xcp avdd ibp cap_cmim w=26u l=26u $ as in the array, 1 pF
xmp modeb mode avdd avdd sg13_lv_pmos w=1u l=0.13u $ mode inverter, as in the array
xmn modeb mode 0 0 sg13_lv_nmos w=0.5u l=0.13u $ mode inverter, as in the array
