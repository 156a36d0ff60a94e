* wraref start-up injection once running

.include dut.inc
xdut vdda 0 dvdd en vref trim4 trim3 trim2 trim1 trim0 wraref

* the extracted start-up renumbers its devices, so p2s is read from a copy whose terminals follow its nets
xreplica_p2s replica_ps replica_enb replica_vdda replica_vdda sg13_hv_pmos w=1u l=0.5u
ereplica_ps replica_ps 0 xdut.xstartup.ps 0 1
ereplica_enb replica_enb 0 xdut.enb 0 1
ereplica_vdda replica_vdda 0 vdda 0 1

.control
op
.include guard.inc
if alive
  let p2 = 1e9*abs(@n.xreplica_p2s.nsg13_hv_pmos[ids])
  echo "p2_na = $&p2"
end
.endc

.end
