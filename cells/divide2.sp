.subckt divide2 vdd vss in out

* TSPC TOGGLE
Np1 a q vdd vdd pmos_rvt l=20n nfin=2  $ feedback stack, sized with Np2 for the 8.5 GHz slow corner
Np2 x in a vdd pmos_rvt l=20n nfin=2  $ clock device, kept small because seven dummies copy this load
Nn1 x q vss vss nmos_rvt l=20n nfin=1  $ one fin, the first stage only precharges
Np3 y in vdd vdd pmos_rvt l=20n nfin=1  $ precharge, one fin keeps the clock load down
Nn2 y x b vss nmos_rvt l=20n nfin=2  $ evaluate stack
Nn3 b in vss vss nmos_rvt l=20n nfin=2  $ clock device of the evaluate stack
Np4 q y vdd vdd pmos_rvt l=20n nfin=2  $ output stage
Nn4 q y c vss nmos_rvt l=20n nfin=2  $ output stage
Nn5 c in vss vss nmos_rvt l=20n nfin=2  $ clock device of the output stage

* OUTPUT BUFFER
Np6 out q vdd vdd pmos_rvt l=20n nfin=4  $ drives the counter's clock at 4.3 GHz
Nn6 out q vss vss nmos_rvt l=20n nfin=3  $ balanced against Np6

* WIRE LOADS
Cw_a a 0 {cwire}
Cw_x x 0 {cwire}
Cw_y y 0 {cwire}
Cw_b b 0 {cwire}
Cw_q q 0 {cwire}
Cw_c c 0 {cwire}
.ends
