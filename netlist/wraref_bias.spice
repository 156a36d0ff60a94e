* wraref_bias

.subckt wraref_bias VDDA VSSA VNB VPB VCP VN twin=1.1

* vbe across rb, ib = vbe/rb = 1 uA
XQB  NQB NQB VSSA VSSA npn13G2 Nx=1                   ; one unit at 1 uA, vbe 0.66 V
XNB1 VNB VNB NQB VSSA sg13_hv_nmos w=1u l=10u         ; narrow, so vnb = vbe + 1.26 V also biases the core's nmos cascodes
XNB2 VPB VNB NRB VSSA sg13_hv_nmos w=1u l=10u         ; same density as nb1, so the drop on rb is vbe
XRB  NRB VSSA VSSA rhigh w=2u l=930u                  ; 660 kohm, vbe/1 uA, 465 squares
XPB1 VNB VPB VDDA VDDA sg13_hv_pmos w=4u l=10u        ; matches pb2, so both branches carry ib
XPB2 VPB VPB VDDA VDDA sg13_hv_pmos w=4u l=10u        ; vsg 1.1 V at 1 uA

* vcp stack, 1 uA
XPT1 NCP NCP VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2   ; weak inversion, vsg 0.65 V sets the mirror's vds
XMT  VCP VCP NCP VDDA sg13_hv_pmos w=5u l=2u          ; half of mcb at half its current
XNB3 VCP VNB NQ3 VSSA sg13_hv_nmos w=1u l=10u         ; copy of nb1 and qb
XQB3 NQ3 NQ3 VSSA VSSA npn13G2 Nx=1                   ; matches qb

* vn stack with the mis-sized twin
XPT2 NVN NVN VDDA VDDA sg13_hv_pmos w=20u l=2u ng=2   ; matches pt1
XMTW VN VN NVN VDDA sg13_hv_pmos w={5u*twin} l=2u    ; twin of mt at k = twin, raises vn above vcp
XNB4 VN VNB NQ4 VSSA sg13_hv_nmos w=1u l=10u          ; copy of nb1 and qb
XQB4 NQ4 NQ4 VSSA VSSA npn13G2 Nx=1                   ; matches qb

* wire loads, estimate until drawn
CW0 VNB VSSA 10f
CW1 VPB VSSA 5f
CW2 VCP VSSA 10f
CW3 VN VSSA 5f

.ends wraref_bias
