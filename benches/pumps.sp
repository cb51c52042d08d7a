* pump currents
.include reference_driver.sp

.param icode=3
.param pcode=10
.param vmid=0.325
.param stop={4.25/fref}

* SUPPLIES AND REGISTER PINS
Vdd vdd 0 {vdd}
Vdrive drive 0 {vdd}
Ven enable 0 {vdd}
Vsettle settle 0 0
Vpreset preset 0 0
Vicode0 icode0 0 {vdd*(icode-2*floor(icode/2))}
Vicode1 icode1 0 {vdd*(floor(icode/2)-2*floor(icode/4))}
Vicode2 icode2 0 {vdd*(floor(icode/4)-2*floor(icode/8))}
Vicode3 icode3 0 {vdd*(floor(icode/8)-2*floor(icode/16))}
Vpcode0 pcode0 0 {vdd*(pcode-2*floor(pcode/2))}
Vpcode1 pcode1 0 {vdd*(floor(pcode/2)-2*floor(pcode/4))}
Vpcode2 pcode2 0 {vdd*(floor(pcode/4)-2*floor(pcode/8))}
Vpcode3 pcode3 0 {vdd*(floor(pcode/8)-2*floor(pcode/16))}

* REFERENCE
Vrefsrc refsrc 0 pulse(0 {vdd} {0.25/fref} 16p 16p {0.5/fref-16p} {1/fref})
Xref refsrc ref drive reference_driver
* refsrc is low at the start, so each driver starts with mid at its supply and its output low, as in the bias settle
* deck. Left free, the operating point at fast failed at xref.mid.
.ic v(xref.mid)={vdd} v(ref)=0

* BIAS FROM THE SETTLE RUN
* The bench writes bias_state.inc beside the run copy, with an .ic line for every bias net at the end of the
* bias settle run.
Xbias vdd 0 enable settle ref vbn vbp vbpump vref vrefp bias
.include bias_state.inc

* STEERING LEVELS
* Static inverters from the supply stand in for the detector's output stages.
Nphigh high 0 drive drive pmos_rvt l=20n nfin=6
Nnhigh high 0 0 0 nmos_rvt l=20n nfin=6
Nplow low drive drive drive pmos_rvt l=20n nfin=6
Nnlow low drive 0 0 nmos_rvt l=20n nfin=6

* PUMPS
* Each pump twice, once with up and once with dn asserted, into a source at the middle of the vint window
Xintegral_up vdd 0 high low low high vbpump icode0 icode1 icode2 icode3 preset vref vint_up pump_integral
Vintegral_up vint_up 0 {vmid}
Xproportional_up vdd 0 high low low high vbpump pcode0 pcode1 pcode2 pcode3 pump_up pump_proportional
Vproportional_up pump_up 0 {vmid}
Xintegral_dn vdd 0 low high high low vbpump icode0 icode1 icode2 icode3 preset vref vint_dn pump_integral
Vintegral_dn vint_dn 0 {vmid}
Xproportional_dn vdd 0 low high high low vbpump pcode0 pcode1 pcode2 pcode3 pump_dn pump_proportional
Vproportional_dn pump_dn 0 {vmid}

* WIRE LOADS
Cw_vdd vdd 0 {cwire}
Cw_drive drive 0 {cwire}
Cw_enable enable 0 {cwire}
Cw_settle settle 0 {cwire}
Cw_preset preset 0 {cwire}
Cw_icode0 icode0 0 {cwire}
Cw_icode1 icode1 0 {cwire}
Cw_icode2 icode2 0 {cwire}
Cw_icode3 icode3 0 {cwire}
Cw_pcode0 pcode0 0 {cwire}
Cw_pcode1 pcode1 0 {cwire}
Cw_pcode2 pcode2 0 {cwire}
Cw_pcode3 pcode3 0 {cwire}
Cw_refsrc refsrc 0 {cwire}
Cw_ref ref 0 {cwire}
Cw_vbn vbn 0 {cwire}
Cw_vbp vbp 0 {cwire}
Cw_vbpump vbpump 0 {cwire}
Cw_vref vref 0 {cwire}
Cw_vrefp vrefp 0 {cwire}
Cw_high high 0 {cwire}
Cw_low low 0 {cwire}
Cw_vint_up vint_up 0 {cwire}
Cw_pump_up pump_up 0 {cwire}
Cw_vint_dn vint_dn 0 {cwire}
Cw_pump_dn pump_dn 0 {cwire}

.option method=trap
.tran 2p {stop} 0 2p
.control
run
set wr_singlescale
set wr_vecnames
wrdata pumps.txt i(Vintegral_up) i(Vintegral_dn) i(Vproportional_up) i(Vproportional_dn) v(vbpump) v(ref)
rusage time
echo pumps run done
.endc
.end
