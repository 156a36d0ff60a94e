* wraref start-up from a 10 us supply ramp

.include dut.inc
xdut vdda 0 dvdd en vref trim4 trim3 trim2 trim1 trim0 wraref

* c0 has no dc path of its own while p1 is off, so every node gets 1 Tohm to ground
.option rshunt=1e12

.control
op
.include guard.inc
if alive
  save v(vref) @n.xdut.xstartup.xp2b.nsg13_hv_pmos[ids] @n.xdut.xstartup.xp2c.nsg13_hv_pmos[ids]
  tran 20n 100u
  let p2_current = abs(@n.xdut.xstartup.xp2b.nsg13_hv_pmos[ids]) + abs(@n.xdut.xstartup.xp2c.nsg13_hv_pmos[ids])
  let final = 0*time + $vref_final
  wrdata startup.dat v(vref) p2_current final
end
.endc

.end
