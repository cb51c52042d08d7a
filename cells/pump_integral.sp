.subckt pump_integral vdd vss up upb dn dnb vbpump icode0 icode1 icode2 icode3 preset vref vint

* CASCODE BIAS
* The slvt cascodes sit on rvt diodes, which leaves about 0.12 V across every mirror device and keeps the cascodes saturated over nearly all of the output window.
Npb1 vcn vbpump vdd vdd pmos_rvt l=40n nfin=4 $ 4 uA copy of the pump unit
Nnb1 vcn vcn vss vss nmos_rvt l=40n nfin=16 $ low density lowers vcn for sink headroom
Nnb2 vcp vcn vss vss nmos_rvt l=40n nfin=16 $ matches nb1
Npb2 vcp vcp vdd vdd pmos_rvt l=40n nfin=6 $ sets the source mirror drop
Cw_vcn vcn 0 {cwire}
Cw_vcp vcp 0 {cwire}

* SOURCE REFERENCE
* The source mirrors take their gate from a local cascoded diode rather than vbpump, because at 0.12 V across them they would carry 12 % less than the bias diode.
Nnb3 vbl vcn vss vss nmos_rvt l=40n nfin=16 $ matches nb1
Npl1 pl1 vbl vdd vdd pmos_rvt l=40n nfin=8 $ 0.5 uA a fin like the outputs, deep weak inversion saturates earlier
Npl2 vbl vcp pl1 vdd pmos_slvt l=40n nfin=8
Cw_vbl vbl 0 {cwire}
Cw_pl1 pl1 0 {cwire}

* SINK REFERENCE
* A cascoded copy of the source current feeds a cascoded NMOS diode, so the sink mirrors copy the source current at the same drain voltages.
Npr1 pr1 vbl vdd vdd pmos_rvt l=40n nfin=8 $ same density as the outputs
Npr2 vbd vcp pr1 vdd pmos_slvt l=40n nfin=8
Nnr2 vbd vcn nr1 vss nmos_slvt l=40n nfin=8
Nnr1 nr1 vbd vss vss nmos_rvt l=40n nfin=8
Cw_pr1 pr1 0 {cwire}
Cw_vbd vbd 0 {cwire}
Cw_nr1 nr1 0 {cwire}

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

* MIRROR GATE SWITCHES
* A disabled bit has its mirror gate tied to the rail. Turning off the slvt cascode instead would leave up to 0.5 uA of leakage at 125 C.
* Minimum size, they carry no current
Ngp0 gp0 icb0 vbl vdd pmos_rvt l=20n nfin=1
Ngn0 gp0 icode0 vbl vss nmos_rvt l=20n nfin=1
Ngo0 gp0 icode0 vdd vdd pmos_rvt l=20n nfin=1
Nhp0 gn0 icb0 vbd vdd pmos_rvt l=20n nfin=1
Nhn0 gn0 icode0 vbd vss nmos_rvt l=20n nfin=1
Nho0 gn0 icb0 vss vss nmos_rvt l=20n nfin=1
Ngp1 gp1 icb1 vbl vdd pmos_rvt l=20n nfin=1
Ngn1 gp1 icode1 vbl vss nmos_rvt l=20n nfin=1
Ngo1 gp1 icode1 vdd vdd pmos_rvt l=20n nfin=1
Nhp1 gn1 icb1 vbd vdd pmos_rvt l=20n nfin=1
Nhn1 gn1 icode1 vbd vss nmos_rvt l=20n nfin=1
Nho1 gn1 icb1 vss vss nmos_rvt l=20n nfin=1
Ngp2 gp2 icb2 vbl vdd pmos_rvt l=20n nfin=1
Ngn2 gp2 icode2 vbl vss nmos_rvt l=20n nfin=1
Ngo2 gp2 icode2 vdd vdd pmos_rvt l=20n nfin=1
Nhp2 gn2 icb2 vbd vdd pmos_rvt l=20n nfin=1
Nhn2 gn2 icode2 vbd vss nmos_rvt l=20n nfin=1
Nho2 gn2 icb2 vss vss nmos_rvt l=20n nfin=1
Ngp3 gp3 icb3 vbl vdd pmos_rvt l=20n nfin=1
Ngn3 gp3 icode3 vbl vss nmos_rvt l=20n nfin=1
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

* SOURCE MIRRORS
Nps0 sp0 gp0 vdd vdd pmos_rvt l=40n nfin=2 $ 1 uA LSB at 0.5 uA a fin, binary above
Npc0 xu vcp sp0 vdd pmos_slvt l=40n nfin=2 $ cascodes at the mirror density
Nps1 sp1 gp1 vdd vdd pmos_rvt l=40n nfin=4
Npc1 xu vcp sp1 vdd pmos_slvt l=40n nfin=4
Nps2 sp2 gp2 vdd vdd pmos_rvt l=40n nfin=8
Npc2 xu vcp sp2 vdd pmos_slvt l=40n nfin=8
Nps3 sp3 gp3 vdd vdd pmos_rvt l=40n nfin=16
Npc3 xu vcp sp3 vdd pmos_slvt l=40n nfin=16
Cw_sp0 sp0 0 {cwire}
Cw_sp1 sp1 0 {cwire}
Cw_sp2 sp2 0 {cwire}
Cw_sp3 sp3 0 {cwire}
Cw_xu xu 0 {cwire}

* SINK MIRRORS
* Same fins as the source mirrors
Nns0 sn0 gn0 vss vss nmos_rvt l=40n nfin=2
Nnc0 xd vcn sn0 vss nmos_slvt l=40n nfin=2
Nns1 sn1 gn1 vss vss nmos_rvt l=40n nfin=4
Nnc1 xd vcn sn1 vss nmos_slvt l=40n nfin=4
Nns2 sn2 gn2 vss vss nmos_rvt l=40n nfin=8
Nnc2 xd vcn sn2 vss nmos_slvt l=40n nfin=8
Nns3 sn3 gn3 vss vss nmos_rvt l=40n nfin=16
Nnc3 xd vcn sn3 vss nmos_slvt l=40n nfin=16
Cw_sn0 sn0 0 {cwire}
Cw_sn1 sn1 0 {cwire}
Cw_sn2 sn2 0 {cwire}
Cw_sn3 sn3 0 {cwire}
Cw_xd xd 0 {cwire}

* STEERING DRIVERS
* Each switch of a pair has its own inverter from the opposite detector output, so the two gates of a pair cross at the mean arrival of up and upb (dn and dnb), whatever their skew.
* The PMOS pair's gates fall slowly and the NMOS pair's rise slowly, so a pair turns on its idle switch a little after the other turns off. Of the skews tried this left the least charge on vint.
Npgu1 gu1 up vdd vdd pmos_rvt l=20n nfin=2 $ every gate sees one 4-fin switch and its wire
Nngu1 gu1 up vss vss nmos_rvt l=40n nfin=1 $ weak side
Npgu2 gu2 upb vdd vdd pmos_rvt l=20n nfin=2
Nngu2 gu2 upb vss vss nmos_rvt l=40n nfin=1
Npgd1 gd1 dnb vdd vdd pmos_rvt l=40n nfin=1
Nngd1 gd1 dnb vss vss nmos_rvt l=20n nfin=2
Npgd2 gd2 dn vdd vdd pmos_rvt l=40n nfin=1
Nngd2 gd2 dn vss vss nmos_rvt l=20n nfin=2
Cw_gu1 gu1 0 {cwire}
Cw_gu2 gu2 0 {cwire}
Cw_gd1 gd1 0 {cwire}
Cw_gd2 gd2 0 {cwire}

* STEERING
* An idle pump runs its current into dmp, which follows vint, so xu and xd do not move when a pump switches. A 2 fF node stepping by 0.1 V would add 0.2 fC, which is worth 40 ps of phase at 5 uA.
Nsu1 vint gu1 xu vdd pmos_slvt l=20n nfin=4 $ kept small, 12 fins turned 2 ps of up to upb skew into 13 ps of phase offset
Nsu2 dmp gu2 xu vdd pmos_slvt l=20n nfin=4
Nsd1 vint gd1 xd vss nmos_slvt l=20n nfin=4
Nsd2 dmp gd2 xd vss nmos_slvt l=20n nfin=4
Cd dmp vss {100f*cscale} $ holds dmp within a few mV while one pump is steered away
Cw_dmp dmp 0 {cwire}

* DUMP FOLLOWER
* Two stages, so that the input pair and the load mirror see equal drain voltages on both sides. The second stage
* runs at the load diode's current density, which holds fo1 within a few mV of the diode's voltage wherever dmp sits in the window.
Nfn0 fn0 vcn vss vss nmos_rvt l=40n nfin=8 $ 2 uA tail
Nfn1 fo1 vint fn0 vss nmos_slvt l=40n nfin=8 $ slvt at 0.125 uA a fin for vint down to 0.2 V, where the tail has 40 to 90 mV
Nfn2 fa dmp fn0 vss nmos_slvt l=40n nfin=8
Nfn3 fa fa vdd vdd pmos_rvt l=40n nfin=4
Nfn4 fo1 fa vdd vdd pmos_rvt l=40n nfin=4
Nfo dmp fo1 vdd vdd pmos_rvt l=40n nfin=8 $ 2 uA at the load's density
Nfs dmp vcn vss vss nmos_rvt l=40n nfin=8 $ matches the tail
Cc fo1 dmp {100f*cscale} $ Miller, puts the dominant pole on fo1 against the 100 fF on dmp
Cw_fn0 fn0 0 {cwire}
Cw_fa fa 0 {cwire}
Cw_fo1 fo1 0 {cwire}

* INTEGRATING CAPACITOR
Ci vint vss {4p*cscale}

* PRESET
Nppi presetb preset vdd vdd pmos_rvt l=20n nfin=1 $ static
Nnpi presetb preset vss vss nmos_rvt l=20n nfin=1
Npp vint presetb vref vdd pmos_slvt l=20n nfin=4 $ settles to 1 mV in 45 ns on 4.8 pF at the slow corner
Nnp vint preset vref vss nmos_slvt l=20n nfin=4
Cw_presetb presetb 0 {cwire}
.ends
