.subckt sample_reset vdd vss ref vrefp pump preset vprop params: reset_width=150p
.func rise(x) {max(0,2*x/vdd-1)*max(0,2*x/vdd-1)}
.func fall(x) {max(0,1-2*x/vdd)*max(0,1-2*x/vdd)}
.func level(x) {0.5+0.5*tanh((x-vdd/2)/60m)}
* TOGGLE ON FALLING REF
Bmaster vss master I=0.33m*rise(v(ref))*(vdd*(1-level(v(slave)))-v(master))
Cmaster master vss 1f
Rmaster master vss 1g
Bslave vss slave I=0.33m*fall(v(ref))*(v(master)-v(slave))
Cslave slave vss 1f
Rslave slave vss 1g

* RESET PULSE AFTER EACH SWAP
Blate vss late I=(v(slave)-v(late))*{10f*0.693/reset_width}
Clate late vss 10f

* SWITCH CONTROLS
* The capacitor just connected to pump stays shorted until the delayed state catches up.
Bsample_a sample_a vss V=1-level(v(slave))
Bsample_b sample_b vss V=level(v(slave))
Breset_a reset_a vss V=max(level(v(preset)),v(sample_a)*abs(v(sample_b)-level(v(late))))
Breset_b reset_b vss V=max(level(v(preset)),v(sample_b)*abs(v(sample_b)-level(v(late))))

* SAMPLING CAPACITORS
Csample_a top_a vrefp {250f*cscale}
Csample_b top_b vrefp {250f*cscale}
Sa_pump top_a pump sample_a vss sample_switch
Sa_prop top_a vprop sample_b vss sample_switch
Sa_reset top_a vrefp reset_a vss sample_switch
Sb_pump top_b pump sample_b vss sample_switch
Sb_prop top_b vprop sample_a vss sample_switch
Sb_reset top_b vrefp reset_b vss sample_switch
.model sample_switch sw vt=0.5 vh=0 ron=10 roff=1e12
.ends
