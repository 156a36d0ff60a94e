* wraref_top

.include wraref.spice
.include wraref_trimreg.spice

.subckt wraref_top VDDA VSSA DVDD EN VREF CLK RST_N FUSE4 FUSE3 FUSE2 FUSE1 FUSE0 TEST_EN
+ TEST_CODE4 TEST_CODE3 TEST_CODE2 TEST_CODE1 TEST_CODE0 FUSE_READ READY
xanalog VDDA VSSA DVDD EN VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 wraref
xregister DVDD VSSA CLK RST_N FUSE4 FUSE3 FUSE2 FUSE1 FUSE0 TEST_EN TEST_CODE4 TEST_CODE3 TEST_CODE2
+ TEST_CODE1 TEST_CODE0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FUSE_READ READY wraref_trimreg
.ends wraref_top
