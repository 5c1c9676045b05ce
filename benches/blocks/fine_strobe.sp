* strobe line alone at coarse tap 0, fine steps, loaded by the shared strobe's next stages
.include @HEADER@
.include @CELLS@
.include @ROOT@/hier/strobe_delay.spice
.include @ROOT@/hier/divider.spice
.include @DIR@/codes.spice

vsupply vdd 0 {vdd}

* 1 GHz strobe through 100 ohm into a rail splitter, in place of the DQS receiver's outputs
vclock drive 0 pulse(0 {vdd} 0.975n 50p 50p 450p 1n)
rsource drive drive_r 100
xsource drive_r line_in line_inc vdd 0 rail_splitter

xline line_in line_inc 0 0 0 0 0 0 0 0 0 f1 f2 f3 f4 f5 f6 f7 0 line_out line_out_c vdd 0 strobe_delay

* next stages on both rails: the deskew line's first two units, the divider and the level muxes
xdeskew_clock line_out line_out_c deskew_t1 deskew_c1 vdd vdd 0 delay_unit
xdeskew_unit line_out_c line_out deskew_t2 deskew_c2 vdd vdd 0 delay_unit
vreset reset 0 pwl(0 {vdd} 0.5n {vdd} 0.53n 0)
xdivider line_out line_out_c reset ck4 ck4b rxclk vdd 0 divider
xlevel line_out 0 0 level vdd 0 tap_mux
xlevel_c line_out_c 0 0 level_c vdd 0 tap_mux
cwire line_out 0 10f ; wire estimate, strobe across the byte
cwire_c line_out_c 0 10f ; wire estimate, strobe across the byte

.control
set num_threads=1
save line_in line_out
tran 5p @TSTOP@
@MEASURES@
.endc
.end
