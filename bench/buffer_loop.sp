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

* buffer replicas, sized as the buffer devices
* the extracted buffer renumbers its devices, so currents and margins are read from these copies,
* whose terminals follow the buffer's nets through unit-gain sources
xreplica_pt1 replica_pt replica_vpb replica_vdda replica_vdda sg13_hv_pmos w=8u l=10u
xreplica_pt2 replica_vs replica_vpb replica_pt replica_vdda sg13_hv_pmos w=8u l=10u
xreplica_po replica_vref replica_vpb replica_vdda replica_vdda sg13_hv_pmos w=18u l=10u
xreplica_mi1 replica_vx replica_vrefc replica_mi replica_vs sg13_hv_pmos w=30u l=10u
xreplica_mf1 replica_vm replica_vfb replica_mf replica_vs sg13_hv_pmos w=30u l=10u
xreplica_nm1 replica_vx replica_vm replica_nm1 0 sg13_hv_nmos w=4u l=10u
xreplica_no replica_vref replica_vx 0 0 sg13_hv_nmos w=6u l=1u
ereplica_pt replica_pt 0 xdut.xbuffer.pt 0 1
ereplica_vs replica_vs 0 xdut.xbuffer.vs 0 1
ereplica_vx replica_vx 0 xdut.xbuffer.vx 0 1
ereplica_vm replica_vm 0 xdut.xbuffer.vm 0 1
ereplica_mi replica_mi 0 xdut.xbuffer.mi 0 1
ereplica_mf replica_mf 0 xdut.xbuffer.mf 0 1
ereplica_nm1 replica_nm1 0 xdut.xbuffer.nm1 0 1
ereplica_vpb replica_vpb 0 xdut.vpb 0 1
ereplica_vrefc replica_vrefc 0 xdut.vrefc 0 1
ereplica_vfb replica_vfb 0 xdut.vfb 0 1
ereplica_vref replica_vref 0 vref 0 1
ereplica_vdda replica_vdda 0 vdda 0 1

.control
op
.include guard.inc
if alive
  let offset = 1e3*(vref_op - core_vref)
  echo "offset_mv = $&offset"
  * the buffer's supply current, its tail and its output stage
  let buffer_ua = 1e6*(abs(@n.xreplica_pt1.nsg13_hv_pmos[ids]) + abs(@n.xreplica_po.nsg13_hv_pmos[ids]))
  echo "buffer_ua = $&buffer_ua"

  * vds - vdsat of the drain-end segments of the pair, the tail and the output-side load, and of the output devices
  let margin_mi = abs(@n.xreplica_mi1.nsg13_hv_pmos[vds]) - abs(@n.xreplica_mi1.nsg13_hv_pmos[vdss])
  let margin_mf = abs(@n.xreplica_mf1.nsg13_hv_pmos[vds]) - abs(@n.xreplica_mf1.nsg13_hv_pmos[vdss])
  let margin_pt = abs(@n.xreplica_pt2.nsg13_hv_pmos[vds]) - abs(@n.xreplica_pt2.nsg13_hv_pmos[vdss])
  let margin_po = abs(@n.xreplica_po.nsg13_hv_pmos[vds]) - abs(@n.xreplica_po.nsg13_hv_pmos[vdss])
  let margin_nm = abs(@n.xreplica_nm1.nsg13_hv_nmos[vds]) - abs(@n.xreplica_nm1.nsg13_hv_nmos[vdss])
  let margin_no = abs(@n.xreplica_no.nsg13_hv_nmos[vds]) - abs(@n.xreplica_no.nsg13_hv_nmos[vdss])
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
