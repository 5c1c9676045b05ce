* byte divider on the shared strobe
.subckt divider in_t in_c rst ck4 ck4b rxclk vdd vss

* 500 MHz
* The divider counts the strobe's falling edges. That puts ck4 half a strobe period later than the
* rising edges would, near the centre of the demux's 2 ns window over the corners and deskew codes.
Xhalf half_n in_c rst half half_n vdd vss flop_reset

* in_t carries the same load as in_c, so the strobe line's rails stay in step
Xbalance vss in_t rst balance balance_n vdd vss flop_reset

* 250 MHz
* ck4b is ck4 one strobe period later, from an equal flop on the same clock.
Xquarter ck4_n half rst ck4 ck4_n vdd vss flop_reset
Xquarter_b ck4 half rst ck4b quarter_b_n vdd vss flop_reset

* word clock
* rxclk toggles on ck4 while the words change on ck4b, so every rxclk edge falls mid-word.
Xword rxclk_n ck4 rst rxclk rxclk_n vdd vss flop_reset
.ends
