* DQS receiver mismatch bench: calibration, residual offset and idle hold

* supply and bias
Vsup vdd 0 {vdd}
Xbias pbias nbias vdd 0 bias

* DRAM model, 40 ohm per leg
* Each leg is the sum of a DC level, a slow triangle (dqs_t only) and a read burst, each scaled by a DC
* source, so that one sample keeps its mismatch through every trial of the run.
Vbase base 0 dc 0
Ven_triangle en_triangle 0 dc 0
Ven_burst en_burst 0 dc 0
Vtriangle triangle 0 pwl(0 -58m 1n -58m 20n 58m 39n -58m)
* burst A ends low, burst B ends high; 1 GHz, two preamble periods, two data periods, half a period of
* postamble, 60 ps edges
Vburst_t burst_t 0 pwl(0 0 1n 0 1.06n 0.5 1.5n 0.5 1.56n 0 2n 0 2.06n 0.5 2.5n 0.5 2.56n 0 3n 0 3.06n 0.5
+ 3.5n 0.5 3.56n 0 4n 0 4.06n 0.5 4.5n 0.5 4.56n 0 13.5n 0 13.56n 0.5 14n 0.5 14.06n 0 14.5n 0 14.56n 0.5
+ 15n 0.5 15.06n 0 15.5n 0 15.56n 0.5 16n 0.5 16.06n 0 16.5n 0 16.56n 0.5 17n 0.5 17.06n 0)
Vburst_c burst_c 0 pwl(0 0 1.5n 0 1.56n 0.5 2n 0.5 2.06n 0 2.5n 0 2.56n 0.5 3n 0.5 3.06n 0 3.5n 0 3.56n 0.5
+ 4n 0.5 4.06n 0 4.5n 0 4.56n 0.5 5n 0.5 5.06n 0 13n 0 13.06n 0.5 13.5n 0.5 13.56n 0 14n 0 14.06n 0.5
+ 14.5n 0.5 14.56n 0 15n 0 15.06n 0.5 15.5n 0.5 15.56n 0 16n 0 16.06n 0.5 16.5n 0.5 16.56n 0)
Bdrive_t drive_t 0 V = v(base) + v(triangle)*v(en_triangle) + v(burst_t)*v(en_burst)
Bdrive_c drive_c 0 V = v(base) + v(burst_c)*v(en_burst)
Rdrive_t drive_t dqs_t 40
Rdrive_c drive_c dqs_c 40

* pads, termination on
Vodt odt 0 {vdd}
Xpad_t dqs_t vdd 0 pad_esd
Xodt_t dqs_t odt 0 termination
Xpad_c dqs_c vdd 0 pad_esd
Xodt_c dqs_c odt 0 termination

* receiver, reference at the long channel's mid-level
Vref vref 0 0.145
Vcal cal 0 dc 0
Vt0 t0 0 dc 0
Vt1 t1 0 dc 0
Vt2 t2 0 dc 0
Vt3 t3 0 dc 0
Vt4 t4 0 dc 0
Xdut dqs_t dqs_c vref cal t0 t1 t2 t3 t4 pbias strobe_t strobe_c vdd 0 dqs_receiver

* strobe line input: unit 0 takes the rails crossed, the code latch clock unit straight
Xunit0 strobe_c strobe_t tap_c0 tap_t0 vdd vdd 0 delay_unit
Xclock strobe_t strobe_c latch_clock_b latch_clock vdd vdd 0 delay_unit

.option gmin=1e-11

.control
set num_threads=1
let vs = @vsup[dc]
let half = vs/2
let code = 0
let b = 0
let found = 0
let chosen = 31
let residual = 0
let trip_code = 0
let trip_below = 0
let hysteresis = 0
let miss = 0
let miss_reset = 0

* calibration sweep with cal asserted
* The line's first unit resolves the two rails, so a one is strobe_t above strobe_c. Without noise a
* code gives all ones or none, and the trip points of the code found and the one below it stand in for
* how near half their counts would be.
alter vcal dc = vs
alter vbase dc = 0.25
while code lt 32
  let b = code
  alter vt0 dc = vs*(b%2)
  let b = floor(b/2)
  alter vt1 dc = vs*(b%2)
  let b = floor(b/2)
  alter vt2 dc = vs*(b%2)
  let b = floor(b/2)
  alter vt3 dc = vs*(b%2)
  let b = floor(b/2)
  alter vt4 dc = vs*(b%2)
  op
  if v(strobe_t) lt v(strobe_c)
    let found = 1

    break
  end
  destroy
  let code = code + 1
end
alter vcal dc = 0
if found eq 1
  let chosen = code
end

* trip point of a code
* A slow triangle at the pads, +-35 mV about the long channel's mid-level, crosses both trip points; their
* mean is the code's trip point and half their distance the hysteresis.
alter ven_triangle dc = 1
alter vbase dc = 0.2417
let b = chosen
alter vt0 dc = vs*(b%2)
let b = floor(b/2)
alter vt1 dc = vs*(b%2)
let b = floor(b/2)
alter vt2 dc = vs*(b%2)
let b = floor(b/2)
alter vt3 dc = vs*(b%2)
let b = floor(b/2)
alter vt4 dc = vs*(b%2)
tran 20p 39n
let pad_diff = v(dqs_t)-v(dqs_c)
meas tran code_rise when v(strobe_t)=$&half rise=1
meas tran code_fall when v(strobe_t)=$&half fall=1
meas tran code_rise_v find pad_diff at=code_rise
meas tran code_fall_v find pad_diff at=code_fall
let trip_code = (code_rise_v+code_fall_v)/2
let hysteresis = (code_rise_v-code_fall_v)/2
set trip_code_v = $&trip_code
set hysteresis_v = $&hysteresis


* the code below, where it lies nearer zero
if found eq 1
  if chosen gt 0
    let b = chosen - 1
    alter vt0 dc = vs*(b%2)
    let b = floor(b/2)
    alter vt1 dc = vs*(b%2)
    let b = floor(b/2)
    alter vt2 dc = vs*(b%2)
    let b = floor(b/2)
    alter vt3 dc = vs*(b%2)
    let b = floor(b/2)
    alter vt4 dc = vs*(b%2)
    tran 20p 39n
    let pad_diff = v(dqs_t)-v(dqs_c)
    meas tran below_rise when v(strobe_t)=$&half rise=1
    meas tran below_fall when v(strobe_t)=$&half fall=1
    meas tran below_rise_v find pad_diff at=below_rise
    meas tran below_fall_v find pad_diff at=below_fall
    let trip_below = (below_rise_v+below_fall_v)/2
    set trip_below_v = $&trip_below

    if abs($trip_below_v) lt abs($trip_code_v)
      let chosen = chosen - 1
      set trip_code_v = $trip_below_v
    end
  end
end
let residual = 1000*abs($trip_code_v)
let hysteresis = 1000*$hysteresis_v

* idle hold at the calibrated code
* Between bursts both legs are pulled low. After burst A (ends low) strobe_t must stay low, after burst B
* (ends high) high, from 1 ns after the last edge to the next burst or the end.
alter ven_triangle dc = 0
alter vbase dc = 0
alter ven_burst dc = 1
let b = chosen
alter vt0 dc = vs*(b%2)
let b = floor(b/2)
alter vt1 dc = vs*(b%2)
let b = floor(b/2)
alter vt2 dc = vs*(b%2)
let b = floor(b/2)
alter vt3 dc = vs*(b%2)
let b = floor(b/2)
alter vt4 dc = vs*(b%2)
tran 20p 26n
meas tran low_t_max max v(strobe_t) from=6n to=12.9n
meas tran low_c_min min v(strobe_c) from=6n to=12.9n
meas tran high_t_min min v(strobe_t) from=18n to=26n
meas tran high_c_max max v(strobe_c) from=18n to=26n
let miss = 0
if low_t_max gt half
  let miss = miss + 1
end
if low_c_min lt half
  let miss = miss + 1
end
if high_t_min lt half
  let miss = miss + 1
end
if high_c_max gt half
  let miss = miss + 1
end
set miss_v = $&miss


* idle hold at the reset code 16
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = vs
tran 20p 26n
meas tran reset_low_t_max max v(strobe_t) from=6n to=12.9n
meas tran reset_low_c_min min v(strobe_c) from=6n to=12.9n
meas tran reset_high_t_min min v(strobe_t) from=18n to=26n
meas tran reset_high_c_max max v(strobe_c) from=18n to=26n
let miss_reset = 0
if reset_low_t_max gt half
  let miss_reset = miss_reset + 1
end
if reset_low_c_min lt half
  let miss_reset = miss_reset + 1
end
if reset_high_t_min lt half
  let miss_reset = miss_reset + 1
end
if reset_high_c_max gt half
  let miss_reset = miss_reset + 1
end

echo "residual_offset_mv = $&residual"
echo "hysteresis_mv = $&hysteresis"
echo "calibrated_code = $&chosen"
echo "idle_misses = $miss_v"
echo "idle_misses_reset = $&miss_reset"
.endc
.end
