* wraref output buffer loop, Tian probe in the wire from vref to vfb

.include dut.inc
xdut vdda 0 dvdd en vref trim4 trim3 trim2 trim1 trim0 wraref_tian

* the top level with the probe in the wire from vref to vfb
.subckt wraref_tian VDDA VSSA DVDD EN VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 twin=1.0
xlevel VDDA VSSA DVDD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 H4 H3 H2 H1 H0 wraref_level
xbias VDDA VSSA EN VGN VNB VPB VCP VN ICT NRB wraref_bias
xstartup VDDA VSSA EN ENB VGP VNB VGN wraref_startup
xcore VDDA VSSA VGN VGN VGP VCP VN VNB ICT NRB VREFC H4 H3 H2 H1 H0 wraref_core
xbuffer VDDA VSSA ENB VPB VREFC VFB VREF wraref_buffer
vprobe VREF VFB dc 0 ac 1
iprobe 0 VREF dc 0 ac 0
.ends wraref_tian

.control
op
.include guard.inc
if alive
  let offset = 1e3*(vref_op - core_vref)
  echo "offset_mv = $&offset"
  * the buffer's supply current, its tail and its output stage
  let buffer_ua = 1e6*(abs(@n.xdut.xbuffer.xpt1.nsg13_hv_pmos[ids]) + abs(@n.xdut.xbuffer.xpo.nsg13_hv_pmos[ids]))
  echo "buffer_ua = $&buffer_ua"

  * vds - vdsat of the drain-end segments of the pair, the tail and the output-side load, and of the output devices
  let margin_mi = abs(@n.xdut.xbuffer.xmi1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xbuffer.xmi1.nsg13_hv_pmos[vdss])
  let margin_mf = abs(@n.xdut.xbuffer.xmf1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xbuffer.xmf1.nsg13_hv_pmos[vdss])
  let margin_pt = abs(@n.xdut.xbuffer.xpt2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xbuffer.xpt2.nsg13_hv_pmos[vdss])
  let margin_po = abs(@n.xdut.xbuffer.xpo.nsg13_hv_pmos[vds]) - abs(@n.xdut.xbuffer.xpo.nsg13_hv_pmos[vdss])
  let margin_nm = abs(@n.xdut.xbuffer.xnm1.nsg13_hv_nmos[vds]) - abs(@n.xdut.xbuffer.xnm1.nsg13_hv_nmos[vdss])
  let margin_no = abs(@n.xdut.xbuffer.xno.nsg13_hv_nmos[vds]) - abs(@n.xdut.xbuffer.xno.nsg13_hv_nmos[vdss])
  compose buffer_margins values $&margin_mi $&margin_mf $&margin_pt $&margin_po $&margin_nm $&margin_no
  let buffer_margin = vecmin(buffer_margins)
  echo "buffer_margin_v = $&buffer_margin"
  set core_unloaded = "$&core_vref"
  alter vsupply ac = 0
  save v(xdut.vfb) v(vref) v(xdut.vrefc) i(v.xdut.vprobe)

  * no load, then 1 uA out of vref
  foreach load 0 1
    alter iload dc = {$load}u
    alter @v.xdut.vprobe[acmag] = 1
    alter @i.xdut.iprobe[acmag] = 0
    op
    let core_moved = abs(v(xdut.vrefc) - $core_unloaded)
    if core_moved gt 1m
      echo "the core node moved by $&core_moved V at $load uA of load"
    end
    let vref_load = v(vref)
    set plot_$load = $curplot
    ac dec 20 1m 1g
    wrdata buffer_{$load}ua_voltage.dat v(vref) v(xdut.vfb)
    alter @v.xdut.vprobe[acmag] = 0
    alter @i.xdut.iprobe[acmag] = 1
    ac dec 20 1m 1g
    wrdata buffer_{$load}ua_current.dat i(v.xdut.vprobe)
  end

  * from the vectors, because an echoed value keeps six digits
  let rout = abs({$plot_0}.vref_load - {$plot_1}.vref_load)/1u
  echo "rout_ohm = $&rout"
end
.endc

.end
