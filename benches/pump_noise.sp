* pump noise
.param icode=3
.param pcode=10
.param vint=0.325
.param vpump=0.33
.param vbpump=0.4
.param vref=0.33

* SUPPLIES AND REGISTER PINS
* vbpump and vref are held at the values of the bias settle run, since the switched-capacitor pump reference has
* no DC solution.
Vdd vdd 0 {vdd}
Vdrive drive 0 {vdd}
Vpreset preset 0 0
Vbias vbpump 0 {vbpump}
Vreference vref 0 {vref}
Vin in 0 0 ac 1
Vicode0 icode0 0 {vdd*(icode-2*floor(icode/2))}
Vicode1 icode1 0 {vdd*(floor(icode/2)-2*floor(icode/4))}
Vicode2 icode2 0 {vdd*(floor(icode/4)-2*floor(icode/8))}
Vicode3 icode3 0 {vdd*(floor(icode/8)-2*floor(icode/16))}
Vpcode0 pcode0 0 {vdd*(pcode-2*floor(pcode/2))}
Vpcode1 pcode1 0 {vdd*(floor(pcode/2)-2*floor(pcode/4))}
Vpcode2 pcode2 0 {vdd*(floor(pcode/4)-2*floor(pcode/8))}
Vpcode3 pcode3 0 {vdd*(floor(pcode/8)-2*floor(pcode/16))}

* STEERING LEVELS
Nphigh high 0 drive drive pmos_rvt l=20n nfin=6
Nnhigh high 0 0 0 nmos_rvt l=20n nfin=6
Nplow low drive drive drive pmos_rvt l=20n nfin=6
Nnlow low drive 0 0 nmos_rvt l=20n nfin=6

* PUMPS
* up and dn both asserted, as while the detector resets in lock, each pump into a source at its own output level
Xintegral vdd 0 high low high low vbpump icode0 icode1 icode2 icode3 preset vref vint_out pump_integral
Vintegral vint_out vint_level 0
Vint_level vint_level 0 {vint}
Xproportional vdd 0 high low high low vbpump pcode0 pcode1 pcode2 pcode3 pump_out pump_proportional
Vproportional pump_out pump_level 0
Vpump_level pump_level 0 {vpump}
Hintegral integral 0 Vintegral 1
Hproportional proportional 0 Vproportional 1

* WIRE LOADS
Cw_vdd vdd 0 {cwire}
Cw_drive drive 0 {cwire}
Cw_preset preset 0 {cwire}
Cw_icode0 icode0 0 {cwire}
Cw_icode1 icode1 0 {cwire}
Cw_icode2 icode2 0 {cwire}
Cw_icode3 icode3 0 {cwire}
Cw_pcode0 pcode0 0 {cwire}
Cw_pcode1 pcode1 0 {cwire}
Cw_pcode2 pcode2 0 {cwire}
Cw_pcode3 pcode3 0 {cwire}
Cw_vbpump vbpump 0 {cwire}
Cw_vref vref 0 {cwire}
Cw_high high 0 {cwire}
Cw_low low 0 {cwire}
Cw_vint_out vint_out 0 {cwire}
Cw_pump_out pump_out 0 {cwire}
Cw_in in 0 {cwire}
Cw_integral integral 0 {cwire}
Cw_proportional proportional 0 {cwire}
Cw_vint_level vint_level 0 {cwire}
Cw_pump_level pump_level 0 {cwire}

.option rshunt=1e9
.control
set wr_singlescale
set wr_vecnames
op
print i(Vintegral) i(Vproportional)
noise v(integral) Vin dec 10 1k 1g
setplot noise1
wrdata integral_noise.txt onoise_spectrum
noise v(proportional) Vin dec 10 1k 1g
setplot noise3
wrdata proportional_noise.txt onoise_spectrum
rusage time
echo pump_noise run done
.endc
.end
