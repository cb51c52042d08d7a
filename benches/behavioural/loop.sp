* Nasrel behavioural closed loop
.include bias.sp
.include pfd.sp
.include pump_integral.sp
.include pump_proportional.sp
.include sample_reset.sp
.include transconductor.sp
.include band_dac.sp
.include ico.sp
.include phase_buffer.sp
.include divide2.sp
.include counter.sp

.param ref_delay=3.182n  $ first ref edge 150 ps after the first divider edge
.param ico_gain=4e12  $ Kico in Hz/A
.option method=trap

* SUPPLY
Vdd vdd 0 {vdd}

* REFERENCE
Vsource source 0 PULSE(0 {vdd} {ref_delay} 15p 15p {0.5/fref-15p} {1/fref})
Rsource source ref_in 1k
Np1 ref_bar ref_in vdd vdd pmos_rvt l=20n nfin=4
Nn1 ref_bar ref_in 0 0 nmos_rvt l=20n nfin=4
Np2 ref ref_bar vdd vdd pmos_rvt l=20n nfin=4
Nn2 ref ref_bar 0 0 nmos_rvt l=20n nfin=4

* CONTROL
Venable enable 0 {vdd}
Vsettle settle 0 0
Vpreset preset 0 0

* ICODE 5
Vicode0 icode0 0 {vdd}
Vicode1 icode1 0 0
Vicode2 icode2 0 {vdd}
Vicode3 icode3 0 0

* PCODE 10
Vpcode0 pcode0 0 0
Vpcode1 pcode1 0 {vdd}
Vpcode2 pcode2 0 0
Vpcode3 pcode3 0 {vdd}

* BAND 5
Vband0 band0 0 {vdd}
Vband1 band1 0 0
Vband2 band2 0 {vdd}

* NSEL 4
Vnsel0 nsel0 0 0
Vnsel1 nsel1 0 0
Vnsel2 nsel2 0 {vdd}

* LOOP
Xbias vdd 0 enable settle ref vbn vbp vbpump vref vrefp bias
Xpfd vdd 0 ref div up upb dn dnb pfd
Xintegral vdd 0 up upb dn dnb vbpump icode0 icode1 icode2 icode3 preset vref vint pump_integral
Xproportional vdd 0 up upb dn dnb vbpump pcode0 pcode1 pcode2 pcode3 pump pump_proportional
Xsample vdd 0 ref vrefp pump preset vprop sample_reset
Xgm vdd 0 vint vprop vrefp vbn ictl transconductor
Xband vdd 0 vbp settle band0 band1 band2 ictl band_dac
Xico vdd 0 ictl enable ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 ico kico={ico_gain}
Xdivide2 vdd 0 ring0 half divide2
Xcounter vdd 0 half nsel0 nsel1 nsel2 div counter

* PHASE BUFFERS AND LANE LOADS
Xbuffer0 vdd 0 ring0 ph0 phase_buffer
Xbuffer1 vdd 0 ring1 ph1 phase_buffer
Xbuffer2 vdd 0 ring2 ph2 phase_buffer
Xbuffer3 vdd 0 ring3 ph3 phase_buffer
Xbuffer4 vdd 0 ring4 ph4 phase_buffer
Xbuffer5 vdd 0 ring5 ph5 phase_buffer
Xbuffer6 vdd 0 ring6 ph6 phase_buffer
Xbuffer7 vdd 0 ring7 ph7 phase_buffer
Cload0 ph0 0 12f
Cload1 ph1 0 12f
Cload2 ph2 0 12f
Cload3 ph3 0 12f
Cload4 ph4 0 12f
Cload5 ph5 0 12f
Cload6 ph6 0 12f
Cload7 ph7 0 12f

* WIRES
Cw_ref_in ref_in 0 {cwire}
Cw_ref_bar ref_bar 0 {cwire}
Cw_ref ref 0 {cwire}
Cw_div div 0 {cwire}
Cw_half half 0 {cwire}
Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}
Cw_vint vint 0 {cwire}
Cw_pump pump 0 {cwire}
Cw_vprop vprop 0 {cwire}
Cw_ictl ictl 0 {cwire}
Cw_ring0 ring0 0 {cwire}
Cw_ring1 ring1 0 {cwire}
Cw_ring2 ring2 0 {cwire}
Cw_ring3 ring3 0 {cwire}
Cw_ring4 ring4 0 {cwire}
Cw_ring5 ring5 0 {cwire}
Cw_ring6 ring6 0 {cwire}
Cw_ring7 ring7 0 {cwire}

* START AT THE LOCK VOLTAGE
.ic v(vint)={vdd/2-0.025}

.tran 2p 400n 0 2p
.control
run
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(ref) v(div) v(ph0) v(vint) v(vprop)
.endc
.end
