* outifa_latch

.subckt outifa_latch avdd avss inp inn clk q qb

* strongarm core
XT tail clk avss avss sg13_lv_nmos w=4u l=0.13u ng=2 $ discharge within 150 ps of the strobe
XIP xa inp tail avss sg13_lv_nmos w=10u l=0.3u ng=2 $ 3 um2 a device, wide for a high gm/id
XIN xb inn tail avss sg13_lv_nmos w=10u l=0.3u ng=2 $ matched to xip
XNA outa outb xa avss sg13_lv_nmos w=4u l=0.26u ng=2 $ 1 um2, long because the 2 nm length spread ruled at 0.13 um
XNB outb outa xb avss sg13_lv_nmos w=4u l=0.26u ng=2 $ matched to xna
XPA outa outb avdd avdd sg13_lv_pmos w=3u l=0.26u $ 0.8 um2, long for the same reason as xna
XPB outb outa avdd avdd sg13_lv_pmos w=3u l=0.26u $ matched to xpa

* reset while the strobe is low
XRA outa clk avdd avdd sg13_lv_pmos w=1u l=0.13u $ precharge within half a period
XRB outb clk avdd avdd sg13_lv_pmos w=1u l=0.13u $ matched to xra
XRX xa clk avdd avdd sg13_lv_pmos w=0.5u l=0.13u $ clears the input pair drains
XRY xb clk avdd avdd sg13_lv_pmos w=0.5u l=0.13u $ matched to xrx

* output inverters, so that both core outputs see the same load whatever q holds
XVAP set outa avdd avdd sg13_lv_pmos w=0.5u l=0.13u $ weak pull-up keeps the switching point low
XVAN set outa avss avss sg13_lv_nmos w=0.5u l=0.13u $ smallest load on the core
XVBP reset outb avdd avdd sg13_lv_pmos w=0.5u l=0.13u $ matched to xvap
XVBN reset outb avss avss sg13_lv_nmos w=0.5u l=0.13u $ matched to xvan

* nor set-reset latch, q high when inp wins
XQP1 qstack reset avdd avdd sg13_lv_pmos w=1u l=0.13u $ series pair, twice the pull-down width
XQP2 q qb qstack avdd sg13_lv_pmos w=1u l=0.13u $ series pair, twice the pull-down width
XQN1 q reset avss avss sg13_lv_nmos w=0.5u l=0.13u $ no load beyond the encoder input
XQN2 q qb avss avss sg13_lv_nmos w=0.5u l=0.13u $ no load beyond the encoder input
XBP1 qbstack set avdd avdd sg13_lv_pmos w=1u l=0.13u $ matched to xqp1
XBP2 qb q qbstack avdd sg13_lv_pmos w=1u l=0.13u $ matched to xqp2
XBN1 qb set avss avss sg13_lv_nmos w=0.5u l=0.13u $ matched to xqn1
XBN2 qb q avss avss sg13_lv_nmos w=0.5u l=0.13u $ matched to xqn2

.ends outifa_latch
