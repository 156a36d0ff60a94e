* wraref_bias

* twin is read from the instance above, wraref's own, since a drawn leaf takes no parameters;
* this default serves the leaf on its own
.param twin=1.0

.subckt wraref_bias VDDA VSSA EN VGN VNB VPB VCP VN ICT NRB

* vbe across rb, ib = vbe/rb = 1 uA
XQBa  NQB NQB VSSA VSSA npn13G2 Nx=1                  ; two units at 1 uA, q0's density, so vnb follows va
XQBb  NQB NQB VSSA VSSA npn13G2 Nx=1                  ; second unit of qb
XNB1a VNB VNB NB1 VSSA sg13_hv_nmos w=2u l=10u        ; 2 x 2/10 in series, w/l 0.1 so vnb = vbe + 1.24 V also biases nc0 and nc1
XNB1b NB1 VNB NQB VSSA sg13_hv_nmos w=2u l=10u        ; segment of nb1, 40 um2 for 1.6 mV pair offset, 0.24 % of ib
XNB2a VPB VNB NB2 VSSA sg13_hv_nmos w=2u l=10u        ; matches nb1, so the drop on rb is vbe
XNB2b NB2 VNB NRB VSSA sg13_hv_nmos w=2u l=10u        ; segment of nb2
XPB1a PB1 VPB VDDA VDDA sg13_hv_pmos w=16u l=10u      ; 2 x 16/10 in series, matches pb2
XPB1b VNB VPB PB1 VDDA sg13_hv_pmos w=16u l=10u       ; segment of pb1
XPB2a PB2 VPB VDDA VDDA sg13_hv_pmos w=16u l=10u      ; 320 um2, vov 0.27 V, 0.27 % pair error against pb3
XPB2b VPB VPB PB2 VDDA sg13_hv_pmos w=16u l=10u       ; segment of pb2
XPUB  VPB EN VDDA VDDA sg13_hv_pmos w=2u l=1u         ; enable, bias mirror gates to vdda, 45 pA off at ff 125 C

* ic = vbe/rb into tap y of r2
XPB3a PB3 VPB VDDA VDDA sg13_hv_pmos w=16u l=10u      ; copy of pb2
XPB3b PC3 VPB PB3 VDDA sg13_hv_pmos w=16u l=10u       ; segment of pb3
XPC3  ICT VCP PC3 VDDA sg13_hv_pmos w=25u l=0.5u ng=2 ; w/l 50 in weak inversion, little drain-gate overlap on the tap, pb3 keeps about 0.34 V of vds at -40 C
XCPC  PC3 VSSA cap_cmim w=16u l=16u                   ; 0.38 pf, takes jw*c*vdda out of ic against the on trim switch gates
* the tap sits 103 kohm above q4 (r2b), and the gates of the on trim switches, held at vdda by their
* inverters, push about 90 ff each of supply ripple into it. pb3 is a current source, so a capacitor on
* pc3's source draws its current from ic one for one and cancels that charge, with the rest of the ripple
* that ip carries down r2b. the size balances code 0 (every switch on) against code 31 (none on) on the
* extracted macro, 53.0 and 54.8 db at slow_cold; the schematic alone puts that balance near 0.30 pf

* vcp stack at half the core current
XRT1a VDDA NH1 VSSA rhigh w=2u l=15.73u b=9 ps=0.4u  ; 255 kohm, ptat drop of 0.26 V sets the mirror vds, more when hot
XRT1b NH1 NT1 VSSA rhigh w=2u l=15.73u b=9 ps=0.4u   ; half of rt1, ten 15.73 um stripes and nine bends make 180 um
XMTa  MT1 VCP NT1 VDDA sg13_hv_pmos w=16u l=8u ng=2   ; 2 x 16/8, the mirror's current density at ip/2
XMTb  VCP VCP MT1 VDDA sg13_hv_pmos w=16u l=8u ng=2   ; segment of mt
XNCR1 VCP VNB NR1 VSSA sg13_hv_nmos w=3u l=1u         ; as nc0, so nr1 sits at the clamp vds of 0.3 V and vcp ripple stays off vgn
XNR1a NR1 VGN NR1S VSSA sg13_hv_nmos w=50u l=10u ng=5 ; half of nm0 over half of q0, so ip/2
XNR1b NR1S VGN NQR1 VSSA sg13_hv_nmos w=50u l=10u ng=5 ; source segment, as nm0's halves
XQR1a NQR1 NQR1 VSSA VSSA npn13G2 Nx=1                ; half of q0, two units
XQR1b NQR1 NQR1 VSSA VSSA npn13G2 Nx=1                ; second unit of qr1

* vn stack, the twin mtw at twin times mt
XRT2a VDDA NH2 VSSA rhigh w=2u l=15.73u b=9 ps=0.4u  ; matches rt1
XRT2b NH2 NT2 VSSA rhigh w=2u l=15.73u b=9 ps=0.4u   ; half of rt2
XMTWa TW1 VN NT2 VDDA sg13_hv_pmos w={16u*twin} l=8u ng=2 ; vsg of mtw against mt offsets vn from vcp
XMTWb VN VN TW1 VDDA sg13_hv_pmos w={16u*twin} l=8u ng=2  ; segment of mtw
XNCR2 VN VNB NR2 VSSA sg13_hv_nmos w=3u l=1u          ; matches ncr1
XNR2a NR2 VGN NR2S VSSA sg13_hv_nmos w=50u l=10u ng=5 ; matches nr1
XNR2b NR2S VGN NQR2 VSSA sg13_hv_nmos w=50u l=10u ng=5 ; matches nr1
XQR2a NQR2 NQR2 VSSA VSSA npn13G2 Nx=1                ; matches qr1
XQR2b NQR2 NQR2 VSSA VSSA npn13G2 Nx=1                ; matches qr1

.ends wraref_bias
