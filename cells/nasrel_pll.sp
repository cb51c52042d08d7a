.subckt nasrel_pll vdd vss ref enable settle preset band0 band1 band2 nsel0 nsel1 nsel2
+ icode0 icode1 icode2 icode3 pcode0 pcode1 pcode2 pcode3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 div

* BIAS
Xbias vdd vss enable settle ref vbn vbp vbpump vref vrefp bias

* DETECTOR AND PUMPS
Xpfd vdd vss ref div up upb dn dnb pfd
Xintegral vdd vss up upb dn dnb vbpump icode0 icode1 icode2 icode3 preset vref vint pump_integral
Xproportional vdd vss up upb dn dnb vbpump pcode0 pcode1 pcode2 pcode3 pump pump_proportional
Xsample vdd vss ref vrefp pump preset vprop sample_reset

* CONTROL CURRENT
Xgm vdd vss vint vprop vrefp vbn ictl transconductor
Xdac vdd vss vbp settle band0 band1 band2 ictl band_dac

* OSCILLATOR AND PHASE BUFFERS
Xico vdd vss ictl enable ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 ico
Xbuffer0 vdd vss ring0 ph0 phase_buffer
Xbuffer1 vdd vss ring1 ph1 phase_buffer
Xbuffer2 vdd vss ring2 ph2 phase_buffer
Xbuffer3 vdd vss ring3 ph3 phase_buffer
Xbuffer4 vdd vss ring4 ph4 phase_buffer
Xbuffer5 vdd vss ring5 ph5 phase_buffer
Xbuffer6 vdd vss ring6 ph6 phase_buffer
Xbuffer7 vdd vss ring7 ph7 phase_buffer

* DIVIDER ON PHASE 0
Xhalf vdd vss ph0 half divide2
Xcounter vdd vss half nsel0 nsel1 nsel2 div counter

* DUMMY DIVIDER LOADS
Xload1 vdd vss ph1 divider_load
Xload2 vdd vss ph2 divider_load
Xload3 vdd vss ph3 divider_load
Xload4 vdd vss ph4 divider_load
Xload5 vdd vss ph5 divider_load
Xload6 vdd vss ph6 divider_load
Xload7 vdd vss ph7 divider_load

* WIRE LOADS
Cw_vbn vbn 0 {cwire}
Cw_vbp vbp 0 {cwire}
Cw_vbpump vbpump 0 {cwire}
Cw_vref vref 0 {cwire}
Cw_vrefp vrefp 0 {cwire}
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
Cw_half half 0 {cwire}
.ends nasrel_pll

.subckt divider_load vdd vss in
* Copies of the divide2 devices that see its input, wired as an inverter into a private node. Devices with drain
* and source on one rail leave BSIM-CMG's internal nodes singular.
Npload1 load in vdd vdd pmos_rvt l=20n nfin=2
Npload2 load in vdd vdd pmos_rvt l=20n nfin=1
Nnload1 load in vss vss nmos_rvt l=20n nfin=2
Nnload2 load in vss vss nmos_rvt l=20n nfin=2
Cw_load load 0 {cwire}
.ends divider_load
