* control current noise
.include reference_driver.sp

.param band=6
.param vint=0.325

* SUPPLIES AND PINS
* The ring is held off, so the ICO's input is only its diode at the voltage that the running ring sees. The
* reference driver is held low, since .noise needs a DC solution.
Vdd vdd 0 {vdd}
Vdrive drive 0 {vdd}
Ven enable 0 {vdd}
Voff off 0 0
Vsettle settle 0 0
Xref 0 ref drive reference_driver
Vvint vint 0 {vint} ac 1
Vband0 band0 0 {vdd*(band-2*floor(band/2))}
Vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
* The held Cp is a source in series with vrefp, so vprop follows the bias's own vrefp.
Vheld vprop vrefp 0

* BLOCKS
Xbias vdd 0 enable settle ref vbn vbp vbpump vref vrefp bias
Xdac vdd 0 vbp settle band0 band1 band2 ictl band_dac
Xgm vdd 0 vint vprop vrefp vbn ictl transconductor
Vsense ictl ictl_ico 0
Xico vdd 0 ictl_ico off ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 ico

* CURRENT INTO THE ICO
Hcurrent current 0 Vsense 1

* DC START
.nodeset v(ictl)=0.3
.nodeset v(ring0)=0 v(ring1)=0 v(ring2)=0 v(ring3)=0
.nodeset v(ring4)={vdd} v(ring5)={vdd} v(ring6)={vdd} v(ring7)={vdd}
.nodeset v(xbias.enable_b)=0 v(xbias.settle_b)={vdd}
* WIRE LOADS
Cw_vdd vdd 0 {cwire}
Cw_drive drive 0 {cwire}
Cw_enable enable 0 {cwire}
Cw_off off 0 {cwire}
Cw_settle settle 0 {cwire}
Cw_ref ref 0 {cwire}
Cw_vint vint 0 {cwire}
Cw_vprop vprop 0 {cwire}
Cw_current current 0 {cwire}
Cw_band0 band0 0 {cwire}
Cw_band1 band1 0 {cwire}
Cw_band2 band2 0 {cwire}
Cw_vbn vbn 0 {cwire}
Cw_vbp vbp 0 {cwire}
Cw_vbpump vbpump 0 {cwire}
Cw_vref vref 0 {cwire}
Cw_vrefp vrefp 0 {cwire}
Cw_ictl ictl 0 {cwire}
Cw_ictl_ico ictl_ico 0 {cwire}
Cw_ring0 ring0 0 {cwire}
Cw_ring1 ring1 0 {cwire}
Cw_ring2 ring2 0 {cwire}
Cw_ring3 ring3 0 {cwire}
Cw_ring4 ring4 0 {cwire}
Cw_ring5 ring5 0 {cwire}
Cw_ring6 ring6 0 {cwire}
Cw_ring7 ring7 0 {cwire}

.option rshunt=1e9
.control
set wr_singlescale
set wr_vecnames
op
print i(Vsense)
noise v(current) Vvint dec 10 1k 10g 1
setplot noise1
wrdata control_noise.txt all
rusage time
echo control_noise run done
.endc
.end
