.subckt band_dac vdd vss vbp settle band0 band1 band2 ictl

* SETTLE INVERTER
Npsettle settle_b settle vdd vdd pmos_lvt l=20n nfin=2  $ static, drives the bypass switch
Nnsettle settle_b settle vss vss nmos_lvt l=20n nfin=2  $ static, drives the bypass switch

* REFERENCE COPY
Npcopy copy_gate vbp vdd vdd pmos_rvt l=40n nfin=16  $ four vbp diodes, 80 uA at about the diode's own drain voltage
Nncopy copy_gate copy_gate vss vss nmos_slvt l=40n nfin=64  $ low gate voltage keeps Npcopy near the diode's drain voltage
Nnsink sink_mid copy_gate vss vss nmos_slvt l=40n nfin=64  $ same density as Nncopy
Nnsinkc mirror_gate cascode_gate sink_mid vss nmos_slvt l=40n nfin=64  $ cascode holds Nnsink at the diode's drain voltage
Npbias cascode_gate vbp vdd vdd pmos_rvt l=40n nfin=1  $ 5 uA for the cascode bias stack
Nnstack1 cascode_gate cascode_gate cascode_mid vss nmos_slvt l=40n nfin=4  $ same density as the cascode
Nnstack2 cascode_mid cascode_mid vss vss nmos_slvt l=40n nfin=4  $ same density as Nncopy

* REPLICA
* Mirror and cascode form one diode. The rvt mirror's gate voltage exceeds the slvt cascode's by about 0.15 V at
* equal density, and that difference is the mirror's drain voltage, so the mirror is saturated at every corner.
Npreplica replica_drain mirror_gate vdd vdd pmos_rvt l=40n nfin=64  $ 80 uA at 1.25 uA a fin, like every output fin
Npcascode mirror_gate mirror_gate replica_drain vdd pmos_slvt l=20n nfin=64  $ same density as the output switches

* GATE FILTER
* The reference chain and vbp reach the outputs only through mirror_out. The cascode gates stay on mirror_gate, so
* a band change never draws charge from the filter, and their noise moves the saturated mirrors little. The gate
* leakage of the output fins and the benches' 1 GOhm shunts drop about 0.2 mV across Rgate, which raises the band
* currents by under 0.5%.
Rgate mirror_gate mirror_out {330k*rscale}
Cgate mirror_out vdd {6p*cscale}  $ corner near 80 kHz
Ngaten mirror_gate settle mirror_out vss nmos_slvt l=20n nfin=32  $ bypass while settle is high, wide since it sees 0.33 V of drive
Ngatep mirror_gate settle_b mirror_out vdd pmos_slvt l=20n nfin=32  $ complementary half, cancels most of the injection

* BIT INVERTERS
* The low rail is mirror_gate, so a selected switch is a cascode biased like the replica's.
Nnbit0 switch0 band0 mirror_gate vss nmos_slvt l=20n nfin=2  $ static, only charges switch gates
Npbit0 switch0 band0 vdd vdd pmos_slvt l=20n nfin=2  $ static, only charges switch gates
Nnbit1 switch1 band1 mirror_gate vss nmos_slvt l=20n nfin=2  $ static, only charges switch gates
Npbit1 switch1 band1 vdd vdd pmos_slvt l=20n nfin=2  $ static, only charges switch gates
Nnbit2 switch2 band2 mirror_gate vss nmos_slvt l=20n nfin=2  $ static, only charges switch gates
Npbit2 switch2 band2 vdd vdd pmos_slvt l=20n nfin=2  $ static, only charges switch gates

* OUTPUT BRANCHES
* At 1.25 uA a fin and 0.15 V of drain voltage a mirror moves its current by 0.2%/mV of drain voltage at slow.
Npmbase base_drain mirror_out vdd vdd pmos_rvt l=40n nfin=80  $ base 0.10 mA: low enough that the transconductor's offsets at the window bottom leave band 0 under 2.5 GHz
Npsbase ictl mirror_gate base_drain vdd pmos_slvt l=20n nfin=80  $ always on, one switch fin a mirror fin like the steps
Npm0 drain0 mirror_out vdd vdd pmos_rvt l=40n nfin=150  $ step 0.19 mA
Nps0 ictl switch0 drain0 vdd pmos_slvt l=20n nfin=150  $ same density as the base switch
Npm1 drain1 mirror_out vdd vdd pmos_rvt l=40n nfin=300  $ step 0.38 mA
Nps1 ictl switch1 drain1 vdd pmos_slvt l=20n nfin=300  $ same density as the base switch
Npm2 drain2 mirror_out vdd vdd pmos_rvt l=40n nfin=600  $ step 0.75 mA
Nps2 ictl switch2 drain2 vdd pmos_slvt l=20n nfin=600  $ same density as the base switch

* WIRE LOADS
Cw_settle_b settle_b 0 {cwire}
Cw_copy_gate copy_gate 0 {cwire}
Cw_sink_mid sink_mid 0 {cwire}
Cw_cascode_gate cascode_gate 0 {cwire}
Cw_cascode_mid cascode_mid 0 {cwire}
Cw_mirror_gate mirror_gate 0 {cwire}
Cw_replica_drain replica_drain 0 {cwire}
Cw_mirror_out mirror_out 0 {cwire}
Cw_switch0 switch0 0 {cwire}
Cw_switch1 switch1 0 {cwire}
Cw_switch2 switch2 0 {cwire}
Cw_base_drain base_drain 0 {cwire}
Cw_drain0 drain0 0 {cwire}
Cw_drain1 drain1 0 {cwire}
Cw_drain2 drain2 0 {cwire}
.ends
