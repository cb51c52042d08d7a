* signal path
.include reference_driver.sp

.param vint=0.325
.param band=5

* SUPPLIES AND PINS
Vdd vdd 0 {vdd}
Vdrive drive 0 {vdd}
Ven enable 0 {vdd}
Vsettle settle 0 0
Xref 0 ref drive reference_driver
Vband0 band0 0 {vdd*(band-2*floor(band/2))}
Vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
Vvint vint 0 dc {vint} ac 1

* BLOCKS
Xbias vdd 0 enable settle ref vbn vbp vbpump vref vrefp bias
Xgm vdd 0 vint vrefp vrefp vbn ictl transconductor
Xdac vdd 0 vbp settle band0 band1 band2 ictl band_dac
Xico vdd 0 ictl enable ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 ico

* WIRE LOADS
Cw_vdd vdd 0 {cwire}
Cw_drive drive 0 {cwire}
Cw_enable enable 0 {cwire}
Cw_settle settle 0 {cwire}
Cw_ref ref 0 {cwire}
Cw_band0 band0 0 {cwire}
Cw_band1 band1 0 {cwire}
Cw_band2 band2 0 {cwire}
Cw_vint vint 0 {cwire}
Cw_vbn vbn 0 {cwire}
Cw_vbp vbp 0 {cwire}
Cw_vbpump vbpump 0 {cwire}
Cw_vref vref 0 {cwire}
Cw_vrefp vrefp 0 {cwire}
Cw_ictl ictl 0 {cwire}
Cw_ring0 ring0 0 {cwire}
Cw_ring1 ring1 0 {cwire}
Cw_ring2 ring2 0 {cwire}
Cw_ring3 ring3 0 {cwire}
Cw_ring4 ring4 0 {cwire}
Cw_ring5 ring5 0 {cwire}
Cw_ring6 ring6 0 {cwire}
Cw_ring7 ring7 0 {cwire}

* DC START
* The ring sits at its DC point (every tap near mid-rail), where the starvers load their gate lines about as they
* do while running. The nodesets start it from the hold state, without which the operating point fails at -40 C.
.nodeset v(ictl)=0.3
.nodeset v(ring0)=0 v(ring1)=0 v(ring2)=0 v(ring3)=0
.nodeset v(ring4)={vdd} v(ring5)={vdd} v(ring6)={vdd} v(ring7)={vdd}

.option method=trap
* The same shunt as the transconductor sweeps, for the DC point at -40 C
.option rshunt=1e9
.ac dec 200 1e4 1e11
.control
run
let nreal = real(v(xico.vcn))
let nimag = imag(v(xico.vcn))
let preal = real(v(xico.vcp))
let pimag = imag(v(xico.vcp))
set wr_singlescale
set wr_vecnames
wrdata pole.txt nreal nimag preal pimag
rusage time
echo pole run done
.endc
.end
