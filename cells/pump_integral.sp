.subckt pump_integral vdd vss up upb dn dnb vbpump icode0 icode1 icode2 icode3 preset vref vint

* FOLLOWER BIAS
* vcn only biases the dump follower, so it comes from a small copy and an undegenerated diode.
Rb1 vdd pb1 {80k*rscale}
Npb1 vcn vbpump pb1 vdd pmos_rvt l=160n nfin=25 $ 1 uA, at the units' density
Nnb1 vcn vcn vss vss nmos_rvt l=40n nfin=4 $ 0.25 uA a fin, like the follower's tail and sink
Cw_pb1 pb1 0 {cwire}
Cw_vcn vcn 0 {cwire}

* SINK REFERENCE
* A copy of the pump reference feeds a degenerated NMOS diode for the sink units. Both run at the units'
* current density with the same drop across their resistors, so the resistor ratio sets the sink unit.
Rpb vdd pbs {4k*rscale}
Npb vbd vbpump pbs vdd pmos_rvt l=160n nfin=500 $ 5 units of current, so its offset is small beside a unit's
Nnd vbd vbd nds vss nmos_rvt l=160n nfin=500 $ same as Npb
Rnd nds vss {4k*rscale}
Cw_pbs pbs 0 {cwire}
Cw_vbd vbd 0 {cwire}
Cw_nds nds 0 {cwire}

* CODE INVERTERS
* Minimum size, the code bits are static
Npi0 icb0 icode0 vdd vdd pmos_rvt l=20n nfin=1
Nni0 icb0 icode0 vss vss nmos_rvt l=20n nfin=1
Npi1 icb1 icode1 vdd vdd pmos_rvt l=20n nfin=1
Nni1 icb1 icode1 vss vss nmos_rvt l=20n nfin=1
Npi2 icb2 icode2 vdd vdd pmos_rvt l=20n nfin=1
Nni2 icb2 icode2 vss vss nmos_rvt l=20n nfin=1
Npi3 icb3 icode3 vdd vdd pmos_rvt l=20n nfin=1
Nni3 icb3 icode3 vss vss nmos_rvt l=20n nfin=1
Cw_icb0 icb0 0 {cwire}
Cw_icb1 icb1 0 {cwire}
Cw_icb2 icb2 0 {cwire}
Cw_icb3 icb3 0 {cwire}

* UNIT GATE SWITCHES
* A disabled bit has its unit gates tied to the rail, so its units carry no current.
* Minimum size, they carry no current
Ngp0 gp0 icb0 vbpump vdd pmos_rvt l=20n nfin=1
Ngn0 gp0 icode0 vbpump vss nmos_rvt l=20n nfin=1
Ngo0 gp0 icode0 vdd vdd pmos_rvt l=20n nfin=1
Nhp0 gn0 icb0 vbd vdd pmos_rvt l=20n nfin=1
Nhn0 gn0 icode0 vbd vss nmos_rvt l=20n nfin=1
Nho0 gn0 icb0 vss vss nmos_rvt l=20n nfin=1
Ngp1 gp1 icb1 vbpump vdd pmos_rvt l=20n nfin=1
Ngn1 gp1 icode1 vbpump vss nmos_rvt l=20n nfin=1
Ngo1 gp1 icode1 vdd vdd pmos_rvt l=20n nfin=1
Nhp1 gn1 icb1 vbd vdd pmos_rvt l=20n nfin=1
Nhn1 gn1 icode1 vbd vss nmos_rvt l=20n nfin=1
Nho1 gn1 icb1 vss vss nmos_rvt l=20n nfin=1
Ngp2 gp2 icb2 vbpump vdd pmos_rvt l=20n nfin=1
Ngn2 gp2 icode2 vbpump vss nmos_rvt l=20n nfin=1
Ngo2 gp2 icode2 vdd vdd pmos_rvt l=20n nfin=1
Nhp2 gn2 icb2 vbd vdd pmos_rvt l=20n nfin=1
Nhn2 gn2 icode2 vbd vss nmos_rvt l=20n nfin=1
Nho2 gn2 icb2 vss vss nmos_rvt l=20n nfin=1
Ngp3 gp3 icb3 vbpump vdd pmos_rvt l=20n nfin=1
Ngn3 gp3 icode3 vbpump vss nmos_rvt l=20n nfin=1
Ngo3 gp3 icode3 vdd vdd pmos_rvt l=20n nfin=1
Nhp3 gn3 icb3 vbd vdd pmos_rvt l=20n nfin=1
Nhn3 gn3 icode3 vbd vss nmos_rvt l=20n nfin=1
Nho3 gn3 icb3 vss vss nmos_rvt l=20n nfin=1
Cw_gp0 gp0 0 {cwire}
Cw_gn0 gn0 0 {cwire}
Cw_gp1 gp1 0 {cwire}
Cw_gn1 gn1 0 {cwire}
Cw_gp2 gp2 0 {cwire}
Cw_gn2 gn2 0 {cwire}
Cw_gp3 gp3 0 {cwire}
Cw_gn3 gn3 0 {cwire}

* SOURCE UNITS
* Bit k is 2^k equal units on one resistor of R/2^k, their drains on the bit's own node (xu0 to xu3). The
* resistors drop about 80 mV, which divides the share of each threshold offset by about three and sets the unit by
* the resistor ratio to the pump reference.
Rsp0 vdd sp0 {20k*rscale}
Nps0_0 xu0 gp0 sp0 vdd pmos_rvt l=160n nfin=100 $ 4 uA unit at 0.04 uA a fin, 100 fins give 3.0% sigma at icode 1 with the whole chain (pump deck, 16 seeds, tt, commit 02c40eb, schematic)
Rsp1 vdd sp1 {10k*rscale}
Nps1_0 xu1 gp1 sp1 vdd pmos_rvt l=160n nfin=100
Nps1_1 xu1 gp1 sp1 vdd pmos_rvt l=160n nfin=100
Rsp2 vdd sp2 {5k*rscale}
Nps2_0 xu2 gp2 sp2 vdd pmos_rvt l=160n nfin=100
Nps2_1 xu2 gp2 sp2 vdd pmos_rvt l=160n nfin=100
Nps2_2 xu2 gp2 sp2 vdd pmos_rvt l=160n nfin=100
Nps2_3 xu2 gp2 sp2 vdd pmos_rvt l=160n nfin=100
Rsp3 vdd sp3 {2.5k*rscale}
Nps3_0 xu3 gp3 sp3 vdd pmos_rvt l=160n nfin=100
Nps3_1 xu3 gp3 sp3 vdd pmos_rvt l=160n nfin=100
Nps3_2 xu3 gp3 sp3 vdd pmos_rvt l=160n nfin=100
Nps3_3 xu3 gp3 sp3 vdd pmos_rvt l=160n nfin=100
Nps3_4 xu3 gp3 sp3 vdd pmos_rvt l=160n nfin=100
Nps3_5 xu3 gp3 sp3 vdd pmos_rvt l=160n nfin=100
Nps3_6 xu3 gp3 sp3 vdd pmos_rvt l=160n nfin=100
Nps3_7 xu3 gp3 sp3 vdd pmos_rvt l=160n nfin=100
Cw_sp0 sp0 0 {cwire}
Cw_sp1 sp1 0 {cwire}
Cw_sp2 sp2 0 {cwire}
Cw_sp3 sp3 0 {cwire}

* SINK UNITS
Rsn0 sn0 vss {20k*rscale}
Nns0_0 xd0 gn0 sn0 vss nmos_rvt l=160n nfin=100 $ same as the source unit
Rsn1 sn1 vss {10k*rscale}
Nns1_0 xd1 gn1 sn1 vss nmos_rvt l=160n nfin=100
Nns1_1 xd1 gn1 sn1 vss nmos_rvt l=160n nfin=100
Rsn2 sn2 vss {5k*rscale}
Nns2_0 xd2 gn2 sn2 vss nmos_rvt l=160n nfin=100
Nns2_1 xd2 gn2 sn2 vss nmos_rvt l=160n nfin=100
Nns2_2 xd2 gn2 sn2 vss nmos_rvt l=160n nfin=100
Nns2_3 xd2 gn2 sn2 vss nmos_rvt l=160n nfin=100
Rsn3 sn3 vss {2.5k*rscale}
Nns3_0 xd3 gn3 sn3 vss nmos_rvt l=160n nfin=100
Nns3_1 xd3 gn3 sn3 vss nmos_rvt l=160n nfin=100
Nns3_2 xd3 gn3 sn3 vss nmos_rvt l=160n nfin=100
Nns3_3 xd3 gn3 sn3 vss nmos_rvt l=160n nfin=100
Nns3_4 xd3 gn3 sn3 vss nmos_rvt l=160n nfin=100
Nns3_5 xd3 gn3 sn3 vss nmos_rvt l=160n nfin=100
Nns3_6 xd3 gn3 sn3 vss nmos_rvt l=160n nfin=100
Nns3_7 xd3 gn3 sn3 vss nmos_rvt l=160n nfin=100
Cw_sn0 sn0 0 {cwire}
Cw_sn1 sn1 0 {cwire}
Cw_sn2 sn2 0 {cwire}
Cw_sn3 sn3 0 {cwire}
Cw_xu0 xu0 0 {cwire}
Cw_xd0 xd0 0 {cwire}
Cw_xu1 xu1 0 {cwire}
Cw_xd1 xd1 0 {cwire}
Cw_xu2 xu2 0 {cwire}
Cw_xd2 xd2 0 {cwire}
Cw_xu3 xu3 0 {cwire}
Cw_xd3 xd3 0 {cwire}

* STEERING BUFFERS
* The four bits' gated drivers hang on one buffer a detector output, so the detector's load stays near that of
* the single driver pair it had.
Nbp1_up upx up vdd vdd pmos_rvt l=20n nfin=4
Nbn1_up upx up vss vss nmos_rvt l=20n nfin=4
Nbp2_up upd upx vdd vdd pmos_rvt l=20n nfin=24
Nbn2_up upd upx vss vss nmos_rvt l=20n nfin=24
Cw_upx upx 0 {cwire}
Cw_upd upd 0 {cwire}
Nbp1_upb upbx upb vdd vdd pmos_rvt l=20n nfin=4
Nbn1_upb upbx upb vss vss nmos_rvt l=20n nfin=4
Nbp2_upb upbd upbx vdd vdd pmos_rvt l=20n nfin=24
Nbn2_upb upbd upbx vss vss nmos_rvt l=20n nfin=24
Cw_upbx upbx 0 {cwire}
Cw_upbd upbd 0 {cwire}
Nbp1_dn dnx dn vdd vdd pmos_rvt l=20n nfin=4
Nbn1_dn dnx dn vss vss nmos_rvt l=20n nfin=4
Nbp2_dn dnd dnx vdd vdd pmos_rvt l=20n nfin=24
Nbn2_dn dnd dnx vss vss nmos_rvt l=20n nfin=24
Cw_dnx dnx 0 {cwire}
Cw_dnd dnd 0 {cwire}
Nbp1_dnb dnbx dnb vdd vdd pmos_rvt l=20n nfin=4
Nbn1_dnb dnbx dnb vss vss nmos_rvt l=20n nfin=4
Nbp2_dnb dnbd dnbx vdd vdd pmos_rvt l=20n nfin=24
Nbn2_dnb dnbd dnbx vss vss nmos_rvt l=20n nfin=24
Cw_dnbx dnbx 0 {cwire}
Cw_dnbd dnbd 0 {cwire}

* STEERING DRIVERS
* Each bit steers its own units, and a disabled bit holds its vint switches off and its dump switches on, so only
* the enabled units' drains move onto vint at a comparison and the charge moved with dmp's offset grows with the
* code as the current does. With every drain on one node, 20 fF moved at each comparison, and the follower's
* offset gave -724 to +510 aC over the 16 seeds at icode 1 (tt). A disabled node left floating charged to vdd
* and leaked through its off vint switch, 130 aC a comparison at slow.
* gu1 and gd1 are NAND and NOR gates with the code, gu2 and gd2 NOR and NAND. As in the single drivers the PMOS
* gates fall slowly, so a PMOS switch turns on a little after its partner turns off. The NMOS gates rise and fall
* at one strength. At the window bottom the sink units run near the edge of saturation, and the sink pair's timing
* moves the charge most there: slow gates rising gave +35 aC at slow and -5 aC at fast at icode 1, equal edges
* +24 and -12 aC (static charge deck, nominal, 0.20 V), and slow gates falling +2 and -36 aC with the deck's
* former 1e9 shunt. Bit k's drivers scale with its switches, and the enable devices are four times the side they
* are in series with.
* bit 0
Npgu1_0 gu1_0 upd vdd vdd pmos_rvt l=20n nfin=4
Npgu1e_0 gu1_0 icode0 vdd vdd pmos_rvt l=20n nfin=1
Nngu1_0 gu1_0 upd ngu1_0 vss nmos_rvt l=40n nfin=2
Nngu1e_0 ngu1_0 icode0 vss vss nmos_rvt l=20n nfin=8
Npgu2_0 gu2_0 upbd pgu2_0 vdd pmos_rvt l=20n nfin=4
Npgu2e_0 pgu2_0 icb0 vdd vdd pmos_rvt l=20n nfin=16
Nngu2_0 gu2_0 upbd vss vss nmos_rvt l=40n nfin=2
Nngu2e_0 gu2_0 icb0 vss vss nmos_rvt l=20n nfin=1
Nngd1_0 gd1_0 dnbd vss vss nmos_rvt l=20n nfin=4
Nngd1e_0 gd1_0 icb0 vss vss nmos_rvt l=20n nfin=1
Npgd1_0 gd1_0 dnbd pgd1_0 vdd pmos_rvt l=20n nfin=4
Npgd1e_0 pgd1_0 icb0 vdd vdd pmos_rvt l=20n nfin=16
Nngd2_0 gd2_0 dnd ngd2_0 vss nmos_rvt l=20n nfin=4
Nngd2e_0 ngd2_0 icode0 vss vss nmos_rvt l=20n nfin=16
Npgd2_0 gd2_0 dnd vdd vdd pmos_rvt l=20n nfin=4
Npgd2e_0 gd2_0 icode0 vdd vdd pmos_rvt l=20n nfin=1
Cw_gu1_0 gu1_0 0 {cwire}
Cw_gu2_0 gu2_0 0 {cwire}
Cw_gd1_0 gd1_0 0 {cwire}
Cw_gd2_0 gd2_0 0 {cwire}
Cw_ngu1_0 ngu1_0 0 {cwire}
Cw_pgu2_0 pgu2_0 0 {cwire}
Cw_pgd1_0 pgd1_0 0 {cwire}
Cw_ngd2_0 ngd2_0 0 {cwire}
* bit 1
Npgu1_1 gu1_1 upd vdd vdd pmos_rvt l=20n nfin=8
Npgu1e_1 gu1_1 icode1 vdd vdd pmos_rvt l=20n nfin=1
Nngu1_1 gu1_1 upd ngu1_1 vss nmos_rvt l=40n nfin=4
Nngu1e_1 ngu1_1 icode1 vss vss nmos_rvt l=20n nfin=16
Npgu2_1 gu2_1 upbd pgu2_1 vdd pmos_rvt l=20n nfin=8
Npgu2e_1 pgu2_1 icb1 vdd vdd pmos_rvt l=20n nfin=32
Nngu2_1 gu2_1 upbd vss vss nmos_rvt l=40n nfin=4
Nngu2e_1 gu2_1 icb1 vss vss nmos_rvt l=20n nfin=1
Nngd1_1 gd1_1 dnbd vss vss nmos_rvt l=20n nfin=8
Nngd1e_1 gd1_1 icb1 vss vss nmos_rvt l=20n nfin=1
Npgd1_1 gd1_1 dnbd pgd1_1 vdd pmos_rvt l=20n nfin=8
Npgd1e_1 pgd1_1 icb1 vdd vdd pmos_rvt l=20n nfin=32
Nngd2_1 gd2_1 dnd ngd2_1 vss nmos_rvt l=20n nfin=8
Nngd2e_1 ngd2_1 icode1 vss vss nmos_rvt l=20n nfin=32
Npgd2_1 gd2_1 dnd vdd vdd pmos_rvt l=20n nfin=8
Npgd2e_1 gd2_1 icode1 vdd vdd pmos_rvt l=20n nfin=1
Cw_gu1_1 gu1_1 0 {cwire}
Cw_gu2_1 gu2_1 0 {cwire}
Cw_gd1_1 gd1_1 0 {cwire}
Cw_gd2_1 gd2_1 0 {cwire}
Cw_ngu1_1 ngu1_1 0 {cwire}
Cw_pgu2_1 pgu2_1 0 {cwire}
Cw_pgd1_1 pgd1_1 0 {cwire}
Cw_ngd2_1 ngd2_1 0 {cwire}
* bit 2
Npgu1_2 gu1_2 upd vdd vdd pmos_rvt l=20n nfin=16
Npgu1e_2 gu1_2 icode2 vdd vdd pmos_rvt l=20n nfin=1
Nngu1_2 gu1_2 upd ngu1_2 vss nmos_rvt l=40n nfin=8
Nngu1e_2 ngu1_2 icode2 vss vss nmos_rvt l=20n nfin=32
Npgu2_2 gu2_2 upbd pgu2_2 vdd pmos_rvt l=20n nfin=16
Npgu2e_2 pgu2_2 icb2 vdd vdd pmos_rvt l=20n nfin=64
Nngu2_2 gu2_2 upbd vss vss nmos_rvt l=40n nfin=8
Nngu2e_2 gu2_2 icb2 vss vss nmos_rvt l=20n nfin=1
Nngd1_2 gd1_2 dnbd vss vss nmos_rvt l=20n nfin=16
Nngd1e_2 gd1_2 icb2 vss vss nmos_rvt l=20n nfin=1
Npgd1_2 gd1_2 dnbd pgd1_2 vdd pmos_rvt l=20n nfin=16
Npgd1e_2 pgd1_2 icb2 vdd vdd pmos_rvt l=20n nfin=64
Nngd2_2 gd2_2 dnd ngd2_2 vss nmos_rvt l=20n nfin=16
Nngd2e_2 ngd2_2 icode2 vss vss nmos_rvt l=20n nfin=64
Npgd2_2 gd2_2 dnd vdd vdd pmos_rvt l=20n nfin=16
Npgd2e_2 gd2_2 icode2 vdd vdd pmos_rvt l=20n nfin=1
Cw_gu1_2 gu1_2 0 {cwire}
Cw_gu2_2 gu2_2 0 {cwire}
Cw_gd1_2 gd1_2 0 {cwire}
Cw_gd2_2 gd2_2 0 {cwire}
Cw_ngu1_2 ngu1_2 0 {cwire}
Cw_pgu2_2 pgu2_2 0 {cwire}
Cw_pgd1_2 pgd1_2 0 {cwire}
Cw_ngd2_2 ngd2_2 0 {cwire}
* bit 3
Npgu1_3 gu1_3 upd vdd vdd pmos_rvt l=20n nfin=32
Npgu1e_3 gu1_3 icode3 vdd vdd pmos_rvt l=20n nfin=1
Nngu1_3 gu1_3 upd ngu1_3 vss nmos_rvt l=40n nfin=16
Nngu1e_3 ngu1_3 icode3 vss vss nmos_rvt l=20n nfin=64
Npgu2_3 gu2_3 upbd pgu2_3 vdd pmos_rvt l=20n nfin=32
Npgu2e_3 pgu2_3 icb3 vdd vdd pmos_rvt l=20n nfin=128
Nngu2_3 gu2_3 upbd vss vss nmos_rvt l=40n nfin=16
Nngu2e_3 gu2_3 icb3 vss vss nmos_rvt l=20n nfin=1
Nngd1_3 gd1_3 dnbd vss vss nmos_rvt l=20n nfin=32
Nngd1e_3 gd1_3 icb3 vss vss nmos_rvt l=20n nfin=1
Npgd1_3 gd1_3 dnbd pgd1_3 vdd pmos_rvt l=20n nfin=32
Npgd1e_3 pgd1_3 icb3 vdd vdd pmos_rvt l=20n nfin=128
Nngd2_3 gd2_3 dnd ngd2_3 vss nmos_rvt l=20n nfin=32
Nngd2e_3 ngd2_3 icode3 vss vss nmos_rvt l=20n nfin=128
Npgd2_3 gd2_3 dnd vdd vdd pmos_rvt l=20n nfin=32
Npgd2e_3 gd2_3 icode3 vdd vdd pmos_rvt l=20n nfin=1
Cw_gu1_3 gu1_3 0 {cwire}
Cw_gu2_3 gu2_3 0 {cwire}
Cw_gd1_3 gd1_3 0 {cwire}
Cw_gd2_3 gd2_3 0 {cwire}
Cw_ngu1_3 ngu1_3 0 {cwire}
Cw_pgu2_3 pgu2_3 0 {cwire}
Cw_pgd1_3 pgd1_3 0 {cwire}
Cw_ngd2_3 ngd2_3 0 {cwire}

* STEERING
* Four fins of switch a unit, the density that the single 8-fin pair had at icode 2. Two fins dropped 30 mV at
* 4 uA with 6 mV sigma over the seeds (tt, window centre), which moves straight into the charge, and eight fins
* took the nominal charge at tt from -11 to -31 aC at the window top.
Nsu1_0 vint gu1_0 xu0 vdd pmos_slvt l=20n nfin=4
Nsu2_0 dmp gu2_0 xu0 vdd pmos_slvt l=20n nfin=4
Nsd1_0 vint gd1_0 xd0 vss nmos_slvt l=20n nfin=4
Nsd2_0 dmp gd2_0 xd0 vss nmos_slvt l=20n nfin=4
Nsu1_1 vint gu1_1 xu1 vdd pmos_slvt l=20n nfin=8
Nsu2_1 dmp gu2_1 xu1 vdd pmos_slvt l=20n nfin=8
Nsd1_1 vint gd1_1 xd1 vss nmos_slvt l=20n nfin=8
Nsd2_1 dmp gd2_1 xd1 vss nmos_slvt l=20n nfin=8
Nsu1_2 vint gu1_2 xu2 vdd pmos_slvt l=20n nfin=16
Nsu2_2 dmp gu2_2 xu2 vdd pmos_slvt l=20n nfin=16
Nsd1_2 vint gd1_2 xd2 vss nmos_slvt l=20n nfin=16
Nsd2_2 dmp gd2_2 xd2 vss nmos_slvt l=20n nfin=16
Nsu1_3 vint gu1_3 xu3 vdd pmos_slvt l=20n nfin=32
Nsu2_3 dmp gu2_3 xu3 vdd pmos_slvt l=20n nfin=32
Nsd1_3 vint gd1_3 xd3 vss nmos_slvt l=20n nfin=32
Nsd2_3 dmp gd2_3 xd3 vss nmos_slvt l=20n nfin=32
Cd dmp vss {400f*cscale}
Cw_dmp dmp 0 {cwire}

* DUMP FOLLOWER
* Two stages, so that the input pair and the load mirror see equal drain voltages on both sides. The pair and the
* mirror are sized for offset: about 3 mV sigma at the input against 21 mV with the 8-fin pair and 4-fin mirror.
Nfn0 fn0 vcn vss vss nmos_rvt l=40n nfin=32 $ 8 uA tail, four times the current of the small follower
Nfn1 fo1 vint fn0 vss nmos_slvt l=40n nfin=192 $ 1.4 mV sigma, slvt for vint down to 0.2 V
Nfn2 fa dmp fn0 vss nmos_slvt l=40n nfin=192
Nfn3 fa fa vdd vdd pmos_rvt l=40n nfin=192 $ 1.4 mV sigma, about as much as the pair in weak inversion
Nfn4 fo1 fa vdd vdd pmos_rvt l=40n nfin=192
Nfo dmp fo1 vdd vdd pmos_rvt l=40n nfin=384 $ at the load's density, so fo1 sits at the diode's voltage
Nfs dmp vcn vss vss nmos_rvt l=40n nfin=32 $ sinks the source's excess over the sink when both are idle, up to 8 uA
Cc fo1 dmp {400f*cscale} $ Miller, scaled with the pair's gm to keep the small follower's bandwidth
Cw_fn0 fn0 0 {cwire}
Cw_fa fa 0 {cwire}
Cw_fo1 fo1 0 {cwire}

* INTEGRATING CAPACITOR
Ci vint vss {16p*cscale}

* PRESET
Nppi presetb preset vdd vdd pmos_rvt l=20n nfin=1 $ static
Nnpi presetb preset vss vss nmos_rvt l=20n nfin=1
Npp vint presetb vref vdd pmos_slvt l=20n nfin=16 $ widened with Ci
Nnp vint preset vref vss nmos_slvt l=20n nfin=16
Cw_presetb presetb 0 {cwire}
.ends
