.subckt pump_integral vdd vss up upb dn dnb vbpump icode0 icode1 icode2 icode3 preset vref vint params: unit=1u
.func bit(x) {u(x-vdd/2)}
* PUMP INTO CI
Bpump vss vint I={unit}*(bit(v(icode0))+2*bit(v(icode1))+4*bit(v(icode2))+8*bit(v(icode3)))*(v(up)-v(dn))/{vdd}
Cint vint vss {4p*cscale}

* PRESET
Spreset vint vref preset vss preset_switch
.model preset_switch sw vt={vdd/2} vh=0 ron=100 roff=1e12
.ends
