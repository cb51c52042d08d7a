.subckt transconductor vdd vss vint vprop vrefp vbn ictl

* INTEGRAL INPUT
* Complementary inverters: the NMOS carries the top of the vint window and the PMOS the bottom.
Nni1 sum_n vint vss vss nmos_slvt l=80n nfin=8  $ slvt conducts at 0.2 V, l=80n keeps the gm rising with overdrive
Npi1 sum_p vint vdd vdd pmos_slvt l=80n nfin=10  $ a little stronger than Nni1 to hold the low end at FF, -40 C
Nni2 sum_n vint vss vss nmos_lvt l=40n nfin=2  $ higher threshold, adds gm only near the top of the window
Npi2 sum_p vint vdd vdd pmos_lvt l=40n nfin=2  $ higher threshold, adds gm only near the bottom of the window

* PROPORTIONAL INPUT
Nnp1 sum_n vprop vss vss nmos_slvt l=80n nfin=2  $ a fifth of the integral input: with the trim, gmp at the window centre is 0.34 to 0.60 mA/V over corners
Npp1 sum_p vprop vdd vdd pmos_slvt l=80n nfin=2  $ a fifth of the integral input

* FEEDBACK INPUT
* The loop holds feedback at vint, so gmi is set by the feedback divider and Npo/Npa, not by the input devices.
Nnr1 reference_n feedback vss vss nmos_slvt l=80n nfin=8  $ copy of Nni1
Npr1 reference_p feedback vdd vdd pmos_slvt l=80n nfin=10  $ copy of Npi1
Nnr2 reference_n feedback vss vss nmos_lvt l=40n nfin=2  $ copy of Nni2
Npr2 reference_p feedback vdd vdd pmos_lvt l=40n nfin=2  $ copy of Npi2
Nnr3 reference_n vrefp vss vss nmos_slvt l=80n nfin=2  $ copy of Nnp1
Npr3 reference_p vrefp vdd vdd pmos_slvt l=80n nfin=2  $ copy of Npp1

* CENTRE TRIM
* The complementary inputs have their largest gm at the window centre, and gmp is the proportional input's gm over
* theirs, so without a trim gmp at the window ends is 1.8 to 3 times its centre value. A differential pair against
* vrefp (the window centre) takes gm away near the centre only: its share of the tail leaves sum_n as vint rises.
* The same pair on feedback keeps the two sides equal, so the divider still sets gmi, but the pairs lower the first
* stage's gain, and feedback then lags vint by more toward the window top: gm linearity worsens as the trim grows.
* Tails from 8 to 24 fins and pairs from 24 to 72 were swept (transconductor DC sweeps at each corner, 27 and
* 125 C). With 16 and 32 and the output stage below, gmp stays within 1.25 (tt), 1.06 (slow) and 1.62 (fast) times
* across the window, and the ico bench gives gm linearity within 27%.
Ntsa vdd vint trim_sum_tail vss nmos_slvt l=60n nfin=32  $ wide and weakly inverted, so its gm spreads over the window centre
Ntsb sum_n vrefp trim_sum_tail vss nmos_slvt l=60n nfin=32  $ pair half that carries the trim current into sum_n
Ntst trim_sum_tail vbn vss vss nmos_rvt l=40n nfin=16  $ 80 uA; a larger trim flattens gmp further but costs gm linearity
Ntra vdd feedback trim_reference_tail vss nmos_slvt l=60n nfin=32  $ copy of Ntsa
Ntrb reference_n vrefp trim_reference_tail vss nmos_slvt l=60n nfin=32  $ copy of Ntsb
Ntrt trim_reference_tail vbn vss vss nmos_rvt l=40n nfin=16  $ copy of Ntst

* INPUT CASCODES
* The input and feedback devices must see the same drain voltages whenever feedback equals vint. sum and reference
* sit up to 0.1 V apart, and at 125 C the drain-voltage dependence of the inputs would then set the gain error.
Nncs sum cascode_n sum_n vss nmos_slvt l=40n nfin=32  $ wide, so sum_n stays near 0.15 V
Npcs sum cascode_p sum_p vdd pmos_slvt l=40n nfin=32  $ wide, so sum_p stays near vdd - 0.15 V
Nncr reference cascode_n reference_n vss nmos_slvt l=40n nfin=32  $ copy of Nncs
Npcr reference cascode_p reference_p vdd pmos_slvt l=40n nfin=32  $ copy of Npcs

* CASCODE BIAS
Npcb cascode_p cascode_p vdd vdd pmos_slvt l=40n nfin=2  $ 10 uA a fin puts cascode_p a saturation voltage below the gate of Npx
Nncbs cascode_p vbn vss vss nmos_rvt l=40n nfin=4  $ 20 uA
Rcascode vdd cascode_n {30k*rscale}
Nncb cascode_n cascode_n vss vss nmos_lvt l=40n nfin=2  $ lvt at 10 uA leaves about 0.1 V on Nsr and Nss

* FIRST STAGE
* sum has no diode, so it carries the voltage gain of the loop. The loads are cascoded like the inputs, so Npy and
* Nss copy Npx and Nsr at their own drain voltages.
Nsr reference_tail vbn vss vss nmos_rvt l=40n nfin=40  $ up to 200 uA keeps the reference diode on at every corner
Nsrc reference cascode_n reference_tail vss nmos_slvt l=40n nfin=48  $ cascode of Nsr
Nss sum_tail vbn vss vss nmos_rvt l=40n nfin=40  $ copy of Nsr
Nssc sum cascode_n sum_tail vss nmos_slvt l=40n nfin=48  $ copy of Nsrc
Npx reference_top reference vdd vdd pmos_slvt l=40n nfin=48  $ diode through its cascode
Npxc reference cascode_p reference_top vdd pmos_slvt l=40n nfin=96  $ twice Npx, so its low gate drop leaves Npx saturated
Npy sum_top reference vdd vdd pmos_slvt l=40n nfin=48  $ returns the reference current to sum
Npyc sum cascode_p sum_top vdd pmos_slvt l=40n nfin=96  $ copy of Npxc

* OUTPUT STAGE
Ccomp sum vdd {120f*cscale}  $ dominant pole, 280 MHz closed loop at the window bottom at slow, 125 C
Npa feedback sum vdd vdd pmos_lvt l=40n nfin=25  $ 93 uA at the window centre; 15 fins at 75 uA pulled sum below the NMOS cascodes at the window top with low passives
Npo ictl sum vdd vdd pmos_lvt l=40n nfin=100  $ four times Npa

* FEEDBACK DIVIDER
* The loop holds feedback at vint, so the divider draws (vint - 0.048 vdd) / 3.9 kOhm through Npa and Npo gives four
* times that: gmi = 4 / 3.12 kOhm, 1.28 mA/V, and 0.37 mA at the window centre at tt. Both follow 1/rscale like the
* band DAC's steps, so the fine range keeps its share of a band step at every corner. The cell takes no vref: the
* divider sets the zero. Resistors rather than a vbn sink keep drain-voltage effects out of the gain.
Rfbtop vdd feedback {65k*rscale}  $ with Rfbbottom, lifts the zero of the divider to 0.048 vdd, below the window
Rfbbottom feedback vss {3.28k*rscale}  $ 3.12 kOhm in parallel with Rfbtop: sets gmi, 93 uA through Npa at the window centre at tt

* WIRE LOADS
Cw_sum_n sum_n 0 {cwire}
Cw_sum_p sum_p 0 {cwire}
Cw_reference_n reference_n 0 {cwire}
Cw_reference_p reference_p 0 {cwire}
Cw_cascode_n cascode_n 0 {cwire}
Cw_cascode_p cascode_p 0 {cwire}
Cw_reference_tail reference_tail 0 {cwire}
Cw_reference_top reference_top 0 {cwire}
Cw_reference reference 0 {cwire}
Cw_sum_tail sum_tail 0 {cwire}
Cw_sum_top sum_top 0 {cwire}
Cw_sum sum 0 {cwire}
Cw_feedback feedback 0 {cwire}
Cw_trim_sum_tail trim_sum_tail 0 {cwire}
Cw_trim_reference_tail trim_reference_tail 0 {cwire}
.ends
