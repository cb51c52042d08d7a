.subckt transconductor vdd vss vint vprop vrefp vbn ictl params: gmi=0.86m gmp=0.275m standing=0 pole=300meg
* SUM WITH ONE POLE
* The sum is carried as a voltage of 1 V per mA across 1 kOhm. The integral input is taken against vrefp, which
* the bias holds at vref's voltage.
Bsum vss sum I={gmi}*(v(vint)-v(vrefp))+{gmp}*(v(vprop)-v(vrefp))
Rsum sum vss 1k
Csum sum vss {1/(6.283185307*pole*1k)}

* OUTPUT
Bout vdd ictl I={standing}+v(sum)/1k
.ends
