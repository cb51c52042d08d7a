.subckt transconductor vdd vss vint vprop vrefp vbn ictl

* MATCHING
* gmp/gmi is the proportional input's gm over the integral input's, with the trim, both on the sum side. The
* reference side and the feedback divider do not enter it, so only the sum side and the cascode biases are sized
* for matching: each sum-side device is six times its reference-side copy, with the sum-side first stage and Ccomp
* scaled to match, and the reference side keeps its former size so the feedback node stays light. Under the
* specification's mismatch gmp/gmi has a sigma of 3.75% at vint = 0.20 V, 2.50% at the window centre and 3.48% at
* vdd - 0.25 V (seeds 1 to 16 on the ico bench's cells, transconductor.sp sweeps at tt, schematic, commit ffbb457).
* The sum side adds about 1.2 mA at tt (operating point at the window centre, same commit).

* INTEGRAL INPUT
* Complementary inverters: the NMOS carries the top of the vint window and the PMOS the bottom.
Nni1 sum_n vint vss vss nmos_slvt l=80n nfin=48  $ six times Nnr1; weakly on at the window bottom, so its offset moves gmi there
Npi1 sum_p vint vdd vdd pmos_slvt l=80n nfin=60  $ six times Npr1; weakly on at the window top
Nni2 sum_n vint vss vss nmos_lvt l=40n nfin=12  $ six times Nnr2; higher threshold, adds gm only near the top of the window
Npi2 sum_p vint vdd vdd pmos_lvt l=40n nfin=12  $ six times Npr2; adds gm only near the bottom of the window

* PROPORTIONAL INPUT
* The gate load on vprop is 3.1 fF at tt (1.2% of Cp, operating point at commit ffbb457), so the hold switches'
* charge sharing barely lowers gmp.
Nnp1 sum_n vprop vss vss nmos_slvt l=80n nfin=12  $ a quarter of Nni1 as before; 12 fins put its offset at 8 mV sigma
Npp1 sum_p vprop vdd vdd pmos_slvt l=80n nfin=12  $ a fifth of Npi1, as Nnp1

* FEEDBACK INPUT
* The loop holds feedback at vint, so gmi is set by the feedback divider and Npo/Npa, not by the input devices.
* Offsets here shift the zero of the cell, not gmp/gmi.
Nnr1 reference_n feedback vss vss nmos_slvt l=80n nfin=8  $ a sixth of Nni1, small so the feedback node stays light
Npr1 reference_p feedback vdd vdd pmos_slvt l=80n nfin=10  $ a sixth of Npi1
Nnr2 reference_n feedback vss vss nmos_lvt l=40n nfin=2  $ a sixth of Nni2
Npr2 reference_p feedback vdd vdd pmos_lvt l=40n nfin=2  $ a sixth of Npi2
Nnr3 reference_n vrefp vss vss nmos_slvt l=80n nfin=2  $ a sixth of Nnp1, sets the zero of the proportional input
Npr3 reference_p vrefp vdd vdd pmos_slvt l=80n nfin=2  $ a sixth of Npp1

* CENTRE TRIM
* The complementary inputs have their largest gm at the window centre, and gmp is the proportional input's gm over
* theirs, so without a trim gmp at the window ends is 1.8 to 3 times its centre value. A differential pair against
* vrefp (the window centre) takes gm away near the centre only: its share of the tail leaves sum_n as vint rises.
* The same pair on feedback keeps the two sides equal, so the divider still sets gmi, but the pairs lower the first
* stage's gain, and feedback then lags vint by more toward the window top: gm linearity worsens as the trim grows.
* The tails take their gate from vrefp, not vbn. The vbn current carries the bias cell's mismatch, which moved
* gmp/gmi by 4.5% sigma at the window centre and 8% at the top in an earlier sizing (16 seeds, offsets outside this
* cell only), and an slvt tail at vrefp follows the inputs' own current at the window centre instead. The trim then grows with
* temperature: gmp at the window ends and centre stays within 1.25 times at tt and 25 C, 1.01 at slow and 125 C and
* 1.60 at fast and -40 C, but reaches 1.29 at tt and 1.62 at fast at 125 C (transconductor.sp sweeps, schematic,
* commit ffbb457).
Ntsa vdd vint trim_sum_tail vss nmos_slvt l=60n nfin=192  $ six times Ntra; wide and weakly inverted, so its gm spreads over the window centre
Ntsb sum_n vrefp trim_sum_tail vss nmos_slvt l=60n nfin=192  $ six times Ntrb; carries the trim current into sum_n
Ntst trim_sum_tail vrefp vss vss nmos_slvt l=80n nfin=126  $ six times Ntrt, 0.36 mA at tt; 126 fins put its offset at 2.5 mV sigma
Ntra vdd feedback trim_reference_tail vss nmos_slvt l=60n nfin=32  $ copy of Ntsa at a sixth
Ntrb reference_n vrefp trim_reference_tail vss nmos_slvt l=60n nfin=32  $ copy of Ntsb at a sixth
Ntrt trim_reference_tail vrefp vss vss nmos_slvt l=80n nfin=21  $ copy of Ntst at a sixth

* INPUT CASCODES
* The input and feedback devices must see the same drain voltages whenever feedback equals vint. sum and reference
* sit up to 0.1 V apart, and at 125 C the drain-voltage dependence of the inputs would then set the gain error.
* The inputs run close to triode, so sum_n and sum_p set their gm and each cascode's offset moves gmp/gmi. Longer
* cascodes of the same strength took gm linearity at tt from 20% to 25%.
Nncs sum cascode_n sum_n vss nmos_slvt l=40n nfin=192  $ six times Nncr, so sum_n stays near 0.13 V
Npcs sum cascode_p sum_p vdd pmos_slvt l=40n nfin=192  $ six times Npcr, so sum_p stays near vdd - 0.17 V
Nncr reference cascode_n reference_n vss nmos_slvt l=40n nfin=32  $ copy of Nncs at a sixth
Npcr reference cascode_p reference_p vdd pmos_slvt l=40n nfin=32  $ copy of Npcs at a sixth

* CASCODE BIAS
* Both cascode gates are a diode on a resistor. The former 2-fin diodes and the 4-fin vbn sink moved gmp/gmi by
* about 12% sigma at the window bottom through sum_n and sum_p (one device at a time at tt).
Rcascode_p cascode_p vss {15k*rscale}  $ 18 uA at tt
Npcb cascode_p cascode_p vdd vdd pmos_slvt l=880n nfin=32  $ 32 long fins for matching, the gate drop of the former 2-fin l=40n diode
Rcascode vdd cascode_n {30k*rscale}  $ 11 uA at tt
Nncb cascode_n cascode_n vss vss nmos_lvt l=880n nfin=32  $ as Npcb; leaves about 0.1 V on Nsr and Nss

* FIRST STAGE
* sum has no diode, so it carries the voltage gain of the loop. The loads are cascoded like the inputs, so Npy and
* Nss copy Npx and Nsr at their own drain voltages, scaled by six like the sum-side inputs.
Nsr reference_tail vbn vss vss nmos_rvt l=40n nfin=40  $ up to 200 uA keeps the reference diode on at every corner
Nsrc reference cascode_n reference_tail vss nmos_slvt l=40n nfin=48  $ cascode of Nsr
Nss sum_tail vbn vss vss nmos_rvt l=40n nfin=240  $ six times Nsr
Nssc sum cascode_n sum_tail vss nmos_slvt l=40n nfin=288  $ six times Nsrc
Npx reference_top reference vdd vdd pmos_slvt l=40n nfin=48  $ diode through its cascode
Npxc reference cascode_p reference_top vdd pmos_slvt l=40n nfin=96  $ twice Npx, so its low gate drop leaves Npx saturated
Npy sum_top reference vdd vdd pmos_slvt l=40n nfin=288  $ six times Npx, returns the reference current to sum
Npyc sum cascode_p sum_top vdd pmos_slvt l=40n nfin=576  $ six times Npxc

* OUTPUT STAGE
Ccomp sum vdd {720f*cscale}  $ dominant pole, six times the former 120 fF with the sum-side gm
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
