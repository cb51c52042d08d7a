.subckt reference_driver in out supply
Np1 mid in supply supply pmos_rvt l=20n nfin=4
Nn1 mid in 0 0 nmos_rvt l=20n nfin=4
Np2 out mid supply supply pmos_rvt l=20n nfin=8
Nn2 out mid 0 0 nmos_rvt l=20n nfin=8
Cw_mid mid 0 {cwire}
.ends reference_driver
