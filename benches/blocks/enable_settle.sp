* strobe line held idle while its code changes, group and leaf enables timed
.include @HEADER@
.include @CELLS@
.include @ROOT@/hier/strobe_delay.spice
.include @ROOT@/hier/deskew_delay.spice
.include @ROOT@/hier/byte.spice
.include @DIR@/codes.spice

vsup vdd 0 {vdd}
vbyte vdd_byte 0 {vdd}

.subckt shaping_inv a out vdd vss
xn out a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp out a vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
.ends

* idle strobe, low as the receiver holds it between bursts
vclk clk 0 0
xshape1 clk clk_b vdd 0 shaping_inv
xshape2 clk_b clk_d vdd 0 shaping_inv
xsplit clk_d strobe_t strobe_c vdd 0 rail_splitter

xstrobe strobe_t strobe_c strobe_e0 strobe_e1 strobe_e2 strobe_e3 strobe_e4 strobe_o0 strobe_o1 strobe_o2
+ strobe_o3 strobe_f1 strobe_f2 strobe_f3 strobe_f4 strobe_f5 strobe_f6 strobe_f7 strobe_f8 shared shared_c
+ vdd 0 strobe_delay
cw_shared shared 0 10f
cw_shared_c shared_c 0 10f
xbyte_strobe shared shared_c vdd_byte 0 byte_strobe_loads
xdeskew shared shared_c deskew_e0 deskew_e1 deskew_e2 deskew_o0 deskew_o1
+ deskew_f1 deskew_f2 deskew_f3 deskew_f4 deskew_f5 deskew_f6 deskew_f7 deskew_f8 sample_t sample_c vdd 0
+ deskew_delay
csample_t sample_t 0 5f
csample_c sample_c 0 5f

.options @SOLVER@ gmin=1e-11
.control
set num_threads=1
@SAVES@
tran 5p @TSTOP@ 0 10p
@MEASURES@
.endc
.end
