* wraref

.include wraref_bias.spice
.include wraref_startup.spice
.include wraref_core.spice
.include wraref_buffer.spice

.subckt wraref VDDA VSSA EN VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 twin=1.0
xbias VDDA VSSA EN VGN VNB VPB VCP VN ICT wraref_bias twin={twin}
xstartup VDDA VSSA EN ENB VGP VNB VGN wraref_startup
xcore VDDA VSSA VGN VGN VGP VCP VN VNB ICT VREFC TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 wraref_core
xbuffer VDDA VSSA ENB VPB VREFC VREF VREF wraref_buffer
.ends wraref
