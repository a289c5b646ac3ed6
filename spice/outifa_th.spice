* outifa_th

.subckt outifa_th avdd avss inp inn vhp vhn phi phib

* hold-side phases
XLAP phi_b phi avdd avdd sg13_lv_pmos w=2u l=0.13u $ drives the wider xlbp and xlbn
XLAN phi_b phi avss avss sg13_lv_nmos w=1u l=0.13u $ ratio of xlap
XLBP phi_late phi_b avdd avdd sg13_lv_pmos w=4u l=0.13u $ holds phi_late against the gates of xrp2 and xrn2
XLBN phi_late phi_b avss avss sg13_lv_nmos w=2u l=0.13u $ a minimum device let phi_late dip 0.13 V below avss at ff_cold
XRP1 reset_mid phi avdd avdd sg13_lv_pmos w=8u l=0.13u $ series pair, drives both bottom resets
XRP2 bottom_reset phi_late reset_mid avdd sg13_lv_pmos w=8u l=0.13u $ series pair, drives both bottom resets
XRN1 bottom_reset phi avss avss sg13_lv_nmos w=2u l=0.13u $ releases the bottom plates as tracking starts
XRN2 bottom_reset phi_late avss avss sg13_lv_nmos w=2u l=0.13u $ matched to xrn1
XDAP dummy_p bottom_reset avdd avdd sg13_lv_pmos w=4u l=0.13u $ 12 um of dummy gate
XDAN dummy_p bottom_reset avss avss sg13_lv_nmos w=2u l=0.13u $ 12 um of dummy gate
XDBP dummy_n dummy_p avdd avdd sg13_lv_pmos w=6u l=0.13u $ 36 um of dummy gate
XDBN dummy_n dummy_p avss avss sg13_lv_nmos w=3u l=0.13u $ 36 um of dummy gate

* switch, positive side
XMNP vhp gate_p inp avss sg13_lv_nmos w=36u l=0.13u ng=6 $ differential pedestal under 1 mV at ss_cold
XMPP vhp phib inp avdd sg13_lv_pmos w=12u l=0.13u ng=2 $ offsets the nmos body effect toward 1.0 V
XDNP vhp dummy_n vhp avss sg13_lv_nmos w=18u l=0.13u ng=3 $ half of xmnp
XDPP vhp dummy_p vhp avdd sg13_lv_pmos w=6u l=0.13u $ half of xmpp
XCHP vhp avss cap_cmim w=31.6u l=31.6u $ 1.5 pF, kt/c

* bootstrap, positive side
* The switch gate is pulled down through a diode and a cascode, so that no device carries more than avdd
* across it while the gate falls from input plus avdd. The diode leaves the gate one threshold above
* ground, and xm13p, which pass_p turns on in the hold, takes it the rest of the way. In the hold pass_p
* goes to avdd, not to the top plate, and xm14p keeps it off the drain of xm6p while the bottom plate
* still sits at the input.
XCBP top_p bottom_p cap_cmim w=28.3u l=28.3u $ 1.2 pF, vgs 0.95 V at ss_cold
XM3P avdd gate_p top_p top_p sg13_lv_pmos w=12u l=0.13u ng=2 $ recharges the boost capacitor within the hold
XM4P bottom_p bottom_reset avss avss sg13_lv_nmos w=6u l=0.13u $ grounds the bottom plate within the hold
XM5P pass_p gate_p avdd avdd sg13_lv_pmos w=1u l=0.13u $ weak, fights xm6p only as tracking starts
XM6P turn_p phi bottom_p avss sg13_lv_nmos w=4u l=0.13u $ turns xm8p on as tracking starts, 4 um to make up for xm14p in series
XM14P pass_p avdd turn_p avss sg13_lv_nmos w=4u l=0.13u $ cascode, drain of xm6p within avdd
XM11P pass_p gate_p bottom_p avss sg13_lv_nmos w=2u l=0.13u $ follows the bottom plate, vsg of xm8p within 1.32 V
XM8P gate_p pass_p top_p top_p sg13_lv_pmos w=8u l=0.13u ng=2 $ switch gate at 90% 0.4 ns into the track at ss_cold
XM9P bottom_p gate_p inp avss sg13_lv_nmos w=8u l=0.13u ng=2 $ bottom plate at the input within 0.5 ns at ss_cold
XM7P gate_p gate_p pull_p avss sg13_lv_nmos w=20u l=0.13u ng=4 $ diode, drain-source within avdd while it conducts
XM12P pull_p avdd cascode_p avss sg13_lv_nmos w=20u l=0.13u ng=4 $ cascode, stronger than xm10p so its source stays up
XM10P cascode_p phib avss avss sg13_lv_nmos w=10u l=0.13u ng=2 $ gate fall sets the sampling instant
XM13P gate_p pass_p pull_p avss sg13_lv_nmos w=0.5u l=0.13u $ shorts the diode once the hold begins, so the gate ends at ground
XWTP top_p avss cparasitic c=10f $ estimated n-well and wiring of the boost top plate
XWGP gate_p avss cparasitic c=5f $ estimated wiring of the switch gate

* The hold edge of phib lifts the gate of xm8p through xckp, which weakens xm8p while xm10p pulls the switch
* gate down. Otherwise the boost capacitor is dragged down with the gate and kicks the input through xm9p
* while the switch is still closed. A larger xckp or a weaker xm11p lifts it further but lets the gate
* of xm8p lag the bottom plate as tracking starts, which stresses xm8p beyond avdd.
XCKP pass_p phib cap_cmim w=4.5u l=4.5u $ 30 fF, at 40 fF the hold edge lifted pass_p 1.34 V above pull_p at ss_cold

* switch, negative side
XMNN vhn gate_n inn avss sg13_lv_nmos w=36u l=0.13u ng=6 $ matched to xmnp
XMPN vhn phib inn avdd sg13_lv_pmos w=12u l=0.13u ng=2 $ matched to xmpp
XDNN vhn dummy_n vhn avss sg13_lv_nmos w=18u l=0.13u ng=3 $ half of xmnn
XDPN vhn dummy_p vhn avdd sg13_lv_pmos w=6u l=0.13u $ half of xmpn
XCHN vhn avss cap_cmim w=31.6u l=31.6u $ matched to xchp

* bootstrap, negative side
XCBN top_n bottom_n cap_cmim w=28.3u l=28.3u $ matched to xcbp
XM3N avdd gate_n top_n top_n sg13_lv_pmos w=12u l=0.13u ng=2 $ matched to xm3p
XM4N bottom_n bottom_reset avss avss sg13_lv_nmos w=6u l=0.13u $ matched to xm4p
XM5N pass_n gate_n avdd avdd sg13_lv_pmos w=1u l=0.13u $ matched to xm5p
XM6N turn_n phi bottom_n avss sg13_lv_nmos w=4u l=0.13u $ matched to xm6p
XM14N pass_n avdd turn_n avss sg13_lv_nmos w=4u l=0.13u $ matched to xm14p
XM11N pass_n gate_n bottom_n avss sg13_lv_nmos w=2u l=0.13u $ matched to xm11p
XM8N gate_n pass_n top_n top_n sg13_lv_pmos w=8u l=0.13u ng=2 $ matched to xm8p
XM9N bottom_n gate_n inn avss sg13_lv_nmos w=8u l=0.13u ng=2 $ matched to xm9p
XM7N gate_n gate_n pull_n avss sg13_lv_nmos w=20u l=0.13u ng=4 $ matched to xm7p
XM12N pull_n avdd cascode_n avss sg13_lv_nmos w=20u l=0.13u ng=4 $ matched to xm12p
XM10N cascode_n phib avss avss sg13_lv_nmos w=10u l=0.13u ng=2 $ matched to xm10p
XM13N gate_n pass_n pull_n avss sg13_lv_nmos w=0.5u l=0.13u $ matched to xm13p
XWTN top_n avss cparasitic c=10f $ estimated n-well and wiring of the boost top plate
XWGN gate_n avss cparasitic c=5f $ estimated wiring of the switch gate
XCKN pass_n phib cap_cmim w=4.5u l=4.5u $ matched to xckp

.ends outifa_th
