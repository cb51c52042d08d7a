.subckt pfd vdd vss ref div up upb dn dnb params: reset_delay=50p
.func rise(x) {max(0,2*x/vdd-1)*max(0,2*x/vdd-1)}
.func fall(x) {max(0,1-2*x/vdd)*max(0,1-2*x/vdd)}
.func level(x) {0.5+0.5*tanh((x-vdd/2)/60m)}
* UP FLIP-FLOP
* Armed while its clock is low and set as the clock rises. Reset clears both latches three times faster than they are set.
Bup_armed vss up_armed I=0.2m*(fall(v(ref))*(vdd-v(up_armed))-3*v(clear)*v(up_armed))
Cup_armed up_armed vss 1f
Rup_armed up_armed vss 1g
Bup_state vss up_state I=0.2m*(rise(v(ref))*(v(up_armed)-v(up_state))-3*v(clear)*v(up_state))
Cup_state up_state vss 1f
Rup_state up_state vss 1g

* DN FLIP-FLOP
Bdn_armed vss dn_armed I=0.2m*(fall(v(div))*(vdd-v(dn_armed))-3*v(clear)*v(dn_armed))
Cdn_armed dn_armed vss 1f
Rdn_armed dn_armed vss 1g
Bdn_state vss dn_state I=0.2m*(rise(v(div))*(v(dn_armed)-v(dn_state))-3*v(clear)*v(dn_state))
Cdn_state dn_state vss 1f
Rdn_state dn_state vss 1g

* DELAYED RESET
* A matched line delays the reset, so the reset pulse lasts as long as the overlap of UP and DN that caused it.
Bboth both vss V=2*vdd*level(v(up_state))*level(v(dn_state))
Rboth both line 1k
Tdelay line vss late vss z0=1k td={reset_delay}
Rlate late vss 1k
Bclear clear vss V=0.5+0.5*tanh((v(late)-vdd/2)/20m)

* OUTPUTS
* The states are copied without a threshold, so UP and DN keep the smooth latch edges that the pumps integrate accurately.
Bup up vss V=v(up_state)
Bupb upb vss V=vdd-v(up_state)
Bdn dn vss V=v(dn_state)
Bdnb dnb vss V=vdd-v(dn_state)
.ends
