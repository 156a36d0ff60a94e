* wraref vref at mid-scale

.include dut.inc
xdut vdda 0 vref trim4 trim3 trim2 trim1 trim0 wraref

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

  * saturation margin, the drain-end segment of each mirror stack
  let sat_margin = 10
  foreach device xcore.xmpa4 xcore.xmpb4 xcore.xmpo4 xcore.xmca xcore.xmcb xcore.xmco xbias.xpb1b xbias.xpb3b xbias.xpc3
    let margin = abs(@n.xdut.{$device}.nsg13_hv_pmos[vds]) - abs(@n.xdut.{$device}.nsg13_hv_pmos[vdss])
    echo "margin of $device: $&margin V"
    if margin lt sat_margin
      let sat_margin = margin
    end
  end
  foreach device xcore.xnc0 xcore.xnc1 xbias.xnr1 xbias.xnr2
    let margin = @n.xdut.{$device}.nsg13_hv_nmos[vds] - @n.xdut.{$device}.nsg13_hv_nmos[vdss]
    echo "margin of $device: $&margin V"
    if margin lt sat_margin
      let sat_margin = margin
    end
  end
  echo "sat_margin_v = $&sat_margin"
end
.endc

.end
