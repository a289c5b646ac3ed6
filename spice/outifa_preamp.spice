* outifa_preamp

.subckt outifa_preamp avdd avss inp refa inn refb outp outn vtail vbleed modeb eqb k=1

* pair a: held input against tap j
XA1 outn inp taila avss sg13_lv_nmos w={16u*k} l=0.5u ng={4*k} $ 8 um2 a device, 2.8 mV slice share
XA2 outp refa taila avss sg13_lv_nmos w={16u*k} l=0.5u ng={4*k} $ matched to xa1
XTA taila vtail avss avss sg13_lv_nmos w={16u*k} l=1u ng={2*k} $ 100 uA, 0.1 V drop at ss_cold

* pair b: held input against tap 64-j
XB1 outp inn tailb avss sg13_lv_nmos w={16u*k} l=0.5u ng={4*k} $ 8 um2 a device, 2.8 mV slice share
XB2 outn refb tailb avss sg13_lv_nmos w={16u*k} l=0.5u ng={4*k} $ matched to xb1
XTB tailb vtail avss avss sg13_lv_nmos w={16u*k} l=1u ng={2*k} $ 100 uA, 0.1 V drop at ss_cold

* bleeds
XPP outp vbleed avdd avdd sg13_lv_pmos w={16u*k} l=0.5u ng={4*k} $ short for a low saturation voltage, stays saturated at ss_hot; 0.8 mV offset share
XPN outn vbleed avdd avdd sg13_lv_pmos w={16u*k} l=0.5u ng={4*k} $ matched to xpp

* loads, 7 kohm fast and 28 kohm low power
XRP1 outp midp avss rppd w={1u*k} l=25.6u $ 6.7 kohm, plus switch
XRP2 midp avdd avss rppd w={0.5u*k} l=40u $ 20.5 kohm, shorted in fast mode
XSP midp modeb avdd avdd sg13_lv_pmos w={4u*k} l=0.13u $ 0.3 kohm at vsg 1.08 V
XRN1 outn midn avss rppd w={1u*k} l=25.6u $ matched to xrp1
XRN2 midn avdd avss rppd w={0.5u*k} l=40u $ matched to xrp2
XSN midn modeb avdd avdd sg13_lv_pmos w={4u*k} l=0.13u $ matched to xsp

* output equaliser, closed while tracking
XEQ outp eqb outn avdd sg13_lv_pmos w={6u*k} l=0.13u $ 1 kohm at the loop's common mode at ss_hot; a 12 um one recovered worse

* miller neutralisation, each input gate also sees the opposite output
XNA1 inp outp cap_cmim w={2.7u*sqrt(k)} l={2.7u*sqrt(k)} $ cancels the drain overlap of xa1, tuned on the hold-node error
XNB1 inn outn cap_cmim w={2.7u*sqrt(k)} l={2.7u*sqrt(k)} $ cancels xb1
XNA2 refa outn cap_cmim w={2.7u*sqrt(k)} l={2.7u*sqrt(k)} $ cancels xa2, keeps kickback off the taps
XNB2 refb outp cap_cmim w={2.7u*sqrt(k)} l={2.7u*sqrt(k)} $ cancels xb2

* swing clamp, keeps the overdriven input devices out of deep triode
XCP outp outp outn avss sg13_lv_nmos w={16u*k} l=4u $ long for a low threshold, off within 0.2 V of balance
XCN outn outn outp avss sg13_lv_nmos w={16u*k} l=4u $ matched to xcp

.ends outifa_preamp
