* Nasrel feedback divider: divide2 and counter at N = 16, then N = 8

.param fin=5e9
.param tin={1/fin}
.param tswitch={128*tin}
.param tstop={tswitch+96*tin}

* SUPPLY AND REGISTER PINS
* nsel starts at 4 and steps to 0 after eight output cycles, so one run gives both ratios.
Vdd vdd 0 {vdd}
Vn0 n0 0 0
Vn1 n1 0 0
Vn2 n2 0 pwl(0 {vdd} {tswitch} {vdd} {tswitch+20p} 0)

* INPUT THROUGH A PHASE-BUFFER-SIZED INVERTER
* The source starts high, so the divide2 clock is parked low at the operating point.
Vsrc src 0 pulse({vdd} 0 {tin/2} 15p 15p {tin/2-15p} {tin})
Nsrcp clkin src vdd vdd pmos_lvt l=20n nfin=8
Nsrcn clkin src 0 0 nmos_lvt l=20n nfin=8

* DIVIDER
Xd2 vdd 0 clkin d2out divide2
Xcnt vdd 0 d2out n0 n1 n2 div counter

* PFD-LIKE LOAD ON DIV
Nloadp1 load1 div vdd vdd pmos_lvt l=20n nfin=2
Nloadn1 load1 div 0 0 nmos_lvt l=20n nfin=2
Nloadp2 load2 div vdd vdd pmos_lvt l=20n nfin=2
Nloadn2 load2 div 0 0 nmos_lvt l=20n nfin=2

* WIRE LOADS
Cw_clkin clkin 0 {cwire}
Cw_d2out d2out 0 {cwire}
Cw_div div 0 {cwire}
Cw_load1 load1 0 {cwire}
Cw_load2 load2 0 {cwire}

* A TSPC node with its clock stopped has only leakage to define it, so the operating point needs the shunt.
.option method=trap rshunt=1e10
.tran 1p {tstop} 0 1p

* EDGE TIMES
* Four output periods are timed after two settling periods at each ratio.
.meas tran a3 when v(div)={vdd/2} rise=3
.meas tran a4 when v(div)={vdd/2} rise=4
.meas tran a5 when v(div)={vdd/2} rise=5
.meas tran a6 when v(div)={vdd/2} rise=6
.meas tran a7 when v(div)={vdd/2} rise=7
.meas tran b3 when v(div)={vdd/2} rise=3 td={tswitch}
.meas tran b4 when v(div)={vdd/2} rise=4 td={tswitch}
.meas tran b5 when v(div)={vdd/2} rise=5 td={tswitch}
.meas tran b6 when v(div)={vdd/2} rise=6 td={tswitch}
.meas tran b7 when v(div)={vdd/2} rise=7 td={tswitch}

* RATIOS AND CHECK
* Each ratio is input cycles per output cycle over the four periods, and the spread is the longest period minus
* the shortest, in input cycles.
.meas tran ratio_16 param='(a7-a3)/(4*tin)'
.meas tran ratio_8 param='(b7-b3)/(4*tin)'
.meas tran spread_16 param='(max(max(a4-a3,a5-a4),max(a6-a5,a7-a6))-min(min(a4-a3,a5-a4),min(a6-a5,a7-a6)))/tin'
.meas tran spread_8 param='(max(max(b4-b3,b5-b4),max(b6-b5,b7-b6))-min(min(b4-b3,b5-b4),min(b6-b5,b7-b6)))/tin'
.meas tran divider_pass param='(abs(ratio_16-16)<0.01)*(abs(ratio_8-8)<0.01)*(spread_16<0.01)*(spread_8<0.01)'
.end
