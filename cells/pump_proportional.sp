.subckt pump_proportional vdd vss up upb dn dnb vbpump pcode0 pcode1 pcode2 pcode3 pump

* SINK REFERENCE
* A copy of the pump reference feeds a degenerated NMOS diode for the sink units. Both run at the units'
* current density with the same drop across their resistors, so the resistor ratio sets the sink unit.
Rpb vdd pbs {4k*rscale}
Npb vbd vbpump pbs vdd pmos_rvt l=160n nfin=500 $ 4 units of current, so its offset is small beside a unit's
Nnd vbd vbd nds vss nmos_rvt l=160n nfin=500 $ same as Npb
Rnd nds vss {4k*rscale}
Cw_pbs pbs 0 {cwire}
Cw_vbd vbd 0 {cwire}
Cw_nds nds 0 {cwire}

* CODE INVERTERS
* Minimum size, the code bits are static
Npi0 pcb0 pcode0 vdd vdd pmos_rvt l=20n nfin=1
Nni0 pcb0 pcode0 vss vss nmos_rvt l=20n nfin=1
Npi1 pcb1 pcode1 vdd vdd pmos_rvt l=20n nfin=1
Nni1 pcb1 pcode1 vss vss nmos_rvt l=20n nfin=1
Npi2 pcb2 pcode2 vdd vdd pmos_rvt l=20n nfin=1
Nni2 pcb2 pcode2 vss vss nmos_rvt l=20n nfin=1
Npi3 pcb3 pcode3 vdd vdd pmos_rvt l=20n nfin=1
Nni3 pcb3 pcode3 vss vss nmos_rvt l=20n nfin=1
Cw_pcb0 pcb0 0 {cwire}
Cw_pcb1 pcb1 0 {cwire}
Cw_pcb2 pcb2 0 {cwire}
Cw_pcb3 pcb3 0 {cwire}

* UNIT GATE SWITCHES
* A disabled bit has its unit gates tied to the rail, so its units carry no current and leave xu and xd alone.
* Minimum size, they carry no current
Ngp0 gp0 pcb0 vbpump vdd pmos_rvt l=20n nfin=1
Ngn0 gp0 pcode0 vbpump vss nmos_rvt l=20n nfin=1
Ngo0 gp0 pcode0 vdd vdd pmos_rvt l=20n nfin=1
Nhp0 gn0 pcb0 vbd vdd pmos_rvt l=20n nfin=1
Nhn0 gn0 pcode0 vbd vss nmos_rvt l=20n nfin=1
Nho0 gn0 pcb0 vss vss nmos_rvt l=20n nfin=1
Ngp1 gp1 pcb1 vbpump vdd pmos_rvt l=20n nfin=1
Ngn1 gp1 pcode1 vbpump vss nmos_rvt l=20n nfin=1
Ngo1 gp1 pcode1 vdd vdd pmos_rvt l=20n nfin=1
Nhp1 gn1 pcb1 vbd vdd pmos_rvt l=20n nfin=1
Nhn1 gn1 pcode1 vbd vss nmos_rvt l=20n nfin=1
Nho1 gn1 pcb1 vss vss nmos_rvt l=20n nfin=1
Ngp2 gp2 pcb2 vbpump vdd pmos_rvt l=20n nfin=1
Ngn2 gp2 pcode2 vbpump vss nmos_rvt l=20n nfin=1
Ngo2 gp2 pcode2 vdd vdd pmos_rvt l=20n nfin=1
Nhp2 gn2 pcb2 vbd vdd pmos_rvt l=20n nfin=1
Nhn2 gn2 pcode2 vbd vss nmos_rvt l=20n nfin=1
Nho2 gn2 pcb2 vss vss nmos_rvt l=20n nfin=1
Ngp3 gp3 pcb3 vbpump vdd pmos_rvt l=20n nfin=1
Ngn3 gp3 pcode3 vbpump vss nmos_rvt l=20n nfin=1
Ngo3 gp3 pcode3 vdd vdd pmos_rvt l=20n nfin=1
Nhp3 gn3 pcb3 vbd vdd pmos_rvt l=20n nfin=1
Nhn3 gn3 pcode3 vbd vss nmos_rvt l=20n nfin=1
Nho3 gn3 pcb3 vss vss nmos_rvt l=20n nfin=1
Cw_gp0 gp0 0 {cwire}
Cw_gn0 gn0 0 {cwire}
Cw_gp1 gp1 0 {cwire}
Cw_gn1 gn1 0 {cwire}
Cw_gp2 gp2 0 {cwire}
Cw_gn2 gn2 0 {cwire}
Cw_gp3 gp3 0 {cwire}
Cw_gn3 gn3 0 {cwire}

* SOURCE UNITS
* Bit k is 2^k equal units on one resistor of R/2^k, as in the integral pump.
Rsp0 vdd sp0 {16k*rscale}
Nps0_0 xu gp0 sp0 vdd pmos_rvt l=160n nfin=125 $ 5 uA unit at 0.04 uA a fin
Rsp1 vdd sp1 {8k*rscale}
Nps1_0 xu gp1 sp1 vdd pmos_rvt l=160n nfin=125
Nps1_1 xu gp1 sp1 vdd pmos_rvt l=160n nfin=125
Rsp2 vdd sp2 {4k*rscale}
Nps2_0 xu gp2 sp2 vdd pmos_rvt l=160n nfin=125
Nps2_1 xu gp2 sp2 vdd pmos_rvt l=160n nfin=125
Nps2_2 xu gp2 sp2 vdd pmos_rvt l=160n nfin=125
Nps2_3 xu gp2 sp2 vdd pmos_rvt l=160n nfin=125
Rsp3 vdd sp3 {2k*rscale}
Nps3_0 xu gp3 sp3 vdd pmos_rvt l=160n nfin=125
Nps3_1 xu gp3 sp3 vdd pmos_rvt l=160n nfin=125
Nps3_2 xu gp3 sp3 vdd pmos_rvt l=160n nfin=125
Nps3_3 xu gp3 sp3 vdd pmos_rvt l=160n nfin=125
Nps3_4 xu gp3 sp3 vdd pmos_rvt l=160n nfin=125
Nps3_5 xu gp3 sp3 vdd pmos_rvt l=160n nfin=125
Nps3_6 xu gp3 sp3 vdd pmos_rvt l=160n nfin=125
Nps3_7 xu gp3 sp3 vdd pmos_rvt l=160n nfin=125
Cw_sp0 sp0 0 {cwire}
Cw_sp1 sp1 0 {cwire}
Cw_sp2 sp2 0 {cwire}
Cw_sp3 sp3 0 {cwire}

* SINK UNITS
Rsn0 sn0 vss {16k*rscale}
Nns0_0 xd gn0 sn0 vss nmos_rvt l=160n nfin=125 $ same as the source unit
Rsn1 sn1 vss {8k*rscale}
Nns1_0 xd gn1 sn1 vss nmos_rvt l=160n nfin=125
Nns1_1 xd gn1 sn1 vss nmos_rvt l=160n nfin=125
Rsn2 sn2 vss {4k*rscale}
Nns2_0 xd gn2 sn2 vss nmos_rvt l=160n nfin=125
Nns2_1 xd gn2 sn2 vss nmos_rvt l=160n nfin=125
Nns2_2 xd gn2 sn2 vss nmos_rvt l=160n nfin=125
Nns2_3 xd gn2 sn2 vss nmos_rvt l=160n nfin=125
Rsn3 sn3 vss {2k*rscale}
Nns3_0 xd gn3 sn3 vss nmos_rvt l=160n nfin=125
Nns3_1 xd gn3 sn3 vss nmos_rvt l=160n nfin=125
Nns3_2 xd gn3 sn3 vss nmos_rvt l=160n nfin=125
Nns3_3 xd gn3 sn3 vss nmos_rvt l=160n nfin=125
Nns3_4 xd gn3 sn3 vss nmos_rvt l=160n nfin=125
Nns3_5 xd gn3 sn3 vss nmos_rvt l=160n nfin=125
Nns3_6 xd gn3 sn3 vss nmos_rvt l=160n nfin=125
Nns3_7 xd gn3 sn3 vss nmos_rvt l=160n nfin=125
Cw_sn0 sn0 0 {cwire}
Cw_sn1 sn1 0 {cwire}
Cw_sn2 sn2 0 {cwire}
Cw_sn3 sn3 0 {cwire}
Cw_xu xu 0 {cwire}
Cw_xd xd 0 {cwire}

* STEERING
* An idle pump runs its current into a source follower, which holds xu or xd at a low impedance while it is steered
* away from the pump node and recovers within a fraction of a period after each pulse. A slow servo sets each
* follower's gate so that its source sits at the pump node's voltage: a fixed diode voltage here passed its
* difference from the pump node times the capacitance of xu or xd, about 1 fC a comparison at tt, and one follower
* amplifier on a shared dump node recovered too slowly after wide pulses (doc/failures.rst).
Nsu1 pump upb xu vdd pmos_slvt l=20n nfin=32 $ about 20 mV drop at 50 uA
Nsu2 du up xu vdd pmos_slvt l=20n nfin=32
Nsd1 pump dn xd vss nmos_slvt l=20n nfin=20 $ same drop as nsu1
Nsd2 dd dnb xd vss nmos_slvt l=20n nfin=20
Nud vss gu du vdd pmos_slvt l=20n nfin=48 $ PMOS follower sinks the idle source current, 1/gm like the former diode
Ndd vdd gd dd vss nmos_slvt l=20n nfin=48 $ NMOS follower sources the idle sink current
Cw_du du 0 {cwire}
Cw_dd dd 0 {cwire}

* SERVO BIAS
* 1 uA tails from small copies of the pump reference
Rb1 vdd pb1 {80k*rscale}
Npb1 vcn vbpump pb1 vdd pmos_rvt l=160n nfin=25 $ 1 uA, at the units' density
Nnb1 vcn vcn vss vss nmos_rvt l=40n nfin=4 $ 0.25 uA a fin
Rb2 vdd pb2 {80k*rscale}
Npb2 st1 vbpump pb2 vdd pmos_rvt l=160n nfin=25 $ 1 uA tail of the source side's servo
Cw_pb1 pb1 0 {cwire}
Cw_vcn vcn 0 {cwire}
Cw_pb2 pb2 0 {cwire}

* SOURCE SIDE SERVO
* A slow one-stage amplifier compares du with the pump node and moves gu, whose capacitor is the loop's only slow pole
* (about 2 MHz of loop gain by hand estimate), so it sets the follower's level over many periods and leaves the pulses to the
* follower. A PMOS pair, since gu sits a PMOS gate-source voltage below the pump node. du above the pump node
* lowers gu.
Nsa1 sa1 pump st1 vdd pmos_slvt l=40n nfin=32 $ input pair at 32 fins, 5 mV sigma each; its offset only moves vprop
Nsa2 gu du st1 vdd pmos_slvt l=40n nfin=32
Nsl1 sa1 sa1 vss vss nmos_rvt l=40n nfin=32 $ load at the pair's size, so its offset is no larger
Nsl2 gu sa1 vss vss nmos_rvt l=40n nfin=32
Cgu gu vss {1p*cscale} $ the servo's dominant pole
Cw_st1 st1 0 {cwire}
Cw_sa1 sa1 0 {cwire}
Cw_gu gu 0 {cwire}

* SINK SIDE SERVO
* As the source side, with an NMOS pair, since gd sits an NMOS gate-source voltage above the pump node. dd above the
* pump node lowers gd.
Nst2 st2 vcn vss vss nmos_rvt l=40n nfin=4 $ 1 uA tail
Nsb1 sb1 pump st2 vss nmos_slvt l=40n nfin=32
Nsb2 gd dd st2 vss nmos_slvt l=40n nfin=32
Nsm1 sb1 sb1 vdd vdd pmos_rvt l=40n nfin=32
Nsm2 gd sb1 vdd vdd pmos_rvt l=40n nfin=32
Cgd gd vss {1p*cscale} $ the servo's dominant pole
Cw_st2 st2 0 {cwire}
Cw_sb1 sb1 0 {cwire}
Cw_gd gd 0 {cwire}
.ends
