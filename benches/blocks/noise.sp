* noise bench: DQ preamplifier with the slicer, and the DQS receiver at its trip
.include @HEADER@
.include @CELLS@

* KLU gives wrong .noise results, so this deck keeps to SPARSE
.option sparse

* supplies
Vbias vdd_bias 0 {vdd}
Vdq vdd_dq 0 {vdd}
Vdqs vdd_dqs 0 {vdd}
Vsl vdd_sl 0 {vdd}
Xbias pbias nbias vdd_bias 0 bias

* DQ preamplifier at the long channel level, as in the receiver bench
Vpad pad_source 0 dc 0.15 ac 1
Rpad pad_source pad 40
Cpad pad 0 200f
Vref vref 0 0.15
Vcal cal 0 0
Xdq pad vref cal pbias outp outn vdd_dq 0 dq_receiver
Cslp outp 0 8f
Csln outn 0 8f

* slicer decision, balanced input at the preamplifier's output common mode
Vscm scm 0 0.5
Vsof sinp scm 1m
Vck clk 0 pulse(0 {vdd} 0.2n 30p 30p 1n 2n)
Vs0 t0 0 0
Vs1 t1 0 0
Vs2 t2 0 0
Vs3 t3 0 0
Vs4 t4 0 {vdd}
Xsl sinp scm clk t0 t1 t2 t3 t4 q qb vdd_sl 0 slicer
Cq q 0 3f
Cqb qb 0 3f

* slicer input pair in evaluation, sizes as in the slicer cell
* The drains sit at 0.25 V, halfway to the latch's trip, and the two CCVS give the difference current as a
* voltage (1 V per mA) for .noise.
Vpcm pcm 0 0.5
Vpin pin pcm dc 0 ac 1
XPT ps 0 vdd_sl vdd_sl sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XP1 pd1 pin ps vdd_sl sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XP2 pd2 pcm ps vdd_sl sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
Vpd1 pd1 0 0.25
Vpd2 pd2 0 0.25
Hp1 pdx 0 Vpd1 1k
Hp2 pdiff pdx Vpd2 -1k
Rpdiff pdiff 0 1G

* DQS receiver, both pads at the long channel's mid-level
Vst st_source 0 dc 0.145 ac 1
Vsc sc_source 0 dc 0.145
Rst st_source dqs_t 40
Rsc sc_source dqs_c 40
Cst dqs_t 0 200f
Csc dqs_c 0 200f
Vrefs vref_dqs 0 0.145
Vcals cal_dqs 0 0
Vt0 d0 0 0
Vt1 d1 0 0
Vt2 d2 0 0
Vt3 d3 0 0
Vt4 d4 0 {vdd}
Xdqs dqs_t dqs_c vref_dqs cal_dqs d0 d1 d2 d3 d4 pbias strobe_t strobe_c vdd_dqs 0 dqs_receiver
Cdt strobe_t 0 10f
Cdc strobe_c 0 10f
* A zero difference lies inside the hysteresis, so the operating point is started in the high state
.nodeset v(strobe_t)=1.5 v(strobe_c)=0

.control
set num_threads=1
let supply = @vsl[dc]
let half = supply/2

* slicer integration time
* The input pair integrates from the clock edge until its drains reach the latch's NMOS at about 0.5 V, and
* that window sets the band of every noise that the decision sees.
op
let out_cm = (v(outp)+v(outn))/2
alter vscm dc = out_cm
alter vpcm dc = out_cm
tran 1p 0.6n
meas tran clock_edge when v(clk)=$&half rise=1
meas tran drain_trip when v(xsl.d1)=0.5 rise=1
let window = drain_trip - clock_edge
let slicer_window_ps = window*1e12
print slicer_window_ps
set window_s = $&window

* preamplifier noise at the slicer input
* The slicer averages its input over the window, so the output noise is weighted by sinc^2 of f times the
* window. Below 1 MHz the noise drifts slowly against a count and acts as offset.
noise v(outp,outn) vpad dec 20 1e6 50e9
setplot previous
let x = pi*frequency*$window_s
let sampled = (sin(x)/x)^2
let preamp_gain = onoise_spectrum[0]/inoise_spectrum[0]
let preamp_out = sqrt(integ(onoise_spectrum^2*sampled))
let preamp_noise_mv = preamp_out[length(preamp_out)-1]*1e3
print preamp_gain preamp_noise_mv
set preamp_gain_v = $&preamp_gain
set preamp_noise = $&preamp_noise_mv

* slicer input pair over the same window
noise v(pdiff) vpin dec 20 1e6 50e9
setplot previous
let x = pi*frequency*$window_s
let sampled = (sin(x)/x)^2
let pair_in = sqrt(integ(inoise_spectrum^2*sampled))
let pair_noise_mv = pair_in[length(pair_in)-1]*1e3
print pair_noise_mv
set pair_noise = $&pair_noise_mv

* slicer input and pad referred
let slicer_noise_mv = sqrt($preamp_noise^2 + $pair_noise^2)
let slicer_noise_pad_mv = slicer_noise_mv/$preamp_gain_v
print slicer_noise_mv slicer_noise_pad_mv

* DQS receiver noise at the pad
* With a zero difference the rails sit latched and the mirror outputs stay in their linear range, so the
* noise is taken there, integrated over their whole band and referred to the pad by the gain at 1 MHz.
* The rail drivers and the latch come after that gain and add little.
noise v(xdqs.xt,xdqs.xc) vst dec 20 1e6 50e9
setplot previous
let dqs_gain = onoise_spectrum[0]/inoise_spectrum[0]
let dqs_out = sqrt(integ(onoise_spectrum^2))
let dqs_noise_mv = dqs_out[length(dqs_out)-1]/dqs_gain*1e3
print dqs_gain dqs_noise_mv
.endc
.end
