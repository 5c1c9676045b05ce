* strobe line alone at coarse tap 0, fine steps, loaded by the shared strobe's next stages
.include @HEADER@
.include @CELLS@
.include @ROOT@/hier/strobe_delay.spice
.include @DIR@/codes.spice

vsupply vdd 0 {vdd}

* 1 GHz strobe through 100 ohm into a rail splitter, in place of the DQS receiver's outputs
vclock drive 0 pulse(0 {vdd} 0.975n 50p 50p 450p 1n)
rsource drive drive_r 100
xsource drive_r line_in line_inc vdd 0 rail_splitter

xline line_in line_inc 0 0 0 0 0 f1 f2 f3 f4 f5 f6 f7 line_out vdd 0 strobe_delay

* next stages: a deskew line and the divider, each starting with a rail splitter, and the level mux
xdeskew line_out deskew_t deskew_c vdd 0 rail_splitter
xdeskew_unit deskew_t deskew_c deskew_t1 deskew_c1 vdd vdd 0 delay_unit
xdivider line_out divider_t divider_c vdd 0 rail_splitter
xdivider_unit divider_t divider_c divider_t1 divider_c1 vdd vdd 0 delay_unit
xlevel line_out 0 0 level vdd 0 tap_mux
cwire line_out 0 10f ; wire estimate, strobe across the byte

.control
set num_threads=1
save line_in line_out
tran 5p @TSTOP@
@MEASURES@
.endc
.end
