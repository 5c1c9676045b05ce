* nile-strobe read lane
.subckt lane dq dqs_t dqs_c
+ strobe_e0 strobe_e1 strobe_e2 strobe_e3 strobe_e4 strobe_o0 strobe_o1 strobe_o2 strobe_o3
+ strobe_f1 strobe_f2 strobe_f3 strobe_f4 strobe_f5 strobe_f6 strobe_f7 strobe_f8
+ deskew_e0 deskew_e1 deskew_e2 deskew_o0 deskew_o1
+ deskew_f1 deskew_f2 deskew_f3 deskew_f4 deskew_f5 deskew_f6 deskew_f7 deskew_f8
+ duty0 duty1 duty2 duty3
+ trim_e0 trim_e1 trim_e2 trim_e3 trim_e4
+ trim_o0 trim_o1 trim_o2 trim_o3 trim_o4
+ trim_s0 trim_s1 trim_s2 trim_s3 trim_s4
+ vref0 vref1 vref2 vref3 vref4 vref5 vref6
+ odt_en cal_dq cal_dqs div_rst
+ rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 rxclk dqs_level shared shared_c ck4 ck4b
+ vdd vdd_dq vdd_dqs vdd_strobe vdd_deskew vdd_clock vdd_slicer vdd_divider vdd_demux vss

* Each block group has a supply pin of its own, so the energy of a run can be split by block. The pads,
* bias and reference ladder stay on vdd. The byte's other lanes hang on shared, shared_c, ck4 and ck4b.

* pads
xpad_dq dq vdd vss pad_esd
xodt_dq dq odt_en vss termination
xpad_t dqs_t vdd vss pad_esd
xodt_t dqs_t odt_en vss termination
xpad_c dqs_c vdd vss pad_esd
xodt_c dqs_c odt_en vss termination

* bias and reference
xbias pbias nbias vdd vss bias
xvref vref0 vref1 vref2 vref3 vref4 vref5 vref6 vref vdd vss vref_ladder

* receivers
xrx dq vref cal_dq pbias outp outn vdd_dq vss dq_receiver
xrxs dqs_t dqs_c vref cal_dqs trim_s0 trim_s1 trim_s2 trim_s3 trim_s4 pbias strobe_t strobe_c vdd_dqs vss
+ dqs_receiver

* shared strobe on two rails, then this bit's deskew and slicer clocks
xstrobe strobe_t strobe_c strobe_e0 strobe_e1 strobe_e2 strobe_e3 strobe_e4 strobe_o0 strobe_o1 strobe_o2
+ strobe_o3 strobe_f1 strobe_f2 strobe_f3 strobe_f4 strobe_f5 strobe_f6 strobe_f7 strobe_f8 shared shared_c
+ vdd_strobe vss strobe_delay
Cw_shared shared vss 10f ; wire estimate, strobe across the byte
Cw_shared_c shared_c vss 10f ; wire estimate, strobe across the byte
xdeskew shared shared_c deskew_e0 deskew_e1 deskew_e2 deskew_o0 deskew_o1
+ deskew_f1 deskew_f2 deskew_f3 deskew_f4 deskew_f5 deskew_f6 deskew_f7 deskew_f8 sample_t sample_c vdd_deskew vss
+ deskew_delay
xclock sample_t sample_c duty0 duty1 duty2 duty3 even odd vdd_clock vss clock_buffer
Cw_even even vss 5f ; wire estimate, clock buffer to the even slicer and the demux
Cw_odd odd vss 5f ; wire estimate, clock buffer to the odd slicer and the demux

* slicers
xeven outp outn even trim_e0 trim_e1 trim_e2 trim_e3 trim_e4 qe qeb vdd_slicer vss slicer
xodd outp outn odd trim_o0 trim_o1 trim_o2 trim_o3 trim_o4 qo qob vdd_slicer vss slicer

* byte divider and demux
xdivider shared shared_c div_rst ck4 ck4b rxclk vdd_divider vss divider
xdemux qe qo even odd div_rst ck4 ck4b rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 vdd_demux vss demux
Cw_ck4 ck4 vss 5f ; wire estimate
Cw_ck4b ck4b vss 5f ; wire estimate

* DQS receiver level for its offset calibration, through the line's own mux cell, with an equal
* cell on the other rail to keep the rails' loads equal
xlevel shared vss vss dqs_level vdd_strobe vss tap_mux
xlevel_c shared_c vss vss level_c vdd_strobe vss tap_mux
.ends lane
