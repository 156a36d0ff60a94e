* wraref_startup

.subckt wraref_startup VDDA VSSA EN ENB VGP VNB VGN

* sense and timer
XP1  VC0 VGP VDDA VDDA sg13_hv_pmos w=20u l=10u       ; w/l 2 as the mirror, the core current into c0, 1.1 uA cold to 4.5 uA hot
XC0  VC0 VSSA cap_cmim w=18.4u l=18.4u                ; 0.5 pF, the 2.2 V that turns p2 off in 1.2 us at 1.1 - 0.21 uA cold

* threshold: c0 fills only once p1's copy of the core current passes a copy of the bias current. after a dip
* to 1 V the core can sit near zero current (about 0.15 uA in p1 at slow_cold) while vgp is already near its
* operating level, and p1 alone would fill c0 and stop p2 before the core runs
XNS1 VC0 VNB NS1 VSSA sg13_hv_nmos w=0.5u l=10u       ; nb1 at a quarter of its width over its own npn unit: 0.21 uA cold, 0.28 typical, 0.38 hot
XNS2 NS1 VNB NQS VSSA sg13_hv_nmos w=0.5u l=10u       ; segment of ns; 2 x 0.5/20 let the 1 V dip take 30 us cold, 2 x 1/10 overshot 7.5 % at 20 pF
XQSa NQS NQS VSSA VSSA npn13G2 Nx=1                   ; sets the sink's source at a vbe, as qb does for nb1, two units as qb
XQSb NQS NQS VSSA VSSA npn13G2 Nx=1                   ; second unit of qs

* injection, off once c0 reaches vdda
XP2S PS ENB VDDA VDDA sg13_hv_pmos w=1u l=0.5u        ; series switch, so an empty c0 injects nothing while en is low, 0.1 nA off at ff 125 C
XP2B VNB VC0 PS VDDA sg13_hv_pmos w=0.5u l=10u        ; about 2 uA into the bias loop while c0 is empty, 4 pA hot when off
XP2C VGN VC0 PS VDDA sg13_hv_pmos w=0.5u l=10u        ; about 3.6 uA into the clamp gates while c0 is empty, 5 pA hot when off

* enable; off currents from an op of each switch at vgs = 0, vds = 3.6 V, ff, 125 C
XIEP ENB EN VDDA VDDA sg13_hv_pmos w=1u l=0.5u        ; minimum-size inverter, about 20 fF of switch gates
XIEN ENB EN VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u      ; minimum-size inverter
XND0 VC0 ENB VSSA VSSA sg13_hv_nmos w=4u l=0.5u       ; about 1 kohm on, c0 empty in 5 ns, before the 5 pF on vgn lets go; 0.26 nA off at ff 125 C against p1's 4.5 uA
XPUG VGP EN VDDA VDDA sg13_hv_pmos w=2u l=1u          ; mirror gates to vdda, about 10 kohm on, 45 pA off at ff 125 C
XNDG VGN ENB VSSA VSSA sg13_hv_nmos w=2u l=1u         ; clamp gates to vssa, about 5 kohm on, 35 pA off at ff 125 C against 4.5 uA
XNDB VNB ENB VSSA VSSA sg13_hv_nmos w=2u l=1u         ; bias gates to vssa, 35 pA off at ff 125 C

.ends wraref_startup
