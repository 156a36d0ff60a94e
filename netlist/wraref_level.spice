* wraref_level

* one dvdd-to-vdda shifter. with both pull-downs off (dvdd at 0 v) it powers up with zb high and z low,
* because mpb is 3.3 times stronger than mpa, the capacitors hold zb to vdda and z to vssa while the supply
* ramps, and the keeper mkz then holds z. ids from ops at vgs 1.08 v (nmos) and vsg 3.0 v (pmos), ss, -40 c
.subckt wraref_shifter VDDA VSSA A AB Z ZB
XMNZB ZB A VSSA VSSA sg13_hv_nmos w=2u l=0.45u       ; 75 uA cold at a 1.08 v gate, 8 times mpb
XMNZ  Z AB VSSA VSSA sg13_hv_nmos w=2u l=0.45u       ; as mnzb, so both edges see the same pull-down
XMPB  ZB Z VDDA VDDA sg13_hv_pmos w=0.5u l=4u        ; about 9.5 uA cold, wins the power-up race
XMPA  Z ZB VDDA VDDA sg13_hv_pmos w=0.3u l=8u        ; about 2.9 uA cold, 30 ns rising edge on z
XMKZ  Z ZB VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u     ; keeper, on only while zb is high, so it never fights mpa
XCZB  ZB VDDA cap_cmim w=4u l=4u                     ; 24 fF, zb follows a fast vdda ramp
XCZ   Z VSSA cap_cmim w=4u l=4u                      ; 24 fF, z stays at vssa
.ends wraref_shifter

* dvdd inverter on hv devices, so the leaf has one oxide
.subckt wraref_level_inv VDD VSS A Y
XP Y A VDD VDD sg13_hv_pmos w=1u l=0.4u               ; 6.6 uA at vsg 1.08 v, ss, -40 c, drives one pull-down gate
XN Y A VSS VSS sg13_hv_nmos w=0.5u l=0.45u            ; 30 uA at vgs 1.08 v, ss, -40 c, minimum size
.ends wraref_level_inv

* bits 3 to 0 power up low from z, bit 4 powers up high from zb with its inputs swapped, so a macro whose
* dvdd is late runs at code 16
.subckt wraref_level VDDA VSSA DVDD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 H4 H3 H2 H1 H0
XI4 DVDD VSSA TRIM4 TRIMB4 wraref_level_inv
XI3 DVDD VSSA TRIM3 TRIMB3 wraref_level_inv
XI2 DVDD VSSA TRIM2 TRIMB2 wraref_level_inv
XI1 DVDD VSSA TRIM1 TRIMB1 wraref_level_inv
XI0 DVDD VSSA TRIM0 TRIMB0 wraref_level_inv
XS4 VDDA VSSA TRIMB4 TRIM4 HB4 H4 wraref_shifter
XS3 VDDA VSSA TRIM3 TRIMB3 H3 HB3 wraref_shifter
XS2 VDDA VSSA TRIM2 TRIMB2 H2 HB2 wraref_shifter
XS1 VDDA VSSA TRIM1 TRIMB1 H1 HB1 wraref_shifter
XS0 VDDA VSSA TRIM0 TRIMB0 H0 HB0 wraref_shifter
.ends wraref_level
