* DQS receiver on the long channel: a read burst from an idle pair
.include @HEADER@
.include @CELLS@
.include @DIR@/channel.spice

* supplies, the receiver's own for its current
Vsup vdd 0 {vdd}
Vrx vdd_rx 0 {vdd}
Xbias pbias nbias vdd 0 bias

* DRAM model: both legs low, two periods of toggling preamble, eight data periods, half a period of
* postamble, both legs low again; 0 to 0.5 V open circuit, 60 ps edges, 40 ohm
Vdrive_t drive_t_oc 0 pwl(@PWL_T@)
Vdrive_c drive_c_oc 0 pwl(@PWL_C@)
Rdrive_t drive_t_oc drive_t 40
Rdrive_c drive_c_oc drive_c 40
Xchannel drive_t drive_c dqs_t dqs_c 0 channel_dqs_long

* pads, termination on
Vodt odt 0 {vdd}
Xpad_t dqs_t vdd 0 pad_esd
Xodt_t dqs_t odt 0 termination
Xpad_c dqs_c vdd 0 pad_esd
Xodt_c dqs_c odt 0 termination

* receiver at code 16, reference at the long channel's mid-level
Vref vref 0 0.145
Vcal cal 0 0
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 {vdd}
Xdut dqs_t dqs_c vref cal t0 t1 t2 t3 t4 pbias strobe_t strobe_c vdd_rx 0 dqs_receiver

* strobe line input: unit 0 takes the rails crossed, the code latch clock unit straight
Xunit0 strobe_c strobe_t tap_c0 tap_t0 vdd vdd 0 delay_unit
Xclock strobe_t strobe_c latch_clock_b latch_clock vdd vdd 0 delay_unit

* The pads start undriven at 0 V, where a pad diode can lose the first time step at the default gmin.
.options gmin=1e-11

.control
set num_threads=1
let half = @vsup[dc]/2
tran 2p @TSTOP@
let pad_diff = v(dqs_t)-v(dqs_c)
let rail_diff = v(strobe_t)-v(strobe_c)

* edges of the data periods that follow the settled preamble
let rise_delay = 0
let fall_delay = 0
let rail_skew = 0
let diff_rise_delay = 0
let diff_fall_delay = 0
let diff_width = 0
let pad_width = 0
let out_width = 0
let edges = 0
* Edges are counted from a time in the data periods, because the pads carry crosstalk and the tail's
* ripple around zero before the preamble.
let from = @FROM@
let k = 1
while k le @COUNT@
  meas tran pad_rise when pad_diff=0 rise=1 td=$&from
  meas tran pad_fall when pad_diff=0 fall=1 td=$&pad_rise
  meas tran out_rise when v(strobe_t)=$&half rise=1 td=$&pad_rise
  meas tran out_fall when v(strobe_t)=$&half fall=1 td=$&pad_fall
  meas tran out_c_fall when v(strobe_c)=$&half fall=1 td=$&pad_rise
  meas tran diff_rise when rail_diff=0 rise=1 td=$&pad_rise
  meas tran diff_fall when rail_diff=0 fall=1 td=$&pad_fall
  let rise_delay = rise_delay + out_rise - pad_rise
  let fall_delay = fall_delay + out_fall - pad_fall
  let rail_skew = rail_skew + out_c_fall - out_rise
  let pad_width = pad_width + pad_fall - pad_rise
  let out_width = out_width + out_fall - out_rise
  let diff_rise_delay = diff_rise_delay + diff_rise - pad_rise
  let diff_fall_delay = diff_fall_delay + diff_fall - pad_fall
  let diff_width = diff_width + diff_fall - diff_rise
  let edges = edges + 1
  let from = pad_fall
  let k = k + 1
end
let rise_delay_ps = rise_delay/edges*1e12
let fall_delay_ps = fall_delay/edges*1e12
let rail_skew_ps = rail_skew/edges*1e12
let pad_duty_error_ps = (pad_width/edges - 0.5e-9)*1e12
let duty_error_ps = (out_width/edges - 0.5e-9)*1e12
let diff_rise_delay_ps = diff_rise_delay/edges*1e12
let diff_fall_delay_ps = diff_fall_delay/edges*1e12
let diff_duty_error_ps = (diff_width/edges - 0.5e-9)*1e12
echo "rise_delay_ps = $&rise_delay_ps"
echo "fall_delay_ps = $&fall_delay_ps"
echo "rail_skew_ps = $&rail_skew_ps"
echo "pad_duty_error_ps = $&pad_duty_error_ps"
echo "duty_error_ps = $&duty_error_ps"
echo "diff_rise_delay_ps = $&diff_rise_delay_ps"
echo "diff_fall_delay_ps = $&diff_fall_delay_ps"
echo "diff_duty_error_ps = $&diff_duty_error_ps"

* idle after the postamble, from 2 ns after the last edge
meas tran idle_t_max max v(strobe_t) from=@IDLE@ to=@TSTOP@
meas tran idle_c_min min v(strobe_c) from=@IDLE@ to=@TSTOP@
meas tran idle_pad_max max pad_diff from=@IDLE@ to=@TSTOP@
meas tran idle_pad_min min pad_diff from=@IDLE@ to=@TSTOP@
let idle_rail_t_v = idle_t_max
let idle_rail_c_v = idle_c_min
let idle_pad_mv = 1000*max(abs(idle_pad_max), abs(idle_pad_min))
echo "idle_rail_t_v = $&idle_rail_t_v"
echo "idle_rail_c_v = $&idle_rail_c_v"
echo "idle_pad_mv = $&idle_pad_mv"

* receiver supply, over the data periods and over the idle
meas tran burst_supply avg i(vrx) from=@DATA_FROM@ to=@DATA_TO@
meas tran idle_supply avg i(vrx) from=@IDLE@ to=@TSTOP@
let burst_current_ua = -burst_supply*1e6
let idle_current_ua = -idle_supply*1e6
echo "burst_current_ua = $&burst_current_ua"
echo "idle_current_ua = $&idle_current_ua"
.endc
.end
