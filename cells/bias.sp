.subckt bias vdd vss enable settle ref vbn vbp vbpump vref vrefp

* CONTROL INVERTERS
Nnenb enable_b enable vss vss nmos_lvt l=20n nfin=2  $ static, drives a few switch gates
Npenb enable_b enable vdd vdd pmos_lvt l=20n nfin=2  $ static, drives a few switch gates
Nnstb settle_b settle vss vss nmos_lvt l=20n nfin=2  $ static, drives the filter switches
Npstb settle_b settle vdd vdd pmos_lvt l=20n nfin=2  $ static, drives the filter switches

* PTAT CORE
Npp1 ptat_gate ptat_bias vdd vdd pmos_lvt l=80n nfin=4  $ long for matching with 0.12 V between the two drains
Npp2 ptat_bias ptat_bias vdd vdd pmos_lvt l=80n nfin=4  $ same as Npp1
Nnp1 ptat_gate ptat_gate vss vss nmos_slvt l=40n nfin=4  $ weak inversion at 1.3 uA a fin
Nnp2 ptat_bias ptat_gate ptat_source vss nmos_slvt l=40n nfin=32  $ eight times Nnp1, about 70 mV across R1
R1 ptat_source vss {13.2k*rscale}
Npp0 ptat_bias enable vdd vdd pmos_lvt l=20n nfin=1  $ off switch, carries no current

* PTAT START
* ptat_ok is cleared while enable is low, and the running core charges it through Nps1 to end the kick.
Nps1 ptat_ok ptat_bias vdd vdd pmos_lvt l=80n nfin=1  $ a quarter of the core current is plenty to hold ptat_ok
Nns1 ptat_ok enable_b vss vss nmos_lvt l=20n nfin=1  $ clear switch
Npk1 ptat_bias ptat_ok ptat_foot vdd pmos_lvt l=20n nfin=1  $ kick, turns off once ptat_ok is high
Nnk1 ptat_foot enable vss vss nmos_lvt l=20n nfin=1  $ blocks the kick path while disabled

* CTAT CORE
Npc1 ctat_drain ctat_bias vdd vdd pmos_lvt l=80n nfin=4  $ long for matching
Npc2 ctat_bias ctat_bias vdd vdd pmos_lvt l=80n nfin=4  $ same as Npc1
Nnc1 ctat_drain ctat_gate vss vss nmos_slvt l=40n nfin=8  $ 0.7 uA a fin so its gate voltage falls with temperature
Nnc2 ctat_bias ctat_drain ctat_gate vss nmos_slvt l=40n nfin=4  $ follower that feeds R2
R2 ctat_gate vss {34k*rscale}
Npc0 ctat_bias enable vdd vdd pmos_lvt l=20n nfin=1  $ off switch, carries no current

* CTAT START
Nps2 ctat_ok ctat_bias vdd vdd pmos_lvt l=80n nfin=1  $ a quarter of the core current
Nns2 ctat_ok enable_b vss vss nmos_lvt l=20n nfin=1  $ clear switch
Npk2 ctat_bias ctat_ok ctat_foot vdd pmos_lvt l=20n nfin=1  $ kick
Nnk2 ctat_foot enable vss vss nmos_lvt l=20n nfin=1  $ blocks the kick path while disabled

* VBP BRANCH
* The PTAT and CTAT shares add in one node, so the sum only moves with rscale.
Npo1 sum_gate ptat_bias vdd vdd pmos_lvt l=80n nfin=5  $ PTAT share
Npo2 sum_gate ctat_bias vdd vdd pmos_lvt l=80n nfin=9  $ CTAT share, 1.8 times the PTAT fins for a flat sum
Nns3 sum_gate sum_gate vss vss nmos_slvt l=40n nfin=8  $ low gate voltage, close to the drain voltage of Nns4
Nns4 vbp_raw sum_gate vss vss nmos_slvt l=40n nfin=8  $ same as Nns3
Npvp vbp_raw vbp_raw vdd vdd pmos_rvt l=40n nfin=4  $ interface diode, 20 uA
Npvp0 vbp_raw enable vdd vdd pmos_lvt l=20n nfin=1  $ off switch

* VBN BRANCH
Npo3 vbn_raw ptat_bias vdd vdd pmos_lvt l=80n nfin=5  $ PTAT share
Npo4 vbn_raw ctat_bias vdd vdd pmos_lvt l=80n nfin=9  $ CTAT share
Nnvn vbn_raw vbn_raw vss vss nmos_rvt l=40n nfin=4  $ interface diode, 20 uA
Nnvn0 vbn_raw enable_b vss vss nmos_lvt l=20n nfin=1  $ off switch

* PUMP REFERENCE
* The switched capacitor draws fref*Csc*V from sc_node. The follower Nnsc and its replica Nnr hold sc_node near
* sc_ref, a fixed share of vdd from the resistor divider, so V does not depend on rscale or on a device offset.
* Every device from here to the pumps' units is sized for matching, because its offset moves both loop gains.
Npx sc_divider enable_b vdd vdd pmos_slvt l=20n nfin=32  $ wide, 0.1 kOhm beside Rxt
Rxt sc_divider sc_ref {4.67k*rscale}
Rx sc_ref vss {1.27k*rscale}  $ about 0.15 V from 1 kOhm, so the replica's 10 uA adds under 7% and no offset
Cx sc_ref vss {500f*cscale}
Npq pump_raw pump_raw pump_source vdd pmos_rvt l=160n nfin=250  $ pump reference diode, at the units' 0.04 uA a fin
Rq vdd pump_source {8k*rscale}  $ the units' 80 mV drop
Npq0 pump_raw enable vdd vdd pmos_lvt l=20n nfin=1  $ off switch
Cq pump_raw vdd {500f*cscale}
Nnsc pump_raw sc_gate sc_node vss nmos_slvt l=40n nfin=160  $ follower, its offset against Nnr moves sc_node
Npr sc_gate pump_raw replica_source vdd pmos_rvt l=160n nfin=250  $ the whole pump current into the replica
Rr vdd replica_source {8k*rscale}  $ as Rq
Npf sc_gate vbp_raw vdd vdd pmos_rvt l=640n nfin=1  $ fixed 0.4 uA keeps the loop gain below one and starts the loop
Nnr sc_gate sc_gate sc_ref vss nmos_slvt l=40n nfin=160  $ replica, at the density of Nnsc
Csn sc_node vss {2p*cscale}
Nsw1 sc_node phase1 sc_top vss nmos_slvt l=20n nfin=8  $ settles Csc within the phase at SS
Nsw2 sc_top phase2 vss vss nmos_slvt l=20n nfin=8  $ same as Nsw1
Csc sc_top vss {210f*cscale}

* PUMP START
Nps3 pump_ok pump_raw vdd vdd pmos_rvt l=40n nfin=1  $ a tenth of the pump current
Nns3b pump_ok enable_b vss vss nmos_lvt l=20n nfin=1  $ clear switch
Npk3 pump_raw pump_ok pump_foot vdd pmos_lvt l=20n nfin=1  $ slews pump_raw down from the supply at enable
Nnk3 pump_foot enable vss vss nmos_lvt l=20n nfin=1  $ blocks the kick path while disabled

* NON-OVERLAPPING PHASES
* phase1 follows ref high and phase2 ref low. While enable is low phase1 stays low and phase2 high.
Nnd1 ref_nand ref nand_mid vss nmos_lvt l=20n nfin=2  $ minimum logic
Nnd2 nand_mid enable vss vss nmos_lvt l=20n nfin=2  $ minimum logic
Npd1 ref_nand ref vdd vdd pmos_lvt l=20n nfin=2  $ minimum logic
Npd2 ref_nand enable vdd vdd pmos_lvt l=20n nfin=2  $ minimum logic
Nni1 ref_and ref_nand vss vss nmos_lvt l=20n nfin=2  $ minimum logic
Npi1 ref_and ref_nand vdd vdd pmos_lvt l=20n nfin=2  $ minimum logic
Nno1 phase1_n ref_nand vss vss nmos_lvt l=20n nfin=2  $ minimum logic
Nno2 phase1_n phase2 vss vss nmos_lvt l=20n nfin=2  $ minimum logic
Npo5 nor1_mid ref_nand vdd vdd pmos_lvt l=20n nfin=4  $ doubled for the series stack
Npo6 phase1_n phase2 nor1_mid vdd pmos_lvt l=20n nfin=4  $ doubled for the series stack
Nno3 phase2_n ref_and vss vss nmos_lvt l=20n nfin=2  $ minimum logic
Nno4 phase2_n phase1 vss vss nmos_lvt l=20n nfin=2  $ minimum logic
Npo7 nor2_mid ref_and vdd vdd pmos_lvt l=20n nfin=4  $ doubled for the series stack
Npo8 phase2_n phase1 nor2_mid vdd pmos_lvt l=20n nfin=4  $ doubled for the series stack
Nni2 phase1_b phase1_n vss vss nmos_lvt l=20n nfin=2  $ delay for the non-overlap
Npi2 phase1_b phase1_n vdd vdd pmos_lvt l=20n nfin=2  $ delay for the non-overlap
Nni3 phase1 phase1_b vss vss nmos_lvt l=20n nfin=2  $ drives 8 switch fins
Npi3 phase1 phase1_b vdd vdd pmos_lvt l=20n nfin=2  $ drives 8 switch fins
Nni4 phase2_b phase2_n vss vss nmos_lvt l=20n nfin=2  $ delay for the non-overlap
Npi4 phase2_b phase2_n vdd vdd pmos_lvt l=20n nfin=2  $ delay for the non-overlap
Nni5 phase2 phase2_b vss vss nmos_lvt l=20n nfin=2  $ drives 8 switch fins
Npi5 phase2 phase2_b vdd vdd pmos_lvt l=20n nfin=2  $ drives 8 switch fins

* GATE FILTERS
* Each filter resistor is bypassed while settle is high. The small capacitors let the diodes slew them within 40 ns.
Rfp vbp_raw vbp {200k*rscale}
Cfp vbp vdd {300f*cscale}
Nfp1 vbp_raw settle vbp vss nmos_lvt l=20n nfin=2  $ lvt keeps the off leakage below 1 nA
Nfp2 vbp_raw settle_b vbp vdd pmos_lvt l=20n nfin=2  $ complementary half, cancels most of the injection
Rfn vbn_raw vbn {200k*rscale}
Cfn vbn vss {300f*cscale}
Nfn1 vbn_raw settle vbn vss nmos_lvt l=20n nfin=2  $ as Nfp1
Nfn2 vbn_raw settle_b vbn vdd pmos_lvt l=20n nfin=2  $ as Nfp2
Rfq pump_raw vbpump {200k*rscale}
Cfq vbpump vdd {500f*cscale}
Nfq1 pump_raw settle vbpump vss nmos_lvt l=20n nfin=2  $ as Nfp1
Nfq2 pump_raw settle_b vbpump vdd pmos_lvt l=20n nfin=2  $ as Nfp2

* REFERENCE DIVIDERS
* vref and vrefp have separate dividers, so pump charge on vrefp never reaches vref. The preset pulls 16 pF of Ci
* onto vref, so its divider is a quarter of vrefp's: vint preset from the window bottom at slow is within 3 mV
* (a tenth of a count) at the end of the 32-cycle start-up wait and within 1 mV after 131 ns.
Npr1 vref_top enable_b vdd vdd pmos_slvt l=20n nfin=64  $ wide, so its resistance barely shifts the ratio
Rr1 vref_top vref {1.335k*rscale}
Rr2 vref vref_bottom {1.165k*rscale}
Nnr1 vref_bottom enable vss vss nmos_slvt l=20n nfin=64  $ wide, so its resistance barely shifts the ratio
Cr vref vss {4p*cscale}
Npr2 vrefp_top enable_b vdd vdd pmos_slvt l=20n nfin=16  $ as Npr1
Rr3 vrefp_top vrefp {5.34k*rscale}
Rr4 vrefp vrefp_bottom {4.66k*rscale}
Nnr2 vrefp_bottom enable vss vss nmos_slvt l=20n nfin=16  $ as Nnr1
Crp vrefp vss {2p*cscale}

* WIRE LOADS
Cw_enable_b enable_b 0 {cwire}
Cw_settle_b settle_b 0 {cwire}
Cw_ptat_gate ptat_gate 0 {cwire}
Cw_ptat_bias ptat_bias 0 {cwire}
Cw_ptat_source ptat_source 0 {cwire}
Cw_ptat_ok ptat_ok 0 {cwire}
Cw_ptat_foot ptat_foot 0 {cwire}
Cw_ctat_drain ctat_drain 0 {cwire}
Cw_ctat_bias ctat_bias 0 {cwire}
Cw_ctat_gate ctat_gate 0 {cwire}
Cw_ctat_ok ctat_ok 0 {cwire}
Cw_ctat_foot ctat_foot 0 {cwire}
Cw_sum_gate sum_gate 0 {cwire}
Cw_vbp_raw vbp_raw 0 {cwire}
Cw_vbn_raw vbn_raw 0 {cwire}
Cw_sc_ref sc_ref 0 {cwire}
Cw_sc_divider sc_divider 0 {cwire}
Cw_pump_raw pump_raw 0 {cwire}
Cw_pump_source pump_source 0 {cwire}
Cw_replica_source replica_source 0 {cwire}
Cw_sc_gate sc_gate 0 {cwire}
Cw_sc_node sc_node 0 {cwire}
Cw_sc_top sc_top 0 {cwire}
Cw_pump_ok pump_ok 0 {cwire}
Cw_pump_foot pump_foot 0 {cwire}
Cw_ref_nand ref_nand 0 {cwire}
Cw_nand_mid nand_mid 0 {cwire}
Cw_ref_and ref_and 0 {cwire}
Cw_phase1_n phase1_n 0 {cwire}
Cw_phase2_n phase2_n 0 {cwire}
Cw_nor1_mid nor1_mid 0 {cwire}
Cw_nor2_mid nor2_mid 0 {cwire}
Cw_phase1_b phase1_b 0 {cwire}
Cw_phase2_b phase2_b 0 {cwire}
Cw_phase1 phase1 0 {cwire}
Cw_phase2 phase2 0 {cwire}
Cw_vref_top vref_top 0 {cwire}
Cw_vref_bottom vref_bottom 0 {cwire}
Cw_vrefp_top vrefp_top 0 {cwire}
Cw_vrefp_bottom vrefp_bottom 0 {cwire}
.ends
