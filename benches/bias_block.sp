Nasrel bias block bench
* Cell paths are relative to the repository root, where the bench is run.
.include cells/bias.sp

* SUPPLY AND CONTROLS
.param ten=5n
.param tsettle={ten+32/fref}
Vdd vdd 0 {vdd}
Ven enable 0 pwl(0 0 {ten} 0 {ten+15p} {vdd})
Vst settle 0 pwl(0 0 {ten} 0 {ten+15p} {vdd} {tsettle} {vdd} {tsettle+15p} 0)

* REFERENCE CLOCK
Vrs ref_source 0 pulse({vdd} 0 0 15p 15p {0.5/fref-15p} {1/fref})
Nrn ref ref_source 0 0 nmos_lvt l=20n nfin=4
Nrp ref ref_source vdd vdd pmos_lvt l=20n nfin=4

X1 vdd 0 enable settle ref vbn vbp vbpump vref vrefp bias

* DIODE REPLICAS
* Each replica has its drain forced to its gate voltage, so it carries the current of the diode inside the cell.
Ebp dbp 0 vbp 0 1
Vbp dbp dbp_m 0
Nbp dbp_m vbp vdd vdd pmos_rvt l=40n nfin=4
Ebn dbn 0 vbn 0 1
Vbn dbn dbn_m 0
Nbn dbn_m vbn 0 0 nmos_rvt l=40n nfin=4
Ebq dbq 0 vbpump 0 1
Vbq dbq dbq_m 0
Nbq dbq_m vbpump vdd vdd pmos_rvt l=40n nfin=10

.option method=trap
.tran 5p 320n
.control
run

* Windows assume settle falls at 107.4 ns (enable at 5 ns plus 32 reference cycles).
let ibp=-i(vbp)
let ibn=i(vbn)
let ibq=-i(vbq)
let isup=-i(vdd)
meas tran supply_off avg isup from=1n to=4n
meas tran ibp_settle avg ibp from=97.4n to=106.4n
meas tran ibn_settle avg ibn from=97.4n to=106.4n
meas tran ibq_settle avg ibq from=97.4n to=106.4n
meas tran ibp_final avg ibp from=300n to=320n
meas tran ibn_final avg ibn from=300n to=320n
meas tran ibq_final avg ibq from=300n to=320n
meas tran vref_v avg v(vref) from=300n to=320n
meas tran vrefp_v avg v(vrefp) from=300n to=320n
meas tran vbpump_max max v(vbpump) from=300n to=320n
meas tran vbpump_min min v(vbpump) from=300n to=320n
meas tran vbp_before avg v(vbp) from=102.4n to=106.4n
meas tran vbp_after avg v(vbp) from=108.4n to=112.4n
meas tran vbn_before avg v(vbn) from=102.4n to=106.4n
meas tran vbn_after avg v(vbn) from=108.4n to=112.4n
meas tran vbq_before avg v(vbpump) from=102.4n to=106.4n
meas tran vbq_after avg v(vbpump) from=108.4n to=112.4n
meas tran supply_on avg isup from=300n to=320n
let ripple_mv=(vbpump_max-vbpump_min)*1e3
let vbp_step_mv=(vbp_after-vbp_before)*1e3
let vbn_step_mv=(vbn_after-vbn_before)*1e3
let vbpump_step_mv=(vbq_after-vbq_before)*1e3
let i_vbp_settle_ua=ibp_settle*1e6
let i_vbn_settle_ua=ibn_settle*1e6
let i_vbpump_settle_ua=ibq_settle*1e6
let i_vbp_ua=ibp_final*1e6
let i_vbn_ua=ibn_final*1e6
let i_vbpump_ua=ibq_final*1e6
let supply_off_ua=supply_off*1e6
let supply_on_ua=supply_on*1e6
print i_vbp_settle_ua i_vbn_settle_ua i_vbpump_settle_ua i_vbp_ua i_vbn_ua i_vbpump_ua vref_v vrefp_v
print ripple_mv vbp_step_mv vbn_step_mv vbpump_step_mv supply_off_ua supply_on_ua
.endc
.end
