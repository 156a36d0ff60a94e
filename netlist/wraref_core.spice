* wraref_core

.subckt wraref_core VDDA VSSA VGN VDN VGP VCP VN VNB ICT VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* q0:q1 = 2:16 units, every unit its own instance for its own area draw
XQ0a VA VA VSSA VSSA npn13G2 Nx=1                     ; 1 uA per unit
XQ0b VA VA VSSA VSSA npn13G2 Nx=1                     ; 1 uA per unit
XQ1a VQ1 VQ1 VSSA VSSA npn13G2 Nx=1                   ; 0.125 uA per unit, 1/8 of the density of q0
XQ1b VQ1 VQ1 VSSA VSSA npn13G2 Nx=1                   ; 0.125 uA per unit
XQ1c VQ1 VQ1 VSSA VSSA npn13G2 Nx=1                   ; 0.125 uA per unit
XQ1d VQ1 VQ1 VSSA VSSA npn13G2 Nx=1                   ; 0.125 uA per unit
XQ1e VQ1 VQ1 VSSA VSSA npn13G2 Nx=1                   ; 0.125 uA per unit
XQ1f VQ1 VQ1 VSSA VSSA npn13G2 Nx=1                   ; 0.125 uA per unit
XQ1g VQ1 VQ1 VSSA VSSA npn13G2 Nx=1                   ; 0.125 uA per unit
XQ1h VQ1 VQ1 VSSA VSSA npn13G2 Nx=1                   ; 0.125 uA per unit
XQ1i VQ1 VQ1 VSSA VSSA npn13G2 Nx=1                   ; 0.125 uA per unit
XQ1j VQ1 VQ1 VSSA VSSA npn13G2 Nx=1                   ; 0.125 uA per unit
XQ1k VQ1 VQ1 VSSA VSSA npn13G2 Nx=1                   ; 0.125 uA per unit
XQ1l VQ1 VQ1 VSSA VSSA npn13G2 Nx=1                   ; 0.125 uA per unit
XQ1m VQ1 VQ1 VSSA VSSA npn13G2 Nx=1                   ; 0.125 uA per unit
XQ1n VQ1 VQ1 VSSA VSSA npn13G2 Nx=1                   ; 0.125 uA per unit
XQ1o VQ1 VQ1 VSSA VSSA npn13G2 Nx=1                   ; 0.125 uA per unit
XQ1p VQ1 VQ1 VSSA VSSA npn13G2 Nx=1                   ; 0.125 uA per unit
XR0  VB VQ1 VSSA rhigh w=2u l=38.6u                   ; 27.4 kohm, 1.018*vt*ln(8)/2 uA

* clamp pair, vdn joins vgn at the top level
XNM0 NA VGN VA VSSA sg13_hv_nmos w=100u l=10u ng=10   ; 1000 um2 for 0.31 mV offset, weak inversion
XNM1 NB VGN VB VSSA sg13_hv_nmos w=100u l=10u ng=10   ; matches nm0
XNC0 VDN VNB NA VSSA sg13_hv_nmos w=3u l=1u           ; equal vds of 0.30 V on nm0 and nm1, narrow so nc0 keeps its own vds when hot
XNC1 VGP VNB NB VSSA sg13_hv_nmos w=3u l=1u           ; matches nc0
XCC  VGN VSSA cap_cmim w=58u l=58u                    ; 5 pF, dominant pole of the clamp loop

* cascode mirror
* branch a
XMPA1 PA1 VGP VDDA VDDA sg13_hv_pmos w=64u l=8u ng=4   ; 4 x 64/8 in series, 2048 um2, vov 0.23 V at 2 uA
XMPA2 PA2 VGP PA1 VDDA sg13_hv_pmos w=64u l=8u ng=4   ; segment of mpa1
XMPA3 PA3 VGP PA2 VDDA sg13_hv_pmos w=64u l=8u ng=4   ; segment of mpa1
XMPA4 PA VGP PA3 VDDA sg13_hv_pmos w=64u l=8u ng=4    ; segment of mpa1
* branch b, diode through mcb
XMPB1 PB1 VGP VDDA VDDA sg13_hv_pmos w=64u l=8u ng=4   ; 4 x 64/8 in series, 2048 um2, vov 0.23 V at 2 uA
XMPB2 PB2 VGP PB1 VDDA sg13_hv_pmos w=64u l=8u ng=4   ; segment of mpb1
XMPB3 PB3 VGP PB2 VDDA sg13_hv_pmos w=64u l=8u ng=4   ; segment of mpb1
XMPB4 PB VGP PB3 VDDA sg13_hv_pmos w=64u l=8u ng=4    ; segment of mpb1
* output
XMPO1 PO1 VGP VDDA VDDA sg13_hv_pmos w=64u l=8u ng=4   ; 4 x 64/8 in series, 2048 um2, vov 0.23 V at 2 uA
XMPO2 PO2 VGP PO1 VDDA sg13_hv_pmos w=64u l=8u ng=4   ; segment of mpo1
XMPO3 PO3 VGP PO2 VDDA sg13_hv_pmos w=64u l=8u ng=4   ; segment of mpo1
XMPO4 PO VGP PO3 VDDA sg13_hv_pmos w=64u l=8u ng=4    ; segment of mpo1
XMCA VDN VN  PA VDDA sg13_hv_pmos w=80u l=2u ng=4     ; gate from the twin, so mpa sees its own vds
XMCB VGP VCP PB VDDA sg13_hv_pmos w=80u l=2u ng=4     ; weak inversion, low vdsat for its own margin at slow_cold
XMCO VREF VCP PO VDDA sg13_hv_pmos w=80u l=2u ng=4    ; matches mcb

* r2a from vref down to tap y, ip only, 108 kohm at mid-scale
XR2a VREF T4 VSSA rhigh w=2u l=112.92u                ; 80.1 kohm, centres code 16 on 1.200 V at typical
XRT4 T4 T3  VSSA rhigh w=2u l=39.26u                  ; 16 lsb, lsb 1.74 kohm or 3.5 mV
XRT3 T3 T2  VSSA rhigh w=2u l=19.57u                  ; 8 lsb
XRT2 T2 T1  VSSA rhigh w=2u l=9.73u                   ; 4 lsb
XRT1 T1 T0  VSSA rhigh w=2u l=4.81u                   ; 2 lsb
XRT0 T0 ICT VSSA rhigh w=2u l=2.35u                   ; 1 lsb, smallest next to the tap

* r2b from tap y down to q4, ip + ic
XR2b ICT VQ4 VSSA rhigh w=2u l=143.1u                 ; 101.4 kohm, a = r2b/rb = 0.154 from the sweep for the best trimmed tc at 1.200 V
XQ4a VQ4 VQ4 VSSA VSSA npn13G2 Nx=1                   ; two units at 1.5 uA each
XQ4b VQ4 VQ4 VSSA VSSA npn13G2 Nx=1                   ; as q4a

* trim switches, a high bit opens its switch and inserts its segment
XSW4 T4 G4 T3  VSSA sg13_hv_nmos w=20u l=0.45u        ; about 100 ohm on with its source near 1.0 V, 0.2 mV at 2 uA
XSW3 T3 G3 T2  VSSA sg13_hv_nmos w=20u l=0.45u        ; as sw4
XSW2 T2 G2 T1  VSSA sg13_hv_nmos w=20u l=0.45u        ; as sw4
XSW1 T1 G1 T0  VSSA sg13_hv_nmos w=20u l=0.45u        ; as sw4
XSW0 T0 G0 ICT VSSA sg13_hv_nmos w=20u l=0.45u        ; as sw4
XIP4 G4 TRIM4 VDDA VDDA sg13_hv_pmos w=1u l=0.5u      ; minimum-size inverter, static input
XIN4 G4 TRIM4 VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u    ; minimum-size inverter, static input
XIP3 G3 TRIM3 VDDA VDDA sg13_hv_pmos w=1u l=0.5u      ; as ip4
XIN3 G3 TRIM3 VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u    ; as in4
XIP2 G2 TRIM2 VDDA VDDA sg13_hv_pmos w=1u l=0.5u      ; as ip4
XIN2 G2 TRIM2 VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u    ; as in4
XIP1 G1 TRIM1 VDDA VDDA sg13_hv_pmos w=1u l=0.5u      ; as ip4
XIN1 G1 TRIM1 VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u    ; as in4
XIP0 G0 TRIM0 VDDA VDDA sg13_hv_pmos w=1u l=0.5u      ; as ip4
XIN0 G0 TRIM0 VSSA VSSA sg13_hv_nmos w=0.5u l=0.5u    ; as in4

* wire loads, estimate until drawn
CW0 VGN VSSA 20f
CW1 VGP VSSA 20f
CW2 VDN VSSA 10f
CW3 VA VSSA 10f
CW4 VB VSSA 10f
CW5 VREF VSSA 20f
CW6 T4 VSSA 10f
CW7 ICT VSSA 10f

.ends wraref_core
