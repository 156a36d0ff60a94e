* wraref_top output through the test code, extracted macro, from a supply ramp

.include ../netlist/wraref_top.spice

.option method=gear reltol=1e-4
.param code=16
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}

* an operating point cannot settle the register's flops, so the macro starts from 0 v as in a power-up
vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply supply vdda 10
vdvdd dvdd 0 dc {dvdd} pwl(0 0 10u {dvdd})

* register held in reset with the test code selected, so no flop decides the code
etest_en drive_test_en 0 dvdd 0 1
etest4 drive4 0 dvdd 0 {bit4}
etest3 drive3 0 dvdd 0 {bit3}
etest2 drive2 0 dvdd 0 {bit2}
etest1 drive1 0 dvdd 0 {bit1}
etest0 drive0 0 dvdd 0 {bit0}
rtest_en drive_test_en test_en 1k
rtest4 drive4 test_code4 1k
rtest3 drive3 test_code3 1k
rtest2 drive2 test_code2 1k
rtest1 drive1 test_code1 1k
rtest0 drive0 test_code0 1k
rclk clk 0 1k
rreset rst_n 0 1k
rfuse4 fuse4 0 1k
rfuse3 fuse3 0 1k
rfuse2 fuse2 0 1k
rfuse1 fuse1 0 1k
rfuse0 fuse0 0 1k
eenable drive_en 0 vdda 0 1
renable drive_en en 1k
cload vref 0 2p

xdut vdda 0 dvdd en vref clk rst_n fuse4 fuse3 fuse2 fuse1 fuse0 test_en
+ test_code4 test_code3 test_code2 test_code1 test_code0 fuse_read ready wraref_top

* c0 has no dc path of its own while p1 is off
.option rshunt=1e12 trtol=1

.control
save v(vref) i(vsupply)
tran 20n 60u
* alive: supply current near the macro's 14 uA and the output inside the core's range, and settled
meas tran vref_end find v(vref) at=60u
meas tran vref_before find v(vref) at=50u
meas tran supply_end find i(vsupply) at=60u
let supply_ua = -1e6*supply_end
let drift_mv = 1000*abs(vref_end - vref_before)
echo "supply_ua = $&supply_ua"
echo "drift_mv = $&drift_mv"
if (supply_ua gt 7) and (supply_ua lt 28) and (vref_end gt 1.0) and (vref_end lt 1.4) and (drift_mv lt 0.1)
  echo "vref_v = $&vref_end"
end
.endc

.end
