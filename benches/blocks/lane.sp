* nile-strobe lane, PRBS7 through the @CHANNEL@ channel
@BLOCKS@
.include @ROOT@/hier/lane.spice
.include @DIR@/channel.spice
.include @DIR@/stimulus.spice
.include @DIR@/codes.spice

* The lane's supplies, one a block group, each from ground. Zero-volt sources in series with one supply
* spoilt KLU's operating point at tt.
vlane vdd 0 {vdd}
vdq vdd_dq 0 {vdd}
vdqs vdd_dqs 0 {vdd}
vstrobe vdd_strobe 0 {vdd}
vdeskew vdd_deskew 0 {vdd}
vclock vdd_clock 0 {vdd}
vslicer vdd_slicer 0 {vdd}
vdivider vdd_divider 0 {vdd}
vdemux vdd_demux 0 {vdd}

* the neighbours' pads, and the byte's seven other lanes on the shared nets
vpads vpad 0 {vdd}
vbyte vdd_byte 0 {vdd}

* controls
vodt odt 0 {vdd}
vcal_dq cal_dq 0 0
vcal_dqs cal_dqs 0 0
* div_rst is released while DQS is idle on every node from the receiver to the slicer clocks
vdiv_rst div_rst 0 pwl(0 {vdd} @RELEASE@ {vdd} @RELEASE_END@ 0)

* DRAM model, 40 ohm drivers
rdrv_dq drv_dq_oc drv_dq 40
rdrv_agg1 drv_agg1_oc drv_agg1 40
rdrv_agg2 drv_agg2_oc drv_agg2 40
rdrv_dqs_t drv_dqs_t_oc drv_dqs_t 40
rdrv_dqs_c drv_dqs_c_oc drv_dqs_c 40

* channels
xdq drv_agg1 drv_dq drv_agg2 agg1 dq agg2 0 channel_dq_@CHANNEL@
xdqs drv_dqs_t drv_dqs_c dqs_t dqs_c 0 channel_dqs_@CHANNEL@

* neighbours' pads
xpad_agg1 agg1 vpad 0 pad_esd
xodt_agg1 agg1 odt 0 termination
xpad_agg2 agg2 vpad 0 pad_esd
xodt_agg2 agg2 odt 0 termination

xlane dq dqs_t dqs_c strobe_e0 strobe_e1 strobe_e2 strobe_e3 strobe_e4 strobe_o0 strobe_o1 strobe_o2
+ strobe_o3 strobe_f1 strobe_f2 strobe_f3 strobe_f4 strobe_f5 strobe_f6 strobe_f7 strobe_f8 deskew_e0
+ deskew_e1 deskew_e2 deskew_o0 deskew_o1 deskew_f1 deskew_f2 deskew_f3 deskew_f4 deskew_f5 deskew_f6
+ deskew_f7 deskew_f8 duty0 duty1 duty2 duty3 trim_e0 trim_e1 trim_e2 trim_e3 trim_e4
+ trim_o0 trim_o1 trim_o2 trim_o3 trim_o4 trim_s0 trim_s1 trim_s2 trim_s3 trim_s4 vref0 vref1 vref2 vref3
+ vref4 vref5 vref6 odt cal_dq cal_dqs div_rst rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 rxclk dqs_level
+ shared shared_c ck4 ck4b vdd vdd_dq vdd_dqs vdd_strobe vdd_deskew vdd_clock vdd_slicer vdd_divider vdd_demux 0 lane

* the byte's other lanes
xbyte_strobe shared shared_c vdd_byte 0 byte_strobe_loads
xbyte_clock ck4 ck4b vdd_byte 0 byte_clock_loads

* logic inputs
crxd0 rxd0 0 3f
crxd1 rxd1 0 3f
crxd2 rxd2 0 3f
crxd3 rxd3 0 3f
crxd4 rxd4 0 3f
crxd5 rxd5 0 3f
crxd6 rxd6 0 3f
crxd7 rxd7 0 3f
crxclk rxclk 0 20f
clevel dqs_level 0 3f

* KLU is about 1.7 times faster than SPARSE on the channel ladders. At tt with strobe code 60 the first
* time step failed at the DQ pad diode with the default gmin of 1e-12 S; 1e-11 S (18 pA at 1.8 V) lets
* it start. Device bypass cuts a run by about a sixth and moves its figures by under 1 %. A reltol of
* 2e-3 saved a little more but lost the operating point at tt.
.options @SOLVER@ gmin=1e-11 bypass=1
@INITIAL@

.control
set num_threads=1
@OPERATING_POINT@
* only what the measurement reads: every node of 75 ns took about 2.5 GB a run
save rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 rxclk xlane.outp xlane.outn xlane.even xlane.odd
save i(vlane) i(vdq) i(vdqs) i(vstrobe) i(vdeskew) i(vclock) i(vslicer) i(vdivider) i(vdemux)
tran 5p @TSTOP@ @UIC@
let i_pads_bias = i(vlane)
let i_dq_receiver = i(vdq)
let i_dqs_receiver = i(vdqs)
let i_strobe_delay = i(vstrobe)
let i_deskew_delay = i(vdeskew)
let i_clock_buffer = i(vclock)
let i_slicers = i(vslicer)
let i_divider = i(vdivider)
let i_demux = i(vdemux)
let i_dqs_path = i_dqs_receiver + i_strobe_delay + i_deskew_delay + i_clock_buffer
let i_vdd = i_pads_bias + i_dq_receiver + i_dqs_path + i_slicers + i_divider + i_demux
let pdiff = v(xlane.outp) - v(xlane.outn)
set wr_singlescale
set wr_vecnames
wrdata @DIR@/waves.txt rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 rxclk xlane.even xlane.odd i_vdd pdiff i_pads_bias i_dq_receiver i_dqs_receiver i_strobe_delay i_deskew_delay i_clock_buffer i_slicers i_divider i_demux
.endc
.end
