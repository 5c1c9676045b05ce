* byte divider on the shared strobe
.subckt divider in rst ck2 ck2b ck2q ck2qb ck4 ck4b rxclk vdd vss

* rails
Xsplit in line_t0 line_c0 vdd vss rail_splitter

* sampling delay
* The line places the stage-one edges of the demux in the middle of the slicer window that is valid
* over the whole deskew range (ck2 about 0.6 ns after the strobe falls at tt). Each unit moves them
* by about 40 ps at tt. Retune the count when the slicer arrival moves, and keep strobe_late in phase
* with the strobe, because the rails swap at every unit.
Xunit1 line_t0 line_c0 line_t1 line_c1 vdd vss delay_unit
Xunit2 line_t1 line_c1 line_t2 line_c2 vdd vss delay_unit
Xunit3 line_t2 line_c2 line_t3 line_c3 vdd vss delay_unit
Xunit4 line_t3 line_c3 line_t4 line_c4 vdd vss delay_unit
Xunit5 line_t4 line_c4 line_t5 line_c5 vdd vss delay_unit
Xunit6 line_t5 line_c5 line_t6 line_c6 vdd vss delay_unit
Xunit7 line_t6 line_c6 line_t7 line_c7 vdd vss delay_unit
Xunit8 line_t7 line_c7 line_t8 line_c8 vdd vss delay_unit
Xunit9 line_t8 line_c8 line_t9 line_c9 vdd vss delay_unit
Xunit10 line_t9 line_c9 strobe_late strobe_late_n vdd vss delay_unit

* 500 MHz phases
* ck2 and ck2b sample the even slicer, ck2q and ck2qb the odd one. The 180 and 270 degree phases are
* ck2 and ck2q delayed by one strobe period, so all four come from equal flops on the same line.
Xphase0 ck2_n strobe_late_n rst ck2 ck2_n vdd vss flop_reset
Xphase180 ck2 strobe_late_n rst ck2b phase180_n vdd vss flop_reset
Xphase90 ck2 strobe_late rst ck2q phase90_n vdd vss flop_reset
Xphase270 ck2q strobe_late rst ck2qb phase270_n vdd vss flop_reset

* 250 MHz
Xquarter ck4_n ck2 rst ck4 ck4_n vdd vss flop_reset
Xquarter_b ck4 ck2 rst ck4b quarter_b_n vdd vss flop_reset

* word clock
* rxclk toggles on ck4 while the words change on ck4b, so every rxclk edge falls mid-word.
Xword rxclk_n ck4 rst rxclk rxclk_n vdd vss flop_reset
.ends
