Nasrel band DAC and transconductor bench
* Cell paths are relative to the repository root, where the bench is run.
.include cells/bias.sp
.include cells/band_dac.sp
.include cells/transconductor.sp

* SUPPLY AND BIAS
* The bias cell runs in DC with ref held low, which leaves vbpump unused.
Vdd vdd 0 {vdd}
Ven enable 0 {vdd}
Vst settle 0 {vdd}
Vrf ref 0 0
Xbias vdd 0 enable settle ref vbn vbp vbpump vref vrefp bias
.nodeset v(xbias.ptat_bias)=0.35 v(xbias.ptat_gate)=0.2 v(xbias.ctat_bias)=0.35 v(xbias.ctat_gate)=0.18 v(xbias.ctat_drain)=0.4

* CONTROLS
.param bit=0
Vb0 band0 0 {bit*vdd}
Vb1 band1 0 {bit*vdd}
Vb2 band2 0 {bit*vdd}
Vi vint 0 {vdd/2-0.025} ac 1
Vp vprop vrefp 0

* BLOCKS INTO THE STAND-IN DIODE
Xdac vdd 0 vbp band0 band1 band2 dac_out band_dac
Xgm vdd 0 vint vprop vrefp vbn gm_out transconductor
Vmd dac_out ictl 0
Vmg gm_out ictl 0
Nd ictl ictl 0 0 nmos_lvt l=20n nfin=40

* FIXED CONTROL NODE
* Copies into an ideal 0.35 V node give gm and bandwidth without the stand-in diode's voltage swing.
Xgmfix vdd 0 vint vprop vrefp vbn gm_fix transconductor
Vfix gm_fix 0 0.35
Xdac7 vdd 0 vbp vdd vdd vdd dac7_out band_dac
Vict dac7_out 0 0.35

.control
op
let band0_ma=i(vmd)*1e3
let standing_ma=i(vmg)*1e3
let standing_fixed_ma=i(vfix)*1e3
let ictl_band0_v=v(ictl)
let vref_v=v(vref)
let vrefp_v=v(vrefp)
let highv=v(vdd)-0.25
let centrev=v(vdd)/2-0.025
set high=$&highv
set centre=$&centrev
print band0_ma standing_ma standing_fixed_ma ictl_band0_v vref_v vrefp_v

* gm against vint over the window
dc vi 0.19 0.49 0.0025
let gmi=deriv(i(vmg))*1e3
let gmi_fix=deriv(i(vfix))*1e3
meas dc gmi_low find gmi at=0.2
meas dc gmi_centre find gmi at=$centre
meas dc gmi_high find gmi at=$high
meas dc gmi_fix_low find gmi_fix at=0.2
meas dc gmi_fix_centre find gmi_fix at=$centre
meas dc gmi_fix_high find gmi_fix at=$high
meas dc gmi_fix_min min gmi_fix from=0.2 to=$high
meas dc gmi_fix_max max gmi_fix from=0.2 to=$high

* gm against vprop at the window centre
alter vi dc=$centre
dc vp -0.16 0.16 0.0025
let gmp=deriv(i(vmg))*1e3
let gmp_fix=deriv(i(vfix))*1e3
meas dc gmp_low find gmp at=-0.15
meas dc gmp_centre find gmp at=0
meas dc gmp_high find gmp at=0.15
meas dc gmp_fix_low find gmp_fix at=-0.15
meas dc gmp_fix_centre find gmp_fix at=0
meas dc gmp_fix_high find gmp_fix at=0.15

* signal bandwidth of the integral path
ac dec 20 1e6 1e11
let gain=abs(i(vfix))
meas ac gain_low find gain at=1e6
let gain_3db=gain_low/sqrt(2)
meas ac pole_hz when gain=gain_3db fall=1

* band 7 headroom, ictl swept over 0.2 to 0.5 V
dc vict 0.2 0.5 0.01
let i7=i(vict)*1e3
meas dc dac7_at_200mv_ma find i7 at=0.2
meas dc dac7_at_500mv_ma find i7 at=0.5
meas dc dac7_min_ma min i7
meas dc dac7_max_ma max i7

* band 7 into the stand-in diode
alterparam bit=1
reset
op
let band7_ma=i(vmd)*1e3
let standing7_ma=i(vmg)*1e3
let ictl_band7_v=v(ictl)
print band7_ma standing7_ma ictl_band7_v
.endc
.end
