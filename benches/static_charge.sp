* static charge
.include reference_driver.sp

.param vhold=0.325
.param vprop=0.325
.param pcode=10
.param stop={2.5/fref}

* ONE COMPARISON PATH
* The detector and both pumps as the loop has them, vint held through a resistor.
.subckt comparison refsrc drive vbpump vref preset c0 c1 c2 c3 p0 p1 p2 p3 hold pump vdd
Xref_in refsrc ref_in drive reference_driver
Xdiv_in refsrc div_in drive reference_driver
Xpfd vdd 0 ref_in div_in up upb dn dnb pfd
Xintegral vdd 0 up upb dn dnb vbpump c0 c1 c2 c3 preset vref vint pump_integral
Xproportional vdd 0 up upb dn dnb vbpump p0 p1 p2 p3 pump pump_proportional
Rhold vint hold {20*rscale} $ 80 ps with Ci, so a comparison has settled a quarter period later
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

* BIAS FROM THE SETTLE RUN
* The bench writes bias_state.inc beside the run copy, with an .ic line for every bias net at the end of the
* bias settle run.
Xbias vdd 0 enable settle ref vbn vbp vbpump vref vrefp bias
.include bias_state.inc

* EVERY INTEGRAL CODE
Xcode1 refsrc drive vbpump vref preset vdd 0 0 0 pcode0 pcode1 pcode2 pcode3 hold1 pump1 vdd comparison
Vhold1 hold1 0 {vhold}
Vpump1 pump1 0 {vprop}
Xcode2 refsrc drive vbpump vref preset 0 vdd 0 0 pcode0 pcode1 pcode2 pcode3 hold2 pump2 vdd comparison
Vhold2 hold2 0 {vhold}
Vpump2 pump2 0 {vprop}
Xcode3 refsrc drive vbpump vref preset vdd vdd 0 0 pcode0 pcode1 pcode2 pcode3 hold3 pump3 vdd comparison
Vhold3 hold3 0 {vhold}
Vpump3 pump3 0 {vprop}
Xcode4 refsrc drive vbpump vref preset 0 0 vdd 0 pcode0 pcode1 pcode2 pcode3 hold4 pump4 vdd comparison
Vhold4 hold4 0 {vhold}
Vpump4 pump4 0 {vprop}
Xcode5 refsrc drive vbpump vref preset vdd 0 vdd 0 pcode0 pcode1 pcode2 pcode3 hold5 pump5 vdd comparison
Vhold5 hold5 0 {vhold}
Vpump5 pump5 0 {vprop}
Xcode6 refsrc drive vbpump vref preset 0 vdd vdd 0 pcode0 pcode1 pcode2 pcode3 hold6 pump6 vdd comparison
Vhold6 hold6 0 {vhold}
Vpump6 pump6 0 {vprop}
Xcode7 refsrc drive vbpump vref preset vdd vdd vdd 0 pcode0 pcode1 pcode2 pcode3 hold7 pump7 vdd comparison
Vhold7 hold7 0 {vhold}
Vpump7 pump7 0 {vprop}
Xcode8 refsrc drive vbpump vref preset 0 0 0 vdd pcode0 pcode1 pcode2 pcode3 hold8 pump8 vdd comparison
Vhold8 hold8 0 {vhold}
Vpump8 pump8 0 {vprop}
Xcode9 refsrc drive vbpump vref preset vdd 0 0 vdd pcode0 pcode1 pcode2 pcode3 hold9 pump9 vdd comparison
Vhold9 hold9 0 {vhold}
Vpump9 pump9 0 {vprop}
Xcode10 refsrc drive vbpump vref preset 0 vdd 0 vdd pcode0 pcode1 pcode2 pcode3 hold10 pump10 vdd comparison
Vhold10 hold10 0 {vhold}
Vpump10 pump10 0 {vprop}
Xcode11 refsrc drive vbpump vref preset vdd vdd 0 vdd pcode0 pcode1 pcode2 pcode3 hold11 pump11 vdd comparison
Vhold11 hold11 0 {vhold}
Vpump11 pump11 0 {vprop}
Xcode12 refsrc drive vbpump vref preset 0 0 vdd vdd pcode0 pcode1 pcode2 pcode3 hold12 pump12 vdd comparison
Vhold12 hold12 0 {vhold}
Vpump12 pump12 0 {vprop}
Xcode13 refsrc drive vbpump vref preset vdd 0 vdd vdd pcode0 pcode1 pcode2 pcode3 hold13 pump13 vdd comparison
Vhold13 hold13 0 {vhold}
Vpump13 pump13 0 {vprop}
Xcode14 refsrc drive vbpump vref preset 0 vdd vdd vdd pcode0 pcode1 pcode2 pcode3 hold14 pump14 vdd comparison
Vhold14 hold14 0 {vhold}
Vpump14 pump14 0 {vprop}
Xcode15 refsrc drive vbpump vref preset vdd vdd vdd vdd pcode0 pcode1 pcode2 pcode3 hold15 pump15 vdd comparison
Vhold15 hold15 0 {vhold}
Vpump15 pump15 0 {vprop}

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
Cw_hold1 hold1 0 {cwire}
Cw_pump1 pump1 0 {cwire}
Cw_hold2 hold2 0 {cwire}
Cw_pump2 pump2 0 {cwire}
Cw_hold3 hold3 0 {cwire}
Cw_pump3 pump3 0 {cwire}
Cw_hold4 hold4 0 {cwire}
Cw_pump4 pump4 0 {cwire}
Cw_hold5 hold5 0 {cwire}
Cw_pump5 pump5 0 {cwire}
Cw_hold6 hold6 0 {cwire}
Cw_pump6 pump6 0 {cwire}
Cw_hold7 hold7 0 {cwire}
Cw_pump7 pump7 0 {cwire}
Cw_hold8 hold8 0 {cwire}
Cw_pump8 pump8 0 {cwire}
Cw_hold9 hold9 0 {cwire}
Cw_pump9 pump9 0 {cwire}
Cw_hold10 hold10 0 {cwire}
Cw_pump10 pump10 0 {cwire}
Cw_hold11 hold11 0 {cwire}
Cw_pump11 pump11 0 {cwire}
Cw_hold12 hold12 0 {cwire}
Cw_pump12 pump12 0 {cwire}
Cw_hold13 hold13 0 {cwire}
Cw_pump13 pump13 0 {cwire}
Cw_hold14 hold14 0 {cwire}
Cw_pump14 pump14 0 {cwire}
Cw_hold15 hold15 0 {cwire}
Cw_pump15 pump15 0 {cwire}

.option method=trap
.option rshunt=1e9
.tran 2p {stop} 0 2p
.control
run
set wr_singlescale
set wr_vecnames
wrdata static_charge.txt v(ref) v(xcode1.up) v(xcode1.dn) v(xcode1.upb) v(xcode1.dnb) i(Vhold1) i(Vhold2) i(Vhold3) i(Vhold4) i(Vhold5) i(Vhold6) i(Vhold7) i(Vhold8) i(Vhold9) i(Vhold10) i(Vhold11) i(Vhold12) i(Vhold13) i(Vhold14) i(Vhold15)
rusage time
echo static_charge run done
.endc
.end
