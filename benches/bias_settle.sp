* bias settle
.include reference_driver.sp

* The run ends 0.75 of a reference period after an edge, so the next runs pick up a quarter period before one.
.param cycles=32
.param release={0.8n+cycles/fref}
.param stop={release+4.75/fref}

* SUPPLIES AND PINS
Vdd vdd 0 {vdd}
Vdrive drive 0 {vdd}
Ven enable 0 {vdd}
Vsettle settle 0 pwl(0 {vdd} {release} {vdd} {release+20p} 0)

* REFERENCE
Vrefsrc refsrc 0 pulse(0 {vdd} 0.8n 16p 16p {0.5/fref-16p} {1/fref})
Xref refsrc ref drive reference_driver
* refsrc is low until 0.8 ns, so the driver starts with mid at its supply and ref low. Left free, mismatch seed 4
* at tt found no operating point ("trouble with node xref.mid", cells of commit c6c8bb0).
.ic v(xref.mid)={vdd} v(ref)=0

* BIAS
Xbias vdd 0 enable settle ref vbn vbp vbpump vref vrefp bias

* WIRE LOADS
Cw_vdd vdd 0 {cwire}
Cw_drive drive 0 {cwire}
Cw_enable enable 0 {cwire}
Cw_settle settle 0 {cwire}
Cw_refsrc refsrc 0 {cwire}
Cw_ref ref 0 {cwire}
Cw_vbn vbn 0 {cwire}
Cw_vbp vbp 0 {cwire}
Cw_vbpump vbpump 0 {cwire}
Cw_vref vref 0 {cwire}
Cw_vrefp vrefp 0 {cwire}

.option method=trap
* 2 ps, like the loop run that starts from this state: it moves the settled pump reference by under 5 uV
.tran 2p {stop} 0 2p
.control
run
set wr_singlescale
set wr_vecnames
wrdata bias.txt v(ref) v(settle) v(vbpump) v(xbias.pump_raw) v(xbias.sc_node) v(vbn) v(vbp) v(vref) v(vrefp)

* FINAL STATE
* Every net of the bias cell. The later block runs start from these values, and the bench checks the list
* against the cell.
foreach net vbn vbp vbpump vref vrefp
+ xbias.enable_b xbias.settle_b
+ xbias.ptat_gate xbias.ptat_bias xbias.ptat_source xbias.ptat_ok xbias.ptat_foot
+ xbias.ctat_drain xbias.ctat_bias xbias.ctat_gate xbias.ctat_ok xbias.ctat_foot
+ xbias.sum_gate xbias.vbp_raw xbias.vbn_raw
+ xbias.sc_ref xbias.sc_divider xbias.pump_raw xbias.pump_source xbias.replica_source xbias.sc_gate xbias.sc_node xbias.phase1 xbias.sc_top xbias.phase2
+ xbias.pump_ok xbias.pump_foot
+ xbias.ref_nand xbias.nand_mid xbias.ref_and xbias.phase1_n xbias.nor1_mid xbias.phase2_n xbias.nor2_mid
+ xbias.phase1_b xbias.phase2_b
+ xbias.vref_top xbias.vref_bottom xbias.vrefp_top xbias.vrefp_bottom
  print v($net)[length(time)-1]
end

rusage time
echo bias_settle run done
.endc
.end
