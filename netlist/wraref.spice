* wraref

.include wraref_bias.spice
.include wraref_startup.spice
.include wraref_core.spice
.include wraref_buffer.spice
.include wraref_level.spice

.subckt wraref VDDA VSSA DVDD EN VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 twin=1.0
xlevel VDDA VSSA DVDD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 H4 H3 H2 H1 H0 wraref_level
xbias VDDA VSSA EN VGN VNB VPB VCP VN ICT NRB wraref_bias
xstartup VDDA VSSA EN ENB VGP VNB VGN wraref_startup
xcore VDDA VSSA VGN VGN VGP VCP VN VNB ICT NRB VREFC H4 H3 H2 H1 H0 wraref_core
xbuffer VDDA VSSA ENB VPB VREFC VREF VREF wraref_buffer
.ends wraref
