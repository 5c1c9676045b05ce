* nile-strobe delay lines, DQS bursts through the long channel to the slicer clocks
.include @HEADER@
.include @CELLS@
.include @ROOT@/hier/strobe_delay.spice
.include @ROOT@/hier/deskew_delay.spice
.include @ROOT@/hier/divider.spice
.include @ROOT@/hier/byte.spice
.include @DIR@/channel.spice
.include @DIR@/stimulus.spice

vsupply vdd 0 {vdd}
* the seven other lanes' loads on the shared nets
vbyte vdd_byte 0 {vdd}

* controls
vodt odt 0 {vdd}
vcal cal 0 0
vdiv_rst div_rst 0 pwl(0 {vdd} 0.5n {vdd} 0.53n 0)

* DRAM model and the long channel's DQS pair
rdrv_t drv_t_oc drv_t 40
rdrv_c drv_c_oc drv_c 40
xdqs drv_t drv_c dqs_t dqs_c 0 channel_dqs_long

* pads
xpad_t dqs_t vdd 0 pad_esd
xodt_t dqs_t odt 0 termination
xpad_c dqs_c vdd 0 pad_esd
xodt_c dqs_c odt 0 termination

* receiver at zero trim
* vref reaches the receiver only through its cal switches, which stay open here, so a source
* stands in for the reference ladder
xbias pbias nbias vdd 0 bias
vref vref 0 0.15
vtrim4 trim4 0 {vdd}
xrx dqs_t dqs_c vref cal 0 0 0 0 trim4 pbias strobe_t strobe_c vdd 0 dqs_receiver

* shared strobe line
xstrobe strobe_t strobe_c strobe_e0 strobe_e1 strobe_e2 strobe_e3 strobe_e4 strobe_o0 strobe_o1 strobe_o2
+ strobe_o3 strobe_f1 strobe_f2 strobe_f3 strobe_f4 strobe_f5 strobe_f6 strobe_f7 strobe_f8 shared_t shared_c
+ vdd 0 strobe_delay
Cw_shared_t shared_t 0 10f ; wire estimate, strobe across the byte
Cw_shared_c shared_c 0 10f ; wire estimate, strobe across the byte
xbyte_strobe shared_t shared_c vdd_byte 0 byte_strobe_loads

* byte divider and the DQS level mux on the shared strobe
xdivider shared_t shared_c div_rst ck4 ck4b rxclk vdd 0 divider
Cw_ck4 ck4 0 5f ; wire estimate
Cw_ck4b ck4b 0 5f ; wire estimate
* the byte's stage-two flops, in the code-step deck only: they load no strobe net
@CLOCK_LOADS@
crxclk rxclk 0 20f
xlevel shared_t 0 0 dqs_level vdd 0 tap_mux
xlevel_c shared_c 0 0 level_c vdd 0 tap_mux
clevel dqs_level 0 3f

* this bit's deskew line and slicer clocks, duty code 8
xdeskew shared_t shared_c deskew_e0 deskew_e1 deskew_e2 deskew_o0 deskew_o1 deskew_f1 deskew_f2 deskew_f3
+ deskew_f4 deskew_f5 deskew_f6 deskew_f7 deskew_f8 sample_t sample_c vdd 0 deskew_delay
vduty3 duty3 0 {vdd}
xclock sample_t sample_c 0 0 0 duty3 even odd vdd 0 clock_buffer
Cw_even even 0 5f ; wire estimate, clock buffer to the even slicer and the demux
Cw_odd odd 0 5f ; wire estimate, clock buffer to the odd slicer and the demux

* slicers as the clock loads, at zero trim with a small input
vinp inp 0 0.51
vinn inn 0 0.49
xeven inp inn even 0 0 0 0 trim4 qe qeb vdd 0 slicer
xodd inp inn odd 0 0 0 0 trim4 qo qob vdd 0 slicer
cqe qe 0 3f
cqeb qeb 0 3f
cqo qo 0 3f
cqob qob 0 3f

* Both pads start at 0 V, where the first time step can fail at a pad diode with the default gmin,
* so gmin is raised tenfold.
.options @SOLVER@ gmin=1e-11

.control
set num_threads=1
save @SAVES@
tran 5p @TSTOP@ 0 20p
set wr_singlescale
set wr_vecnames
wrdata @DIR@/waves.txt @SAVES@
.endc
.end
