* strobe line alone, nine interpolator weights at a few positions, loaded by the shared strobe's next stages
.include @HEADER@
.include @CELLS@
.include @ROOT@/hier/strobe_delay.spice
.include @ROOT@/hier/divider.spice
.include @ROOT@/hier/byte.spice
.include @DIR@/stimulus.spice

vsupply vdd 0 {vdd}
* the seven other lanes' loads on the shared strobe
vbyte vdd_byte 0 {vdd}

* strobe bursts through 100 ohm into a rail splitter, in place of the DQS receiver's outputs
rsource drive drive_r 100
xsource drive_r line_in line_inc vdd 0 rail_splitter

xline line_in line_inc strobe_e0 strobe_e1 strobe_e2 strobe_e3 strobe_e4 strobe_o0 strobe_o1 strobe_o2
+ strobe_o3 strobe_f1 strobe_f2 strobe_f3 strobe_f4 strobe_f5 strobe_f6 strobe_f7 strobe_f8
+ line_out line_out_c vdd 0 strobe_delay

* next stages on both rails: the lane's deskew line's first two units, the divider, the level muxes
* and the byte's seven other deskew inputs
xdeskew_clock line_out line_out_c deskew_t1 deskew_c1 vdd vdd 0 delay_unit
xdeskew_unit line_out_c line_out deskew_t2 deskew_c2 vdd vdd 0 delay_unit
xdeskew_next deskew_t2 deskew_c2 deskew_t3 deskew_c3 vdd vdd 0 delay_unit
vreset reset 0 pwl(0 {vdd} 0.5n {vdd} 0.53n 0)
xdivider line_out line_out_c reset ck4 ck4b rxclk vdd 0 divider
xlevel line_out 0 0 level vdd 0 tap_mux
xlevel_c line_out_c 0 0 level_c vdd 0 tap_mux
Cw_line_out line_out 0 10f ; wire estimate, strobe across the lane
Cw_line_out_c line_out_c 0 10f ; wire estimate, strobe across the lane
xbyte_strobe line_out line_out_c vdd_byte 0 byte_strobe_loads

.control
set num_threads=1
save line_in line_inc line_out line_out_c xline.even_t_root xline.even_c_root xline.odd_t_root xline.odd_c_root
tran 5p @TSTOP@ 0 20p
set wr_singlescale
set wr_vecnames
wrdata @DIR@/waves.txt line_in line_inc line_out line_out_c xline.even_t_root xline.even_c_root xline.odd_t_root xline.odd_c_root
.endc
.end
