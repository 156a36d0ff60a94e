* wraref recovery from supply dips to 0, 1.0, 1.8 and 2.5 V

.include dut.inc
xdut vdda 0 dvdd en vref trim4 trim3 trim2 trim1 trim0 wraref

* the extracted start-up renumbers its devices, so p2's current is read from copies of p2b and p2c
* whose terminals follow their nets through unit-gain sources
xreplica_p2b replica_vnb replica_vc0 replica_ps replica_vdda sg13_hv_pmos w=0.5u l=10u
xreplica_p2c replica_vgn replica_vc0 replica_ps replica_vdda sg13_hv_pmos w=0.5u l=10u
ereplica_vnb replica_vnb 0 xdut.vnb 0 1
ereplica_vgn replica_vgn 0 xdut.vgn 0 1
ereplica_vc0 replica_vc0 0 xdut.xstartup.vc0 0 1
ereplica_ps replica_ps 0 xdut.xstartup.ps 0 1
ereplica_vdda replica_vdda 0 vdda 0 1

* c0 has no dc path of its own while p1 is off, so every node gets 1 Tohm to ground
.option rshunt=1e12

.control
op
.include guard.inc
if alive
  let supply_op = v(supply)
  set supply_op = "$&supply_op"

  * dvdd held from the start of the transient, since a shifter whose pull-downs start off can settle half way
  let dvdd_op = v(dvdd)
  set dvdd_op = "$&dvdd_op"
  alter @vdvdd[pwl] = [ 0 $dvdd_op 1 $dvdd_op ]
  let r0_op = 50m/(-i(vreference))
  set r0_op = "$&r0_op"
  save v(vref) v(supply) v(vdda) v(xdut.xcore.vb) v(xdut.xcore.vq1) @n.xreplica_p2b.nsg13_hv_pmos[ids] @n.xreplica_p2c.nsg13_hv_pmos[ids]

  * each dip is its own transient from the operating point, so a dip that leaves the core off cannot spoil the next one
  foreach level 0.0 1.0 1.8 2.5
    alter @vsupply[pwl] = [ 0 $supply_op 5u $supply_op 6u $level 11u $level 12u $supply_op ]
    tran 20n 92u
    let p2_current = abs(@n.xreplica_p2b.nsg13_hv_pmos[ids]) + abs(@n.xreplica_p2c.nsg13_hv_pmos[ids])
    let final = 0*time + $vref_final
    let core_current = (v(xdut.xcore.vb) - v(xdut.xcore.vq1))/$r0_op
    wrdata brownout_$level v(vref) p2_current final v(supply) v(vdda) core_current
  end
end
.endc

.end
