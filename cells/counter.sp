.subckt counter vdd vss in nsel0 nsel1 nsel2 out

* SUB-COUNTER Y
Npy1 ya1 yq vdd vdd pmos_lvt l=20n nfin=2  $ two-fin stacks throughout, enough for 4.4 GHz at the slow corner
Npy2 ya2 za vdd vdd pmos_lvt l=20n nfin=2
Npy3 ya ma ya1 vdd pmos_lvt l=20n nfin=2
Npy4 ya mb ya2 vdd pmos_lvt l=20n nfin=2
Npy5 yx in ya vdd pmos_lvt l=20n nfin=2  $ clock device of the first TSPC stage
Nny1 yx yq yn vss nmos_lvt l=20n nfin=2
Nny2 yx ma yn vss nmos_lvt l=20n nfin=2
Nny3 yn za vss vss nmos_lvt l=20n nfin=2
Nny4 yn mb vss vss nmos_lvt l=20n nfin=2
Npy6 yy in vdd vdd pmos_lvt l=20n nfin=1  $ precharge, one fin keeps the clock load down
Nny5 yy yx yb1 vss nmos_lvt l=20n nfin=2
Nny6 yb1 in vss vss nmos_lvt l=20n nfin=2  $ clock device of the evaluate stack
Npy7 yq yy vdd vdd pmos_lvt l=20n nfin=2
Nny7 yq yy yc1 vss nmos_lvt l=20n nfin=1
Nny9 yc1 in vss vss nmos_lvt l=20n nfin=1  $ clock device of the output stage
Npy8 yb yq vdd vdd pmos_rvt l=20n nfin=1  $ inverter giving the complement of yq
Nny10 yb yq vss vss nmos_lvt l=20n nfin=2

* SUB-COUNTER Z
Npz1 zs1 yb vdd vdd pmos_lvt l=20n nfin=2
Npz2 zx in zs1 vdd pmos_lvt l=20n nfin=2  $ clock device of the second divide-by-2 stage
Nnz1 zx yb vss vss nmos_lvt l=20n nfin=1
Npz3 zy in vdd vdd pmos_lvt l=20n nfin=1  $ precharge, one fin
Nnz2 zy zx zs2 vss nmos_lvt l=20n nfin=2
Nnz3 zs2 in vss vss nmos_lvt l=20n nfin=2
Npz4 za zy vdd vdd pmos_lvt l=20n nfin=2
Nnz4 za zy zs3 vss nmos_lvt l=20n nfin=1
Nnz5 zs3 in vss vss nmos_lvt l=20n nfin=1

* PHASE TOGGLE
Npx1 xs1 xq vdd vdd pmos_rvt l=20n nfin=2
Npx2 xx yb xs1 vdd pmos_rvt l=20n nfin=2  $ the phase toggle is clocked by yb, at a quarter of the input rate or less
Nnx1 xx xq vss vss nmos_rvt l=20n nfin=1
Npx3 xy yb vdd vdd pmos_rvt l=20n nfin=1
Nnx2 xy xx xs2 vss nmos_rvt l=20n nfin=2
Nnx3 xs2 yb vss vss nmos_rvt l=20n nfin=2
Npx4 xq xy vdd vdd pmos_rvt l=20n nfin=2
Nnx4 xq xy xs3 vss nmos_rvt l=20n nfin=1
Nnx5 xs3 yb vss vss nmos_rvt l=20n nfin=1

* OUTPUT
Npo out xq vdd vdd pmos_lvt l=20n nfin=6  $ output inverter, sharp rising edge into the PFD
Nno out xq vss vss nmos_lvt l=20n nfin=4  $ weaker than Npo, only the rising edge is timed

* MODE SELECT
Npm1 mab1 out vdd vdd pmos_rvt l=20n nfin=1  $ mode logic is static and off the critical edge, one fin
Npm2 mab1 nsel1 vdd vdd pmos_rvt l=20n nfin=1
Npm3 mab nsel2 mab1 vdd pmos_rvt l=20n nfin=1
Nnm1 mab out mab2 vss nmos_rvt l=20n nfin=1
Nnm2 mab2 nsel1 vss vss nmos_rvt l=20n nfin=1
Nnm3 mab nsel2 vss vss nmos_rvt l=20n nfin=1
Npm4 ma mab vdd vdd pmos_rvt l=20n nfin=1
Nnm4 ma mab vss vss nmos_rvt l=20n nfin=1
Npm5 mb1 xq vdd vdd pmos_rvt l=20n nfin=1
Npm6 mb1 nsel0 vdd vdd pmos_rvt l=20n nfin=1
Npm7 mb ma mb1 vdd pmos_rvt l=20n nfin=1
Nnm5 mb xq mb2 vss nmos_rvt l=20n nfin=1
Nnm6 mb2 nsel0 vss vss nmos_rvt l=20n nfin=1
Nnm7 mb ma vss vss nmos_rvt l=20n nfin=1

* WIRE LOADS
Cw_ma ma 0 {cwire}
Cw_mab mab 0 {cwire}
Cw_mab1 mab1 0 {cwire}
Cw_mab2 mab2 0 {cwire}
Cw_mb mb 0 {cwire}
Cw_mb1 mb1 0 {cwire}
Cw_mb2 mb2 0 {cwire}
Cw_xq xq 0 {cwire}
Cw_xs1 xs1 0 {cwire}
Cw_xs2 xs2 0 {cwire}
Cw_xs3 xs3 0 {cwire}
Cw_xx xx 0 {cwire}
Cw_xy xy 0 {cwire}
Cw_ya ya 0 {cwire}
Cw_ya1 ya1 0 {cwire}
Cw_ya2 ya2 0 {cwire}
Cw_yb yb 0 {cwire}
Cw_yb1 yb1 0 {cwire}
Cw_yc1 yc1 0 {cwire}
Cw_yn yn 0 {cwire}
Cw_yq yq 0 {cwire}
Cw_yx yx 0 {cwire}
Cw_yy yy 0 {cwire}
Cw_za za 0 {cwire}
Cw_zs1 zs1 0 {cwire}
Cw_zs2 zs2 0 {cwire}
Cw_zs3 zs3 0 {cwire}
Cw_zx zx 0 {cwire}
Cw_zy zy 0 {cwire}
.ends
