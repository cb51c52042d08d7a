.subckt pump_proportional vdd vss up upb dn dnb vbpump pcode0 pcode1 pcode2 pcode3 pump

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

* MIRROR GATE SWITCHES
* A disabled bit has its mirror gate tied to the rail. Turning off the slvt cascode instead would leave microamps of leakage at 125 C.
* Minimum size, they carry no current
Ngp0 gp0 pcb0 vbl vdd pmos_rvt l=20n nfin=1
Ngn0 gp0 pcode0 vbl vss nmos_rvt l=20n nfin=1
Ngo0 gp0 pcode0 vdd vdd pmos_rvt l=20n nfin=1
Nhp0 gn0 pcb0 vbd vdd pmos_rvt l=20n nfin=1
Nhn0 gn0 pcode0 vbd vss nmos_rvt l=20n nfin=1
Nho0 gn0 pcb0 vss vss nmos_rvt l=20n nfin=1
Ngp1 gp1 pcb1 vbl vdd pmos_rvt l=20n nfin=1
Ngn1 gp1 pcode1 vbl vss nmos_rvt l=20n nfin=1
Ngo1 gp1 pcode1 vdd vdd pmos_rvt l=20n nfin=1
Nhp1 gn1 pcb1 vbd vdd pmos_rvt l=20n nfin=1
Nhn1 gn1 pcode1 vbd vss nmos_rvt l=20n nfin=1
Nho1 gn1 pcb1 vss vss nmos_rvt l=20n nfin=1
Ngp2 gp2 pcb2 vbl vdd pmos_rvt l=20n nfin=1
Ngn2 gp2 pcode2 vbl vss nmos_rvt l=20n nfin=1
Ngo2 gp2 pcode2 vdd vdd pmos_rvt l=20n nfin=1
Nhp2 gn2 pcb2 vbd vdd pmos_rvt l=20n nfin=1
Nhn2 gn2 pcode2 vbd vss nmos_rvt l=20n nfin=1
Nho2 gn2 pcb2 vss vss nmos_rvt l=20n nfin=1
Ngp3 gp3 pcb3 vbl vdd pmos_rvt l=20n nfin=1
Ngn3 gp3 pcode3 vbl vss nmos_rvt l=20n nfin=1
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

* SOURCE MIRRORS
Nps0 sp0 gp0 vdd vdd pmos_rvt l=40n nfin=10 $ 5 uA LSB at 0.5 uA a fin, binary above
Npc0 xu vcp sp0 vdd pmos_slvt l=40n nfin=10 $ cascodes at the mirror density
Nps1 sp1 gp1 vdd vdd pmos_rvt l=40n nfin=20
Npc1 xu vcp sp1 vdd pmos_slvt l=40n nfin=20
Nps2 sp2 gp2 vdd vdd pmos_rvt l=40n nfin=40
Npc2 xu vcp sp2 vdd pmos_slvt l=40n nfin=40
Nps3 sp3 gp3 vdd vdd pmos_rvt l=40n nfin=80
Npc3 xu vcp sp3 vdd pmos_slvt l=40n nfin=80
Cw_sp0 sp0 0 {cwire}
Cw_sp1 sp1 0 {cwire}
Cw_sp2 sp2 0 {cwire}
Cw_sp3 sp3 0 {cwire}
Cw_xu xu 0 {cwire}

* SINK MIRRORS
* Same fins as the source mirrors
Nns0 sn0 gn0 vss vss nmos_rvt l=40n nfin=10
Nnc0 xd vcn sn0 vss nmos_slvt l=40n nfin=10
Nns1 sn1 gn1 vss vss nmos_rvt l=40n nfin=20
Nnc1 xd vcn sn1 vss nmos_slvt l=40n nfin=20
Nns2 sn2 gn2 vss vss nmos_rvt l=40n nfin=40
Nnc2 xd vcn sn2 vss nmos_slvt l=40n nfin=40
Nns3 sn3 gn3 vss vss nmos_rvt l=40n nfin=80
Nnc3 xd vcn sn3 vss nmos_slvt l=40n nfin=80
Cw_sn0 sn0 0 {cwire}
Cw_sn1 sn1 0 {cwire}
Cw_sn2 sn2 0 {cwire}
Cw_sn3 sn3 0 {cwire}
Cw_xd xd 0 {cwire}

* STEERING
* An idle pump runs its current into a diode that sits near vrefp at 50 uA, so xu and xd move little when a pump switches. What they still move adds a fixed charge per cycle, which only offsets vprop.
Nsu1 pump upb xu vdd pmos_slvt l=20n nfin=32 $ about 20 mV drop at 50 uA, so the cascode keeps its headroom
Nsu2 du up xu vdd pmos_slvt l=20n nfin=32
Nsd1 pump dn xd vss nmos_slvt l=20n nfin=20 $ same drop as nsu1
Nsd2 dd dnb xd vss nmos_slvt l=20n nfin=20
Nud du du vss vss nmos_rvt l=20n nfin=48 $ sits near vrefp at the nominal 50 uA
Ndd dd dd vdd vdd pmos_rvt l=20n nfin=48 $ sits near vrefp at 50 uA
Cw_du du 0 {cwire}
Cw_dd dd 0 {cwire}
.ends
