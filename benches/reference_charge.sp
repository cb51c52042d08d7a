* Nasrel reference charge testbench
* Cell paths are relative to the repository root, where the bench is run. A corner header must come first.
.include cells/bias.sp
.include cells/pfd.sp
.include cells/pump_integral.sp
.include cells/pump_proportional.sp
.include cells/sample_reset.sp
.include cells/transconductor.sp
.include cells/band_dac.sp

* TIMING
* Settle and preset are released together in a low phase of ref, and div starts to lag four cycles later.
.param lag=100p
.param tref={1/fref}
.param tstart=0.8n
.param trelease={tstart+31.5*tref+0.4n}
.param first=36
.param cycles=6
.param tlag={tstart+first*tref}
.param tswitch={tlag-tref/2+0.5n}
.param tstop={tlag+(cycles+0.5)*tref}
.param hold_before={tlag-tref/2+0.3n}
.param hold_first={tlag+tref/2+0.3n}
.param hold_last={tlag+(cycles-0.5)*tref+0.3n}
.param hold_length={tref-0.4n}
.param ipump=50u  $ proportional pump current at pcode 10

* SUPPLY AND PINS
Vdd vdd 0 {vdd}
Ven enable 0 {vdd}
Vsettle settle 0 pwl(0 {vdd} {trelease} {vdd} {trelease+15p} 0)
Vpreset preset 0 pwl(0 {vdd} {trelease} {vdd} {trelease+15p} 0)
Vband0 band0 0 {vdd}
Vband1 band1 0 0
Vband2 band2 0 {vdd}
Vicode0 icode0 0 {vdd}
Vicode1 icode1 0 0
Vicode2 icode2 0 {vdd}
Vicode3 icode3 0 0
Vpcode0 pcode0 0 0
Vpcode1 pcode1 0 {vdd}
Vpcode2 pcode2 0 0
Vpcode3 pcode3 0 {vdd}

* CLOCK DRIVERS
.subckt driver in out vdd
Np1 mid in vdd vdd pmos_rvt l=20n nfin=4
Nn1 mid in 0 0 nmos_rvt l=20n nfin=4
Np2 out mid vdd vdd pmos_rvt l=20n nfin=8
Nn2 out mid 0 0 nmos_rvt l=20n nfin=8
Cw_mid mid 0 {cwire}
.ends

* div follows ref until tswitch and the lagged copy after it. Both sources are low at tswitch, so the change
* makes no edge.
Vrefsrc refsrc 0 pulse(0 {vdd} {tstart} 15p 15p {tref/2-15p} {tref})
Vlagsrc lagsrc 0 pulse(0 {vdd} {tstart+lag} 15p 15p {tref/2-15p} {tref})
Bdivsrc divsrc 0 v=time < {tswitch} ? v(refsrc) : v(lagsrc)
Xrefdriver refsrc ref vdd driver
Xdivdriver divsrc div vdd driver

* LOOP FRONT END
Xbias vdd 0 enable settle ref vbn vbp vbpump vref vrefp bias
Xpfd vdd 0 ref div up upb dn dnb pfd
Xintegral vdd 0 up upb dn dnb vbpump icode0 icode1 icode2 icode3 preset vref vint pump_integral
Xproportional vdd 0 up upb dn dnb vbpump pcode0 pcode1 pcode2 pcode3 pump pump_proportional
Xsample vdd 0 ref vrefp pump preset vprop sample_reset
Xgm vdd 0 vint vprop vrefp vbn gm_out transconductor
Vsense gm_out ictl 0
Xdac vdd 0 vbp band0 band1 band2 ictl band_dac
Nico ictl ictl 0 0 nmos_lvt l=40n nfin=256  $ ICO input diode

* INTEGRAL REPLICA
* A second transconductor sees vint through a buffer, with its vprop input on vrefp, and works into a copy
* of ictl. Its current is the integral share of the current in Vsense, and it loads no node of the loop.
Evint vint_copy 0 vint 0 1
Evrefp vrefp_copy 0 vrefp 0 1
Evbn vbn_copy 0 vbn 0 1
Eictl ictl_copy 0 ictl 0 1
Xreplica vdd 0 vint_copy vrefp_copy vrefp_copy vbn_copy replica_out transconductor
Vreplica replica_out ictl_copy 0

* INPUT DIFFERENCES
Eproportional proportional_input 0 vprop vrefp 1
Eintegral integral_input 0 vint vref 1

* WIRE LOADS
Cw_enable enable 0 {cwire}
Cw_settle settle 0 {cwire}
Cw_preset preset 0 {cwire}
Cw_band0 band0 0 {cwire}
Cw_band1 band1 0 {cwire}
Cw_band2 band2 0 {cwire}
Cw_icode0 icode0 0 {cwire}
Cw_icode1 icode1 0 {cwire}
Cw_icode2 icode2 0 {cwire}
Cw_icode3 icode3 0 {cwire}
Cw_pcode0 pcode0 0 {cwire}
Cw_pcode1 pcode1 0 {cwire}
Cw_pcode2 pcode2 0 {cwire}
Cw_pcode3 pcode3 0 {cwire}
Cw_refsrc refsrc 0 {cwire}
Cw_lagsrc lagsrc 0 {cwire}
Cw_divsrc divsrc 0 {cwire}
Cw_ref ref 0 {cwire}
Cw_div div 0 {cwire}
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
Cw_gm_out gm_out 0 {cwire}
Cw_ictl ictl 0 {cwire}
Cw_vint_copy vint_copy 0 {cwire}
Cw_vrefp_copy vrefp_copy 0 {cwire}
Cw_vbn_copy vbn_copy 0 {cwire}
Cw_ictl_copy ictl_copy 0 {cwire}
Cw_replica_out replica_out 0 {cwire}
Cw_proportional_input proportional_input 0 {cwire}
Cw_integral_input integral_input 0 {cwire}

.save v(ref) v(div) v(up) v(dn) v(vref) v(vrefp) v(vint) v(vprop) v(pump) v(ictl) v(vbpump)
.save v(xsample.ta) v(xsample.tb) v(proportional_input) v(integral_input) i(vsense) i(vreplica)
.option method=trap
.tran 1p {tstop} 0 1p

* REFERENCES
* Drift compares the mean over the period before the first lagged edge with the mean over the last period.
.meas tran vref_pp pp v(vref) from={tlag} to={tlag+cycles*tref}
.meas tran vref_before avg v(vref) from={tlag-tref} to={tlag}
.meas tran vref_after avg v(vref) from={tlag+(cycles-1)*tref} to={tlag+cycles*tref}
.meas tran vrefp_pp pp v(vrefp) from={tlag} to={tlag+cycles*tref}
.meas tran vrefp_before avg v(vrefp) from={tlag-tref} to={tlag}
.meas tran vrefp_after avg v(vrefp) from={tlag+(cycles-1)*tref} to={tlag+cycles*tref}
.meas tran vrefp_last_pp pp v(vrefp) from={tlag+(cycles-1)*tref} to={tlag+cycles*tref}

* HELD PERIODS
* A hold window runs from 0.3 ns after a falling edge of ref to 0.1 ns before the next one, and takes in the
* pump pulse on the other capacitor.
.meas tran prop_before avg v(proportional_input) from={hold_before} to={hold_before+hold_length}
.meas tran prop_first avg v(proportional_input) from={hold_first} to={hold_first+hold_length}
.meas tran prop_last avg v(proportional_input) from={hold_last} to={hold_last+hold_length}
.meas tran integral_first avg v(integral_input) from={hold_first} to={hold_first+hold_length}
.meas tran integral_last avg v(integral_input) from={hold_last} to={hold_last+hold_length}
.meas tran gm_before avg i(vsense) from={hold_before} to={hold_before+hold_length}
.meas tran gm_first avg i(vsense) from={hold_first} to={hold_first+hold_length}
.meas tran gm_last avg i(vsense) from={hold_last} to={hold_last+hold_length}
.meas tran replica_before avg i(vreplica) from={hold_before} to={hold_before+hold_length}
.meas tran replica_first avg i(vreplica) from={hold_first} to={hold_first+hold_length}
.meas tran replica_last avg i(vreplica) from={hold_last} to={hold_last+hold_length}

* FIGURES
.meas tran vref_pp_mv param='vref_pp*1e3'
.meas tran vref_drift_mv param='(vref_after-vref_before)/cycles*1e3'
.meas tran vrefp_pp_mv param='vrefp_pp*1e3'
.meas tran vrefp_drift_mv param='(vrefp_after-vrefp_before)/cycles*1e3'
.meas tran vrefp_pulse_mv param='vrefp_last_pp*1e3'
.meas tran prop_step_mv param='(prop_first-prop_before)*1e3'
.meas tran prop_last_mv param='(prop_last-prop_before)*1e3'
.meas tran prop_ideal_mv param='ipump*lag/(250f*cscale)*1e3'
.meas tran integral_step_mv param='(integral_last-integral_first)/(cycles-1)*1e3'
.meas tran gm_step_ua param='(gm_first-gm_before)*1e6'
.meas tran gm_integral_ua param='(replica_first-replica_before)*1e6'
.meas tran gm_proportional_ua param='gm_step_ua-gm_integral_ua'
.meas tran gm_ramp_ua param='(gm_last-gm_first)/(cycles-1)*1e6'
.meas tran gmp_ms param='gm_proportional_ua/prop_step_mv'
.end
