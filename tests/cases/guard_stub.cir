* stub core for bench/guard.inc, set by the parameters drop, level and rzero

.subckt stub_core vss
vbe vq1 vss dc 0.65
vr0 vb vq1 dc {drop}
.ends stub_core

.subckt stub_top vref vss
xcore vss stub_core
vcore vrefc vss dc {level}
vout vref vss dc {level}
.ends stub_top

xdut vref 0 stub_top

* rzero in place of the r0 copy, so core_ua reads drop/rzero
vreference reference 0 dc 50m
rreference reference 0 {rzero}
bthermal thermal 0 v={8.617333e-5*(temper+273.15)}

.control
op
.include ../../bench/guard.inc
if alive
  echo "alive = 1"
else
  echo "alive = 0"
end
.endc
