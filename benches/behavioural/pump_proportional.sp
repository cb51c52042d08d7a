.subckt pump_proportional vdd vss up upb dn dnb vbpump pcode0 pcode1 pcode2 pcode3 pump params: unit=5u
.func bit(x) {u(x-vdd/2)}
Bpump vss pump I={unit}*(bit(v(pcode0))+2*bit(v(pcode1))+4*bit(v(pcode2))+8*bit(v(pcode3)))*(v(up)-v(dn))/{vdd}
.ends
