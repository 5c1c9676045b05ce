* 1:4 demux per edge, slicer outputs to 8-bit words at 250 MHz
.subckt demux de do ck2 ck2b ck2q ck2qb ck4 ck4b rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 vdd vss

* stage one, at the centre of the slicer windows
Xeven0 de ck2 even0 even0_n vdd vss flop
Xeven1 de ck2b even1 even1_n vdd vss flop
Xodd0 do ck2q odd0 odd0_n vdd vss flop
Xodd1 do ck2qb odd1 odd1_n vdd vss flop

* pairs onto one edge
* even0 and odd0 wait half a ck2 period, so each even pair changes on ck2b and each odd pair on ck2qb.
* Stage two then has a common window of 1.5 ns.
Xeven0_late even0 ck2b even0_late even0_late_n vdd vss flop
Xodd0_late odd0 ck2qb odd0_late odd0_late_n vdd vss flop

* first half word
Xfirst0 even0_late ck4 first0 first0_n vdd vss flop
Xfirst1 odd0_late ck4 first1 first1_n vdd vss flop
Xfirst2 even1 ck4 first2 first2_n vdd vss flop
Xfirst3 odd1 ck4 first3 first3_n vdd vss flop

* second half word
Xsecond4 even0_late ck4b rxd4 rxd4_n vdd vss flop
Xsecond5 odd0_late ck4b rxd5 rxd5_n vdd vss flop
Xsecond6 even1 ck4b rxd6 rxd6_n vdd vss flop
Xsecond7 odd1 ck4b rxd7 rxd7_n vdd vss flop

* first half onto the word edge
Xword0 first0 ck4b rxd0 rxd0_n vdd vss flop
Xword1 first1 ck4b rxd1 rxd1_n vdd vss flop
Xword2 first2 ck4b rxd2 rxd2_n vdd vss flop
Xword3 first3 ck4b rxd3 rxd3_n vdd vss flop
.ends
