* wraref recovery from supply dips to 0, 1.0, 1.8 and 2.5 V

.include dut.inc
xdut vdda 0 dvdd en vref trim4 trim3 trim2 trim1 trim0 wraref

* c0 has no dc path of its own while p1 is off, so every node gets 1 Tohm to ground
.option rshunt=1e12

.control
op
.include guard.inc
if alive
  let supply_op = v(supply)
  set supply_op = "$&supply_op"
  let r0_op = 50m/(-i(vreference))
  set r0_op = "$&r0_op"
  save v(vref) v(supply) v(vdda) v(xdut.xcore.vb) v(xdut.xcore.vq1) @n.xdut.xstartup.xp2b.nsg13_hv_pmos[ids] @n.xdut.xstartup.xp2c.nsg13_hv_pmos[ids]

  * each dip is its own transient from the operating point, so a dip that leaves the core off cannot spoil the next one
  foreach level 0.0 1.0 1.8 2.5
    alter @vsupply[pwl] = [ 0 $supply_op 5u $supply_op 6u $level 11u $level 12u $supply_op ]
    tran 20n 92u
    let p2_current = abs(@n.xdut.xstartup.xp2b.nsg13_hv_pmos[ids]) + abs(@n.xdut.xstartup.xp2c.nsg13_hv_pmos[ids])
    let final = 0*time + $vref_final
    let core_current = (v(xdut.xcore.vb) - v(xdut.xcore.vq1))/$r0_op
    wrdata brownout_$level v(vref) p2_current final v(supply) v(vdda) core_current
  end
end
.endc

.end
