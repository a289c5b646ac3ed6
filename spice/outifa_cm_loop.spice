* outifa_cm_loop

.subckt outifa_cm_loop avdd avss ref ibn ibp vbleed mode

* replica of one preamp output at balance
XRT tail ibn avss avss sg13_lv_nmos w=8u l=1u $ half a tail, 50 uA
XRI rep ref tail avss sg13_lv_nmos w=16u l=0.5u ng=4 $ one input device at its balanced current
XRB rep vbleed avdd avdd sg13_lv_pmos w=8u l=0.5u ng=2 $ half a bleed
XRL1 rep load1 avss rppd w=1u l=25.6u $ twice a load, as two in series
XRL2 load1 mid avss rppd w=1u l=25.6u
XRL3 mid load3 avss rppd w=0.5u l=40u
XRL4 load3 avdd avss rppd w=0.5u l=40u
XRS mid modeb avdd avdd sg13_lv_pmos w=2u l=0.13u $ half a load switch

* amplifier, tail from the bias block's bleed output, which the mode scales
* Three mirrors put the output between the rails, because vbleed sits below the pair's tail at ss_hot.
XOA amir rep ibp avss sg13_lv_nmos w=16u l=0.5u ng=2 $ 1.4 mV threshold sigma
XOB bmir ref ibp avss sg13_lv_nmos w=16u l=0.5u ng=2
XOC amir amir avdd avdd sg13_lv_pmos w=16u l=0.5u ng=2 $ leaves the pair 0.15 V at ss_hot
XOD vbleed amir avdd avdd sg13_lv_pmos w=16u l=0.5u ng=2
XOE bmir bmir avdd avdd sg13_lv_pmos w=16u l=0.5u ng=2
XOF nmir bmir avdd avdd sg13_lv_pmos w=16u l=0.5u ng=2
XOG nmir nmir avss avss sg13_lv_nmos w=4u l=1u
XOH vbleed nmir avss avss sg13_lv_nmos w=4u l=1u

* mode
XMP modeb mode avdd avdd sg13_lv_pmos w=1u l=0.13u
XMN modeb mode avss avss sg13_lv_nmos w=0.5u l=0.13u

.ends outifa_cm_loop
