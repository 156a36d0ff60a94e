* wraref supply current after start-up

.include dut.inc
xdut vdda 0 dvdd en vref trim4 trim3 trim2 trim1 trim0 wraref

.control
op
.include guard.inc
if alive
  save v(vref) i(vsupply)
  tran 20n 100u
  meas tran idd_average avg i(vsupply) from=80u to=100u
  meas tran vref_end find v(vref) at=100u
  let idd = -1e6*idd_average
  let end_error = abs(vref_end - $vref_final)/$vref_final
  if end_error lt 0.01
    echo "idd_ua = $&idd"
  else
    echo "core did not reach its operating point, vref $&vref_end V against $vref_final V"
  end
end
.endc

.end
