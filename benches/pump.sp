* pfd, pumps and sample_reset testbench

.param lag=100p
.param iunit=10u
.param icode=5
.param pcode=10
.param vmid={vdd/2-0.025}
.param tref={1/fref}
.param tstart=0.4n
.param tpreset=6n
.param kfirst=4
.param cycles=6
.param tfirst={tstart+kfirst*tref}
.param tlast={tstart+(kfirst+cycles)*tref}
.param tstop={tlast+0.6*tref}

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vref vref 0 {vmid}
vrefp vrefp 0 {vmid}
ibias vbpump 0 {iunit}
Nbias vbpump vbpump vdd vdd pmos_rvt l=40n nfin=10
vpreset preset 0 pwl(0 {vdd} {tpreset} {vdd} {tpreset+15p} 0)
vlow low 0 0
vhigh high 0 {vdd}
vic0 ic0 0 {vdd*(icode-2*floor(icode/2))}
vic1 ic1 0 {vdd*(floor(icode/2)-2*floor(icode/4))}
vic2 ic2 0 {vdd*(floor(icode/4)-2*floor(icode/8))}
vic3 ic3 0 {vdd*(floor(icode/8)-2*floor(icode/16))}
vpc0 pc0 0 {vdd*(pcode-2*floor(pcode/2))}
vpc1 pc1 0 {vdd*(floor(pcode/2)-2*floor(pcode/4))}
vpc2 pc2 0 {vdd*(floor(pcode/4)-2*floor(pcode/8))}
vpc3 pc3 0 {vdd*(floor(pcode/8)-2*floor(pcode/16))}

* CLOCK DRIVERS
.subckt driver in out vdd
Np1 mid in vdd vdd pmos_rvt l=20n nfin=2
Nn1 mid in 0 0 nmos_rvt l=20n nfin=2
Np2 out mid vdd vdd pmos_rvt l=20n nfin=4
Nn2 out mid 0 0 nmos_rvt l=20n nfin=4
.ends
* The first div edge comes one period late, so the detector starts on the branch where ref leads.
* Every detector input has its own driver to keep the ref and div edges equally loaded.
vrefsrc refsrc 0 pulse(0 {vdd} {tstart} 15p 15p {tref/2-15p} {tref})
vdivlag divlag 0 pulse(0 {vdd} {tstart+tref+lag} 15p 15p {tref/2-15p} {tref})
vdivzero divzero 0 pulse(0 {vdd} {tstart+tref} 15p 15p {tref/2-15p} {tref})
Xrefl refsrc refl vdd driver
Xrefz refsrc refz vdd driver
Xrefs refsrc refs vdd driver
Xdivl divlag divl vdd driver
Xdivz divzero divz vdd driver

* LOOP WITH PHASE ERROR
vddpfd vddl 0 {vdd}
vddint vddi 0 {vdd}
vddprop vddp 0 {vdd}
vddsr vdds 0 {vdd}
Xpfdl vddl 0 refl divl upl upbl dnl dnbl pfd
Xintl vddi 0 upl upbl dnl dnbl vbpump ic0 ic1 ic2 ic3 preset vref vintl pump_integral
Xpropl vddp 0 upl upbl dnl dnbl vbpump pc0 pc1 pc2 pc3 pumpl pump_proportional
Xsrl vdds 0 refs vrefp pumpl preset vpropl sample_reset
Cgml vpropl 0 3f

* LOOP IN PHASE
Xpfdz vdd 0 refz divz upz upbz dnz dnbz pfd
Xintz vdd 0 upz upbz dnz dnbz vbpump ic0 ic1 ic2 ic3 preset vref vintz pump_integral
Xpropz vdd 0 upz upbz dnz dnbz vbpump pc0 pc1 pc2 pc3 pumpz pump_proportional
Xsrz vdd 0 refs vrefp pumpz preset vpropz sample_reset
Cgmz vpropz 0 3f

* PUMPS IDLE
Xpropq vdd 0 low high low high vbpump pc0 pc1 pc2 pc3 pumpq pump_proportional
Xsrq vdd 0 refs vrefp pumpq preset vpropq sample_reset
Cgmq vpropq 0 3f

.ic v(vintl)={vmid} v(vintz)={vmid}
.option method=trap klu
.tran 1p {tstop} 0 1p uic

* RAW MEASUREMENTS
* vint is read 0.5 ns before a ref edge, vprop over the last nanosecond of a hold phase.
.meas tran up_width trig v(upl) val={vdd/2} rise={kfirst+1} targ v(upl) val={vdd/2} fall={kfirst+1}
.meas tran dn_width trig v(dnl) val={vdd/2} rise={kfirst+1} targ v(dnl) val={vdd/2} fall={kfirst+1}
.meas tran up_zero trig v(upz) val={vdd/2} rise={kfirst+1} targ v(upz) val={vdd/2} fall={kfirst+1}
.meas tran dn_zero trig v(dnz) val={vdd/2} rise={kfirst+1} targ v(dnz) val={vdd/2} fall={kfirst+1}
.meas tran vintl_first find v(vintl) at={tfirst-0.5n}
.meas tran vintl_last find v(vintl) at={tlast-0.5n}
.meas tran vintz_first find v(vintz) at={tfirst-0.5n}
.meas tran vintz_last find v(vintz) at={tlast-0.5n}
.meas tran vpropl_held avg par('v(vpropl)-v(vrefp)') from={tlast-1.2n} to={tlast-0.2n}
.meas tran vpropz_held avg par('v(vpropz)-v(vrefp)') from={tlast-1.2n} to={tlast-0.2n}
.meas tran vpropq_held avg par('v(vpropq)-v(vrefp)') from={tlast-1.2n} to={tlast-0.2n}
.meas tran vpropq_area integ par('v(vpropq)-v(vrefp)') from={tlast-tref/2} to={tlast+tref/2}
.meas tran vpropq_max max par('v(vpropq)-v(vrefp)') from={tlast-tref/2} to={tlast+tref/2}
.meas tran vpropq_min min par('v(vpropq)-v(vrefp)') from={tlast-tref/2} to={tlast+tref/2}
.meas tran i_pfd avg i(vddpfd) from={tfirst} to={tlast}
.meas tran i_int avg i(vddint) from={tfirst} to={tlast}
.meas tran i_prop avg i(vddprop) from={tfirst} to={tlast}
.meas tran i_sr avg i(vddsr) from={tfirst} to={tlast}

* FIGURES
.meas tran up_width_ps param='up_width*1e12'
.meas tran dn_width_ps param='dn_width*1e12'
.meas tran min_pulse_ps param='(up_zero+dn_zero)*0.5e12'
.meas tran vint_drift_uv param='(vintz_last-vintz_first)/cycles*1e6'
.meas tran vint_step_mv param='(vintl_last-vintl_first-vintz_last+vintz_first)/cycles*1e3'
.meas tran static_offset_ps param='vint_drift_uv*1e-6*4p*cscale/(icode*iunit/10)*1e12'
.meas tran vprop_step_mv param='(vpropl_held-vpropz_held)*1e3'
.meas tran vprop_zero_mv param='vpropz_held*1e3'
.meas tran glitch_fc param='vpropq_held*250f*cscale*1e15'
.meas tran glitch_area_mvps param='vpropq_area*1e15'
.meas tran glitch_peak_mv param='vpropq_max*1e3'
.meas tran glitch_dip_mv param='vpropq_min*1e3'
.meas tran supply_pfd_ua param='-i_pfd*1e6'
.meas tran supply_int_ua param='-i_int*1e6'
.meas tran supply_prop_ua param='-i_prop*1e6'
.meas tran supply_sr_ua param='-i_sr*1e6'

* CHECKS
* Step limits follow Ip*100ps/Cp and Ii*100ps/Ci with the pump unit scaled by iunit.
.meas tran fail_pfd param='(up_width_ps < 120 || up_width_ps > 220) + (dn_width_ps < 30 || dn_width_ps > 110)'
.meas tran fail_steps param='(abs(vint_step_mv/(icode*iunit/10*100p/(4p*cscale)*1e3)-1) > 0.2) + (abs(vprop_step_mv/(pcode*iunit/2*100p/(250f*cscale)*1e3)-1) > 0.2)'
.meas tran fail_offsets param='(abs(static_offset_ps) > 20) + (abs(glitch_fc) > 0.5)'
.meas tran checks_failed param='fail_pfd+fail_steps+fail_offsets'
.end
