* wraref line regulation, 3.0 V to 3.6 V

.include dut.inc
xdut vdda 0 en vref trim4 trim3 trim2 trim1 trim0 wraref

.control
op
.include guard.inc
if alive
  dc vsupply 3.0 3.6 0.05
  let line_span = vecmax(v(vref)) - vecmin(v(vref))
  let line_reg = 1e3*line_span/0.6
  echo "line_reg_mv_per_v = $&line_reg"
end
.endc

.end
