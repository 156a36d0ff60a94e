* wraref level shifters powering up with dvdd at 0 v

.include dut.inc
xdut vdda 0 dvdd en vref trim4 trim3 trim2 trim1 trim0 wraref
.param dvdd_on=0
.csparam tramp={tramp}

* a second copy of the shifters on the same ramp, for their own supply current
vlevel level_supply 0 dc {vdd} pwl(0 0 {tramp} {vdd})
xlevel level_supply 0 0 0 0 0 0 0 level4 level3 level2 level1 level0 wraref_level

.control
op
.include guard.inc
if alive
  let stop = tramp + 100u
  let step = stop/5000
  let window = stop - 10u
  set stop_time = "$&stop"
  set window_start = "$&window"
  save v(vref) v(vdda) v(xdut.h4) v(xdut.h3) v(xdut.h2) v(xdut.h1) v(xdut.h0) i(vsupply) i(vlevel)
  tran $&step $stop_time
  let high = v(vdda)/2
  let code = 16*(v(xdut.h4) gt high) + 8*(v(xdut.h3) gt high) + 4*(v(xdut.h2) gt high) + 2*(v(xdut.h1) gt high) + (v(xdut.h0) gt high)
  let last = length(time) - 1
  let final_code = code[last]

  * the code must hold from the end of the ramp on
  let after = time ge $&const.tramp
  let moved = after*abs(code - final_code)
  let code_held = vecmax(moved) eq 0

  meas tran supply_average avg i(vsupply) from=$window_start to=$stop_time
  meas tran level_average avg i(vlevel) from=$window_start to=$stop_time
  meas tran vref_end find v(vref) at=$stop_time
  let supply_current = -1e6*supply_average
  let level_current = -1e12*level_average
  echo "code = $&final_code"
  echo "code_held = $&code_held"
  echo "supply_current_ua = $&supply_current"
  echo "level_current_pa = $&level_current"
  echo "vref_end_v = $&vref_end"
end
.endc

.end
