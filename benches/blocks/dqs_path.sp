* nile-strobe DQS path, DRAM model bursts through a channel's DQS pair to the slicer clocks
.include @HEADER@
.include @CELLS@
.include @ROOT@/hier/strobe_delay.spice
.include @ROOT@/hier/deskew_delay.spice
.include @ROOT@/hier/divider.spice
.include @DIR@/channel.spice
.include @DIR@/stimulus.spice
.include @DIR@/codes.spice

vpath vdd 0 {vdd}

* controls and reference
vodt odt 0 @ODT@
vcal_dqs cal_dqs 0 0
* released while DQS is idle, after the earlier postamble has set the receiver's level
vdiv_rst div_rst 0 pwl(0 {vdd} @RELEASE@ {vdd} @RELEASE_END@ 0)
vref vref 0 0.15

* DRAM model and the DQS pair's channel
rdrv_dqs_t drv_dqs_t_oc drv_dqs_t 40
rdrv_dqs_c drv_dqs_c_oc drv_dqs_c 40
xdqs drv_dqs_t drv_dqs_c dqs_t dqs_c 0 channel_dqs_@CHANNEL@

* pads
xpad_t dqs_t vdd 0 pad_esd
xodt_t dqs_t odt 0 termination
xpad_c dqs_c vdd 0 pad_esd
xodt_c dqs_c odt 0 termination

* receiver, shared strobe, deskew and slicer clocks, as in the lane
xbias pbias nbias vdd 0 bias
xrxs dqs_t dqs_c vref cal_dqs trim_s0 trim_s1 trim_s2 trim_s3 trim_s4 pbias strobe_t strobe_c vdd 0 dqs_receiver
xstrobe strobe_t strobe_c strobe_e0 strobe_e1 strobe_e2 strobe_e3 strobe_e4 strobe_o0 strobe_o1 strobe_o2
+ strobe_o3 strobe_f1 strobe_f2 strobe_f3 strobe_f4 strobe_f5 strobe_f6 strobe_f7 strobe_f8 shared shared_c
+ vdd 0 strobe_delay
cw_shared shared 0 10f
cw_shared_c shared_c 0 10f
xdeskew shared shared_c deskew_e0 deskew_e1 deskew_e2 deskew_o0 deskew_o1
+ deskew_f1 deskew_f2 deskew_f3 deskew_f4 deskew_f5 deskew_f6 deskew_f7 deskew_f8 sample_t sample_c vdd 0
+ deskew_delay
xclock sample_t sample_c duty0 duty1 duty2 duty3 even odd vdd 0 clock_buffer
cw_even even 0 5f
cw_odd odd 0 5f

* slicers as the clocks' loads, a small input of either sign
vin_p inp 0 0.51
vin_n inn 0 0.49
xeven inp inn even trim_e0 trim_e1 trim_e2 trim_e3 trim_e4 qe qeb vdd 0 slicer
xodd inn inp odd trim_o0 trim_o1 trim_o2 trim_o3 trim_o4 qo qob vdd 0 slicer
cqe qe 0 3f
cqo qo 0 3f

* byte divider and the calibration level on the shared strobe
xdivider shared shared_c div_rst ck4 ck4b rxclk vdd 0 divider
cck4 ck4 0 5f
cck4b ck4b 0 5f
crxclk rxclk 0 20f
xlevel shared 0 0 dqs_level vdd 0 tap_mux
xlevel_c shared_c 0 0 level_c vdd 0 tap_mux
clevel dqs_level 0 3f

@RUN_ALL@

.options @SOLVER@ gmin=1e-11
.control
set num_threads=1
save dqs_t dqs_c even odd rxclk @SAVES@
tran 5p @TSTOP@
let pad = v(dqs_t) - v(dqs_c)
@MEASURES@
@WRITE@
.endc
.end
