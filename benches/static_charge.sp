* static charge
.include reference_driver.sp

.param vhold=0.325
.param vprop=0.325
.param pcode=10
.param icode=1
.param stop={2.5/fref}

* ONE COMPARISON PATH
* The detector and both pumps as the loop has them, vint held through a resistor.
.subckt comparison refsrc drive vbpump vref preset c0 c1 c2 c3 p0 p1 p2 p3 hold pump vdd
Xref_in refsrc ref_in drive reference_driver
Xdiv_in refsrc div_in drive reference_driver
Xpfd vdd 0 ref_in div_in up upb dn dnb pfd
Xintegral vdd 0 up upb dn dnb vbpump c0 c1 c2 c3 preset vref vint pump_integral
Xproportional vdd 0 up upb dn dnb vbpump p0 p1 p2 p3 pump pump_proportional
Rhold vint hold {5*rscale} $ 80 ps with the 16 pF Ci, so a comparison has settled a quarter period later
Cw_ref_in ref_in 0 {cwire}
Cw_div_in div_in 0 {cwire}
Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}
Cw_vint vint 0 {cwire}
.ic v(xpfd.qu)=0 v(xpfd.qd)=0 v(xpfd.qbu)={vdd} v(xpfd.qbd)={vdd} v(vint)={vhold}
.ends comparison

* SUPPLIES AND PINS
Vdd vdd 0 {vdd}
Vdrive drive 0 {vdd}
Ven enable 0 {vdd}
Vsettle settle 0 0
Vpreset preset 0 0
Vpcode0 pcode0 0 {vdd*(pcode-2*floor(pcode/2))}
Vpcode1 pcode1 0 {vdd*(floor(pcode/2)-2*floor(pcode/4))}
Vpcode2 pcode2 0 {vdd*(floor(pcode/4)-2*floor(pcode/8))}
Vpcode3 pcode3 0 {vdd*(floor(pcode/8)-2*floor(pcode/16))}

* REFERENCE
Vrefsrc refsrc 0 pulse(0 {vdd} {0.25/fref} 16p 16p {0.5/fref-16p} {1/fref})
Xref refsrc ref drive reference_driver
* refsrc is low at the start, so each driver starts with mid at its supply and its output low, as in the bias settle
* deck. Left free, the operating point at fast failed at xref.mid.
.ic v(xref.mid)={vdd} v(ref)=0 v(xcode.xref_in.mid)={vdd} v(xcode.ref_in)=0 v(xcode.xdiv_in.mid)={vdd} v(xcode.div_in)=0

* BIAS FROM THE SETTLE RUN
* The bench writes bias_state.inc beside the run copy, with an .ic line for every bias net at the end of the
* bias settle run.
Xbias vdd 0 enable settle ref vbn vbp vbpump vref vrefp bias
.include bias_state.inc

* ONE INTEGRAL CODE
Vicode0 icode0 0 {vdd*(icode-2*floor(icode/2))}
Vicode1 icode1 0 {vdd*(floor(icode/2)-2*floor(icode/4))}
Vicode2 icode2 0 {vdd*(floor(icode/4)-2*floor(icode/8))}
Vicode3 icode3 0 {vdd*(floor(icode/8)-2*floor(icode/16))}
Xcode refsrc drive vbpump vref preset icode0 icode1 icode2 icode3 pcode0 pcode1 pcode2 pcode3 hold pump vdd comparison
Vhold hold 0 {vhold}
Vpump pump 0 {vprop}

* WIRE LOADS
Cw_vdd vdd 0 {cwire}
Cw_drive drive 0 {cwire}
Cw_enable enable 0 {cwire}
Cw_settle settle 0 {cwire}
Cw_preset preset 0 {cwire}
Cw_pcode0 pcode0 0 {cwire}
Cw_pcode1 pcode1 0 {cwire}
Cw_pcode2 pcode2 0 {cwire}
Cw_pcode3 pcode3 0 {cwire}
Cw_refsrc refsrc 0 {cwire}
Cw_ref ref 0 {cwire}
Cw_vbn vbn 0 {cwire}
Cw_vbp vbp 0 {cwire}
Cw_vbpump vbpump 0 {cwire}
Cw_vref vref 0 {cwire}
Cw_vrefp vrefp 0 {cwire}
Cw_icode0 icode0 0 {cwire}
Cw_icode1 icode1 0 {cwire}
Cw_icode2 icode2 0 {cwire}
Cw_icode3 icode3 0 {cwire}
Cw_hold hold 0 {cwire}
Cw_pump pump 0 {cwire}

.option method=trap
* A 10 GOhm shunt on every node lets the deck solve at fast, -40 C. At 1 GOhm it drew 7 to 16 aC a comparison
* from vint at tt through the internal nodes of the devices on vint, and the deck finds no operating point at fast
* without one.
.option rshunt=1e10
* The charge of a comparison has not converged at a 2 ps step (its error reaches 9 aC with no fixed sign), so
* the deck takes 1 ps.
.tran 1p {stop} 0 1p
.control
run
set wr_singlescale
set wr_vecnames
wrdata static_charge.txt v(ref) v(xcode.up) v(xcode.dn) v(xcode.upb) v(xcode.dnb) i(Vhold)
rusage time
echo static_charge run done
.endc
.end
