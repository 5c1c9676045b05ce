* byte divider on the shared strobe
.subckt divider in_t in_c rst ck4 ck4b rxclk vdd vss

* 500 MHz
* The divider counts the strobe's falling edges. That puts ck4 half a strobe period later than the
* rising edges would, near the centre of the demux's 2 ns window over the corners and deskew codes.
Xhalf half_n in_c rst half half_n vdd vss flop_reset

* in_t carries the same load as in_c, so the strobe line's rails stay in step
Xbalance vss in_t rst balance balance_n vdd vss flop_reset

* 250 MHz
* ck4b is ck4 one period of half later, from an equal flop on the same clock, and each has its own
* driver for the byte's stage-two flops.
Xquarter quarter_n half rst quarter quarter_n vdd vss flop_reset
Xquarter_b quarter half rst quarter_b quarter_b_n vdd vss flop_reset
Xdrive quarter ck4 vdd vss byte_clock_driver
Xdrive_b quarter_b ck4b vdd vss byte_clock_driver

* word clock
* rxclk toggles on ck4 while the words change on ck4b, so every rxclk edge falls mid-word.
Xword rxclk_n ck4 rst rxclk rxclk_n vdd vss flop_reset

* wires
Cw_half half vss 3f ; wire estimate, three flop clocks
Cw_half_n half_n vss 1f ; wire estimate
Cw_quarter quarter vss 2f ; wire estimate, driver and the next flop
Cw_quarter_n quarter_n vss 1f ; wire estimate
Cw_quarter_b quarter_b vss 1f ; wire estimate
Cw_rxclk_n rxclk_n vss 1f ; wire estimate
.ends
