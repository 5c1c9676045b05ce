* nile-strobe strobe path, DQS pads to slicer clocks, lone edges, then fine steps held for two cycles
.include @HEADER@
.include @CELLS@
.include @ROOT@/hier/strobe_delay.spice
.include @ROOT@/hier/deskew_delay.spice
.include @ROOT@/hier/divider.spice
.include @ROOT@/hier/demux.spice
.include @ROOT@/hier/lane.spice
.include @DIR@/stimulus.spice

vlane vdd 0 {vdd}

* controls
vodt odt 0 {vdd}
vcal_dq cal_dq 0 0
vcal_dqs cal_dqs 0 0
vdiv_rst div_rst 0 pwl(0 {vdd} 6n {vdd} 6.03n 0)

* DRAM model with no channel: DQS from the stimulus file, DQ parked low, 40 ohm drivers
vdq drv_dq_oc 0 0
rdrv_t drv_t_oc dqs_t 40
rdrv_c drv_c_oc dqs_c 40
rdrv_dq drv_dq_oc dq 40

* Every unit of the strobe line runs here, so that every tap is timed at strobe code 0. The sources
* overdrive the line's enable decoder, which holds the units past the first four at this code.
vrun1 xlane.xstrobe.coarse_ge2 0 {vdd}
vrun2 xlane.xstrobe.coarse_ge6 0 {vdd}
vrun3 xlane.xstrobe.coarse_ge10 0 {vdd}
vrun4 xlane.xstrobe.coarse_ge14 0 {vdd}
vrun5 xlane.xstrobe.coarse_ge18 0 {vdd}
vrun6 xlane.xstrobe.coarse_ge22 0 {vdd}
vrun7 xlane.xstrobe.coarse_ge26 0 {vdd}
vrun_end xlane.xstrobe.coarse_ge30 0 {vdd}

xlane dq dqs_t dqs_c strobe_e0 strobe_e1 strobe_e2 strobe_e3 strobe_e4 strobe_o0 strobe_o1 strobe_o2
+ strobe_o3 strobe_f1 strobe_f2 strobe_f3 strobe_f4 strobe_f5 strobe_f6 strobe_f7 strobe_f8 deskew_e0
+ deskew_e1 deskew_e2 deskew_o0 deskew_o1 deskew_f1 deskew_f2 deskew_f3 deskew_f4 deskew_f5 deskew_f6
+ deskew_f7 deskew_f8 duty0 duty1 duty2 duty3 trim_e0 trim_e1 trim_e2 trim_e3 trim_e4
+ trim_o0 trim_o1 trim_o2 trim_o3 trim_o4 trim_s0 trim_s1 trim_s2 trim_s3 trim_s4 vref0 vref1 vref2 vref3
+ vref4 vref5 vref6 odt cal_dq cal_dqs div_rst rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 rxclk dqs_level vdd 0 lane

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

* SPARSE, not KLU: KLU fails this netlist's operating point at ff
.control
set num_threads=1
save dqs_t dqs_c xlane.even xlane.odd @SAVES@
tran 5p @TSTOP@
let pad = v(dqs_t) - v(dqs_c)
@MEASURES@
.endc
.end
