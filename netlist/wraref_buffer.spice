* wraref_buffer

.subckt wraref_buffer VDDA VSSA ENB VPB VREFC VFB VREF

* tail and output current, copies of pb2 (16/20 at ib = 1 uA)
XPT1 PT VPB VDDA VDDA sg13_hv_pmos w=8u l=10u         ; 2 x 8/10 in series, half of pb2, 0.5 uA tail
XPT2 VS VPB PT VDDA sg13_hv_pmos w=8u l=10u           ; segment of pt, vsd 1.3 V keeps the tail's gds near 1 nS
XPO  VREF VPB VDDA VDDA sg13_hv_pmos w=18u l=10u      ; 2.25 x pb2, 2.2 uA, sources the 1 uA load and slews 20 pF at 0.1 V/us

* input pair, wells on the common source
* pmos because vrefc at 1.14 to 1.26 V leaves an nmos pair no tail headroom cold. the wells on vs keep the
* gate capacitance off vdda (x5), and 2 x 300 um2 a device gives 0.26 mV of pair offset
XMF1 VM VFB MF VS sg13_hv_pmos w=30u l=10u            ; feedback side, drain segment
XMF2 MF VFB VS VS sg13_hv_pmos w=30u l=10u            ; feedback side, source segment, moderate inversion at 0.25 uA
XMI1 VX VREFC MI VS sg13_hv_pmos w=30u l=10u          ; input side, drain segment, vsd 1.3 V
XMI2 MI VREFC VS VS sg13_hv_pmos w=30u l=10u          ; input side, source segment, gm 2.6 uS for the pair

* load mirror, 8 x 4/10 a side
* w/l 0.05 puts vm at 0.9 V, strong inversion gm of 0.9 uS per segment, so its 0.55 mV pair offset
* reaches the input at about 0.2 mV
XNL1 VM VM NL1 VSSA sg13_hv_nmos w=4u l=10u           ; diode side, drain segment, vm 0.9 V at typical
XNL2 NL1 VM NL2 VSSA sg13_hv_nmos w=4u l=10u          ; segment of the diode side stack
XNL3 NL2 VM NL3 VSSA sg13_hv_nmos w=4u l=10u          ; segment of the diode side stack
XNL4 NL3 VM NL4 VSSA sg13_hv_nmos w=4u l=10u          ; segment of the diode side stack
XNL5 NL4 VM NL5 VSSA sg13_hv_nmos w=4u l=10u          ; segment of the diode side stack
XNL6 NL5 VM NL6 VSSA sg13_hv_nmos w=4u l=10u          ; segment of the diode side stack
XNL7 NL6 VM NL7 VSSA sg13_hv_nmos w=4u l=10u          ; segment of the diode side stack
XNL8 NL7 VM VSSA VSSA sg13_hv_nmos w=4u l=10u         ; source segment, 17 mV of vds at typical
XNM1 VX VM NM1 VSSA sg13_hv_nmos w=4u l=10u           ; drain segment, vds 0.42 V against vdsat 0.15 V
XNM2 NM1 VM NM2 VSSA sg13_hv_nmos w=4u l=10u          ; segment of the output side stack
XNM3 NM2 VM NM3 VSSA sg13_hv_nmos w=4u l=10u          ; segment of the output side stack
XNM4 NM3 VM NM4 VSSA sg13_hv_nmos w=4u l=10u          ; segment of the output side stack
XNM5 NM4 VM NM5 VSSA sg13_hv_nmos w=4u l=10u          ; segment of the output side stack
XNM6 NM5 VM NM6 VSSA sg13_hv_nmos w=4u l=10u          ; segment of the output side stack
XNM7 NM6 VM NM7 VSSA sg13_hv_nmos w=4u l=10u          ; segment of the output side stack
XNM8 NM7 VM VSSA VSSA sg13_hv_nmos w=4u l=10u         ; source segment, 17 mV of vds at typical

* output stage and miller compensation
* gbw = gm1/(2 pi cc) = 2.6 uS/(2 pi 5 pF) = 83 kHz, and the zero of rz and cc at 100 kHz lifts the crossover to about
* 140 kHz. the second pole gm_no/cl = 37 uS/20 pF is 290 kHz, about 20 uS with 1 uA of load, and rz above 1/gm_no
* moves the zero into the left half plane
XNO VREF VX VSSA VSSA sg13_hv_nmos w=6u l=1u          ; gm 37 uS at 2.2 uA, vx 0.67 V, so xnm1 keeps 0.12 V of margin at fast_hot (20/1 left 0.04 V)
XCC VX VZ cap_cmim w=58u l=58u                        ; 5.0 pF
XRZ VZ VREF VSSA rhigh w=1u l=40.22u b=5 ps=0.7u     ; 340 kohm, 12 x 1/gm_no; bent, six 40.22 um stripes and five bends give 250 um of leff

* enable
XNDX VX ENB VSSA VSSA sg13_hv_nmos w=1u l=1u          ; output stage off, 21 pA off at ff 125 C
XNDV VREF ENB VSSA VSSA sg13_hv_nmos w=1u l=0.5u      ; vref to vssa, about 10 kohm on, 87 pA off at ff 125 C against the 2.2 uA output stage

.ends wraref_buffer
