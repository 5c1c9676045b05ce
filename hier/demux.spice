* 1:4 demux per edge on the bit's own clocks, then the byte's ck4
.subckt demux qe qo even odd rst ck4 ck4b rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 vdd vss

* 500 MHz phases of the bit
Xphase phase_n even rst phase phase_n vdd vss flop_reset

* even decisions, held for a whole bit period
* The slicer's clock to q reaches about 310 ps at ss, and duty code 0 brings the odd clock 60 ps
* early, which left 87 ps of setup. The capture clock is delayed by two inverters, taken from the
* hold side, which has more than 600 ps at every corner.
Xodd_late odd odd_late vdd vss clock_delay
Xeven qe odd_late even_held even_held_n vdd vss flop

* stage one
* The earlier pair of each group is taken on phase_n and moved onto phase one bit period later,
* so the four decisions of a group change together and are held for 2 ns.
Xeven_early even_held phase_n even_early even_early_n vdd vss flop
Xodd_early qo phase_n odd_early odd_early_n vdd vss flop
Xeven_first even_early phase group0 group0_n vdd vss flop
Xodd_first odd_early phase group1 group1_n vdd vss flop
Xeven_second even_held phase group2 group2_n vdd vss flop
Xodd_second qo phase group3 group3_n vdd vss flop

* stage two, first half word on ck4
Xfirst0 group0 ck4 first0 first0_n vdd vss flop
Xfirst1 group1 ck4 first1 first1_n vdd vss flop
Xfirst2 group2 ck4 first2 first2_n vdd vss flop
Xfirst3 group3 ck4 first3 first3_n vdd vss flop

* second half word on ck4b
Xsecond4 group0 ck4b rxd4 rxd4_n vdd vss flop
Xsecond5 group1 ck4b rxd5 rxd5_n vdd vss flop
Xsecond6 group2 ck4b rxd6 rxd6_n vdd vss flop
Xsecond7 group3 ck4b rxd7 rxd7_n vdd vss flop

* first half onto the word edge
Xword0 first0 ck4b rxd0 rxd0_n vdd vss flop
Xword1 first1 ck4b rxd1 rxd1_n vdd vss flop
Xword2 first2 ck4b rxd2 rxd2_n vdd vss flop
Xword3 first3 ck4b rxd3 rxd3_n vdd vss flop

* wires
Cw_odd_late odd_late vss 1f ; wire estimate
Cw_phase phase vss 3f ; wire estimate, four flop clocks
Cw_phase_n phase_n vss 2f ; wire estimate
Cw_even_held even_held vss 2f ; wire estimate
Cw_even_early even_early vss 1f ; wire estimate
Cw_odd_early odd_early vss 1f ; wire estimate
Cw_group0 group0 vss 2f ; wire estimate
Cw_group1 group1 vss 2f ; wire estimate
Cw_group2 group2 vss 2f ; wire estimate
Cw_group3 group3 vss 2f ; wire estimate
Cw_first0 first0 vss 1f ; wire estimate
Cw_first1 first1 vss 1f ; wire estimate
Cw_first2 first2 vss 1f ; wire estimate
Cw_first3 first3 vss 1f ; wire estimate
.ends
