.subckt phase_buffer vdd vss in out params: delay=11p rout=500
.func level(x) {0.5+0.5*tanh((x-vdd/2)/60m)}
* FIRST INVERTER
Bfirst vss late I=(vdd*(1-level(v(in)))-v(late))*{1f*0.693/delay}
Clate late vss 1f

* SECOND INVERTER
* The 500 ohm output into the 12 fF lane load adds about 4 ps to the delay.
Bsecond second vss V=vdd*(1-level(v(late)))
Rsecond second out {rout}
.ends
