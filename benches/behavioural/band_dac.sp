.subckt band_dac vdd vss vbp settle band0 band1 band2 ictl params: base=0.5m unit=0.15m
.func bit(x) {u(x-vdd/2)}
Bout vdd ictl I={base}+{unit}*(bit(v(band0))+2*bit(v(band1))+4*bit(v(band2)))
.ends
