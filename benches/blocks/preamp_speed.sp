* DQ preamplifier speed: small-signal gain and bandwidth, output node capacitance by part, and the long-channel step split at the gates
.include @HEADER@
.include @CELLS@

.param vlow=0 vhigh=0.5 tz=2n width=2.48n vrefv=0.15 clkv=0 stepped=1

Vsup vdd 0 {vdd}
Vdq vdd_dq 0 {vdd}
Xbias pbias nbias vdd 0 bias

* pad behind the driver impedance, termination on
Vsrc src 0 pulse({vlow} {vhigh} {tz} 20p 20p {width} 20n) ac 0
Rsrc src pad 40
Xpad pad vdd 0 pad_esd
Xodt pad vdd 0 termination
Vref vref 0 {vrefv}
Vcal cal 0 0
Xdq pad vref cal pbias outp outn vdd_dq 0 dq_receiver
Iout 0 outn dc 0 ac 0

* slicer clocks through kit inverters, as in the preamplifier deck, or held at clkv
Vce ce0 0 pulse(0 {vdd*stepped} 0.25n 50p 50p 450p 1n) dc {clkv}
Rce ce0 ce1 100
XE1P ce2 ce1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE1N ce2 ce1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE2P clk_even ce2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XE2N clk_even ce2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwe clk_even 0 5f ; wire estimate
Vco co0 0 pulse(0 {vdd*stepped} 0.75n 50p 50p 450p 1n) dc {clkv}
Rco co0 co1 100
XO1P co2 co1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO1N co2 co1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO2P clk_odd co2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO2N clk_odd co2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwo clk_odd 0 5f ; wire estimate
Vt4 t4 0 {vdd}
Xeven outp outn clk_even 0 0 0 0 t4 qe qeb vdd 0 slicer
Xodd outp outn clk_odd 0 0 0 0 t4 qo qob vdd 0 slicer
Cqe qe 0 3f ; demux flop input
Cqeb qeb 0 3f ; demux flop input
Cqo qo 0 3f ; demux flop input
Cqob qob 0 3f ; demux flop input

* the preamplifier with no slicers
Xbare vref vref cal pbias outp_bare outn_bare vdd 0 dq_receiver
Ibare 0 outn_bare dc 0 ac 0

* one load resistor at the output level
XRload out_res 0 0 sky130_fd_pr__res_high_po_1p41 l=3.8
Vres res_top 0 0.5
Rres res_top out_res 1e9
Ires 0 out_res dc 0 ac 0

* two slicer inputs alone, held at the output level through 1 ohm
Vsl sl_top 0 0.5
Rsl sl_top sl_in 1
Vsln sln_top 0 0.5
Rsln sln_top sl_inn 1
Xeven_alone sl_in sl_inn clk_even 0 0 0 0 t4 qa qab vdd 0 slicer
Xodd_alone sl_in sl_inn clk_odd 0 0 0 0 t4 qb qbb vdd 0 slicer
Isl 0 sl_in dc 0 ac 0

.control
set num_threads=1
set wr_singlescale

* vref at the pad's mid-level, from the pad held high
alterparam stepped = 0
alterparam vlow = 0.5
alterparam vhigh = 0.5
reset
op
let middle = v(pad)/2
set mid_level = "$&middle"
* the driver at half its swing puts the pad at its mid-level, so the pair is balanced
alterparam vrefv = $mid_level
alterparam vlow = 0.25
alterparam vhigh = 0.25
reset
op
let cm = (v(outp) + v(outn))/2
let tail_ma = -i(vdq)*1e3
echo "preamp_vref_v = $mid_level"
echo "preamp_common_mode_v = $&cm"
echo "preamp_supply_ma = $&tail_ma"

alter vsrc acmag=1
ac dec 40 10meg 20g
let h_pad = mag((v(outp) - v(outn))/v(pad))
let h_gate = mag((v(outp) - v(outn))/(v(xdq.gpad) - v(xdq.gref)))
let h_switch = mag((v(xdq.gpad) - v(xdq.gref))/v(pad))
let gain = h_pad[0]
meas ac f3db_pad when h_pad=h_pad[0]/sqrt(2) fall=1
meas ac f3db_gate when h_gate=h_gate[0]/sqrt(2) fall=1
meas ac f3db_switch when h_switch=h_switch[0]/sqrt(2) fall=1
let f3db_pad_ghz = f3db_pad/1e9
let f3db_gate_ghz = f3db_gate/1e9
let f3db_switch_ghz = f3db_switch/1e9
echo "preamp_small_signal_gain = $&gain"
echo "preamp_f3db_ghz = $&f3db_pad_ghz"
echo "preamp_f3db_gate_to_output_ghz = $&f3db_gate_ghz"
echo "preamp_f3db_pad_to_gate_ghz = $&f3db_switch_ghz"

* node capacitance at 500 MHz, one test current at a time
alter vsrc acmag=0
alter iout acmag=1
ac lin 1 500meg 500meg
let c_output = imag(1/v(outn))/(2*pi*500e6)*1e15
let r_output = 1/real(1/v(outn))
echo "preamp_output_ff = $&c_output"
echo "preamp_output_ohm = $&r_output"
alter iout acmag=0
alter ibare acmag=1
ac lin 1 500meg 500meg
let c_bare = imag(1/v(outn_bare))/(2*pi*500e6)*1e15
echo "preamp_alone_output_ff = $&c_bare"
alter ibare acmag=0
alter ires acmag=1
ac lin 1 500meg 500meg
let c_res = imag(1/v(out_res))/(2*pi*500e6)*1e15
echo "preamp_load_resistor_ff = $&c_res"
alter ires acmag=0
alter isl acmag=1
ac lin 1 500meg 500meg
let c_slicers = imag(1/v(sl_in) - 1)/(2*pi*500e6)*1e15
echo "preamp_slicer_inputs_reset_ff = $&c_slicers"

* the same with both slicer clocks held high, decisions made
* reset puts every source back to its netlist value
alterparam clkv = 1.7
reset
alter vsrc acmag=0
alter isl acmag=1
ac lin 1 500meg 500meg
let c_slicers_eval = imag(1/v(sl_in) - 1)/(2*pi*500e6)*1e15
echo "preamp_slicer_inputs_decided_ff = $&c_slicers_eval"
alter isl acmag=0

* long-channel steps with the slicers clocked, crossings at pad, gates and output
alterparam clkv = 0
alterparam stepped = 1
alterparam vlow = 0
alterparam vhigh = 0.5
reset
tran 1p 7n 0 2p
let pad_in = v(pad) - v(vref)
let gate_in = v(xdq.gpad) - v(xdq.gref)
let out = v(outp) - v(outn)
meas tran pad_rise when pad_in=0 rise=1
meas tran gate_rise when gate_in=0 rise=1
meas tran out_rise when out=0 rise=1 from=1.9n
meas tran pad_fall when pad_in=0 fall=1
meas tran gate_fall when gate_in=0 fall=1
meas tran out_fall when out=0 fall=1 from=4.4n
let switch_rise_ps = (gate_rise - pad_rise)*1e12
let switch_fall_ps = (gate_fall - pad_fall)*1e12
let pair_rise_ps = (out_rise - gate_rise)*1e12
let pair_fall_ps = (out_fall - gate_fall)*1e12
echo "preamp_switch_rise_ps = $&switch_rise_ps"
echo "preamp_switch_fall_ps = $&switch_fall_ps"
echo "preamp_pair_rise_ps = $&pair_rise_ps"
echo "preamp_pair_fall_ps = $&pair_fall_ps"
.endc
.end
