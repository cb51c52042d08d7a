* noise_table.txt: a resistor load on one ASAP7 nmos_rvt at tt, run with ngspice-45 through nasrel.spice.run
* The table keeps both frequency columns, onoise_spectrum, the totals of r1 and nn1 and their largest parts. Both
* onoise_nn1_id columns are kept, because BSIM-CMG through OSDI names two of its sources id. The model cards have
* no noise parameters, so nn1's flicker noise comes from BSIM-CMG's default coefficients (NOIA 6.25e39).
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25

Vdd vdd 0 0.7
Vin in 0 0.35 ac 1
R1 vdd out 20k
Nn1 out in 0 0 nmos_rvt l=20n nfin=4

.control
set wr_singlescale
set wr_vecnames
noise v(out) Vin dec 2 1k 1g 1
setplot noise1
wrdata noise_table.txt all
echo noise_table run done
.endc
.end
