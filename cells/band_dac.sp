.subckt band_dac vdd vss vbp band0 band1 band2 ictl

* LOCAL REFERENCE
* The output mirrors run at about 0.1 V of drain voltage at the slow corner, so their gate comes from a
* replica at that drain voltage, which is forced to carry a 20 uA copy of the vbp diode current.
Npcopy copy_gate vbp vdd vdd pmos_rvt l=40n nfin=4  $ matches the vbp diode, 20 uA at about its own drain voltage
Nncopy copy_gate copy_gate vss vss nmos_slvt l=40n nfin=16  $ low gate voltage keeps Npcopy near the diode's drain voltage
Nnsink sink_mid copy_gate vss vss nmos_slvt l=40n nfin=16  $ same density as Nncopy
Nnsinkc replica_drain cascode_gate sink_mid vss nmos_slvt l=40n nfin=16  $ cascode holds Nnsink at the diode's drain voltage
Npbias cascode_gate vbp vdd vdd pmos_rvt l=40n nfin=1  $ 5 uA for the cascode bias stack
Nnstack1 cascode_gate cascode_gate cascode_mid vss nmos_slvt l=40n nfin=4  $ same density as the cascode
Nnstack2 cascode_mid cascode_mid vss vss nmos_slvt l=40n nfin=4  $ same density as Nncopy
Npreplica replica_drain mirror_gate vdd vdd pmos_lvt l=40n nfin=4  $ one output unit, 20 uA at the output drain voltage
Nnshift vdd replica_drain mirror_gate vss nmos_lvt l=40n nfin=1  $ lvt drop puts the replica drain about 0.1 V below vdd
Nnshiftb mirror_gate copy_gate vss vss nmos_slvt l=40n nfin=8  $ 10 uA follower bias
Cgate mirror_gate vdd {1p*cscale}  $ filters the shared gate of 254 output fins

* DRAIN REGULATION
Nnshift2 vdd base_drain shift vss nmos_lvt l=40n nfin=1  $ copy of Nnshift, so shift equals mirror_gate when the drains match
Nnshift2b shift copy_gate vss vss nmos_slvt l=40n nfin=8  $ copy of Nnshiftb
Nptail tail vbp vdd vdd pmos_rvt l=40n nfin=1  $ 5 uA amplifier tail
Npin1 amp_diode shift tail vdd pmos_lvt l=40n nfin=2  $ lvt raises the tail above the 0.1 V inputs
Npin2 amp_out mirror_gate tail vdd pmos_lvt l=40n nfin=2  $ same as Npin1
Nnload1 amp_diode amp_diode vss vss nmos_slvt l=40n nfin=4  $ low density, same gate voltage as Nnamp
Nnload2 amp_out amp_diode vss vss nmos_slvt l=40n nfin=4  $ same as Nnload1
Nnamp switch_gate amp_out vss vss nmos_slvt l=40n nfin=16  $ same density as the loads, so no systematic offset
Npamp switch_gate vbp vdd vdd pmos_rvt l=40n nfin=2  $ 10 uA second-stage load
Cmiller switch_gate amp_out {150f*cscale}  $ splits the poles of the two-stage loop

* BIT INVERTERS
* The low rail is switch_gate, so a selected switch works as a regulated cascode.
Nnbit0 switch0 band0 switch_gate vss nmos_slvt l=20n nfin=2  $ static, only charges switch gates
Npbit0 switch0 band0 vdd vdd pmos_slvt l=20n nfin=2  $ static, only charges switch gates
Nnbit1 switch1 band1 switch_gate vss nmos_slvt l=20n nfin=2  $ static, only charges switch gates
Npbit1 switch1 band1 vdd vdd pmos_slvt l=20n nfin=2  $ static, only charges switch gates
Nnbit2 switch2 band2 switch_gate vss nmos_slvt l=20n nfin=2  $ static, only charges switch gates
Npbit2 switch2 band2 vdd vdd pmos_slvt l=20n nfin=2  $ static, only charges switch gates

* OUTPUT BRANCHES
* Every branch has two switch fins per mirror fin, so all mirror drains sit at base_drain.
Npmbase base_drain mirror_gate vdd vdd pmos_lvt l=40n nfin=44  $ base 0.22 mA at 5 uA a fin, with the transconductor's standing current band 0 reaches 1.8 GHz at tt
Npsbase ictl switch_gate base_drain vdd pmos_slvt l=20n nfin=88  $ always on, two switch fins a mirror fin like the steps
Npm0 drain0 mirror_gate vdd vdd pmos_lvt l=40n nfin=30  $ step 0.15 mA
Nps0 ictl switch0 drain0 vdd pmos_slvt l=20n nfin=60  $ same density as the base switch
Npm1 drain1 mirror_gate vdd vdd pmos_lvt l=40n nfin=60  $ step 0.30 mA
Nps1 ictl switch1 drain1 vdd pmos_slvt l=20n nfin=120  $ same density as the base switch
Npm2 drain2 mirror_gate vdd vdd pmos_lvt l=40n nfin=120  $ step 0.60 mA
Nps2 ictl switch2 drain2 vdd pmos_slvt l=20n nfin=240  $ same density as the base switch

* WIRE LOADS
Cw_copy_gate copy_gate 0 {cwire}
Cw_sink_mid sink_mid 0 {cwire}
Cw_replica_drain replica_drain 0 {cwire}
Cw_cascode_gate cascode_gate 0 {cwire}
Cw_cascode_mid cascode_mid 0 {cwire}
Cw_mirror_gate mirror_gate 0 {cwire}
Cw_shift shift 0 {cwire}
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
