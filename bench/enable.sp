* wraref enable: supply current with en low, start-up from en, recovery from en-low pulses

.include dut.inc
xdut vdda 0 dvdd en vref trim4 trim3 trim2 trim1 trim0 wraref

* with en low some nodes are held only by off devices (p2's source between p2s and p2), so every node
* gets 1 Tohm to ground, at most 3.6 pA against the 2 nA that the bench measures
.option rshunt=1e12

.control
op
.include guard.inc
if alive
  let supply_op = v(supply)
  set supply_op = "$&supply_op"
  alter @vsupply[pwl] = [ 0 $supply_op 1 $supply_op ]
  save v(vref) v(en) i(vsupply) @n.xdut.xstartup.xp2b.nsg13_hv_pmos[ids] @n.xdut.xstartup.xp2c.nsg13_hv_pmos[ids]

  * en low from 1 us to 61 us with 1 ns edges, then 100 us of start-up from the rising edge
  alter @venable[pwl] = [ 0 0 1u 0 1.001u $supply_op 61u $supply_op 61.001u 0 ]
  tran 50n 161u
  let p2_current = abs(@n.xdut.xstartup.xp2b.nsg13_hv_pmos[ids]) + abs(@n.xdut.xstartup.xp2c.nsg13_hv_pmos[ids])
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
    let p2_current = abs(@n.xdut.xstartup.xp2b.nsg13_hv_pmos[ids]) + abs(@n.xdut.xstartup.xp2c.nsg13_hv_pmos[ids])
    let final = 0*time + $vref_final
    let supply_current = -i(vsupply)
    wrdata enable_pulse_$width v(vref) p2_current final v(en) supply_current
  end
end
.endc

.end
