* divider delay
.include reference_driver.sp

.param fin=5g
.param ratio=16
.param periods=6
.param nsel={(ratio-8)/2}
.param stop={(periods*ratio+0.5)/fin}

* SUPPLIES AND REGISTER PINS
* The run starts from zero with the supplies ramped (uic), since a divider has no single operating point:
* at fast, 125 C, 0.665 V none of ngspice's homotopies found one. The first two outputs are left to settle.
Vdd vdd 0 pwl(0 0 100p {vdd})
Vdrive drive 0 pwl(0 0 100p {vdd})
Vnsel0 nsel0 0 {vdd*(nsel-2*floor(nsel/2))}
Vnsel1 nsel1 0 {vdd*(floor(nsel/2)-2*floor(nsel/4))}
Vnsel2 nsel2 0 {vdd*(floor(nsel/4)-2*floor(nsel/8))}

* PHASE 0
Vsource source 0 pulse(0 {vdd} {0.5/fin} 16p 16p {0.5/fin-16p} {1/fin})
Xbuffer vdd 0 source ph0 phase_buffer
Clane ph0 0 12f

* DIVIDER
Xhalf vdd 0 ph0 half divide2
Xcounter vdd 0 half nsel0 nsel1 nsel2 div counter

* DETECTOR AS THE LOAD ON DIV
Xref 0 ref drive reference_driver
Xpfd vdd 0 ref div up upb dn dnb pfd

* WIRE LOADS
Cw_vdd vdd 0 {cwire}
Cw_drive drive 0 {cwire}
Cw_nsel0 nsel0 0 {cwire}
Cw_nsel1 nsel1 0 {cwire}
Cw_nsel2 nsel2 0 {cwire}
Cw_source source 0 {cwire}
Cw_ph0 ph0 0 {cwire}
Cw_half half 0 {cwire}
Cw_div div 0 {cwire}
Cw_ref ref 0 {cwire}
Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}

.option method=trap
.tran 2p {stop} 0 2p uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata divider.txt v(ph0) v(half) v(div)
rusage time
echo divider run done
.endc
.end
