.subckt transconductor vdd vss vint vref vprop vrefp vbn ictl

* INTEGRAL INPUT
* Complementary inverters: the NMOS carries the top of the vint window and the PMOS the bottom.
Nni1 sum vint vss vss nmos_slvt l=80n nfin=8  $ slvt conducts at 0.2 V, l=80n keeps the gm rising with overdrive
Npi1 sum vint vdd vdd pmos_slvt l=80n nfin=10  $ a little stronger than Nni1 to hold the low end at FF, -40 C
Nni2 sum vint vss vss nmos_lvt l=40n nfin=2  $ higher threshold, adds gm only near the top of the window
Npi2 sum vint vdd vdd pmos_lvt l=40n nfin=2  $ higher threshold, adds gm only near the bottom of the window

* PROPORTIONAL INPUT
Nnp1 sum vprop vss vss nmos_slvt l=80n nfin=3  $ about a third of the integral input, small load on vprop
Npp1 sum vprop vdd vdd pmos_slvt l=80n nfin=3  $ about a third of the integral input

* REFERENCE REPLICAS
* Copies of the input devices on vref and vrefp, so each path only sees its own difference.
Nnr1 reference vref vss vss nmos_slvt l=80n nfin=8  $ copy of Nni1
Npr1 reference vref vdd vdd pmos_slvt l=80n nfin=10  $ copy of Npi1
Nnr2 reference vref vss vss nmos_lvt l=40n nfin=2  $ copy of Nni2
Npr2 reference vref vdd vdd pmos_lvt l=40n nfin=2  $ copy of Npi2
Nnr3 reference vrefp vss vss nmos_slvt l=80n nfin=3  $ copy of Nnp1
Npr3 reference vrefp vdd vdd pmos_slvt l=80n nfin=3  $ copy of Npp1

* CENTRE TRIM
* A small pair with crossed drains takes out the gm peak of the inverters at vint = vref.
Nta reference vint trim_tail vss nmos_slvt l=40n nfin=16  $ weak inversion, its gm falls off within about 60 mV
Ntb sum vref trim_tail vss nmos_slvt l=40n nfin=16  $ same as Nta
Ntt trim_tail vbn vss vss nmos_rvt l=40n nfin=2  $ 10 uA sets the depth of the trim

* SUM NODE
* The sum node carries a large standing current, so its voltage moves only about 30 mV over the window.
Nsr reference vbn vss vss nmos_rvt l=40n nfin=40  $ 200 uA keeps the reference diode on at every corner
Nss sum vbn vss vss nmos_rvt l=40n nfin=150  $ 750 uA, of which 200 uA returns through Npy
Npx reference reference vdd vdd pmos_slvt l=40n nfin=48  $ weak inversion diode
Npy sum reference vdd vdd pmos_slvt l=40n nfin=48  $ returns the reference current to the sum node
Npd sum sum vdd vdd pmos_slvt l=40n nfin=128  $ low impedance at 0.55 mA

* FOLD AND OUTPUT
Npf fold sum vdd vdd pmos_slvt l=40n nfin=128  $ copy of Npd
Nsf fold vbn vss vss nmos_rvt l=40n nfin=76  $ removes 380 uA, leaves about 170 uA standing
Nnf fold fold vss vss nmos_lvt l=40n nfin=48  $ low overdrive up to 0.35 mA
Nnh output_bias fold vss vss nmos_lvt l=40n nfin=48  $ copy of Nnf
Nph output_bias output_bias vdd vdd pmos_lvt l=40n nfin=60  $ low overdrive, so the output keeps working with ictl at 0.5 V
Npo ictl output_bias vdd vdd pmos_lvt l=40n nfin=106  $ 1.77 times the fold current, sets gm and the standing current

* WIRE LOADS
Cw_sum sum 0 {cwire}
Cw_reference reference 0 {cwire}
Cw_trim_tail trim_tail 0 {cwire}
Cw_fold fold 0 {cwire}
Cw_output_bias output_bias 0 {cwire}
.ends
