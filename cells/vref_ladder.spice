* vref ladder, 128 taps from 0.05 to 0.45 V at 1.8 V, NMOS pass-gate tree
.subckt vref_ladder sel0 sel1 sel2 sel3 sel4 sel5 sel6 vref vdd vss

* top resistor
* One long 1.41 um piece and nine short 0.35 um pieces. The short pieces gain width at ss
* while the long one gains more from temperature, so the mix keeps every tap ratio within
* 0.3 % of tt at ss and ff.
XRT0 vdd top1 vss sky130_fd_pr__res_high_po_1p41 l=37.8 ; 1.41/37.8: about 9k, mostly body
XRT1 top1 top2 vss sky130_fd_pr__res_high_po_0p35 l=0.54 ; 0.35/0.54: about 1.5k, half of it head
XRT2 top2 top3 vss sky130_fd_pr__res_high_po_0p35 l=0.54
XRT3 top3 top4 vss sky130_fd_pr__res_high_po_0p35 l=0.54
XRT4 top4 top5 vss sky130_fd_pr__res_high_po_0p35 l=0.54
XRT5 top5 top6 vss sky130_fd_pr__res_high_po_0p35 l=0.54
XRT6 top6 top7 vss sky130_fd_pr__res_high_po_0p35 l=0.54
XRT7 top7 top8 vss sky130_fd_pr__res_high_po_0p35 l=0.54
XRT8 top8 top9 vss sky130_fd_pr__res_high_po_0p35 l=0.54
XRT9 top9 tap127 vss sky130_fd_pr__res_high_po_0p35 l=0.54

* tap steps
* Two 5.73 um pieces in parallel a step. One piece at minimum length is already about
* 100 ohm, most of it head, which would hold the ladder near 30 uA.
XRA0 tap1 tap0 vss sky130_fd_pr__res_high_po_5p73 l=0.57 ; 5.73/0.57: 105 ohm, so 52.5 ohm a step and 60 uA
XRB0 tap1 tap0 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA1 tap2 tap1 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB1 tap2 tap1 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA2 tap3 tap2 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB2 tap3 tap2 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA3 tap4 tap3 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB3 tap4 tap3 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA4 tap5 tap4 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB4 tap5 tap4 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA5 tap6 tap5 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB5 tap6 tap5 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA6 tap7 tap6 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB6 tap7 tap6 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA7 tap8 tap7 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB7 tap8 tap7 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA8 tap9 tap8 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB8 tap9 tap8 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA9 tap10 tap9 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB9 tap10 tap9 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA10 tap11 tap10 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB10 tap11 tap10 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA11 tap12 tap11 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB11 tap12 tap11 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA12 tap13 tap12 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB12 tap13 tap12 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA13 tap14 tap13 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB13 tap14 tap13 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA14 tap15 tap14 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB14 tap15 tap14 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA15 tap16 tap15 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB15 tap16 tap15 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA16 tap17 tap16 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB16 tap17 tap16 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA17 tap18 tap17 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB17 tap18 tap17 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA18 tap19 tap18 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB18 tap19 tap18 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA19 tap20 tap19 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB19 tap20 tap19 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA20 tap21 tap20 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB20 tap21 tap20 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA21 tap22 tap21 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB21 tap22 tap21 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA22 tap23 tap22 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB22 tap23 tap22 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA23 tap24 tap23 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB23 tap24 tap23 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA24 tap25 tap24 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB24 tap25 tap24 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA25 tap26 tap25 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB25 tap26 tap25 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA26 tap27 tap26 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB26 tap27 tap26 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA27 tap28 tap27 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB27 tap28 tap27 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA28 tap29 tap28 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB28 tap29 tap28 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA29 tap30 tap29 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB29 tap30 tap29 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA30 tap31 tap30 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB30 tap31 tap30 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA31 tap32 tap31 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB31 tap32 tap31 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA32 tap33 tap32 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB32 tap33 tap32 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA33 tap34 tap33 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB33 tap34 tap33 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA34 tap35 tap34 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB34 tap35 tap34 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA35 tap36 tap35 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB35 tap36 tap35 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA36 tap37 tap36 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB36 tap37 tap36 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA37 tap38 tap37 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB37 tap38 tap37 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA38 tap39 tap38 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB38 tap39 tap38 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA39 tap40 tap39 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB39 tap40 tap39 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA40 tap41 tap40 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB40 tap41 tap40 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA41 tap42 tap41 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB41 tap42 tap41 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA42 tap43 tap42 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB42 tap43 tap42 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA43 tap44 tap43 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB43 tap44 tap43 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA44 tap45 tap44 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB44 tap45 tap44 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA45 tap46 tap45 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB45 tap46 tap45 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA46 tap47 tap46 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB46 tap47 tap46 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA47 tap48 tap47 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB47 tap48 tap47 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA48 tap49 tap48 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB48 tap49 tap48 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA49 tap50 tap49 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB49 tap50 tap49 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA50 tap51 tap50 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB50 tap51 tap50 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA51 tap52 tap51 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB51 tap52 tap51 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA52 tap53 tap52 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB52 tap53 tap52 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA53 tap54 tap53 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB53 tap54 tap53 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA54 tap55 tap54 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB54 tap55 tap54 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA55 tap56 tap55 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB55 tap56 tap55 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA56 tap57 tap56 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB56 tap57 tap56 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA57 tap58 tap57 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB57 tap58 tap57 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA58 tap59 tap58 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB58 tap59 tap58 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA59 tap60 tap59 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB59 tap60 tap59 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA60 tap61 tap60 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB60 tap61 tap60 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA61 tap62 tap61 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB61 tap62 tap61 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA62 tap63 tap62 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB62 tap63 tap62 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA63 tap64 tap63 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB63 tap64 tap63 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA64 tap65 tap64 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB64 tap65 tap64 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA65 tap66 tap65 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB65 tap66 tap65 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA66 tap67 tap66 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB66 tap67 tap66 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA67 tap68 tap67 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB67 tap68 tap67 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA68 tap69 tap68 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB68 tap69 tap68 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA69 tap70 tap69 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB69 tap70 tap69 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA70 tap71 tap70 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB70 tap71 tap70 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA71 tap72 tap71 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB71 tap72 tap71 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA72 tap73 tap72 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB72 tap73 tap72 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA73 tap74 tap73 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB73 tap74 tap73 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA74 tap75 tap74 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB74 tap75 tap74 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA75 tap76 tap75 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB75 tap76 tap75 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA76 tap77 tap76 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB76 tap77 tap76 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA77 tap78 tap77 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB77 tap78 tap77 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA78 tap79 tap78 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB78 tap79 tap78 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA79 tap80 tap79 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB79 tap80 tap79 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA80 tap81 tap80 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB80 tap81 tap80 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA81 tap82 tap81 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB81 tap82 tap81 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA82 tap83 tap82 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB82 tap83 tap82 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA83 tap84 tap83 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB83 tap84 tap83 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA84 tap85 tap84 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB84 tap85 tap84 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA85 tap86 tap85 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB85 tap86 tap85 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA86 tap87 tap86 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB86 tap87 tap86 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA87 tap88 tap87 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB87 tap88 tap87 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA88 tap89 tap88 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB88 tap89 tap88 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA89 tap90 tap89 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB89 tap90 tap89 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA90 tap91 tap90 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB90 tap91 tap90 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA91 tap92 tap91 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB91 tap92 tap91 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA92 tap93 tap92 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB92 tap93 tap92 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA93 tap94 tap93 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB93 tap94 tap93 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA94 tap95 tap94 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB94 tap95 tap94 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA95 tap96 tap95 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB95 tap96 tap95 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA96 tap97 tap96 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB96 tap97 tap96 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA97 tap98 tap97 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB97 tap98 tap97 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA98 tap99 tap98 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB98 tap99 tap98 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA99 tap100 tap99 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB99 tap100 tap99 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA100 tap101 tap100 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB100 tap101 tap100 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA101 tap102 tap101 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB101 tap102 tap101 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA102 tap103 tap102 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB102 tap103 tap102 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA103 tap104 tap103 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB103 tap104 tap103 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA104 tap105 tap104 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB104 tap105 tap104 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA105 tap106 tap105 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB105 tap106 tap105 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA106 tap107 tap106 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB106 tap107 tap106 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA107 tap108 tap107 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB107 tap108 tap107 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA108 tap109 tap108 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB108 tap109 tap108 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA109 tap110 tap109 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB109 tap110 tap109 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA110 tap111 tap110 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB110 tap111 tap110 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA111 tap112 tap111 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB111 tap112 tap111 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA112 tap113 tap112 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB112 tap113 tap112 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA113 tap114 tap113 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB113 tap114 tap113 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA114 tap115 tap114 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB114 tap115 tap114 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA115 tap116 tap115 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB115 tap116 tap115 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA116 tap117 tap116 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB116 tap117 tap116 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA117 tap118 tap117 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB117 tap118 tap117 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA118 tap119 tap118 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB118 tap119 tap118 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA119 tap120 tap119 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB119 tap120 tap119 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA120 tap121 tap120 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB120 tap121 tap120 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA121 tap122 tap121 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB121 tap122 tap121 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA122 tap123 tap122 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB122 tap123 tap122 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA123 tap124 tap123 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB123 tap124 tap123 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA124 tap125 tap124 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB124 tap125 tap124 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA125 tap126 tap125 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB125 tap126 tap125 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRA126 tap127 tap126 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRB126 tap127 tap126 vss sky130_fd_pr__res_high_po_5p73 l=0.57

* bottom resistor
* Eight step pieces in series, exactly 16 steps below tap0
XRL0 tap0 bottom1 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRL1 bottom1 bottom2 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRL2 bottom2 bottom3 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRL3 bottom3 bottom4 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRL4 bottom4 bottom5 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRL5 bottom5 bottom6 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRL6 bottom6 bottom7 vss sky130_fd_pr__res_high_po_5p73 l=0.57
XRL7 bottom7 vss vss sky130_fd_pr__res_high_po_5p73 l=0.57

* select inverters
XMIP0 sel0_n sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMIN0 sel0_n sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP1 sel1_n sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMIN1 sel1_n sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP2 sel2_n sel2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMIN2 sel2_n sel2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP3 sel3_n sel3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMIN3 sel3_n sel3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP4 sel4_n sel4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMIN4 sel4_n sel4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP5 sel5_n sel5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMIN5 sel5_n sel5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP6 sel6_n sel6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMIN6 sel6_n sel6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* selection tree
* NMOS pass gates only. Every tap is below 0.5 V, where a PMOS with its gate at vss
* would stay off and only add capacitance and leakage.
XM0_0 tap0 sel0_n mux1_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15: under 1k on, seven in series
XM0_1 tap1 sel0 mux1_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_2 tap2 sel0_n mux1_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_3 tap3 sel0 mux1_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_4 tap4 sel0_n mux1_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_5 tap5 sel0 mux1_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_6 tap6 sel0_n mux1_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_7 tap7 sel0 mux1_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_8 tap8 sel0_n mux1_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_9 tap9 sel0 mux1_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_10 tap10 sel0_n mux1_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_11 tap11 sel0 mux1_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_12 tap12 sel0_n mux1_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_13 tap13 sel0 mux1_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_14 tap14 sel0_n mux1_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_15 tap15 sel0 mux1_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_16 tap16 sel0_n mux1_8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_17 tap17 sel0 mux1_8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_18 tap18 sel0_n mux1_9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_19 tap19 sel0 mux1_9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_20 tap20 sel0_n mux1_10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_21 tap21 sel0 mux1_10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_22 tap22 sel0_n mux1_11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_23 tap23 sel0 mux1_11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_24 tap24 sel0_n mux1_12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_25 tap25 sel0 mux1_12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_26 tap26 sel0_n mux1_13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_27 tap27 sel0 mux1_13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_28 tap28 sel0_n mux1_14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_29 tap29 sel0 mux1_14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_30 tap30 sel0_n mux1_15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_31 tap31 sel0 mux1_15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_32 tap32 sel0_n mux1_16 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_33 tap33 sel0 mux1_16 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_34 tap34 sel0_n mux1_17 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_35 tap35 sel0 mux1_17 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_36 tap36 sel0_n mux1_18 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_37 tap37 sel0 mux1_18 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_38 tap38 sel0_n mux1_19 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_39 tap39 sel0 mux1_19 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_40 tap40 sel0_n mux1_20 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_41 tap41 sel0 mux1_20 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_42 tap42 sel0_n mux1_21 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_43 tap43 sel0 mux1_21 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_44 tap44 sel0_n mux1_22 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_45 tap45 sel0 mux1_22 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_46 tap46 sel0_n mux1_23 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_47 tap47 sel0 mux1_23 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_48 tap48 sel0_n mux1_24 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_49 tap49 sel0 mux1_24 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_50 tap50 sel0_n mux1_25 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_51 tap51 sel0 mux1_25 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_52 tap52 sel0_n mux1_26 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_53 tap53 sel0 mux1_26 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_54 tap54 sel0_n mux1_27 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_55 tap55 sel0 mux1_27 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_56 tap56 sel0_n mux1_28 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_57 tap57 sel0 mux1_28 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_58 tap58 sel0_n mux1_29 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_59 tap59 sel0 mux1_29 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_60 tap60 sel0_n mux1_30 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_61 tap61 sel0 mux1_30 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_62 tap62 sel0_n mux1_31 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_63 tap63 sel0 mux1_31 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_64 tap64 sel0_n mux1_32 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_65 tap65 sel0 mux1_32 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_66 tap66 sel0_n mux1_33 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_67 tap67 sel0 mux1_33 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_68 tap68 sel0_n mux1_34 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_69 tap69 sel0 mux1_34 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_70 tap70 sel0_n mux1_35 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_71 tap71 sel0 mux1_35 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_72 tap72 sel0_n mux1_36 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_73 tap73 sel0 mux1_36 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_74 tap74 sel0_n mux1_37 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_75 tap75 sel0 mux1_37 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_76 tap76 sel0_n mux1_38 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_77 tap77 sel0 mux1_38 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_78 tap78 sel0_n mux1_39 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_79 tap79 sel0 mux1_39 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_80 tap80 sel0_n mux1_40 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_81 tap81 sel0 mux1_40 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_82 tap82 sel0_n mux1_41 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_83 tap83 sel0 mux1_41 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_84 tap84 sel0_n mux1_42 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_85 tap85 sel0 mux1_42 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_86 tap86 sel0_n mux1_43 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_87 tap87 sel0 mux1_43 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_88 tap88 sel0_n mux1_44 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_89 tap89 sel0 mux1_44 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_90 tap90 sel0_n mux1_45 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_91 tap91 sel0 mux1_45 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_92 tap92 sel0_n mux1_46 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_93 tap93 sel0 mux1_46 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_94 tap94 sel0_n mux1_47 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_95 tap95 sel0 mux1_47 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_96 tap96 sel0_n mux1_48 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_97 tap97 sel0 mux1_48 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_98 tap98 sel0_n mux1_49 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_99 tap99 sel0 mux1_49 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_100 tap100 sel0_n mux1_50 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_101 tap101 sel0 mux1_50 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_102 tap102 sel0_n mux1_51 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_103 tap103 sel0 mux1_51 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_104 tap104 sel0_n mux1_52 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_105 tap105 sel0 mux1_52 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_106 tap106 sel0_n mux1_53 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_107 tap107 sel0 mux1_53 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_108 tap108 sel0_n mux1_54 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_109 tap109 sel0 mux1_54 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_110 tap110 sel0_n mux1_55 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_111 tap111 sel0 mux1_55 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_112 tap112 sel0_n mux1_56 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_113 tap113 sel0 mux1_56 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_114 tap114 sel0_n mux1_57 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_115 tap115 sel0 mux1_57 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_116 tap116 sel0_n mux1_58 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_117 tap117 sel0 mux1_58 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_118 tap118 sel0_n mux1_59 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_119 tap119 sel0 mux1_59 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_120 tap120 sel0_n mux1_60 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_121 tap121 sel0 mux1_60 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_122 tap122 sel0_n mux1_61 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_123 tap123 sel0 mux1_61 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_124 tap124 sel0_n mux1_62 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_125 tap125 sel0 mux1_62 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_126 tap126 sel0_n mux1_63 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0_127 tap127 sel0 mux1_63 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XM1_0 mux1_0 sel1_n mux2_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_1 mux1_1 sel1 mux2_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_2 mux1_2 sel1_n mux2_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_3 mux1_3 sel1 mux2_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_4 mux1_4 sel1_n mux2_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_5 mux1_5 sel1 mux2_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_6 mux1_6 sel1_n mux2_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_7 mux1_7 sel1 mux2_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_8 mux1_8 sel1_n mux2_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_9 mux1_9 sel1 mux2_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_10 mux1_10 sel1_n mux2_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_11 mux1_11 sel1 mux2_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_12 mux1_12 sel1_n mux2_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_13 mux1_13 sel1 mux2_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_14 mux1_14 sel1_n mux2_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_15 mux1_15 sel1 mux2_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_16 mux1_16 sel1_n mux2_8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_17 mux1_17 sel1 mux2_8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_18 mux1_18 sel1_n mux2_9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_19 mux1_19 sel1 mux2_9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_20 mux1_20 sel1_n mux2_10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_21 mux1_21 sel1 mux2_10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_22 mux1_22 sel1_n mux2_11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_23 mux1_23 sel1 mux2_11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_24 mux1_24 sel1_n mux2_12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_25 mux1_25 sel1 mux2_12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_26 mux1_26 sel1_n mux2_13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_27 mux1_27 sel1 mux2_13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_28 mux1_28 sel1_n mux2_14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_29 mux1_29 sel1 mux2_14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_30 mux1_30 sel1_n mux2_15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_31 mux1_31 sel1 mux2_15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_32 mux1_32 sel1_n mux2_16 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_33 mux1_33 sel1 mux2_16 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_34 mux1_34 sel1_n mux2_17 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_35 mux1_35 sel1 mux2_17 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_36 mux1_36 sel1_n mux2_18 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_37 mux1_37 sel1 mux2_18 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_38 mux1_38 sel1_n mux2_19 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_39 mux1_39 sel1 mux2_19 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_40 mux1_40 sel1_n mux2_20 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_41 mux1_41 sel1 mux2_20 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_42 mux1_42 sel1_n mux2_21 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_43 mux1_43 sel1 mux2_21 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_44 mux1_44 sel1_n mux2_22 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_45 mux1_45 sel1 mux2_22 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_46 mux1_46 sel1_n mux2_23 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_47 mux1_47 sel1 mux2_23 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_48 mux1_48 sel1_n mux2_24 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_49 mux1_49 sel1 mux2_24 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_50 mux1_50 sel1_n mux2_25 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_51 mux1_51 sel1 mux2_25 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_52 mux1_52 sel1_n mux2_26 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_53 mux1_53 sel1 mux2_26 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_54 mux1_54 sel1_n mux2_27 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_55 mux1_55 sel1 mux2_27 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_56 mux1_56 sel1_n mux2_28 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_57 mux1_57 sel1 mux2_28 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_58 mux1_58 sel1_n mux2_29 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_59 mux1_59 sel1 mux2_29 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_60 mux1_60 sel1_n mux2_30 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_61 mux1_61 sel1 mux2_30 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_62 mux1_62 sel1_n mux2_31 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_63 mux1_63 sel1 mux2_31 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XM2_0 mux2_0 sel2_n mux3_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_1 mux2_1 sel2 mux3_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_2 mux2_2 sel2_n mux3_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_3 mux2_3 sel2 mux3_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_4 mux2_4 sel2_n mux3_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_5 mux2_5 sel2 mux3_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_6 mux2_6 sel2_n mux3_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_7 mux2_7 sel2 mux3_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_8 mux2_8 sel2_n mux3_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_9 mux2_9 sel2 mux3_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_10 mux2_10 sel2_n mux3_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_11 mux2_11 sel2 mux3_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_12 mux2_12 sel2_n mux3_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_13 mux2_13 sel2 mux3_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_14 mux2_14 sel2_n mux3_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_15 mux2_15 sel2 mux3_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_16 mux2_16 sel2_n mux3_8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_17 mux2_17 sel2 mux3_8 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_18 mux2_18 sel2_n mux3_9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_19 mux2_19 sel2 mux3_9 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_20 mux2_20 sel2_n mux3_10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_21 mux2_21 sel2 mux3_10 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_22 mux2_22 sel2_n mux3_11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_23 mux2_23 sel2 mux3_11 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_24 mux2_24 sel2_n mux3_12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_25 mux2_25 sel2 mux3_12 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_26 mux2_26 sel2_n mux3_13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_27 mux2_27 sel2 mux3_13 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_28 mux2_28 sel2_n mux3_14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_29 mux2_29 sel2 mux3_14 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_30 mux2_30 sel2_n mux3_15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_31 mux2_31 sel2 mux3_15 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XM3_0 mux3_0 sel3_n mux4_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3_1 mux3_1 sel3 mux4_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3_2 mux3_2 sel3_n mux4_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3_3 mux3_3 sel3 mux4_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3_4 mux3_4 sel3_n mux4_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3_5 mux3_5 sel3 mux4_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3_6 mux3_6 sel3_n mux4_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3_7 mux3_7 sel3 mux4_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3_8 mux3_8 sel3_n mux4_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3_9 mux3_9 sel3 mux4_4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3_10 mux3_10 sel3_n mux4_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3_11 mux3_11 sel3 mux4_5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3_12 mux3_12 sel3_n mux4_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3_13 mux3_13 sel3 mux4_6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3_14 mux3_14 sel3_n mux4_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3_15 mux3_15 sel3 mux4_7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XM4_0 mux4_0 sel4_n mux5_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4_1 mux4_1 sel4 mux5_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4_2 mux4_2 sel4_n mux5_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4_3 mux4_3 sel4 mux5_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4_4 mux4_4 sel4_n mux5_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4_5 mux4_5 sel4 mux5_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4_6 mux4_6 sel4_n mux5_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4_7 mux4_7 sel4 mux5_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XM5_0 mux5_0 sel5_n mux6_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5_1 mux5_1 sel5 mux6_0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5_2 mux5_2 sel5_n mux6_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5_3 mux5_3 sel5 mux6_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XM6_0 mux6_0 sel6_n vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6_1 mux6_1 sel6 vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wires
Cw1 vref vss 10f ; wire estimate, vref to the receivers
Cw2 mux6_0 vss 1f ; wire estimate
Cw3 mux6_1 vss 1f ; wire estimate

* decoupling
XC1 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=33 ; about 2 pF against receiver kickback

.ends vref_ladder
