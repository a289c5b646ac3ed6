* outifa_latch

.subckt outifa_latch avdd avss inp inn clk q qb

* strongarm core
XT tail clk avss avss sg13_lv_nmos w=4u l=0.13u ng=2 $ discharge within 150 ps of the strobe
XIP xa inp tail avss sg13_lv_nmos w=5u l=0.6u $ 3 um2, 3.2 mV pair offset
XIN xb inn tail avss sg13_lv_nmos w=5u l=0.6u $ matched to xip
XNA outa outb xa avss sg13_lv_nmos w=2u l=0.13u $ regeneration gm
XNB outb outa xb avss sg13_lv_nmos w=2u l=0.13u $ regeneration gm
XPA outa outb avdd avdd sg13_lv_pmos w=2u l=0.13u $ regeneration gm
XPB outb outa avdd avdd sg13_lv_pmos w=2u l=0.13u $ regeneration gm

* reset while the strobe is low
XRA outa clk avdd avdd sg13_lv_pmos w=1u l=0.13u $ precharge within half a period
XRB outb clk avdd avdd sg13_lv_pmos w=1u l=0.13u $ precharge within half a period
XRX xa clk avdd avdd sg13_lv_pmos w=0.5u l=0.13u $ clears the input pair drains
XRY xb clk avdd avdd sg13_lv_pmos w=0.5u l=0.13u $ clears the input pair drains

* nand set-reset latch, q high when inp wins
XQP1 q outa avdd avdd sg13_lv_pmos w=0.6u l=0.13u
XQP2 q qb avdd avdd sg13_lv_pmos w=0.6u l=0.13u
XQN1 q outa sq avss sg13_lv_nmos w=0.6u l=0.13u
XQN2 sq qb avss avss sg13_lv_nmos w=0.6u l=0.13u
XBP1 qb outb avdd avdd sg13_lv_pmos w=0.6u l=0.13u
XBP2 qb q avdd avdd sg13_lv_pmos w=0.6u l=0.13u
XBN1 qb outb sb avss sg13_lv_nmos w=0.6u l=0.13u
XBN2 sb q avss avss sg13_lv_nmos w=0.6u l=0.13u

.ends outifa_latch
