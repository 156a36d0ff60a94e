* tiny
* 7 cells of the kit's sg13g2_stdcell: 1 sg13g2_buf_1, 1 sg13g2_inv_1, 1 sg13g2_nand2_1, 1 sg13g2_nor2_1, 1 sg13g2_or2_1, 1 sg13g2_tiehi, 1 sg13g2_tielo

.subckt tiny DVDD VSSA A B1 B0 Y Z1 Z0 P
Xn1 n1 A B0 DVDD VSSA sg13g2_nand2_1
XY Y mid B1 DVDD VSSA sg13g2_nor2_1
XP P B1 const0 DVDD VSSA sg13g2_or2_1
Xmid mid n1 DVDD VSSA sg13g2_inv_1
Xtie_Z1 Z1 DVDD VSSA sg13g2_tiehi
Xbuf_Z0 Z0 A DVDD VSSA sg13g2_buf_1
Xconst0 const0 DVDD VSSA sg13g2_tielo
.ends tiny
