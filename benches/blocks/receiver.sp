* receiver bench: bias and DQS receiver
.include @HEADER@
.include @CELLS@

* supplies, one per cell for current
Vbias vdd_bias 0 {vdd}
Vdqs vdd_dqs 0 {vdd}
Vtrip vdd_trip 0 {vdd}
Xbias pbias nbias vdd_bias 0 bias

* reference and cal of the power-up copy
Vref vref 0 0.15
Vcal cal 0 0

* DQS receiver, complementary pads at 1 GHz
Vst st_source 0 dc 0.145 pulse(0 0.29 1.2n 60p 60p 440p 1n)
Vsc sc_source 0 dc 0.145 pulse(0.29 0 1.2n 60p 60p 440p 1n)
Rst st_source dqs_t 40
Rsc sc_source dqs_c 40
Cst dqs_t 0 200f
Csc dqs_c 0 200f
Vrefs vref_dqs 0 0.145
Vcals cal_dqs 0 0
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 {vdd}
Xdqs dqs_t dqs_c vref_dqs cal_dqs t0 t1 t2 t3 t4 pbias strobe_t strobe_c vdd_dqs 0 dqs_receiver
* first delay unit and code latch clocks on each rail
Cdt strobe_t 0 10f
Cdc strobe_c 0 10f

* DQS trip points, a slow triangle of +-90 mV (3 mV/ns) around a centre set for each code
Vtcentre tc_source 0 0.145
Vtriangle tc_source tt_source pwl(0 -90m 1n -90m 61n 90m 121n -90m)
Rtt tt_source trip_t 40
Rtc trip_c_source trip_c 40
Vtripc trip_c_source 0 0.145
Ctt trip_t 0 200f
Ctc trip_c 0 200f
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vc4 c4 0 {vdd}
Xdqs_trip trip_t trip_c vref_dqs cal_dqs c0 c1 c2 c3 c4 pbias trip_out_t trip_out_c vdd_trip 0 dqs_receiver
Ctripot trip_out_t 0 10f
Ctripoc trip_out_c 0 10f

* power-up copy on a 1 ns supply ramp, loaded by both receivers
Vramp vdd_ramp 0 pwl(0 0 0.2n 0 1.2n {vdd})
Xbias_up pbias_up nbias_up vdd_ramp 0 bias
Xdq_up vref vref cal pbias_up upp upn vdd_ramp 0 dq_receiver
Xdqs_up vref vref vref cal t0 t1 t2 t3 t4 pbias_up ust usc vdd_ramp 0 dqs_receiver

.control
set num_threads=1
option klu

* supply levels
op
let supply = v(vdd_dqs)
let half = supply/2
set supply_level = $&supply
set half_level = $&half
let bias_current_ua = -i(vbias)*1e6
print bias_current_ua

* DQS trip points at codes 16, 0 and 31
* The rails latch, so each code's two trip points come from a slow triangle: its rising and falling
* trips are the hysteresis, and their mean is the code's trip point. The centres of codes 0 and 31 are
* placed from a 3.4 mV step. At ff, 1.71 V and 105 C the step is 4.7 mV and the hysteresis 27 mV, so
* code 0 falls at about -103 mV: the triangle reaches 90 mV either side of each centre.
tran 20p 121n
let dqs_diff = v(trip_t)-v(trip_c)
meas tran up16 when v(trip_out_t)=$half_level rise=1
meas tran down16 when v(trip_out_t)=$half_level fall=1
meas tran up16_v find dqs_diff at=up16
meas tran down16_v find dqs_diff at=down16
let trip16 = (up16_v+down16_v)/2
let dqs_offset_mv = trip16*1e3
let dqs_hysteresis_mv = (up16_v-down16_v)/2*1e3
print dqs_offset_mv dqs_hysteresis_mv
set trip16_v = $&trip16

alter vc4 dc=0
alter vtcentre dc=0.091
tran 20p 121n
let dqs_diff = v(trip_t)-v(trip_c)
meas tran up0 when v(trip_out_t)=$half_level rise=1
meas tran down0 when v(trip_out_t)=$half_level fall=1
meas tran up0_v find dqs_diff at=up0
meas tran down0_v find dqs_diff at=down0
let trip0 = (up0_v+down0_v)/2
set trip0_v = $&trip0

alter vc0 dc=$supply_level
alter vc1 dc=$supply_level
alter vc2 dc=$supply_level
alter vc3 dc=$supply_level
alter vc4 dc=$supply_level
alter vtcentre dc=0.196
tran 20p 121n
let dqs_diff = v(trip_t)-v(trip_c)
meas tran up31 when v(trip_out_t)=$half_level rise=1
meas tran down31 when v(trip_out_t)=$half_level fall=1
meas tran up31_v find dqs_diff at=up31
meas tran down31_v find dqs_diff at=down31
let trip31 = (up31_v+down31_v)/2
let dqs_trim_step_mv = (trip31 - $trip0_v)/31*1e3
let dqs_trim_down_mv = ($trip16_v - $trip0_v)*1e3
let dqs_trim_up_mv = (trip31 - $trip16_v)*1e3
print dqs_trim_step_mv dqs_trim_down_mv dqs_trim_up_mv
alter vc0 dc=0
alter vc1 dc=0
alter vc2 dc=0
alter vc3 dc=0
alter vc4 dc=$supply_level
alter vtcentre dc=0.145

* transient: DQS at 1 GHz, power-up
tran 1p 10n

let dqs_in = v(dqs_t)-v(dqs_c)
meas tran s_in_rise when dqs_in=0 rise=5
meas tran s_t_rise when v(strobe_t)=$half_level rise=5
meas tran s_c_fall when v(strobe_c)=$half_level fall=5
meas tran s_in_fall when dqs_in=0 fall=5
meas tran s_t_fall when v(strobe_t)=$half_level fall=5
let rise_ps = (s_t_rise-s_in_rise)*1e12
let fall_ps = (s_t_fall-s_in_fall)*1e12
let dqs_delay_ps = (rise_ps+fall_ps)/2
let dqs_dcd_ps = abs(rise_ps-fall_ps)
let dqs_rail_skew_ps = (s_c_fall-s_t_rise)*1e12
print dqs_delay_ps dqs_dcd_ps dqs_rail_skew_ps
meas tran dqs_supply avg i(vdqs) from=5n to=9n
let dqs_current_ua = -dqs_supply*1e6

meas tran pbias_final find v(pbias_up) at=10n
let settled = v(vdd_ramp)-v(pbias_up)
let target = 0.95*(v(vdd_ramp)[length(settled)-1]-pbias_final)
meas tran bias_up_time when settled=$&target rise=1
let bias_start_ns = bias_up_time*1e9
print dqs_current_ua bias_start_ns

.endc
.end
