.subckt bias vdd vss enable settle ref vbn vbp vbpump vref vrefp
* WINDOW CENTRE
Vref vref vss {vdd/2-0.025}
Vrefp vrefp vss {vdd/2-0.025}

* BIAS GATES
* Ideal unit currents into the interface's reference diodes, so transistor cells see the gate voltages they expect.
Ibp vbp vss 20u
Npdiode vbp vbp vdd vdd pmos_rvt l=40n nfin=4
Ibn vdd vbn 20u
Nndiode vbn vbn vss vss nmos_rvt l=40n nfin=4
Ipump vbpump vss 10u
Nppump vbpump vbpump vdd vdd pmos_rvt l=40n nfin=10
.ends
