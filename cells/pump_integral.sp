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
* A disabled bit has its unit gates tied to the rail, so its units carry no current and leave xu and xd alone.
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
* Bit k is 2^k equal units on one resistor of R/2^k. The resistors drop about 80 mV, which divides the share
* of each threshold offset by about three and sets the unit by the resistor ratio to the pump reference.
Rsp0 vdd sp0 {20k*rscale}
Nps0_0 xu gp0 sp0 vdd pmos_rvt l=160n nfin=100 $ 4 uA unit at 0.04 uA a fin, 100 fins give 3.0% sigma at icode 1 with the whole chain (pump deck, 16 seeds, tt, commit 02c40eb, schematic)
Rsp1 vdd sp1 {10k*rscale}
Nps1_0 xu gp1 sp1 vdd pmos_rvt l=160n nfin=100
Nps1_1 xu gp1 sp1 vdd pmos_rvt l=160n nfin=100
Rsp2 vdd sp2 {5k*rscale}
Nps2_0 xu gp2 sp2 vdd pmos_rvt l=160n nfin=100
Nps2_1 xu gp2 sp2 vdd pmos_rvt l=160n nfin=100
Nps2_2 xu gp2 sp2 vdd pmos_rvt l=160n nfin=100
Nps2_3 xu gp2 sp2 vdd pmos_rvt l=160n nfin=100
Rsp3 vdd sp3 {2.5k*rscale}
Nps3_0 xu gp3 sp3 vdd pmos_rvt l=160n nfin=100
Nps3_1 xu gp3 sp3 vdd pmos_rvt l=160n nfin=100
Nps3_2 xu gp3 sp3 vdd pmos_rvt l=160n nfin=100
Nps3_3 xu gp3 sp3 vdd pmos_rvt l=160n nfin=100
Nps3_4 xu gp3 sp3 vdd pmos_rvt l=160n nfin=100
Nps3_5 xu gp3 sp3 vdd pmos_rvt l=160n nfin=100
Nps3_6 xu gp3 sp3 vdd pmos_rvt l=160n nfin=100
Nps3_7 xu gp3 sp3 vdd pmos_rvt l=160n nfin=100
Cw_sp0 sp0 0 {cwire}
Cw_sp1 sp1 0 {cwire}
Cw_sp2 sp2 0 {cwire}
Cw_sp3 sp3 0 {cwire}

* SINK UNITS
Rsn0 sn0 vss {20k*rscale}
Nns0_0 xd gn0 sn0 vss nmos_rvt l=160n nfin=100 $ same as the source unit
Rsn1 sn1 vss {10k*rscale}
Nns1_0 xd gn1 sn1 vss nmos_rvt l=160n nfin=100
Nns1_1 xd gn1 sn1 vss nmos_rvt l=160n nfin=100
Rsn2 sn2 vss {5k*rscale}
Nns2_0 xd gn2 sn2 vss nmos_rvt l=160n nfin=100
Nns2_1 xd gn2 sn2 vss nmos_rvt l=160n nfin=100
Nns2_2 xd gn2 sn2 vss nmos_rvt l=160n nfin=100
Nns2_3 xd gn2 sn2 vss nmos_rvt l=160n nfin=100
Rsn3 sn3 vss {2.5k*rscale}
Nns3_0 xd gn3 sn3 vss nmos_rvt l=160n nfin=100
Nns3_1 xd gn3 sn3 vss nmos_rvt l=160n nfin=100
Nns3_2 xd gn3 sn3 vss nmos_rvt l=160n nfin=100
Nns3_3 xd gn3 sn3 vss nmos_rvt l=160n nfin=100
Nns3_4 xd gn3 sn3 vss nmos_rvt l=160n nfin=100
Nns3_5 xd gn3 sn3 vss nmos_rvt l=160n nfin=100
Nns3_6 xd gn3 sn3 vss nmos_rvt l=160n nfin=100
Nns3_7 xd gn3 sn3 vss nmos_rvt l=160n nfin=100
Cw_sn0 sn0 0 {cwire}
Cw_sn1 sn1 0 {cwire}
Cw_sn2 sn2 0 {cwire}
Cw_sn3 sn3 0 {cwire}
Cw_xu xu 0 {cwire}
Cw_xd xd 0 {cwire}

* STEERING DRIVERS
* Each switch of a pair has its own inverter from the opposite detector output, so the two gates of a pair cross at the mean arrival of up and upb (dn and dnb), whatever their skew.
* The PMOS pair's gates fall slowly and the NMOS pair's rise slowly, so a pair turns on its idle switch a little after the other turns off. Of the skews tried this left the least charge on vint.
Npgu1 gu1 up vdd vdd pmos_rvt l=20n nfin=4 $ every gate sees one 8-fin switch and its wire, drivers scaled with the switches
Nngu1 gu1 up vss vss nmos_rvt l=40n nfin=2 $ weak side
Npgu2 gu2 upb vdd vdd pmos_rvt l=20n nfin=4
Nngu2 gu2 upb vss vss nmos_rvt l=40n nfin=2
Npgd1 gd1 dnb vdd vdd pmos_rvt l=40n nfin=2
Nngd1 gd1 dnb vss vss nmos_rvt l=20n nfin=4
Npgd2 gd2 dn vdd vdd pmos_rvt l=40n nfin=2
Nngd2 gd2 dn vss vss nmos_rvt l=20n nfin=4
Cw_gu1 gu1 0 {cwire}
Cw_gu2 gu2 0 {cwire}
Cw_gd1 gd1 0 {cwire}
Cw_gd2 gd2 0 {cwire}

* STEERING
* An idle pump runs its current into dmp, which follows vint, so xu and xd do not move when a pump switches.
Nsu1 vint gu1 xu vdd pmos_slvt l=20n nfin=8 $ 12 uA drops 75 mV with fast and 140 mV with slow transistors, nominal passives (pump deck, schematic, commit 02c40eb); wider adds switch charge
Nsu2 dmp gu2 xu vdd pmos_slvt l=20n nfin=8
Nsd1 vint gd1 xd vss nmos_slvt l=20n nfin=8
Nsd2 dmp gd2 xd vss nmos_slvt l=20n nfin=8
Cd dmp vss {400f*cscale} $ holds dmp within about 10 mV while 60 uA is steered away for a reset width
Cw_dmp dmp 0 {cwire}

* DUMP FOLLOWER
* Two stages, so that the input pair and the load mirror see equal drain voltages on both sides. The second stage
* runs at the load diode's current density, which holds fo1 within a few mV of the diode's voltage wherever dmp sits in the window.
Nfn0 fn0 vcn vss vss nmos_rvt l=40n nfin=8 $ 2 uA tail
Nfn1 fo1 vint fn0 vss nmos_slvt l=40n nfin=8 $ slvt at 0.125 uA a fin for vint down to 0.2 V, where the tail has 40 to 90 mV
Nfn2 fa dmp fn0 vss nmos_slvt l=40n nfin=8
Nfn3 fa fa vdd vdd pmos_rvt l=40n nfin=4
Nfn4 fo1 fa vdd vdd pmos_rvt l=40n nfin=4
Nfo dmp fo1 vdd vdd pmos_rvt l=40n nfin=32 $ at the load's density
Nfs dmp vcn vss vss nmos_rvt l=40n nfin=32 $ sinks the source's excess over the sink when both are idle, up to 8 uA
Cc fo1 dmp {100f*cscale} $ Miller, puts the dominant pole on fo1 against the capacitance on dmp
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
