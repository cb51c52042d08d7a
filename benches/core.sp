* bias-to-buffer core
.include reference_driver.sp
.include ../cells/nasrel_pll.sp

.param band=0
.param vint=0.325
.param stop=3.0n
.param step=2p

* SUPPLIES AND PINS
* The ICO's enable rises 50 ps after the bias is on, so the ring leaves its hold state at once. Started from its
* DC solution instead, the ring can sit at an equilibrium (fast, -40 C) and never oscillate.
Vdd vdd 0 {vdd}
Vdrive drive 0 {vdd}
Ven enable 0 {vdd}
Vstart start 0 pwl(0 0 50p 0 65p {vdd})
Vsettle settle 0 0
Vvint vint 0 {vint}
Vband0 band0 0 {vdd*(band-2*floor(band/2))}
Vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}

* REFERENCE
Vrefsrc refsrc 0 pulse(0 {vdd} 0.8n 16p 16p {0.5/fref-16p} {1/fref})
Xref refsrc ref drive reference_driver

* DEVICE UNDER TEST
Xbias vdd 0 enable settle ref vbn vbp vbpump vref vrefp bias
Xdac vdd 0 vbp settle band0 band1 band2 ictl_dac band_dac
Xgm vdd 0 vint vrefp vrefp vbn ictl_gm transconductor
Vsense_dac ictl_dac ictl 0
Vsense_gm ictl_gm ictl 0
Xico vdd 0 ictl start ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7 ico
Xbuf0 vdd 0 ring0 ph0 phase_buffer
Cload0 ph0 0 12f
Xbuf1 vdd 0 ring1 ph1 phase_buffer
Cload1 ph1 0 12f
Xbuf2 vdd 0 ring2 ph2 phase_buffer
Cload2 ph2 0 12f
Xbuf3 vdd 0 ring3 ph3 phase_buffer
Cload3 ph3 0 12f
Xbuf4 vdd 0 ring4 ph4 phase_buffer
Cload4 ph4 0 12f
Xbuf5 vdd 0 ring5 ph5 phase_buffer
Cload5 ph5 0 12f
Xbuf6 vdd 0 ring6 ph6 phase_buffer
Cload6 ph6 0 12f
Xbuf7 vdd 0 ring7 ph7 phase_buffer
Cload7 ph7 0 12f
Xdiv vdd 0 ph0 div2 divide2
Xdummy1 vdd 0 ph1 divider_load
Xdummy2 vdd 0 ph2 divider_load
Xdummy3 vdd 0 ph3 divider_load
Xdummy4 vdd 0 ph4 divider_load
Xdummy5 vdd 0 ph5 divider_load
Xdummy6 vdd 0 ph6 divider_load
Xdummy7 vdd 0 ph7 divider_load

* WIRE LOADS
Cw_vdd vdd 0 {cwire}
Cw_drive drive 0 {cwire}
Cw_enable enable 0 {cwire}
Cw_start start 0 {cwire}
Cw_settle settle 0 {cwire}
Cw_vint vint 0 {cwire}
Cw_band0 band0 0 {cwire}
Cw_band1 band1 0 {cwire}
Cw_band2 band2 0 {cwire}
Cw_refsrc refsrc 0 {cwire}
Cw_ref ref 0 {cwire}
Cw_vbn vbn 0 {cwire}
Cw_vbp vbp 0 {cwire}
Cw_vbpump vbpump 0 {cwire}
Cw_vref vref 0 {cwire}
Cw_vrefp vrefp 0 {cwire}
Cw_ictl_dac ictl_dac 0 {cwire}
Cw_ictl_gm ictl_gm 0 {cwire}
Cw_ictl ictl 0 {cwire}
Cw_ring0 ring0 0 {cwire}
Cw_ring1 ring1 0 {cwire}
Cw_ring2 ring2 0 {cwire}
Cw_ring3 ring3 0 {cwire}
Cw_ring4 ring4 0 {cwire}
Cw_ring5 ring5 0 {cwire}
Cw_ring6 ring6 0 {cwire}
Cw_ring7 ring7 0 {cwire}
Cw_ph0 ph0 0 {cwire}
Cw_ph1 ph1 0 {cwire}
Cw_ph2 ph2 0 {cwire}
Cw_ph3 ph3 0 {cwire}
Cw_ph4 ph4 0 {cwire}
Cw_ph5 ph5 0 {cwire}
Cw_ph6 ph6 0 {cwire}
Cw_ph7 ph7 0 {cwire}
Cw_div2 div2 0 {cwire}

* DC START
* The ring in its hold state and the ICO input near its value, without which the operating point fails at -40 C.
* ictl rises about 12 mV a band, and a fixed 0.3 V left fast, band 6 with no operating point ("xref.mid").
.nodeset v(ictl)={0.3+0.012*band}
* Some mismatch seeds find no DC solution at slow and fast unless the band DAC's gate line starts near its value
.nodeset v(xdac.mirror_gate)={vdd-0.375} v(xdac.mirror_out)={vdd-0.375}
.nodeset v(ring0)=0 v(ring1)=0 v(ring2)=0 v(ring3)=0
.nodeset v(ring4)={vdd} v(ring5)={vdd} v(ring6)={vdd} v(ring7)={vdd}
* The bias cell's control inverters too: at slow, 125 C, band 0 at the window top the operating point failed
* without them ("trouble with node xbias.enable_b") once the deck's wire loads changed the matrix order.
.nodeset v(xbias.enable_b)=0 v(xbias.settle_b)={vdd}

* SETTLED BIAS
* The bench writes bias_state.inc beside the run copy, with an .ic line for every bias net at the end of a bias
* settle run, or with none. Without them the bias starts from its operating point, which the shunt moves by a
* fraction of a millivolt through the bias filters.
.include bias_state.inc

.option method=trap
* At -40 C the DC solution of the whole core fails at some points even from a good start. A 1 GOhm shunt on every
* node (under 1 nA at 0.7 V) lets it converge.
.option rshunt=1e9
.tran {step} {stop} 0 {step}
.control
run
set wr_singlescale
set wr_vecnames
wrdata core.txt v(ictl) i(Vsense_dac) i(Vsense_gm) i(Vdd) v(ring0) v(ring1) v(ring2) v(ring3) v(ring4) v(ring5) v(ring6) v(ring7) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
rusage time
echo core run done
.endc
.end
