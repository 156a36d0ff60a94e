* wraref enable: supply current with en low, start-up from en, recovery from en-low pulses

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

* with en low some nodes are held only by off devices (p2's source between p2s and p2), so every node
* gets 1 Tohm to ground, at most 3.6 pA against the 2 nA that the bench measures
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
  alter @vsupply[pwl] = [ 0 $supply_op 1 $supply_op ]
  save v(vref) v(en) i(vsupply) @n.xreplica_p2b.nsg13_hv_pmos[ids] @n.xreplica_p2c.nsg13_hv_pmos[ids]

  * en low from 1 us to 61 us with 1 ns edges, then 100 us of start-up from the rising edge
  alter @venable[pwl] = [ 0 0 1u 0 1.001u $supply_op 61u $supply_op 61.001u 0 ]
  tran 50n 161u
  let p2_current = abs(@n.xreplica_p2b.nsg13_hv_pmos[ids]) + abs(@n.xreplica_p2c.nsg13_hv_pmos[ids])
  let final = 0*time + $vref_final
  let supply_current = -i(vsupply)
  wrdata enable_start v(vref) p2_current final v(en) supply_current

  * each pulse is its own transient from the operating point, so a pulse that leaves the core off cannot spoil the next one
  foreach width 10n 100n 1u 10u
    let pulse_low = 2u + 1n
    let pulse_end = 2u + $width
    let pulse_high = pulse_end + 1n
    let pulse_stop = pulse_end + 80u
    set pulse_low = "$&pulse_low"
    set pulse_end = "$&pulse_end"
    set pulse_high = "$&pulse_high"
    set pulse_stop = "$&pulse_stop"
    alter @venable[pwl] = [ 0 0 2u 0 $pulse_low $supply_op $pulse_end $supply_op $pulse_high 0 ]
    tran 50n $pulse_stop
    let p2_current = abs(@n.xreplica_p2b.nsg13_hv_pmos[ids]) + abs(@n.xreplica_p2c.nsg13_hv_pmos[ids])
    let final = 0*time + $vref_final
    let supply_current = -i(vsupply)
    wrdata enable_pulse_$width v(vref) p2_current final v(en) supply_current
  end
end
.endc

.end
