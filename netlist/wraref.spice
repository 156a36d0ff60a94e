* wraref

.include wraref_bias.spice
.include wraref_startup.spice
.include wraref_core.spice

.subckt wraref VDDA VSSA VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 twin=1.1
xbias VDDA VSSA VNB VPB VCP VN wraref_bias twin={twin}
xstartup VDDA VSSA VGP VNB VGN wraref_startup
xcore VDDA VSSA VGN VGN VGP VCP VN VNB VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 wraref_core
.ends wraref
