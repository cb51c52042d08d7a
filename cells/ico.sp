.subckt ico vdd vss ictl enable ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7

* INPUT DIODE
Nin ictl ictl vss vss nmos_lvt l=40n nfin=256  $ keeps ictl within 0.2 to 0.45 V from 0.25 mA in FF to 2.2 mA in SS

* GATE LINE SWITCH
* The starver gates are cut from ictl and grounded while enable is low, so every ring inverter is off and the hold
* switches set the taps without contention. The pass gate carries no DC current.
Npassn vcn enable ictl vss nmos_slvt l=20n nfin=16  $ wide for a gate-line pole above 1 GHz
Npassp vcn enableb ictl vdd pmos_slvt l=20n nfin=16  $ conducts at the top of the ictl range
Noffn vcn enableb vss vss nmos_rvt l=20n nfin=2  $ only discharges the gate net
Cw_vcn vcn 0 {cwire}

* PMOS BIAS
Ncopy vcp vcn vss vss nmos_lvt l=40n nfin=128  $ half of ictl, sets how fast vcp settles at start
Npdiode vcp vcp vdd vdd pmos_lvt l=40n nfin=128  $ sets vcp for the PMOS starvers
Noffp vcp enable vdd vdd pmos_rvt l=20n nfin=2  $ only charges the gate net
Cw_vcp vcp 0 {cwire}

* ENABLE INVERTER
Npen enableb enable vdd vdd pmos_rvt l=20n nfin=4  $ static, drives 34 fins of switch gates
Nnen enableb enable vss vss nmos_rvt l=20n nfin=4  $ static, drives 34 fins of switch gates
Cw_enableb enableb 0 {cwire}

* RING
* Every tap lags its driving tap by 5/8 of a period, so the chain runs ring0, 5, 2, 7, 4, 1, 6, 3 and back to ring0.
* Each inverter has its own starvers (sources top<k> and bottom<k> for the inverter that drives ring<k>).

* STAGE 1
Nptop5 top5 vcp vdd vdd pmos_lvt l=40n nfin=216  $ peak current 0.84 x ictl, 40 nm for flicker noise
Npinv5 ring5 ring0 top5 vdd pmos_lvt l=40n nfin=192  $ node charge sets ring noise, 40 nm for flicker noise
Nninv5 ring5 ring0 bottom5 vss nmos_lvt l=40n nfin=192  $ node charge sets ring noise, 40 nm for flicker noise
Nnbottom5 bottom5 vcn vss vss nmos_lvt l=40n nfin=216  $ peak current 0.84 x ictl, 40 nm for flicker noise
Cw_top5 top5 0 {cwire}
Cw_bottom5 bottom5 0 {cwire}

Nptop1 top1 vcp vdd vdd pmos_lvt l=40n nfin=216  $ peak current 0.84 x ictl, 40 nm for flicker noise
Npinv1 ring1 ring4 top1 vdd pmos_lvt l=40n nfin=192  $ node charge sets ring noise, 40 nm for flicker noise
Nninv1 ring1 ring4 bottom1 vss nmos_lvt l=40n nfin=192  $ node charge sets ring noise, 40 nm for flicker noise
Nnbottom1 bottom1 vcn vss vss nmos_lvt l=40n nfin=216  $ peak current 0.84 x ictl, 40 nm for flicker noise
Cw_top1 top1 0 {cwire}
Cw_bottom1 bottom1 0 {cwire}

* STAGE 2
Nptop2 top2 vcp vdd vdd pmos_lvt l=40n nfin=216  $ peak current 0.84 x ictl, 40 nm for flicker noise
Npinv2 ring2 ring5 top2 vdd pmos_lvt l=40n nfin=192  $ node charge sets ring noise, 40 nm for flicker noise
Nninv2 ring2 ring5 bottom2 vss nmos_lvt l=40n nfin=192  $ node charge sets ring noise, 40 nm for flicker noise
Nnbottom2 bottom2 vcn vss vss nmos_lvt l=40n nfin=216  $ peak current 0.84 x ictl, 40 nm for flicker noise
Cw_top2 top2 0 {cwire}
Cw_bottom2 bottom2 0 {cwire}

Nptop6 top6 vcp vdd vdd pmos_lvt l=40n nfin=216  $ peak current 0.84 x ictl, 40 nm for flicker noise
Npinv6 ring6 ring1 top6 vdd pmos_lvt l=40n nfin=192  $ node charge sets ring noise, 40 nm for flicker noise
Nninv6 ring6 ring1 bottom6 vss nmos_lvt l=40n nfin=192  $ node charge sets ring noise, 40 nm for flicker noise
Nnbottom6 bottom6 vcn vss vss nmos_lvt l=40n nfin=216  $ peak current 0.84 x ictl, 40 nm for flicker noise
Cw_top6 top6 0 {cwire}
Cw_bottom6 bottom6 0 {cwire}

* STAGE 3
Nptop7 top7 vcp vdd vdd pmos_lvt l=40n nfin=216  $ peak current 0.84 x ictl, 40 nm for flicker noise
Npinv7 ring7 ring2 top7 vdd pmos_lvt l=40n nfin=192  $ node charge sets ring noise, 40 nm for flicker noise
Nninv7 ring7 ring2 bottom7 vss nmos_lvt l=40n nfin=192  $ node charge sets ring noise, 40 nm for flicker noise
Nnbottom7 bottom7 vcn vss vss nmos_lvt l=40n nfin=216  $ peak current 0.84 x ictl, 40 nm for flicker noise
Cw_top7 top7 0 {cwire}
Cw_bottom7 bottom7 0 {cwire}

Nptop3 top3 vcp vdd vdd pmos_lvt l=40n nfin=216  $ peak current 0.84 x ictl, 40 nm for flicker noise
Npinv3 ring3 ring6 top3 vdd pmos_lvt l=40n nfin=192  $ node charge sets ring noise, 40 nm for flicker noise
Nninv3 ring3 ring6 bottom3 vss nmos_lvt l=40n nfin=192  $ node charge sets ring noise, 40 nm for flicker noise
Nnbottom3 bottom3 vcn vss vss nmos_lvt l=40n nfin=216  $ peak current 0.84 x ictl, 40 nm for flicker noise
Cw_top3 top3 0 {cwire}
Cw_bottom3 bottom3 0 {cwire}

* STAGE 4
Nptop4 top4 vcp vdd vdd pmos_lvt l=40n nfin=216  $ peak current 0.84 x ictl, 40 nm for flicker noise
Npinv4 ring4 ring7 top4 vdd pmos_lvt l=40n nfin=192  $ node charge sets ring noise, 40 nm for flicker noise
Nninv4 ring4 ring7 bottom4 vss nmos_lvt l=40n nfin=192  $ node charge sets ring noise, 40 nm for flicker noise
Nnbottom4 bottom4 vcn vss vss nmos_lvt l=40n nfin=216  $ peak current 0.84 x ictl, 40 nm for flicker noise
Cw_top4 top4 0 {cwire}
Cw_bottom4 bottom4 0 {cwire}

Nptop0 top0 vcp vdd vdd pmos_lvt l=40n nfin=216  $ peak current 0.84 x ictl, 40 nm for flicker noise
Npinv0 ring0 ring3 top0 vdd pmos_lvt l=40n nfin=192  $ node charge sets ring noise, 40 nm for flicker noise
Nninv0 ring0 ring3 bottom0 vss nmos_lvt l=40n nfin=192  $ node charge sets ring noise, 40 nm for flicker noise
Nnbottom0 bottom0 vcn vss vss nmos_lvt l=40n nfin=216  $ peak current 0.84 x ictl, 40 nm for flicker noise
Cw_top0 top0 0 {cwire}
Cw_bottom0 bottom0 0 {cwire}

* LATCHES
* Each latch is starved like the ring at a quarter of its strength, so it keeps the pair complementary at every
* current without stalling the ring at the bottom of the range.
Nplatch5 ring5 ring1 latchtop5 vdd pmos_lvt l=40n nfin=48  $ quarter of the ring inverter
Nnlatch5 ring5 ring1 latchbottom5 vss nmos_lvt l=40n nfin=48  $ quarter of the ring inverter
Nplatch1 ring1 ring5 latchtop5 vdd pmos_lvt l=40n nfin=48  $ quarter of the ring inverter
Nnlatch1 ring1 ring5 latchbottom5 vss nmos_lvt l=40n nfin=48  $ quarter of the ring inverter
Nplatchtop5 latchtop5 vcp vdd vdd pmos_lvt l=40n nfin=54  $ quarter of the ring starver
Nnlatchbottom5 latchbottom5 vcn vss vss nmos_lvt l=40n nfin=54  $ quarter of the ring starver
Cw_latchtop5 latchtop5 0 {cwire}
Cw_latchbottom5 latchbottom5 0 {cwire}

Nplatch2 ring2 ring6 latchtop2 vdd pmos_lvt l=40n nfin=48  $ quarter of the ring inverter
Nnlatch2 ring2 ring6 latchbottom2 vss nmos_lvt l=40n nfin=48  $ quarter of the ring inverter
Nplatch6 ring6 ring2 latchtop2 vdd pmos_lvt l=40n nfin=48  $ quarter of the ring inverter
Nnlatch6 ring6 ring2 latchbottom2 vss nmos_lvt l=40n nfin=48  $ quarter of the ring inverter
Nplatchtop2 latchtop2 vcp vdd vdd pmos_lvt l=40n nfin=54  $ quarter of the ring starver
Nnlatchbottom2 latchbottom2 vcn vss vss nmos_lvt l=40n nfin=54  $ quarter of the ring starver
Cw_latchtop2 latchtop2 0 {cwire}
Cw_latchbottom2 latchbottom2 0 {cwire}

Nplatch7 ring7 ring3 latchtop7 vdd pmos_lvt l=40n nfin=48  $ quarter of the ring inverter
Nnlatch7 ring7 ring3 latchbottom7 vss nmos_lvt l=40n nfin=48  $ quarter of the ring inverter
Nplatch3 ring3 ring7 latchtop7 vdd pmos_lvt l=40n nfin=48  $ quarter of the ring inverter
Nnlatch3 ring3 ring7 latchbottom7 vss nmos_lvt l=40n nfin=48  $ quarter of the ring inverter
Nplatchtop7 latchtop7 vcp vdd vdd pmos_lvt l=40n nfin=54  $ quarter of the ring starver
Nnlatchbottom7 latchbottom7 vcn vss vss nmos_lvt l=40n nfin=54  $ quarter of the ring starver
Cw_latchtop7 latchtop7 0 {cwire}
Cw_latchbottom7 latchbottom7 0 {cwire}

Nplatch4 ring4 ring0 latchtop4 vdd pmos_lvt l=40n nfin=48  $ quarter of the ring inverter
Nnlatch4 ring4 ring0 latchbottom4 vss nmos_lvt l=40n nfin=48  $ quarter of the ring inverter
Nplatch0 ring0 ring4 latchtop4 vdd pmos_lvt l=40n nfin=48  $ quarter of the ring inverter
Nnlatch0 ring0 ring4 latchbottom4 vss nmos_lvt l=40n nfin=48  $ quarter of the ring inverter
Nplatchtop4 latchtop4 vcp vdd vdd pmos_lvt l=40n nfin=54  $ quarter of the ring starver
Nnlatchbottom4 latchbottom4 vcn vss vss nmos_lvt l=40n nfin=54  $ quarter of the ring starver
Cw_latchtop4 latchtop4 0 {cwire}
Cw_latchbottom4 latchbottom4 0 {cwire}

* HOLD SWITCHES
* While disabled, ring0 to ring3 are held low and ring4 to ring7 high, the state just before ring0 rises, so the
* ring starts from the same point every time. Every tap carries one NMOS and one PMOS so that all taps see the same
* load, and the unused one on each tap is tied off.
Nnhold0 ring0 enableb vss vss nmos_rvt l=20n nfin=4  $ holds against leakage only
Nphold0 ring0 vdd vdd vdd pmos_rvt l=20n nfin=4  $ load dummy
Nnhold1 ring1 enableb vss vss nmos_rvt l=20n nfin=4  $ holds against leakage only
Nphold1 ring1 vdd vdd vdd pmos_rvt l=20n nfin=4  $ load dummy
Nnhold2 ring2 enableb vss vss nmos_rvt l=20n nfin=4  $ holds against leakage only
Nphold2 ring2 vdd vdd vdd pmos_rvt l=20n nfin=4  $ load dummy
Nnhold3 ring3 enableb vss vss nmos_rvt l=20n nfin=4  $ holds against leakage only
Nphold3 ring3 vdd vdd vdd pmos_rvt l=20n nfin=4  $ load dummy
Nnhold4 ring4 vss vss vss nmos_rvt l=20n nfin=4  $ load dummy
Nphold4 ring4 enable vdd vdd pmos_rvt l=20n nfin=4  $ holds against leakage only
Nnhold5 ring5 vss vss vss nmos_rvt l=20n nfin=4  $ load dummy
Nphold5 ring5 enable vdd vdd pmos_rvt l=20n nfin=4  $ holds against leakage only
Nnhold6 ring6 vss vss vss nmos_rvt l=20n nfin=4  $ load dummy
Nphold6 ring6 enable vdd vdd pmos_rvt l=20n nfin=4  $ holds against leakage only
Nnhold7 ring7 vss vss vss nmos_rvt l=20n nfin=4  $ load dummy
Nphold7 ring7 enable vdd vdd pmos_rvt l=20n nfin=4  $ holds against leakage only
.ends
