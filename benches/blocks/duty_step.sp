* clock buffer alone, duty code stepped every two strobe cycles, loaded as in the lane
.include @HEADER@
.include @CELLS@
.include @DIR@/codes.spice

* separate supply, so the clock buffer is measured alone
vsupply vdd 0 {vdd}
vclock_supply vdd_clock 0 {vdd}

* 1 GHz strobe through 100 ohm into a rail splitter, in place of the deskew line's output
vstrobe drive 0 pulse(0 {vdd} 0.975n 50p 50p 450p 1n)
rsource drive drive_r 100
xsplit drive_r line_t line_c vdd 0 rail_splitter

xclock line_t line_c d0 d1 d2 d3 even odd vdd_clock 0 clock_buffer

* slicer clock inputs (about 9 fF each, slicer block bench), the demux's load on each clock and wire
ceven even 0 9f
codd odd 0 9f
xphase phase_n even 0 phase phase_n vdd 0 flop_reset
xodd_late odd odd_late vdd 0 clock_delay
xeven_held 0 odd_late even_held even_held_n vdd 0 flop
cwire_even even 0 5f ; wire estimate
cwire_odd odd 0 5f ; wire estimate

.control
set num_threads=1
save even odd i(vclock_supply)
tran 5p @TSTOP@
@MEASURES@
.endc
.end
