* deskew line alone, nine interpolator weights at a few positions, loaded by the clock buffer at duty code 8 and both slicer clocks
.include @HEADER@
.include @CELLS@
.include @ROOT@/hier/deskew_delay.spice
.include @DIR@/stimulus.spice

vsupply vdd 0 {vdd}

* strobe bursts through 100 ohm into a rail splitter, in place of the strobe line's output drivers
rsource drive drive_r 100
xsource drive_r line_in line_inc vdd 0 rail_splitter

xline line_in line_inc deskew_e0 deskew_e1 deskew_e2 deskew_o0 deskew_o1 deskew_f1 deskew_f2 deskew_f3
+ deskew_f4 deskew_f5 deskew_f6 deskew_f7 deskew_f8 line_out line_out_c vdd 0 deskew_delay

* next stages: the clock buffer and the slicers' clock inputs (about 9 fF each, slicer block bench)
xclock line_out line_out_c 0 0 0 vdd even odd vdd 0 clock_buffer
ceven even 0 9f
codd odd 0 9f
Cw_even even 0 5f ; wire estimate
Cw_odd odd 0 5f ; wire estimate

.control
set num_threads=1
save line_in line_inc line_out line_out_c xline.even_t_root xline.even_c_root xline.odd_t_root xline.odd_c_root
tran 5p @TSTOP@ 0 20p
set wr_singlescale
set wr_vecnames
wrdata @DIR@/waves.txt line_in line_inc line_out line_out_c xline.even_t_root xline.even_c_root xline.odd_t_root xline.odd_c_root
.endc
.end
