* wraref buffer systematic offset

.include dut.inc
xdut vdda 0 dvdd en vref trim4 trim3 trim2 trim1 trim0 wraref

.control
op
.include guard.inc
if alive
  let offset = 1000*abs(v(vref) - v(xdut.vrefc))
  echo "offset_mv = $&offset"
end
.endc

.end
