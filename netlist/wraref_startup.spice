* wraref_startup

.subckt wraref_startup VDDA VSSA VGP VNB VGN

* sense and timer
XP1  VC0 VGP VDDA VDDA sg13_hv_pmos w=2u l=10u        ; w/l 0.2 against the mirror's 2, about 0.2 uA into c0 once the core runs
XC0  VC0 VSSA cap_cmim w=26u l=26u                    ; 1.0 pF, full in about 15 us at 0.2 uA

* injection, off once c0 reaches vdda
XP2B VNB VC0 VDDA VDDA sg13_hv_pmos w=0.5u l=10u      ; about 1 uA into the bias loop while c0 is empty
XP2C VGN VC0 VDDA VDDA sg13_hv_pmos w=0.5u l=10u      ; about 1 uA into the clamp gates while c0 is empty

* wire loads, estimate until drawn
CW0 VC0 VSSA 5f
CW1 VGP VSSA 5f

.ends wraref_startup
