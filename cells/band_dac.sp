.subckt band_dac vdd vss vbp settle band0 band1 band2 ictl

* LOCAL REFERENCE
* The output mirrors run at about 0.1 V of drain voltage at the slow corner, so their gate comes from a
* replica at that drain voltage, which is forced to carry an 80 uA copy of the vbp diode current. The reference
* chain is four times the vbp diode's width at its density, so its threshold offsets spread the band currents less.
Npcopy copy_gate vbp vdd vdd pmos_rvt l=40n nfin=16  $ four vbp diodes, 80 uA at about the diode's own drain voltage
Nncopy copy_gate copy_gate vss vss nmos_slvt l=40n nfin=64  $ low gate voltage keeps Npcopy near the diode's drain voltage
Nnsink sink_mid copy_gate vss vss nmos_slvt l=40n nfin=64  $ same density as Nncopy
Nnsinkc replica_drain cascode_gate sink_mid vss nmos_slvt l=40n nfin=64  $ cascode holds Nnsink at the diode's drain voltage
Npbias cascode_gate mirror_out vdd vdd pmos_lvt l=40n nfin=1  $ 5 uA for the cascode bias stack, from the filtered gate
Nnstack1 cascode_gate cascode_gate cascode_mid vss nmos_slvt l=40n nfin=4  $ same density as the cascode
Nnstack2 cascode_mid cascode_mid vss vss nmos_slvt l=40n nfin=4  $ same density as Nncopy
Npreplica replica_drain mirror_gate vdd vdd pmos_lvt l=40n nfin=16  $ 80 uA at the output drain voltage and density
Nnshift vdd replica_drain mirror_gate vss nmos_lvt l=40n nfin=4  $ lvt drop puts the replica drain about 0.1 V below vdd; 4 fins for offset
Nnshiftb mirror_gate copy_out vss vss nmos_slvt l=40n nfin=32  $ 40 uA keeps Nnshift at 10 uA a fin; filtered like Nnshift2b
Cgate mirror_gate vdd {1p*cscale}  $ holds the replica loop

* GATE FILTERS
* The reference, the replica and vbp reach the 254 output fins through their shared gate, 16 times over, and the
* loop only removes noise below its bandwidth. The output gates and the regulation's own references therefore see
* mirror_gate and copy_gate through filters with corners near 10 kHz, far below the loop's. The resistors are
* kept to 1.5 MOhm so that the gate leakage of the output fins drops under a millivolt across them, and the
* capacitors to 10 pF so that the start-up wait can charge them. Both sides of the
* regulation take filtered inputs, so their common noise still cancels. Switches across the filter resistors are
* closed by settle during the start-up wait.
Rgate mirror_gate mirror_out {1.5meg*rscale}
Cout mirror_out vdd {10p*cscale}  $ a large C lowers the resistor's own noise above the corner
Rcopy copy_gate copy_out {1.5meg*rscale}
Ccopy copy_out vss {10p*cscale}  $ as Cout
Ngaten mirror_gate settle mirror_out vss nmos_lvt l=20n nfin=8  $ a few ns with Cout while settle is high
Ngatep mirror_gate settle_b mirror_out vdd pmos_lvt l=20n nfin=8  $ complementary half, cancels most of the injection
Ncopyn copy_gate settle copy_out vss nmos_lvt l=20n nfin=8  $ as Ngaten
Ncopyp copy_gate settle_b copy_out vdd pmos_lvt l=20n nfin=8  $ as Ngatep
Npsettle settle_b settle vdd vdd pmos_lvt l=20n nfin=2  $ static
Nnsettle settle_b settle vss vss nmos_lvt l=20n nfin=2  $ static

* DRAIN REGULATION
Nnshift2 vdd base_drain shift vss nmos_lvt l=40n nfin=4  $ copy of Nnshift, so shift equals mirror_gate when the drains match
Nnshift2b shift copy_out vss vss nmos_slvt l=40n nfin=32  $ copy of Nnshiftb
Nptail tail mirror_out vdd vdd pmos_lvt l=40n nfin=4  $ 20 uA amplifier tail, from the filtered gate rather than vbp
Npin1 amp_diode shift tail vdd pmos_lvt l=40n nfin=8  $ lvt raises the tail above the 0.1 V inputs; 8 fins for offset
Npin2 amp_out mirror_out tail vdd pmos_lvt l=40n nfin=8  $ same as Npin1, against the filtered gate
Nnload1 amp_diode amp_diode vss vss nmos_slvt l=40n nfin=16  $ low density, same gate voltage as Nnamp
Nnload2 amp_out amp_diode vss vss nmos_slvt l=40n nfin=16  $ same as Nnload1
Nnamp switch_gate amp_out vss vss nmos_slvt l=40n nfin=256  $ same density as the loads, so no systematic offset
Npamp switch_gate mirror_out vdd vdd pmos_lvt l=40n nfin=32  $ 160 uA second-stage load, from the filtered gate
* The regulation only has to hold the drains at DC. Its noise reaches the output through the switches, so its
* bandwidth is cut to about 1 MHz, and Cswitch holds switch_gate against the second stage's noise. The second
* stage runs at 160 uA, so that its pole, gm over Cswitch, stays well above the loop bandwidth and it slews
* switch_gate from the rail within the start-up wait.
Cmiller switch_gate amp_out {30p*cscale}  $ about 1 MHz of loop bandwidth
Cswitch switch_gate vdd {30p*cscale}  $ second pole near 15 MHz

* BIT INVERTERS
* The low rail is switch_gate, so a selected switch works as a regulated cascode.
Nnbit0 switch0 band0 switch_gate vss nmos_slvt l=20n nfin=16  $ its on resistance is a noise source on the switch gate
Npbit0 switch0 band0 vdd vdd pmos_slvt l=20n nfin=2  $ static, only charges switch gates
Nnbit1 switch1 band1 switch_gate vss nmos_slvt l=20n nfin=16  $ its on resistance is a noise source on the switch gate
Npbit1 switch1 band1 vdd vdd pmos_slvt l=20n nfin=2  $ static, only charges switch gates
Nnbit2 switch2 band2 switch_gate vss nmos_slvt l=20n nfin=16  $ its on resistance is a noise source on the switch gate
Npbit2 switch2 band2 vdd vdd pmos_slvt l=20n nfin=2  $ static, only charges switch gates

* OUTPUT BRANCHES
* Every branch has two switch fins per mirror fin, so all mirror drains sit at base_drain.
Npmbase base_drain mirror_out vdd vdd pmos_lvt l=40n nfin=44  $ base 0.22 mA at 5 uA a fin, with the transconductor's standing current band 0 reaches 1.8 GHz at tt
Npsbase ictl switch_gate base_drain vdd pmos_slvt l=20n nfin=88  $ always on, two switch fins a mirror fin like the steps
Npm0 drain0 mirror_out vdd vdd pmos_lvt l=40n nfin=30  $ step 0.15 mA
Nps0 ictl switch0 drain0 vdd pmos_slvt l=20n nfin=60  $ same density as the base switch
Npm1 drain1 mirror_out vdd vdd pmos_lvt l=40n nfin=60  $ step 0.30 mA
Nps1 ictl switch1 drain1 vdd pmos_slvt l=20n nfin=120  $ same density as the base switch
Npm2 drain2 mirror_out vdd vdd pmos_lvt l=40n nfin=120  $ step 0.60 mA
Nps2 ictl switch2 drain2 vdd pmos_slvt l=20n nfin=240  $ same density as the base switch

* WIRE LOADS
Cw_copy_gate copy_gate 0 {cwire}
Cw_sink_mid sink_mid 0 {cwire}
Cw_replica_drain replica_drain 0 {cwire}
Cw_cascode_gate cascode_gate 0 {cwire}
Cw_cascode_mid cascode_mid 0 {cwire}
Cw_mirror_gate mirror_gate 0 {cwire}
Cw_shift shift 0 {cwire}
Cw_mirror_out mirror_out 0 {cwire}
Cw_copy_out copy_out 0 {cwire}
Cw_settle_b settle_b 0 {cwire}
Cw_base_drain base_drain 0 {cwire}
Cw_tail tail 0 {cwire}
Cw_amp_diode amp_diode 0 {cwire}
Cw_amp_out amp_out 0 {cwire}
Cw_switch_gate switch_gate 0 {cwire}
Cw_switch0 switch0 0 {cwire}
Cw_switch1 switch1 0 {cwire}
Cw_switch2 switch2 0 {cwire}
Cw_drain0 drain0 0 {cwire}
Cw_drain1 drain1 0 {cwire}
Cw_drain2 drain2 0 {cwire}
.ends
