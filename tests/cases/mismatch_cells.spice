* inverter
.subckt inverter vdd vss in out
Np1 out in vdd vdd pmos_lvt l=20n nfin=2
Nn1 out in vss vss nmos_lvt l=20n nfin=8
Cw_out out 0 {cwire}
.ends inverter

* chain
.subckt chain vdd vss in out
Nn1 mid in vss vss nmos_lvt l=40n
+ nfin=32
Np1 mid in vdd vdd pmos_lvt l=40n nfin=32
.ends chain
