.subckt sample_reset vdd vss ref vrefp pump preset vprop

* CLOCK
* Two fins for the six clocked gates, minimum inverters for the keeper clock
Npk clk ref vdd vdd pmos_rvt l=20n nfin=2
Nnk clk ref vss vss nmos_rvt l=20n nfin=2
Npkd1 kd1 clk vdd vdd pmos_rvt l=20n nfin=1
Nnkd1 kd1 clk vss vss nmos_rvt l=20n nfin=1
Npkd kd kd1 vdd vdd pmos_rvt l=20n nfin=1
Nnkd kd kd1 vss vss nmos_rvt l=20n nfin=1

* TOGGLE
* The flip-flop is clocked by the inverted ref, so it toggles on the falling edge of ref. Any start state is valid for a divide-by-2.
* Two-fin stages, sized like the detector flip-flops
Np1 a1 qb vdd vdd pmos_rvt l=20n nfin=2
Np2 x clk a1 vdd pmos_rvt l=20n nfin=2
Nn1 x qb vss vss nmos_rvt l=20n nfin=2
Np3 y clk vdd vdd pmos_rvt l=20n nfin=2
Nn2 y x b2 vss nmos_rvt l=20n nfin=2
Nn3 b2 clk vss vss nmos_rvt l=20n nfin=2
Np4 qb y vdd vdd pmos_rvt l=20n nfin=2
Nn4 qb clk b3 vss nmos_rvt l=20n nfin=2
Nn5 b3 y vss vss nmos_rvt l=20n nfin=2
Npq q qb vdd vdd pmos_rvt l=20n nfin=2
Nnq q qb vss vss nmos_rvt l=20n nfin=2
* Keepers hold x, y and qb through the 1.6 ns clock phases against leakage at 125 C. They are long single fins so every driver wins.
* The clocked keepers use the delayed clock kd so they never fight an evaluation.
Nkx1 x y kx vss nmos_rvt l=40n nfin=1
Nkx2 kx kd vss vss nmos_rvt l=40n nfin=1
Nky1 y qb vdd vdd pmos_rvt l=40n nfin=1
Nky2 y qb ky vss nmos_rvt l=40n nfin=1
Nky3 ky kd vss vss nmos_rvt l=40n nfin=1
Nkq1 qb q vdd vdd pmos_rvt l=40n nfin=1
Nkq2 qb q vss vss nmos_rvt l=40n nfin=1

* PHASE DELAYS
* Minimum inverters give q four and five stages late for the break-before-make gaps
Npe1 e1 q vdd vdd pmos_rvt l=20n nfin=1
Nne1 e1 q vss vss nmos_rvt l=20n nfin=1
Npe2 e2 e1 vdd vdd pmos_rvt l=20n nfin=1
Nne2 e2 e1 vss vss nmos_rvt l=20n nfin=1
Npe3 e3 e2 vdd vdd pmos_rvt l=20n nfin=1
Nne3 e3 e2 vss vss nmos_rvt l=20n nfin=1
Npe4 e4 e3 vdd vdd pmos_rvt l=20n nfin=1
Nne4 e4 e3 vss vss nmos_rvt l=20n nfin=1
Npe5 e5 e4 vdd vdd pmos_rvt l=20n nfin=1
Nne5 e5 e4 vss vss nmos_rvt l=20n nfin=1
* Fourteen long-channel stages set the reset pulse near 150 ps.
Npd1 d1 e4 vdd vdd pmos_rvt l=40n nfin=1
Nnd1 d1 e4 vss vss nmos_rvt l=40n nfin=1
Npd2 d2 d1 vdd vdd pmos_rvt l=40n nfin=1
Nnd2 d2 d1 vss vss nmos_rvt l=40n nfin=1
Npd3 d3 d2 vdd vdd pmos_rvt l=40n nfin=1
Nnd3 d3 d2 vss vss nmos_rvt l=40n nfin=1
Npd4 d4 d3 vdd vdd pmos_rvt l=40n nfin=1
Nnd4 d4 d3 vss vss nmos_rvt l=40n nfin=1
Npd5 d5 d4 vdd vdd pmos_rvt l=40n nfin=1
Nnd5 d5 d4 vss vss nmos_rvt l=40n nfin=1
Npd6 d6 d5 vdd vdd pmos_rvt l=40n nfin=1
Nnd6 d6 d5 vss vss nmos_rvt l=40n nfin=1
Npd7 d7 d6 vdd vdd pmos_rvt l=40n nfin=1
Nnd7 d7 d6 vss vss nmos_rvt l=40n nfin=1
Npd8 d8 d7 vdd vdd pmos_rvt l=40n nfin=1
Nnd8 d8 d7 vss vss nmos_rvt l=40n nfin=1
Npd9 d9 d8 vdd vdd pmos_rvt l=40n nfin=1
Nnd9 d9 d8 vss vss nmos_rvt l=40n nfin=1
Npd10 d10 d9 vdd vdd pmos_rvt l=40n nfin=1
Nnd10 d10 d9 vss vss nmos_rvt l=40n nfin=1
Npd11 d11 d10 vdd vdd pmos_rvt l=40n nfin=1
Nnd11 d11 d10 vss vss nmos_rvt l=40n nfin=1
Npd12 d12 d11 vdd vdd pmos_rvt l=40n nfin=1
Nnd12 d12 d11 vss vss nmos_rvt l=40n nfin=1
Npd13 d13 d12 vdd vdd pmos_rvt l=40n nfin=1
Nnd13 d13 d12 vss vss nmos_rvt l=40n nfin=1
Npd14 d14 d13 vdd vdd pmos_rvt l=40n nfin=1
Nnd14 d14 d13 vss vss nmos_rvt l=40n nfin=1

* PHASE DECODE
* Each capacitor has a sample, a hold and a reset signal, decoded from q and its delayed copies. Preset forces both resets. Gates are minimum size and drivers scale with their switches.
Npsaa sab q vdd vdd pmos_rvt l=20n nfin=1
Npsab sab d14 vdd vdd pmos_rvt l=20n nfin=1
Nnsaa sab q sab_mid vss nmos_rvt l=20n nfin=1
Nnsab sab_mid d14 vss vss nmos_rvt l=20n nfin=1
Npsa sa sab vdd vdd pmos_rvt l=20n nfin=2
Nnsa sa sab vss vss nmos_rvt l=20n nfin=2
Nphba hbb q vdd vdd pmos_rvt l=20n nfin=1
Nphbb hbb e4 vdd vdd pmos_rvt l=20n nfin=1
Nnhba hbb q hbb_mid vss nmos_rvt l=20n nfin=1
Nnhbb hbb_mid e4 vss vss nmos_rvt l=20n nfin=1
Nphb hb hbb vdd vdd pmos_rvt l=20n nfin=1
Nnhb hb hbb vss vss nmos_rvt l=20n nfin=1
Nprba rbb_top e5 vdd vdd pmos_rvt l=20n nfin=1
Nprbb rbb_top d14 vdd vdd pmos_rvt l=20n nfin=1
Nprbc rbb preset rbb_top vdd pmos_rvt l=20n nfin=1
Nnrba rbb e5 rbb_mid vss nmos_rvt l=20n nfin=1
Nnrbb rbb_mid d14 vss vss nmos_rvt l=20n nfin=1
Nnrbc rbb preset vss vss nmos_rvt l=20n nfin=1
Nprb rb rbb vdd vdd pmos_rvt l=20n nfin=4
Nnrb rb rbb vss vss nmos_rvt l=20n nfin=4
Npsba sbb e1 vdd vdd pmos_rvt l=20n nfin=1
Npsbb sbb d13 vdd vdd pmos_rvt l=20n nfin=1
Nnsba sbb e1 sbb_mid vss nmos_rvt l=20n nfin=1
Nnsbb sbb_mid d13 vss vss nmos_rvt l=20n nfin=1
Npsb sb sbb vdd vdd pmos_rvt l=20n nfin=2
Nnsb sb sbb vss vss nmos_rvt l=20n nfin=2
Nphaa hab e1 vdd vdd pmos_rvt l=20n nfin=1
Nphab hab e5 vdd vdd pmos_rvt l=20n nfin=1
Nnhaa hab e1 hab_mid vss nmos_rvt l=20n nfin=1
Nnhab hab_mid e5 vss vss nmos_rvt l=20n nfin=1
Npha ha hab vdd vdd pmos_rvt l=20n nfin=1
Nnha ha hab vss vss nmos_rvt l=20n nfin=1
Npraa rab_top e4 vdd vdd pmos_rvt l=20n nfin=1
Nprab rab_top d13 vdd vdd pmos_rvt l=20n nfin=1
Nprac rab preset rab_top vdd pmos_rvt l=20n nfin=1
Nnraa rab e4 rab_mid vss nmos_rvt l=20n nfin=1
Nnrab rab_mid d13 vss vss nmos_rvt l=20n nfin=1
Nnrac rab preset vss vss nmos_rvt l=20n nfin=1
Npra ra rab vdd vdd pmos_rvt l=20n nfin=4
Nnra ra rab vss vss nmos_rvt l=20n nfin=4

* CAPACITORS
Cpa ta vrefp {250f*cscale}
Cpb tb vrefp {250f*cscale}

* SWITCHES
* Slvt transmission gates, because the plates swing around vrefp near mid-supply
Nnwsa ta sa pump vss nmos_slvt l=20n nfin=12 $ 0.5 kohm, 25 mV at the 50 uA pump current
Npwsa ta sab pump vdd pmos_slvt l=20n nfin=12
Nnwsb tb sb pump vss nmos_slvt l=20n nfin=12
Npwsb tb sbb pump vdd pmos_slvt l=20n nfin=12
Nnwha ta ha vprop vss nmos_slvt l=20n nfin=2 $ drives only a gate
Npwha ta hab vprop vdd pmos_slvt l=20n nfin=2
Nnwhb tb hb vprop vss nmos_slvt l=20n nfin=2
Npwhb tb hbb vprop vdd pmos_slvt l=20n nfin=2
Nnwra ta ra vrefp vss nmos_slvt l=20n nfin=40 $ under 40 ps on Cp at tt, so the residue is a few % at slow
Npwra ta rab vrefp vdd pmos_slvt l=20n nfin=40
Nnwrb tb rb vrefp vss nmos_slvt l=20n nfin=40
Npwrb tb rbb vrefp vdd pmos_slvt l=20n nfin=40

Cw_clk clk 0 {cwire}
Cw_kd1 kd1 0 {cwire}
Cw_kd kd 0 {cwire}
Cw_a1 a1 0 {cwire}
Cw_x x 0 {cwire}
Cw_y y 0 {cwire}
Cw_b2 b2 0 {cwire}
Cw_qb qb 0 {cwire}
Cw_b3 b3 0 {cwire}
Cw_q q 0 {cwire}
Cw_kx kx 0 {cwire}
Cw_ky ky 0 {cwire}
Cw_e1 e1 0 {cwire}
Cw_e2 e2 0 {cwire}
Cw_e3 e3 0 {cwire}
Cw_e4 e4 0 {cwire}
Cw_e5 e5 0 {cwire}
Cw_d1 d1 0 {cwire}
Cw_d2 d2 0 {cwire}
Cw_d3 d3 0 {cwire}
Cw_d4 d4 0 {cwire}
Cw_d5 d5 0 {cwire}
Cw_d6 d6 0 {cwire}
Cw_d7 d7 0 {cwire}
Cw_d8 d8 0 {cwire}
Cw_d9 d9 0 {cwire}
Cw_d10 d10 0 {cwire}
Cw_d11 d11 0 {cwire}
Cw_d12 d12 0 {cwire}
Cw_d13 d13 0 {cwire}
Cw_d14 d14 0 {cwire}
Cw_sab_mid sab_mid 0 {cwire}
Cw_hbb_mid hbb_mid 0 {cwire}
Cw_rbb_top rbb_top 0 {cwire}
Cw_rbb_mid rbb_mid 0 {cwire}
Cw_sbb_mid sbb_mid 0 {cwire}
Cw_hab_mid hab_mid 0 {cwire}
Cw_rab_top rab_top 0 {cwire}
Cw_rab_mid rab_mid 0 {cwire}
Cw_sab sab 0 {cwire}
Cw_sa sa 0 {cwire}
Cw_hbb hbb 0 {cwire}
Cw_hb hb 0 {cwire}
Cw_rbb rbb 0 {cwire}
Cw_rb rb 0 {cwire}
Cw_sbb sbb 0 {cwire}
Cw_sb sb 0 {cwire}
Cw_hab hab 0 {cwire}
Cw_ha ha 0 {cwire}
Cw_rab rab 0 {cwire}
Cw_ra ra 0 {cwire}
Cw_ta ta 0 {cwire}
Cw_tb tb 0 {cwire}
.ends
