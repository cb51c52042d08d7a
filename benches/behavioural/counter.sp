.subckt counter vdd vss in nsel0 nsel1 nsel2 out params: delay=30p
.func rise(x) {max(0,2*x/vdd-1)*max(0,2*x/vdd-1)}
.func fall(x) {max(0,1-2*x/vdd)*max(0,1-2*x/vdd)}
.func level(x) {0.5+0.5*tanh((x-vdd/2)/60m)}
.func bit(x) {u(x-vdd/2)}
.func ratio() {4+bit(v(nsel0))+2*bit(v(nsel1))+4*bit(v(nsel2))}
* NEXT COUNT
* The count is held as a voltage, 1 V a step, and wraps at 4 + nsel.
Bnext next vss V=(floor(v(slave)+0.5)+1 < ratio()) ? floor(v(slave)+0.5)+1 : 0

* MASTER AND SLAVE
Bmaster vss master I=0.33m*fall(v(in))*(v(next)-v(master))
Cmaster master vss 1f
Rmaster master vss 1g
Bslave vss slave I=0.33m*rise(v(in))*(v(master)-v(slave))
Cslave slave vss 1f
Rslave slave vss 1g

* OUTPUT BIT
* The output is high for the first half of the count, so it rises as the count wraps. It has a latch
* of its own because a threshold on the count voltage would switch too fast for a 2 ps time step.
Bbit_master vss bit_master I=0.33m*fall(v(in))*((2*v(next) < ratio() ? vdd : 0)-v(bit_master))
Cbit_master bit_master vss 1f
Rbit_master bit_master vss 1g
Bbit_slave vss bit_slave I=0.33m*rise(v(in))*(v(bit_master)-v(bit_slave))
Cbit_slave bit_slave vss 1f
Rbit_slave bit_slave vdd 1g  $ starts high, as for a count of zero

* OUTPUT DELAY
* The slave takes about 8 ps of the delay, the RC the rest.
Bdelay vss late I=(v(bit_slave)-v(late))*{10f*0.693/(delay-8p)}
Cdelay late vss 10f
* A stiff source into a transistor gate stalls the time step, so the output has a driver's resistance.
Bout drive vss V=vdd*level(v(late))
Rout drive out 200
.ends
