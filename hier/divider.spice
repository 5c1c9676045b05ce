* byte divider on the shared strobe
.subckt divider in rst ck2 ck2b ck2q ck2qb ck4 ck4b rxclk vdd vss

* rails
Xsplit in line_t0 line_c0 vdd vss rail_splitter

* Each unit moves every demux sampling point by one coarse step (about 40 ps at tt). Keep the count
* even so that line_t stays in phase with the strobe, and retune it whenever the slicer arrival moves.
Xunit1 line_t0 line_c0 line_t1 line_c1 vdd vss delay_unit
Xunit2 line_t1 line_c1 line_t2 line_c2 vdd vss delay_unit
Xunit3 line_t2 line_c2 line_t3 line_c3 vdd vss delay_unit
Xunit4 line_t3 line_c3 line_t4 line_c4 vdd vss delay_unit
Xunit5 line_t4 line_c4 line_t5 line_c5 vdd vss delay_unit
Xunit6 line_t5 line_c5 line_t6 line_c6 vdd vss delay_unit
Xunit7 line_t6 line_c6 line_t7 line_c7 vdd vss delay_unit
Xunit8 line_t7 line_c7 line_t8 line_c8 vdd vss delay_unit

* 500 MHz phases
Xphase0 ck2_n line_c8 rst ck2 ck2_n vdd vss flop_reset
Xphase180 ck2 line_c8 rst ck2b phase180_n vdd vss flop_reset
Xphase90 ck2 line_t8 rst ck2q phase90_n vdd vss flop_reset
Xphase270 ck2q line_t8 rst ck2qb phase270_n vdd vss flop_reset

* 250 MHz
Xquarter ck4_n ck2 rst ck4 ck4_n vdd vss flop_reset
Xquarter_b ck4 ck2 rst ck4b quarter_b_n vdd vss flop_reset

* word clock
Xword rxclk_n ck4 rst rxclk rxclk_n vdd vss flop_reset
.ends
