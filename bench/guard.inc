* core alive: the drop on r0 within 50 % of nf*vt*ln(24), the core output within 1.0 V to 1.4 V, as check_alive in wraref/deck.py
let r0_drop = v(xdut.xcore.vb) - v(xdut.xcore.vq1)
let r0_nominal = 1.018*v(thermal)*ln(24)
let icore_ua = 1e6*r0_drop/(50m/(-i(vreference)))
let core_vref = v(xdut.vrefc)
let vref_op = v(vref)
let alive = (r0_drop gt 0.5*r0_nominal) and (r0_drop lt 1.5*r0_nominal) and (core_vref gt 1.0) and (core_vref lt 1.4)
echo "core_ua = $&icore_ua"
echo "core_vref_v = $&core_vref"
set vref_final = "$&vref_op"
