* FO4 inverter delay on the kit, the reference for the tap tree levels
.include @HEADER@

vsup vdd 0 {vdd}

* Every stage is a 0.5/1.26 inverter, the tree gates' unit, and drives four copies of itself.
* The timed stage x2 sees the edge of an FO4 stage and drives four loads that drive four each.
.subckt fo4_inv a out vdd vss
xn out a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp out a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends

* source edge through two shaping stages
vclk clk 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
xs0 clk s0 vdd 0 fo4_inv
xs1 s0 a1 vdd 0 fo4_inv
xs1_load1 s0 d1 vdd 0 fo4_inv
xs1_load2 s0 d2 vdd 0 fo4_inv
xs1_load3 s0 d3 vdd 0 fo4_inv

* x1 drives x2 and three copies, x2 the timed stage
x1 a1 a2 vdd 0 fo4_inv
x1_load1 a1 e1 vdd 0 fo4_inv
x1_load2 a1 e2 vdd 0 fo4_inv
x1_load3 a1 e3 vdd 0 fo4_inv
x2 a2 a3 vdd 0 fo4_inv
x2_load1 a2 f1 vdd 0 fo4_inv
x2_load2 a2 f2 vdd 0 fo4_inv
x2_load3 a2 f3 vdd 0 fo4_inv
x3 a3 a4 vdd 0 fo4_inv
x3_load1 a3 g1 vdd 0 fo4_inv
x3_load2 a3 g2 vdd 0 fo4_inv
x3_load3 a3 g3 vdd 0 fo4_inv
* each of x3's loads drives four in turn
x4 a4 h0 vdd 0 fo4_inv
x4_load1 a4 h1 vdd 0 fo4_inv
x4_load2 a4 h2 vdd 0 fo4_inv
x4_load3 a4 h3 vdd 0 fo4_inv
xg1_1 g1 k1 vdd 0 fo4_inv
xg1_2 g1 k2 vdd 0 fo4_inv
xg1_3 g1 k3 vdd 0 fo4_inv
xg1_4 g1 k4 vdd 0 fo4_inv
xg2_1 g2 k5 vdd 0 fo4_inv
xg2_2 g2 k6 vdd 0 fo4_inv
xg2_3 g2 k7 vdd 0 fo4_inv
xg2_4 g2 k8 vdd 0 fo4_inv
xg3_1 g3 k9 vdd 0 fo4_inv
xg3_2 g3 k10 vdd 0 fo4_inv
xg3_3 g3 k11 vdd 0 fo4_inv
xg3_4 g3 k12 vdd 0 fo4_inv

.control
set num_threads=1
tran 1p 6n
meas tran a2_rise WHEN v(a2)=@HALF@ RISE=2
meas tran a3_fall WHEN v(a3)=@HALF@ FALL=1 TD=$&a2_rise
meas tran a2_fall WHEN v(a2)=@HALF@ FALL=2
meas tran a3_rise WHEN v(a3)=@HALF@ RISE=1 TD=$&a2_fall
let fo4_fall = (a3_fall - a2_rise) * 1e12
let fo4_rise = (a3_rise - a2_fall) * 1e12
echo "fo4_fall_ps = $&fo4_fall"
echo "fo4_rise_ps = $&fo4_rise"
.endc
.end
