* supply, trim pins and load around xdut

.include ../netlist/wraref.spice

.option method=gear reltol=1e-4
.param code=16
.param rsupply=10
.param tramp=10u
.param cload=2p
.param iload=0
.param dvdd_on=1
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}

vsupply supply 0 dc {vdd} ac 1 pwl(0 0 {tramp} {vdd})
rsupply supply vdda {rsupply}

* trim code at dvdd levels, ramped with dvdd
vdvdd dvdd 0 dc {dvdd*dvdd_on} pwl(0 0 {tramp} {dvdd*dvdd_on})
etrim4 drive4 0 dvdd 0 {bit4}
etrim3 drive3 0 dvdd 0 {bit3}
etrim2 drive2 0 dvdd 0 {bit2}
etrim1 drive1 0 dvdd 0 {bit1}
etrim0 drive0 0 dvdd 0 {bit0}
rtrim4 drive4 trim4 1k
rtrim3 drive3 trim3 1k
rtrim2 drive2 trim2 1k
rtrim1 drive1 trim1 1k
rtrim0 drive0 trim0 1k
* en at the supply's level; a bench pulls it low by setting venable to the supply voltage
eenable enable_high 0 vdda 0 1
venable enable_high drive_en dc 0 pwl(0 0 1 0)
renable drive_en en 1k
cload vref 0 {cload}
iload vref 0 dc {iload}

* the zero-current state is a valid solution, so every operating point is steered
.nodeset v(xdut.vgn)=1.44 v(xdut.vnb)=1.90 v(xdut.vpb)={vdd-0.96} v(xdut.vgp)={vdd-0.92}
.nodeset v(xdut.vcp)={vdd-1.3} v(xdut.vn)={vdd-1.3} v(xdut.ict)=0.98
.nodeset v(xdut.xcore.va)=0.65 v(xdut.xcore.vb)=0.65 v(xdut.xcore.vq1)=0.57 v(xdut.xcore.vq4)=0.7 v(xdut.vrefc)=1.2
.nodeset v(vref)=1.2 v(xdut.xbuffer.vs)=1.9 v(xdut.xbuffer.vm)=0.9 v(xdut.xbuffer.vx)=0.6
* every shifter latch holds either state with dvdd at 0 v, so the op starts each at the level of its bit
.nodeset v(xdut.h4)={bit4*vdd} v(xdut.h3)={bit3*vdd} v(xdut.h2)={bit2*vdd} v(xdut.h1)={bit1*vdd} v(xdut.h0)={bit0*vdd}
* the long unit chains of r2a and the trim array leave the matrix singular at some samples without this one
.nodeset v(xdut.xcore.t4)=1.04
* qb and rb take no node set: one held at a typical vbe left mismatch samples of the extracted bias without an
* operating point (typical sample 3 and fast_hot sample 9), which converge with these four instead
.nodeset v(xdut.xbias.nqr1)=0.65 v(xdut.xbias.nqr2)=0.65 v(xdut.xbias.nr1s)=0.78 v(xdut.xbias.nr2s)=0.78

* corner and temperature of r0 for the core-current guard, twelve units as r0
vreference reference 0 dc 50m
xreference1 reference reference1 0 rhigh w=2u l=4.725u
xreference2 reference1 reference2 0 rhigh w=2u l=4.725u
xreference3 reference2 reference3 0 rhigh w=2u l=4.725u
xreference4 reference3 reference4 0 rhigh w=2u l=4.725u
xreference5 reference4 reference5 0 rhigh w=2u l=4.725u
xreference6 reference5 reference6 0 rhigh w=2u l=4.725u
xreference7 reference6 reference7 0 rhigh w=2u l=4.725u
xreference8 reference7 reference8 0 rhigh w=2u l=4.725u
xreference9 reference8 reference9 0 rhigh w=2u l=4.725u
xreference10 reference9 reference10 0 rhigh w=2u l=4.725u
xreference11 reference10 reference11 0 rhigh w=2u l=4.725u
xreference12 reference11 0 0 rhigh w=2u l=4.725u
bthermal thermal 0 v={8.617333e-5*(temper+273.15)}
