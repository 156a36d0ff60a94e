* stub core for bench/guard.inc without the node vq1

.temp 27

.subckt stub_core vss
vbe vq vss dc 0.65
vr0 vb vq dc 45m
.ends stub_core

.subckt stub_top vref vss
xcore vss stub_core
vout vref vss dc 1.2
.ends stub_top

xdut vref 0 stub_top
vreference reference 0 dc 50m
rreference reference 0 27.4k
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

.end
