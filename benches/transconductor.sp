* transconductor sweeps
.include reference_driver.sp

* The vint window, and the number of points across it at which vprop is swept
.param low=0.2
.param high={vdd-0.25}
.param points=5
.csparam low={low}
.csparam high={high}
.csparam points={points}

* SUPPLIES AND PINS
Vdd vdd 0 {vdd}
Vdrive drive 0 {vdd}
Ven enable 0 {vdd}
Vsettle settle 0 0
Xref 0 ref drive reference_driver
Vvint vint 0 {(low+high)/2}
* The held Cp is a source in series with vrefp, so vprop follows the bias's own vrefp.
Vheld vprop vrefp 0

* BLOCKS
Xbias vdd 0 enable settle ref vbn vbp vbpump vref vrefp bias
Xdac vdd 0 vbp settle 0 0 0 ictl band_dac
Xgm vdd 0 vint vprop vrefp vbn ictl_gm transconductor
Vsense_gm ictl_gm ictl 0
Xico vdd 0 ictl enable ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 ico

* DC START
* The ring in its hold state and the ICO input near mid-range, without which the operating point fails at -40 C
.nodeset v(ictl)=0.3
.nodeset v(ring0)=0 v(ring1)=0 v(ring2)=0 v(ring3)=0
.nodeset v(ring4)={vdd} v(ring5)={vdd} v(ring6)={vdd} v(ring7)={vdd}

* WIRE LOADS
Cw_vdd vdd 0 {cwire}
Cw_drive drive 0 {cwire}
Cw_enable enable 0 {cwire}
Cw_settle settle 0 {cwire}
Cw_ref ref 0 {cwire}
Cw_vint vint 0 {cwire}
Cw_vprop vprop 0 {cwire}
Cw_vrefp vrefp 0 {cwire}
Cw_vbn vbn 0 {cwire}
Cw_vbp vbp 0 {cwire}
Cw_vbpump vbpump 0 {cwire}
Cw_vref vref 0 {cwire}
Cw_ictl ictl 0 {cwire}
Cw_ictl_gm ictl_gm 0 {cwire}
Cw_ring0 ring0 0 {cwire}
Cw_ring1 ring1 0 {cwire}
Cw_ring2 ring2 0 {cwire}
Cw_ring3 ring3 0 {cwire}
Cw_ring4 ring4 0 {cwire}
Cw_ring5 ring5 0 {cwire}
Cw_ring6 ring6 0 {cwire}
Cw_ring7 ring7 0 {cwire}

.option method=trap
* At -40 C the DC solution of the whole core fails at some points even from a good start. A 1 GOhm shunt on every
* node (under 1 nA at 0.7 V) lets it converge.
.option rshunt=1e9
.dc Vvint {low-0.01} {high+0.01} 0.0025
.control
* The counter is made before the first analysis, so it lives in the const plot and outlasts each sweep's plot.
let point = 0
run
set wr_singlescale
set wr_vecnames
wrdata gm_vint.txt i(Vsense_gm) v(vref) v(vrefp)

* VPROP AT EACH POINT
* alter takes the point as $& prints it, to six digits, which is exact for every point of the window.
while point < points
  let level = low+point*(high-low)/(points-1)
  reset
  alter Vvint dc = $&level
  dc Vheld -0.15 0.15 0.0025
  wrdata gm_vprop{$&point}.txt i(Vsense_gm) v(vprop) v(vrefp) v(vint)
  let point = point+1
end

rusage time
echo transconductor run done
.endc
.end
