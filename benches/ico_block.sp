* ico block bench
* Cell paths are relative to the repository root, where the bench is run.
.include cells/ico.sp
.include cells/phase_buffer.sp

.param ictl_bench=1.25m
.param tsettle=1.2n

* SOURCES
Vdd vdd 0 {vdd}
Vddbuf vddbuf 0 {vdd}
Ven en 0 pwl(0 0 50p 0 65p {vdd})
Ictl 0 ictl {ictl_bench}

* An ideal current source into a diode can send the first Newton steps far off, so ictl gets a start value.
.nodeset v(ictl)=0.35

* OSCILLATOR
Xico vdd 0 ictl en r0 r1 r2 r3 r4 r5 r6 r7 ico

* PHASE BUFFERS
Xbuffer0 vddbuf 0 r0 p0 phase_buffer
Xbuffer1 vddbuf 0 r1 p1 phase_buffer
Xbuffer2 vddbuf 0 r2 p2 phase_buffer
Xbuffer3 vddbuf 0 r3 p3 phase_buffer
Xbuffer4 vddbuf 0 r4 p4 phase_buffer
Xbuffer5 vddbuf 0 r5 p5 phase_buffer
Xbuffer6 vddbuf 0 r6 p6 phase_buffer
Xbuffer7 vddbuf 0 r7 p7 phase_buffer

* LANE LOADS
Clane0 p0 0 12f
Clane1 p1 0 12f
Clane2 p2 0 12f
Clane3 p3 0 12f
Clane4 p4 0 12f
Clane5 p5 0 12f
Clane6 p6 0 12f
Clane7 p7 0 12f

* DIVIDER INPUT AND ITS DUMMIES
Cdivider0 p0 0 2f
Cdivider1 p1 0 2f
Cdivider2 p2 0 2f
Cdivider3 p3 0 2f
Cdivider4 p4 0 2f
Cdivider5 p5 0 2f
Cdivider6 p6 0 2f
Cdivider7 p7 0 2f

* WIRE LOADS
Cw_ictl ictl 0 {cwire}
Cw_en en 0 {cwire}
Cw_r0 r0 0 {cwire}
Cw_r1 r1 0 {cwire}
Cw_r2 r2 0 {cwire}
Cw_r3 r3 0 {cwire}
Cw_r4 r4 0 {cwire}
Cw_r5 r5 0 {cwire}
Cw_r6 r6 0 {cwire}
Cw_r7 r7 0 {cwire}
Cw_p0 p0 0 {cwire}
Cw_p1 p1 0 {cwire}
Cw_p2 p2 0 {cwire}
Cw_p3 p3 0 {cwire}
Cw_p4 p4 0 {cwire}
Cw_p5 p5 0 {cwire}
Cw_p6 p6 0 {cwire}
Cw_p7 p7 0 {cwire}

* SUPPLY CHARGE
* The supply currents are integrated on 1 nF so that their average can be taken over whole ring cycles. The
* integrators are held at zero in the operating point, where the bleed resistor would otherwise give a huge voltage.
Bcharge 0 charge i='time > 0 ? i(Vdd) : 0'
Ccharge charge 0 1n
Rcharge charge 0 1e12
Bchargebuf 0 chargebuf i='time > 0 ? i(Vddbuf) : 0'
Cchargebuf chargebuf 0 1n
Rchargebuf chargebuf 0 1e12

.option method=trap
.tran 1p 5n 0 1p

* FREQUENCY
.meas tran first when v(r0)='vdd/2' rise=1 td=tsettle
.meas tran last when v(r0)='vdd/2' rise=3 td=tsettle
.meas tran freq param='2/(last-first)'

* SWING
.meas tran ring_min min v(r0) from=tsettle to=5n
.meas tran ring_max max v(r0) from=tsettle to=5n
.meas tran buffer_min min v(p0) from=tsettle to=5n
.meas tran buffer_max max v(p0) from=tsettle to=5n

* CONTROL NODE
.meas tran ictl_v avg v(ictl) from=tsettle to=5n

* SUPPLY CURRENT
.meas tran charge_first find v(charge) when v(r0)='vdd/2' rise=1 td=tsettle
.meas tran charge_last find v(charge) when v(r0)='vdd/2' rise=3 td=tsettle
.meas tran chargebuf_first find v(chargebuf) when v(r0)='vdd/2' rise=1 td=tsettle
.meas tran chargebuf_last find v(chargebuf) when v(r0)='vdd/2' rise=3 td=tsettle
.meas tran ico_supply param='(charge_first-charge_last)*1n/(last-first)'
.meas tran buffer_supply param='(chargebuf_first-chargebuf_last)*1n/(last-first)'

.end
