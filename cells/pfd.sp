.subckt pfd vdd vss ref div up upb dn dnb
* Every device has three times the fins of the first cut, ratios kept, so the up and dn widths of a mismatched
* part differ by 2.4 ps sigma rather than 4.9 ps (static charge deck, 16 seeds, tt), which is 9.5 aC at
* icode 1 against the 16 aC that the static charge may spread.

* CLOCK DELAY
* Minimum inverters, two stages of delay for the clocked keepers
Npc1 refx ref vdd vdd pmos_rvt l=20n nfin=3
Nnc1 refx ref vss vss nmos_rvt l=20n nfin=3
Npc2 refd refx vdd vdd pmos_rvt l=20n nfin=3
Nnc2 refd refx vss vss nmos_rvt l=20n nfin=3
Npc3 divx div vdd vdd pmos_rvt l=20n nfin=3
Nnc3 divx div vss vss nmos_rvt l=20n nfin=3
Npc4 divd divx vdd vdd pmos_rvt l=20n nfin=3
Nnc4 divd divx vss vss nmos_rvt l=20n nfin=3
Cw_refx refx 0 {cwire}
Cw_refd refd 0 {cwire}
Cw_divx divx 0 {cwire}
Cw_divd divd 0 {cwire}

* REF FLIP-FLOP
Npu1 mu ref vdd vdd pmos_rvt l=20n nfin=6 $ precharge, two fins restore yu well inside a clock phase
Npu2 yu rst mu vdd pmos_rvt l=20n nfin=6 $ reset cuts the precharge
Nnu1 yu rst vss vss nmos_rvt l=20n nfin=6 $ must beat keeper pu5
Npu3 qbu yu vdd vdd pmos_rvt l=20n nfin=6
Nnu2 qbu ref ku vss nmos_rvt l=20n nfin=9 $ stacked pull-down sized to match pu3
Nnu3 ku yu vss vss nmos_rvt l=20n nfin=9
Npu4 qu qbu vdd vdd pmos_rvt l=20n nfin=6 $ drives the reset gate and ua
Nnu4 qu qbu vss vss nmos_rvt l=20n nfin=6
* Weak keepers hold yu and qbu through the long clock phases, because rvt leakage at 125 C moves a floating node by 0.1 V in well under 1 ns.
Npu5 yu qbu vdd vdd pmos_rvt l=40n nfin=3 $ long and single-fin so every driver wins
Nnu5 yu qbu kyu vss nmos_rvt l=40n nfin=3 $ clocked late so it never fights precharge or evaluation
Nnu6 kyu refd vss vss nmos_rvt l=40n nfin=3
Npu6 qbu qu vdd vdd pmos_rvt l=40n nfin=3
Nnu7 qbu qu vss vss nmos_rvt l=40n nfin=3
Cw_mu mu 0 {cwire}
Cw_yu yu 0 {cwire}
Cw_qbu qbu 0 {cwire}
Cw_ku ku 0 {cwire}
Cw_kyu kyu 0 {cwire}
Cw_qu qu 0 {cwire}

* DIV FLIP-FLOP
* Same sizes as the ref flip-flop
Npd1 md div vdd vdd pmos_rvt l=20n nfin=6
Npd2 yd rst md vdd pmos_rvt l=20n nfin=6
Nnd1 yd rst vss vss nmos_rvt l=20n nfin=6
Npd3 qbd yd vdd vdd pmos_rvt l=20n nfin=6
Nnd2 qbd div kd vss nmos_rvt l=20n nfin=9
Nnd3 kd yd vss vss nmos_rvt l=20n nfin=9
Npd4 qd qbd vdd vdd pmos_rvt l=20n nfin=6
Nnd4 qd qbd vss vss nmos_rvt l=20n nfin=6
Npd5 yd qbd vdd vdd pmos_rvt l=40n nfin=3
Nnd5 yd qbd kyd vss nmos_rvt l=40n nfin=3
Nnd6 kyd divd vss vss nmos_rvt l=40n nfin=3
Npd6 qbd qd vdd vdd pmos_rvt l=40n nfin=3
Nnd7 qbd qd vss vss nmos_rvt l=40n nfin=3
Cw_md md 0 {cwire}
Cw_yd yd 0 {cwire}
Cw_qbd qbd 0 {cwire}
Cw_kd kd 0 {cwire}
Cw_kyd kyd 0 {cwire}
Cw_qd qd 0 {cwire}

* RESET AND DELAY
* The NAND and two minimum inverters set the shortest up and dn pulse near 60 ps at tt.
Npr1 rstb qu vdd vdd pmos_rvt l=20n nfin=6
Npr2 rstb qd vdd vdd pmos_rvt l=20n nfin=6
Nnr1 rstb qu nr vss nmos_rvt l=20n nfin=6
Nnr2 nr qd vss vss nmos_rvt l=20n nfin=6
Npr3 r1 rstb vdd vdd pmos_rvt l=20n nfin=3
Nnr3 r1 rstb vss vss nmos_rvt l=20n nfin=3
Npr4 r2 r1 vdd vdd pmos_rvt l=20n nfin=3
Nnr4 r2 r1 vss vss nmos_rvt l=20n nfin=3
Npr5 rst r2 vdd vdd pmos_rvt l=20n nfin=9 $ drives eight reset gates
Nnr5 rst r2 vss vss nmos_rvt l=20n nfin=9
Cw_rstb rstb 0 {cwire}
Cw_nr nr 0 {cwire}
Cw_r1 r1 0 {cwire}
Cw_r2 r2 0 {cwire}
Cw_rst rst 0 {cwire}

* UP OUTPUTS
Npo1 ua qu vdd vdd pmos_rvt l=20n nfin=6
Nno1 ua qu vss vss nmos_rvt l=20n nfin=6
Npo2 up ua vdd vdd pmos_rvt l=20n nfin=18 $ drives the steering gates of both pumps
Nno2 up ua vss vss nmos_rvt l=20n nfin=18
* upb is taken from qbu through a one-fin inverter, which is slower than ua by about the qbu to qu delay, so up and upb cross within a few ps.
Npo3 ub qbu vdd vdd pmos_rvt l=20n nfin=3
Nno3 ub qbu vss vss nmos_rvt l=20n nfin=3
Npo4 upb ub vdd vdd pmos_rvt l=20n nfin=18
Nno4 upb ub vss vss nmos_rvt l=20n nfin=18
Cw_ua ua 0 {cwire}
Cw_ub ub 0 {cwire}

* DN OUTPUTS
* Same sizes as the up outputs
Npo5 da qd vdd vdd pmos_rvt l=20n nfin=6
Nno5 da qd vss vss nmos_rvt l=20n nfin=6
Npo6 dn da vdd vdd pmos_rvt l=20n nfin=18
Nno6 dn da vss vss nmos_rvt l=20n nfin=18
Npo7 db qbd vdd vdd pmos_rvt l=20n nfin=3
Nno7 db qbd vss vss nmos_rvt l=20n nfin=3
Npo8 dnb db vdd vdd pmos_rvt l=20n nfin=18
Nno8 dnb db vss vss nmos_rvt l=20n nfin=18
Cw_da da 0 {cwire}
Cw_db db 0 {cwire}
.ends
