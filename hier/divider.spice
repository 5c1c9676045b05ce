* byte divider on the shared strobe
.subckt divider in_t in_c rst ck4 ck4b rxclk vdd vss

* 500 MHz
* The divider counts the strobe's rising edges, and half reaches the next stage through a two-inverter
* delay. Against counting the falling edges with no delay, this puts ck4 about 0.3 ns earlier at tt and
* less at ss, where the bit's data come later. That keeps the stage-two hand-off near the centre of its
* 2 ns window over the corners and deskew codes now that ck4 and ck4b have drivers of their own.
Xhalf half_n in_t rst half half_n vdd vss flop_reset
Xhalf_late half half_late vdd vss clock_delay

* in_c carries the same load as in_t, so the strobe line's rails stay in step
Xbalance vss in_c rst balance balance_n vdd vss flop_reset

* 250 MHz
* ck4b follows ck4 by one period of half (2 ns), from an equal flop on the same clock, and each has its
* own driver for the byte's stage-two flops.
Xquarter quarter_n half_late rst quarter quarter_n vdd vss flop_reset
Xquarter_b quarter half_late rst quarter_b quarter_b_n vdd vss flop_reset
Xdrive quarter ck4 vdd vss byte_clock_driver
Xdrive_b quarter_b ck4b vdd vss byte_clock_driver

* word clock
* rxclk toggles on ck4 while the words change on ck4b, so every rxclk edge falls mid-word.
Xword rxclk_n ck4 rst rxclk rxclk_n vdd vss flop_reset

* wires
Cw_half half vss 1f ; wire estimate
Cw_half_late half_late vss 3f ; wire estimate, two flop clocks
Cw_half_n half_n vss 1f ; wire estimate
Cw_quarter quarter vss 2f ; wire estimate, driver and the next flop
Cw_quarter_n quarter_n vss 1f ; wire estimate
Cw_quarter_b quarter_b vss 1f ; wire estimate
Cw_rxclk_n rxclk_n vss 1f ; wire estimate
.ends
