* strobe line unit delay and interpolator offset at code 0
.include @HEADER@
.include @CELLS@
.include @ROOT@/hier/strobe_delay.spice

Vdd vdd 0 {vdd}
Vline vline 0 {vdd}
Vss vss 0 0

* strobe source
Vp srcp 0 PULSE(0 {vdd} 0.2n 50p 50p 450p 1n)
Vn srcn 0 PULSE({vdd} 0 0.2n 50p 50p 450p 1n)
Rp srcp drvp 100
Rn srcn drvn 100
XMN1 in_t drvn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 in_t drvn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 in_c drvp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 in_c drvp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* code 0
Vg0 g0 0 0
Vg1 g1 0 0
Vg2 g2 0 0
Vg3 g3 0 0
Vg4 g4 0 0
Vf1 f1 0 0
Vf2 f2 0 0
Vf3 f3 0 0
Vf4 f4 0 0
Vf5 f5 0 0
Vf6 f6 0 0
Vf7 f7 0 0

Xline in_t in_c g0 g1 g2 g3 g4 f1 f2 f3 f4 f5 f6 f7 out vline vss strobe_delay
Cload out 0 12f

.control
set num_threads=1
tran 20p 6n
let vh = 0.5*v(vdd)[0]
meas tran t8r when v(xline.tap_t8)=vh rise=3
meas tran t16r when v(xline.tap_t16)=vh rise=1 td=t8r
meas tran t8f when v(xline.tap_t8)=vh fall=3
meas tran t16f when v(xline.tap_t16)=vh fall=1 td=t8f
let unit_rise_ps = (t16r-t8r)/8*1e12
let unit_fall_ps = (t16f-t8f)/8*1e12
meas tran tt0 when v(xline.xfine.early)=vh rise=3
meas tran tl0 when v(xline.xfine.late)=vh rise=1 td=tt0
let late_offset_ps = (tl0-tt0)*1e12
let late_ratio = late_offset_ps/(0.5*(unit_rise_ps+unit_fall_ps))
meas tran tin when v(in_t)=vh rise=3
meas tran tout when v(out)=vh rise=1 td=4n
let code0_delay_ps = (tout-tin)*1e12 - 1000*floor((tout-tin)*1e9)
meas tran tinf when v(in_t)=vh fall=3
meas tran toutf when v(out)=vh fall=1 td=4n
let code0_fall_ps = (toutf-tinf)*1e12 - 1000*floor((toutf-tinf)*1e9)
meas tran iline avg i(vline) from=2n to=6n
let line_power_uw = -iline*v(vdd)[0]*1e6
print line_power_uw unit_rise_ps unit_fall_ps late_offset_ps late_ratio code0_delay_ps code0_fall_ps
rusage all
.endc
.end
