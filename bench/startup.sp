* wraref start-up from a 10 us supply ramp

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
  save v(vref) @n.xreplica_p2b.nsg13_hv_pmos[ids] @n.xreplica_p2c.nsg13_hv_pmos[ids]
  tran 20n 100u
  let p2_current = abs(@n.xreplica_p2b.nsg13_hv_pmos[ids]) + abs(@n.xreplica_p2c.nsg13_hv_pmos[ids])
  let final = 0*time + $vref_final
  wrdata startup.dat v(vref) p2_current final
end
.endc

.end
