* deskew line alone at coarse tap 0, fine steps, loaded by the clock buffer at duty code 8 and both slicer clocks
.include @HEADER@
.include @CELLS@
.include @ROOT@/hier/deskew_delay.spice
.include @DIR@/codes.spice

vsupply vdd 0 {vdd}

* 1 GHz strobe through 100 ohm into a rail splitter, in place of the strobe line's output drivers
vclock drive 0 pulse(0 {vdd} 0.975n 50p 50p 450p 1n)
rsource drive drive_r 100
xsource drive_r line_in line_inc vdd 0 rail_splitter

xline line_in line_inc 0 0 0 0 0 f1 f2 f3 f4 f5 f6 f7 0 line_out line_out_c vdd 0 deskew_delay

* next stages: the clock buffer and the slicers' clock inputs (about 9 fF each, slicer block bench)
xclock line_out line_out_c 0 0 0 vdd even odd vdd 0 clock_buffer
ceven even 0 9f
codd odd 0 9f
cwire_even even 0 5f ; wire estimate
cwire_odd odd 0 5f ; wire estimate

.control
set num_threads=1
save line_in line_out
tran 5p @TSTOP@
@MEASURES@
.endc
.end
