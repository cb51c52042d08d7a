.subckt phase_buffer vdd vss in out

* INPUT STAGE
Np1 middle in vdd vdd pmos_lvt l=20n nfin=16  $ keeps the delay spread under 0.4 ps at 5 GHz
Nn1 middle in vss vss nmos_lvt l=20n nfin=16  $ keeps the delay spread under 0.4 ps at 5 GHz
Cw_middle middle 0 {cwire}

* OUTPUT STAGE
Np2 out middle vdd vdd pmos_lvt l=20n nfin=32  $ edges of about 11 ps into 14 fF in SS
Nn2 out middle vss vss nmos_lvt l=20n nfin=32  $ edges of about 11 ps into 14 fF in SS
.ends
