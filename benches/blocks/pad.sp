* pad, termination and vref ladder at one corner
.include @HEADER@
.include @CELLS@

Vdd vdd 0 {vdd}

* termination on and off
Xon term_on en_on 0 termination
Von term_on 0 dc 0.15
Ven_on en_on 0 {vdd}
Xoff term_off en_off 0 termination
Voff term_off 0 dc 0.15
Ven_off en_off 0 0

* pad alone
Xpad pad_alone vdd 0 pad_esd
Vpad pad_alone 0 dc 0.15 ac 1

* DQ pad with termination and receivers as in the lane
* The slicer clocks are held low, so the preamplifier sees its slicers in reset.
Vrx vdd_rx 0 {vdd}
Xbias_rx pbias_rx nbias_rx vdd_rx 0 bias
Vref_rx vref_rx 0 0.15
Vcal_rx cal_rx 0 0
Vclk_rx clk_rx 0 0
Vtrim_rx trim_high 0 {vdd}
Xpad_dq pad_dq vdd 0 pad_esd
Xterm_dq pad_dq en_on 0 termination
Xrx_dq pad_dq vref_rx cal_rx pbias_rx outp_rx outn_rx vdd_rx 0 dq_receiver
Xeven_rx outp_rx outn_rx clk_rx 0 0 0 0 trim_high qe_rx qeb_rx vdd_rx 0 slicer
Xodd_rx outp_rx outn_rx clk_rx 0 0 0 0 trim_high qo_rx qob_rx vdd_rx 0 slicer
Vdq_pad pad_dq 0 dc 0.15 ac 1

* the same pad with the termination off, as on the short channel
Xpad_dq_off pad_dq_off vdd 0 pad_esd
Xterm_dq_off pad_dq_off en_off 0 termination
Xrx_dq_off pad_dq_off vref_rx cal_rx pbias_rx outp_off outn_off vdd_rx 0 dq_receiver
Xeven_off outp_off outn_off clk_rx 0 0 0 0 trim_high qe_off qeb_off vdd_rx 0 slicer
Xodd_off outp_off outn_off clk_rx 0 0 0 0 trim_high qo_off qob_off vdd_rx 0 slicer
Vdq_pad_off pad_dq_off 0 dc 0.15 ac 1

* DQS true pad with termination and the DQS receiver, its complement held at the same level
Xpad_st pad_st vdd 0 pad_esd
Xterm_st pad_st en_on 0 termination
Xpad_sc pad_sc vdd 0 pad_esd
Xterm_sc pad_sc en_on 0 termination
Xrx_dqs pad_st pad_sc vref_rx cal_rx 0 0 0 0 trim_high pbias_rx strobe_t strobe_c vdd_rx 0 dqs_receiver
Cst strobe_t 0 10f ; first delay unit and code latch clocks
Csc strobe_c 0 10f ; first delay unit and code latch clocks
Vst_pad pad_st 0 dc 0.15 ac 1
Vsc_pad pad_sc 0 dc 0.15

* reference ladder
Vladder vdd_ladder 0 {vdd}
Xladder sel0 sel1 sel2 sel3 sel4 sel5 sel6 vref vdd_ladder 0 vref_ladder
Cvref vref 0 6f ; receiver reference and cal gates

* code inputs
* One swept source sets all seven bits for the sweep over codes. In the transient it steps
* from 63 to 64, so every select line toggles, and 1k stands for the register's output.
Vcode code 0 dc 0 pwl(0 63 20n 63 20.1n 64)
Bsel0 drive0 0 V = {vdd} * (floor(v(code) / 1 + 0.01) - 2 * floor(v(code) / 2 + 0.005))
Rsel0 drive0 sel0 1k
Bsel1 drive1 0 V = {vdd} * (floor(v(code) / 2 + 0.01) - 2 * floor(v(code) / 4 + 0.005))
Rsel1 drive1 sel1 1k
Bsel2 drive2 0 V = {vdd} * (floor(v(code) / 4 + 0.01) - 2 * floor(v(code) / 8 + 0.005))
Rsel2 drive2 sel2 1k
Bsel3 drive3 0 V = {vdd} * (floor(v(code) / 8 + 0.01) - 2 * floor(v(code) / 16 + 0.005))
Rsel3 drive3 sel3 1k
Bsel4 drive4 0 V = {vdd} * (floor(v(code) / 16 + 0.01) - 2 * floor(v(code) / 32 + 0.005))
Rsel4 drive4 sel4 1k
Bsel5 drive5 0 V = {vdd} * (floor(v(code) / 32 + 0.01) - 2 * floor(v(code) / 64 + 0.005))
Rsel5 drive5 sel5 1k
Bsel6 drive6 0 V = {vdd} * (floor(v(code) / 64 + 0.01) - 2 * floor(v(code) / 128 + 0.005))
Rsel6 drive6 sel6 1k

* kickback
* A rail-to-rail 1 GHz clock couples into vref through 2 fF from 180 ns on. It stands for
* the receivers' internal nodes and is a bound, not a model of them.
Vkick kick_drive 0 pulse(0 {vdd} 180n 50p 50p 450p 1n)
Rkick kick_drive kick 100
Ckick kick vref 2f

.control
set num_threads=1

* termination resistance around 0.15 V
dc Von 0.145 0.155 0.01
let termination_ohm = (v(term_on)[1] - v(term_on)[0]) / (i(Von)[0] - i(Von)[1])
echo "termination_ohm = $&termination_ohm"

* operating point, code 0
op
let termination_off_ohm = 0.15 / abs(i(Voff))
echo "termination_off_ohm = $&termination_off_ohm"
let vref_ladder_current_ua = -i(Vladder) * 1e6
echo "vref_ladder_current_ua = $&vref_ladder_current_ua"

* every tap
let k = 0
while k lt 128
  set name = tap$&k
  let tap_value = v(xladder.$name)
  if k lt 10
    set label = tap_00$&k
  else
    if k lt 100
      set label = tap_0$&k
    else
      set label = tap_$&k
    end
  end
  echo "vref_$label = $&tap_value"
  let k = k + 1
end

* pad capacitance at 1 GHz, alone and with termination and receivers
ac lin 1 1e9 1e9
let pad_capacitance_ff = -imag(i(Vpad)) / (2 * pi * 1e9) * 1e15
let pad_off_capacitance_ff = -imag(i(Vdq_pad_off)) / (2 * pi * 1e9) * 1e15
let dqs_pad_capacitance_ff = -imag(i(Vst_pad)) / (2 * pi * 1e9) * 1e15
let pad_alone_capacitance_ff = pad_capacitance_ff
let pad_capacitance_ff = -imag(i(Vdq_pad)) / (2 * pi * 1e9) * 1e15
echo "pad_alone_capacitance_ff = $&pad_alone_capacitance_ff"
echo "pad_capacitance_ff = $&pad_capacitance_ff"
echo "pad_off_capacitance_ff = $&pad_off_capacitance_ff"
echo "dqs_pad_capacitance_ff = $&dqs_pad_capacitance_ff"

* vref through the tree at every code
* A tight reltol is needed because the sweep carries each code's solution into the next,
* which otherwise leaves about 0.2 mV of error in the tree.
option reltol=1e-6
dc Vcode 0 127 1
let vref_sweep = v(vref)
let drop_mv = 0
let steps_mv = (vref_sweep[1,127] - vref_sweep[0,126]) * 1e3
let vref_step_min_mv = vecmin(steps_mv)
let vref_step_max_mv = vecmax(steps_mv)
let k = 0
while k lt 128
  set name = tap$&k
  let tap_sweep = v(xladder.$name)
  let difference = abs(vref_sweep[k] - tap_sweep[k]) * 1e3
  if difference gt drop_mv
    let drop_mv = difference
  end
  let k = k + 1
end
let vref_sel_000 = vref_sweep[0]
let vref_sel_001 = vref_sweep[1]
let vref_sel_063 = vref_sweep[63]
let vref_sel_064 = vref_sweep[64]
let vref_sel_127 = vref_sweep[127]
echo "vref_sel_000 = $&vref_sel_000"
echo "vref_sel_001 = $&vref_sel_001"
echo "vref_sel_063 = $&vref_sel_063"
echo "vref_sel_064 = $&vref_sel_064"
echo "vref_sel_127 = $&vref_sel_127"
echo "vref_tree_drop_mv = $&drop_mv"
echo "vref_step_min_mv = $&vref_step_min_mv"
echo "vref_step_max_mv = $&vref_step_max_mv"

* settling to a tenth of a step after the code step
option reltol=1e-4
tran 0.2n 230n
let before = (time gt 100e-9) * (time lt 175e-9)
let vref_final = mean(before * v(vref)) / mean(before)
let outside = (time lt 175e-9) * (abs(v(vref) - vref_final) gt 0.3e-3)
let vref_settle_ns = (vecmax(outside * time) - 20e-9) * 1e9
echo "vref_settle_ns = $&vref_settle_ns"

* kickback over the last 30 ns
let window = time gt 200e-9
let vref_kickback_mv = vecmax(window * abs(v(vref) - vref_final)) * 1e3
echo "vref_kickback_mv = $&vref_kickback_mv"
.endc
.end
