* wraref vref at mid-scale

.include dut.inc
xdut vdda 0 dvdd en vref trim4 trim3 trim2 trim1 trim0 wraref

* core replicas, sized as the core devices (one half of each cascode)
* the extracted core renumbers its devices, so the margins of the core stacks are read from
* these copies, held by their own sources at the terminal voltages of the core devices
xreplica_mpa4 replica_pa replica_vgp replica_pa3 replica_vdda sg13_hv_pmos w=64u l=8u ng=4
xreplica_mpb4 replica_pb replica_vgp replica_pb3 replica_vdda sg13_hv_pmos w=64u l=8u ng=4
xreplica_mpo4 replica_po replica_vgp replica_po3 replica_vdda sg13_hv_pmos w=64u l=8u ng=4
xreplica_mca replica_vdn replica_vn replica_pa replica_vdda sg13_hv_pmos w=40u l=2u ng=2
xreplica_mcb replica_vgp replica_vcp replica_pb replica_vdda sg13_hv_pmos w=40u l=2u ng=2
xreplica_mco replica_vref replica_vcp replica_po replica_vdda sg13_hv_pmos w=40u l=2u ng=2
xreplica_nc0 replica_vdn replica_vnb replica_na 0 sg13_hv_nmos w=3u l=1u
xreplica_nc1 replica_vgp replica_vnb replica_nb 0 sg13_hv_nmos w=3u l=1u

* bias replicas, the drain-end segments of the bias stacks, renumbered in the extracted bias as well
xreplica_pb1b replica_vnb replica_vpb replica_bias_pb1 replica_vdda sg13_hv_pmos w=16u l=10u
xreplica_pb3b replica_bias_pc3 replica_vpb replica_bias_pb3 replica_vdda sg13_hv_pmos w=16u l=10u
xreplica_pc3 replica_ict replica_vcp replica_bias_pc3 replica_vdda sg13_hv_pmos w=25u l=0.5u ng=2
xreplica_nr1 replica_bias_nr1 replica_vgn replica_bias_nr1s 0 sg13_hv_nmos w=50u l=10u ng=5
xreplica_nr2 replica_bias_nr2 replica_vgn replica_bias_nr2s 0 sg13_hv_nmos w=50u l=10u ng=5

* replica terminals, set from the core and bias nets after the first operating point
vreplica_pa replica_pa 0 0
vreplica_pa3 replica_pa3 0 0
vreplica_pb replica_pb 0 0
vreplica_pb3 replica_pb3 0 0
vreplica_po replica_po 0 0
vreplica_po3 replica_po3 0 0
vreplica_na replica_na 0 0
vreplica_nb replica_nb 0 0
vreplica_vgp replica_vgp 0 0
vreplica_vcp replica_vcp 0 0
vreplica_vn replica_vn 0 0
vreplica_vnb replica_vnb 0 0
vreplica_vdn replica_vdn 0 0
vreplica_vref replica_vref 0 0
vreplica_vdda replica_vdda 0 0
vreplica_vpb replica_vpb 0 0
vreplica_bias_pb1 replica_bias_pb1 0 0
vreplica_bias_pb3 replica_bias_pb3 0 0
vreplica_bias_pc3 replica_bias_pc3 0 0
vreplica_ict replica_ict 0 0
vreplica_vgn replica_vgn 0 0
vreplica_bias_nr1 replica_bias_nr1 0 0
vreplica_bias_nr2 replica_bias_nr2 0 0
vreplica_bias_nr1s replica_bias_nr1s 0 0
vreplica_bias_nr2s replica_bias_nr2s 0 0

.control
op
.include guard.inc
if alive
  echo "vref_v = $&vref_op"
  let clamp_vds = v(xdut.xcore.na) - v(xdut.xcore.va)
  let clamp_vds_b = v(xdut.xcore.nb) - v(xdut.xcore.vb)
  if clamp_vds_b lt clamp_vds
    let clamp_vds = clamp_vds_b
  end
  echo "clamp_vds_v = $&clamp_vds"

  * core and bias replicas at the voltages of their devices
  let sat_margin = 10
  foreach net pa pa3 pb pb3 po po3 na nb
    alter vreplica_$net dc = v(xdut.xcore.$net)
  end
  foreach net vgp vcp vn vnb vpb vgn ict
    alter vreplica_$net dc = v(xdut.$net)
  end
  foreach net pb1 pb3 pc3 nr1 nr2 nr1s nr2s
    alter vreplica_bias_$net dc = v(xdut.xbias.$net)
  end
  * vdn is joined to vgn in wraref, outside the core
  alter vreplica_vdn dc = v(xdut.vgn)
  alter vreplica_vref dc = v(xdut.vrefc)
  alter vreplica_vdda dc = v(vdda)

  * the second op opens a plot of its own, and setplot returns to the first, which holds sat_margin
  set operating = $curplot
  op
  setplot $operating
  foreach device mpa4 mpb4 mpo4 mca mcb mco
    let margin = abs(@n.xreplica_{$device}.nsg13_hv_pmos[vds]) - abs(@n.xreplica_{$device}.nsg13_hv_pmos[vdss])
    echo "margin of xcore.x$device: $&margin V"
    if margin lt sat_margin
      let sat_margin = margin
    end
  end
  foreach device nc0 nc1
    let margin = @n.xreplica_{$device}.nsg13_hv_nmos[vds] - @n.xreplica_{$device}.nsg13_hv_nmos[vdss]
    echo "margin of xcore.x$device: $&margin V"
    if margin lt sat_margin
      let sat_margin = margin
    end
  end
  foreach device pb1b pb3b pc3
    let margin = abs(@n.xreplica_{$device}.nsg13_hv_pmos[vds]) - abs(@n.xreplica_{$device}.nsg13_hv_pmos[vdss])
    echo "margin of xbias.x$device: $&margin V"
    if margin lt sat_margin
      let sat_margin = margin
    end
  end
  foreach device nr1 nr2
    let margin = @n.xreplica_{$device}.nsg13_hv_nmos[vds] - @n.xreplica_{$device}.nsg13_hv_nmos[vdss]
    echo "margin of xbias.x$device: $&margin V"
    if margin lt sat_margin
      let sat_margin = margin
    end
  end
  echo "sat_margin_v = $&sat_margin"
end
.endc

.end
