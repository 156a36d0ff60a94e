* wraref line regulation, 3.0 V to 3.6 V

.include dut.inc
xdut vdda 0 dvdd en vref trim4 trim3 trim2 trim1 trim0 wraref

.control
op
.include guard.inc
if alive
  * 10 mV steps: with 50 mV steps one slow_cold point lost newton, and the transient fallback
  * returned a point that drew 10 mA through rsupply with c0 half empty
  dc vsupply 3.0 3.6 0.01

  * every point is guarded as the operating point is, and vdda must follow the source within 1 mV
  * (16 uA through rsupply drops 0.16 mV)
  let sweep_drop = v(xdut.xcore.vb) - v(xdut.xcore.vq1)
  let sweep_nominal = 1.018*v(thermal)*ln(24)
  let sweep_off = (sweep_drop le 0.5*sweep_nominal) or (sweep_drop ge 1.5*sweep_nominal) or (v(xdut.vrefc) le 1.0) or (v(xdut.vrefc) ge 1.4)
  let supply_error = vecmax(abs(v(supply) - v(vdda)))
  let any_off = vecmax(sweep_off)
  if any_off gt 0
    echo "line: the core left its operating point during the supply sweep"
  else
    if supply_error gt 1m
      echo "line: vdda is $&supply_error V away from the supply source at one point of the sweep"
    else
      let line_span = vecmax(v(vref)) - vecmin(v(vref))
      let line_reg = 1e3*line_span/0.6
      echo "line_reg_mv_per_v = $&line_reg"
    end
  end
end
.endc

.end
