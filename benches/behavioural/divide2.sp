.subckt divide2 vdd vss in out params: delay=30p
.func rise(x) {max(0,2*x/vdd-1)*max(0,2*x/vdd-1)}
.func fall(x) {max(0,1-2*x/vdd)*max(0,1-2*x/vdd)}
.func level(x) {0.5+0.5*tanh((x-vdd/2)/60m)}
* MASTER AND SLAVE
* Each latch opens gradually as its clock leaves mid-rail, so edge times stay continuous on a 2 ps time step.
* The master takes the logic level of the slave, not its voltage, so leakage cannot erode the swing.
Bmaster vss master I=0.33m*fall(v(in))*(vdd*(1-level(v(slave)))-v(master))
Cmaster master vss 1f
Rmaster master vss 1g
Bslave vss slave I=0.33m*rise(v(in))*(v(master)-v(slave))
Cslave slave vss 1f
Rslave slave vss 1g

* OUTPUT DELAY
* The slave takes about 8 ps of the delay, the RC the rest.
Bdelay vss late I=(v(slave)-v(late))*{10f*0.693/(delay-8p)}
Cdelay late vss 10f
* A stiff source into a transistor gate stalls the time step, so the output has a driver's resistance.
Bout drive vss V=vdd*level(v(late))
Rout drive out 200
.ends
