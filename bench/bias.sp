* wraref copy of ic against the bias current

.include dut.inc
xdut vdda 0 dvdd en vref trim4 trim3 trim2 trim1 trim0 wraref_ammeters

* the top level with zero-volt sources in the wires of ic and of the bias current
.subckt wraref_ammeters VDDA VSSA DVDD EN VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 twin=1.0
xlevel VDDA VSSA DVDD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 H4 H3 H2 H1 H0 wraref_level
xbias VDDA VSSA EN VGN VNB VPB VCP VN ICT NRB wraref_bias
xstartup VDDA VSSA EN ENB VGP VNB VGN wraref_startup
xcore VDDA VSSA VGN VGN VGP VCP VN VNB ICT_CORE NRB_CORE VREFC H4 H3 H2 H1 H0 wraref_core
xbuffer VDDA VSSA ENB VPB VREFC VREF VREF wraref_buffer
vict ICT ICT_CORE dc 0
vnrb NRB NRB_CORE dc 0
.ends wraref_ammeters

.control
op
.include guard.inc
if alive
  * ic leaves pc3's drain and the bias current nb2's source, both towards the core
  let ic_ua = 1e6*i(v.xdut.vict)
  let ib_ua = 1e6*i(v.xdut.vnrb)
  let copy_error = 100*abs(i(v.xdut.vict)/i(v.xdut.vnrb) - 1)
  echo "ic_ua = $&ic_ua"
  echo "ib_ua = $&ib_ua"
  echo "copy_error_pct = $&copy_error"
end
.endc

.end
