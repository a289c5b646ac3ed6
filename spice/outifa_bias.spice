* outifa_bias

.subckt outifa_bias avdd avss mode ibn ibp

* constant-gm core, 20 uA at tt
XN1 vbn vbn avss avss sg13_lv_nmos w=4u l=2u $ unit device, long for matching
XN2 vbp vbn rs avss sg13_lv_nmos w=32u l=2u ng=8 $ k = 8
XRS rs avss avss rppd w=1u l=30u $ 7.8 kohm, 20 uA core at tt
XP1 vbn vbp avdd avdd sg13_lv_pmos w=16u l=2u ng=2 $ wide, leaves xn2 in saturation at 1.08 V
XP2 vbp vbp avdd avdd sg13_lv_pmos w=16u l=2u ng=2 $ matched to xp1

* start-up, kicks vbp low until the core conducts
XS1 vbp sense avss avss sg13_lv_nmos w=1u l=0.5u $ pulls the pmos gates low
XS2 sense vbn avss avss sg13_lv_nmos w=2u l=0.5u $ releases once vbn passes its threshold
XS3 sense avss avdd avdd sg13_lv_pmos w=0.5u l=8u $ weak pull-up, 2 uA at 1.32 V

* tail current out, 12.5 uA a leg
XOA1 ibn vbp avdd avdd sg13_lv_pmos w=10u l=2u $ 12.5 uA, always on
XOA2 oa2 vbp avdd avdd sg13_lv_pmos w=10u l=2u $ fast-mode leg
XOA3 oa3 vbp avdd avdd sg13_lv_pmos w=10u l=2u $ fast-mode leg
XOA4 oa4 vbp avdd avdd sg13_lv_pmos w=10u l=2u $ fast-mode leg
XWA2 ibn modeb oa2 avdd sg13_lv_pmos w=2u l=0.13u $ leg switch, 30 mV drop
XWA3 ibn modeb oa3 avdd sg13_lv_pmos w=2u l=0.13u $ leg switch
XWA4 ibn modeb oa4 avdd sg13_lv_pmos w=2u l=0.13u $ leg switch

* bleed current in, 8 uA a leg
XOB1 ibp vbn avss avss sg13_lv_nmos w=1.5u l=2u $ 8 uA, always on
XOB2 ob2 vbn avss avss sg13_lv_nmos w=1.5u l=2u $ fast-mode leg
XOB3 ob3 vbn avss avss sg13_lv_nmos w=1.5u l=2u $ fast-mode leg
XOB4 ob4 vbn avss avss sg13_lv_nmos w=1.5u l=2u $ fast-mode leg
XWB2 ibp mode ob2 avss sg13_lv_nmos w=1u l=0.13u $ leg switch, 30 mV drop
XWB3 ibp mode ob3 avss sg13_lv_nmos w=1u l=0.13u $ leg switch
XWB4 ibp mode ob4 avss sg13_lv_nmos w=1u l=0.13u $ leg switch

* mode
XMP modeb mode avdd avdd sg13_lv_pmos w=1u l=0.13u
XMN modeb mode avss avss sg13_lv_nmos w=0.5u l=0.13u

.ends outifa_bias
