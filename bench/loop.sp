* wraref clamp-loop phase margin, Tian probe at the clamp diode

.include dut.inc
xdut vdda 0 dvdd en vref trim4 trim3 trim2 trim1 trim0 wraref_tian

* the top level with the probe in the wire from vdn to vgn
.subckt wraref_tian VDDA VSSA DVDD EN VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 twin=1.0
xlevel VDDA VSSA DVDD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 H4 H3 H2 H1 H0 wraref_level
xbias VDDA VSSA EN VGN VNB VPB VCP VN ICT NRB wraref_bias
xstartup VDDA VSSA EN ENB VGP VNB VGN wraref_startup
xcore VDDA VSSA VGN VDN VGP VCP VN VNB ICT NRB VREFC H4 H3 H2 H1 H0 wraref_core
xbuffer VDDA VSSA ENB VPB VREFC VREF VREF wraref_buffer
vprobe VDN VGN dc 0 ac 1
iprobe 0 VDN dc 0 ac 0
.ends wraref_tian

.control
op
.include guard.inc
if alive
  alter vsupply ac = 0
  ac dec 20 0.1 1g
  wrdata loop_voltage.dat v(xdut.vdn) v(xdut.vgn)
  alter @v.xdut.vprobe[acmag] = 0
  alter @i.xdut.iprobe[acmag] = 1
  ac dec 20 0.1 1g
  wrdata loop_current.dat i(v.xdut.vprobe)
end
.endc

.end
