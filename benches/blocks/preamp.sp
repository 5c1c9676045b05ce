* DQ preamplifier bench: pad steps at the channel's levels into two clocked slicers
.include @HEADER@
.include @CELLS@

.param vlow=0 vhigh=0.5 tz=2n width=2.48n odt=1 vrefv=0.15

* supplies, one per group for current
Vsup vdd 0 {vdd}
Vdq vdd_dq 0 {vdd}
Vsl vdd_sl 0 {vdd}
Vck vdd_ck 0 {vdd}
Xbias pbias nbias vdd 0 bias

* pad behind the driver impedance
* The 20 ps edge keeps the pad step's spectrum open to 40 GHz, so the model can refer the response to the pad.
Vsrc src 0 pulse({vlow} {vhigh} {tz} 20p 20p {width} 20n)
Rsrc src pad 40
Xpad pad vdd 0 pad_esd
Xodt pad en 0 termination
Ven en 0 {odt*vdd}
Vref vref 0 {vrefv}
Vcal cal 0 0
Xdq pad vref cal pbias outp outn vdd_dq 0 dq_receiver

* complementary 1 GHz slicer clocks through kit inverters
Vce ce0 0 pulse(0 {vdd} 0.25n 50p 50p 450p 1n)
Rce ce0 ce1 100
XE1P ce2 ce1 vdd_ck vdd_ck sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE1N ce2 ce1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE2P clk_even ce2 vdd_ck vdd_ck sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XE2N clk_even ce2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwe clk_even 0 5f ; wire estimate
Vco co0 0 pulse(0 {vdd} 0.75n 50p 50p 450p 1n)
Rco co0 co1 100
XO1P co2 co1 vdd_ck vdd_ck sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO1N co2 co1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO2P clk_odd co2 vdd_ck vdd_ck sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XO2N clk_odd co2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwo clk_odd 0 5f ; wire estimate

* slicers at trim code 16
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 {vdd}
Xeven outp outn clk_even t0 t1 t2 t3 t4 qe qeb vdd_sl 0 slicer
Xodd outp outn clk_odd t0 t1 t2 t3 t4 qo qob vdd_sl 0 slicer
Cqe qe 0 3f ; demux flop input
Cqeb qeb 0 3f ; demux flop input
Cqo qo 0 3f ; demux flop input
Cqob qob 0 3f ; demux flop input

.control
set num_threads=1
set wr_singlescale
option klu
let supply = @vsup[dc]
let half = supply/2
let flips = vector(2)
let early = 0
let late = 0
let middle = 0
let it = 0
let j = 0

* Each channel makes one rising and one falling pad step 2.5 ns apart, both about 0.3 ns ahead of a slicer
* clock edge as a bit boundary is in the lane
let k = 0
while k lt 2
  if k eq 0
    set channel = long
    alterparam odt = 1
  else
    set channel = short
    alterparam odt = 0
  end

  * vref at the pad's mid-level, from the pad held high
  alterparam vlow = 0.5
  alterparam vhigh = 0.5
  reset
  op
  let middle = v(pad)/2
  set mid_level = "$&middle"
  set mid_level_{$channel} = "$&middle"
  alterparam vrefv = $mid_level
  echo "preamp_vref_{$channel}_v = $mid_level"

  alterparam vlow = 0
  alterparam vhigh = 0.5
  alterparam tz = 2n
  alterparam width = 2.48n
  reset
  tran 1p 7n 0 2p
  let pad_in = v(pad) - v(vref)
  let out = v(outp) - v(outn)
  meas tran pad_rise when pad_in=0 rise=1
  meas tran pad_fall when pad_in=0 fall=1
  meas tran out_rise when out=0 rise=1 from=1.9n
  meas tran out_fall when out=0 fall=1 from=4.4n
  meas tran pad_low avg pad_in from=0.9n to=1.9n
  meas tran pad_high avg pad_in from=3.4n to=4.4n
  meas tran out_low avg out from=0.9n to=1.9n
  meas tran out_high avg out from=3.4n to=4.4n
  meas tran out_low_after avg out from=6n to=7n
  let swing = pad_high - pad_low
  let rise_ps = (out_rise - pad_rise)*1e12
  let fall_ps = (out_fall - pad_fall)*1e12
  let rise_gain = (out_high - out_low)/swing
  let fall_gain = (out_high - out_low_after)/swing
  let swing_mv = swing*1e3
  echo "preamp_pad_swing_{$channel}_mv = $&swing_mv"
  echo "preamp_delay_{$channel}_rise_ps = $&rise_ps"
  echo "preamp_delay_{$channel}_fall_ps = $&fall_ps"
  echo "preamp_gain_{$channel}_rise = $&rise_gain"
  echo "preamp_gain_{$channel}_fall = $&fall_gain"

  * kickback on the settled high output, both slicers firing
  let deviation = abs(out - out_high)
  meas tran kick max deviation from=3.4n to=4.4n
  let kick_mv = kick*1e3
  echo "preamp_kickback_{$channel}_mv = $&kick_mv"

  if k eq 0
    * values carried into later plots go through variables
    let offset = pad_rise - 2n
    set pad_offset_rise = "$&offset"
    let offset = pad_fall - 4.5n
    set pad_offset_fall = "$&offset"
    meas tran even_edge when v(clk_even)=$&half rise=1 from=2n
    set clock_edge = "$&even_edge"
    let preamp_delay_ps = (rise_ps + fall_ps)/2
    echo "preamp_delay_ps = $&preamp_delay_ps"
  end

  linearize
  let pad_in = v(pad) - v(vref)
  let out = v(outp) - v(outn)
  wrdata preamp_{$channel}_steps.txt pad_in out
  let k = k + 1
end

* DQ path delay on the long channel
* A lone pad step moves against the even clock edge until the even slicer's decision at that edge flips.
* The path delay is the clock edge less the pad crossing at the flip, so it counts the slicer's aperture
* with the preamplifier as its source.
* The search's vectors must live in the const plot, or each run's new plot hides them.
setplot const
alterparam odt = 1
alterparam vrefv = $mid_level_long
alterparam width = 10n
let finish = $clock_edge + 0.4n
let j = 0
while j lt 2
  if j eq 0
    alterparam vlow = 0
    alterparam vhigh = 0.5
  else
    alterparam vlow = 0.5
    alterparam vhigh = 0
  end
  let early = $clock_edge - 300p
  let late = $clock_edge + 100p
  let it = 0
  while it lt 9
    let middle = (early + late)/2
    alterparam tz = $&middle
    reset
    tran 1p $&finish 0 2p
    let decided = v(qe)[length(time)-1] gt half
    if decided eq (j eq 0)
      let early = middle
    else
      let late = middle
    end
    let it = it + 1
  end
  let flips[j] = (early + late)/2
  * a search that never flipped ends at a bound, and its delay would be the bound's
  if (flips[j] lt $clock_edge - 298p) or (flips[j] gt $clock_edge + 98p)
    echo "Error: the even slicer's decision did not flip within the search range"
  end
  let j = j + 1
end
let dq_delay_rise_ps = ($clock_edge - flips[0] - $pad_offset_rise)*1e12
let dq_delay_fall_ps = ($clock_edge - flips[1] - $pad_offset_fall)*1e12
let dq_delay_ps = (dq_delay_rise_ps + dq_delay_fall_ps)/2
echo "dq_delay_rise_ps = $&dq_delay_rise_ps"
echo "dq_delay_fall_ps = $&dq_delay_fall_ps"
echo "dq_delay_ps = $&dq_delay_ps"
.endc
.end
