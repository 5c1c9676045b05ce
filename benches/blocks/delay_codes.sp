* strobe delay table from settled codes: 32 tap times and the fine steps of tap 0
.include @HEADER@
.include @CELLS@
.include @ROOT@/hier/strobe_delay.spice
.include @ROOT@/hier/deskew_delay.spice

Vdd vdd 0 {vdd}
Vstrobe vstrobe 0 {vdd}
Vss vss 0 0

* strobe source
Vp srcp 0 PULSE(0 {vdd} 0.3n 50p 50p 450p 1.0n)
Vn srcn 0 PULSE({vdd} 0 0.3n 50p 50p 450p 1.0n)
Rp srcp drvp 100
Rn srcn drvn 100
XMN1 in_t drvn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMP1 in_t drvn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMN2 in_c drvp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMP2 in_c drvp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
* deskew input, a third rail on the same source
XMN3 dq_clk drvn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMP3 dq_clk drvn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
Cw1 in_t 0 5f ; wire estimate
Cw2 in_c 0 5f ; wire estimate
Cw4 dq_clk 0 5f ; wire estimate

* codes 0 to 8, each held 4 cycles
Vg0 g0_src 0 PWL(0 0 35.000n 0 35.050n {vdd})
Rg0 g0_src g0 1k
Vg1 g1_src 0 PWL(0 0)
Rg1 g1_src g1 1k
Vg2 g2_src 0 PWL(0 0)
Rg2 g2_src g2 1k
Vg3 g3_src 0 PWL(0 0)
Rg3 g3_src g3 1k
Vg4 g4_src 0 PWL(0 0)
Rg4 g4_src g4 1k
Vf1 f1_src 0 PWL(0 0 7.000n 0 7.050n {vdd} 35.000n {vdd} 35.050n 0)
Rf1 f1_src f1 1k
Vf2 f2_src 0 PWL(0 0 11.000n 0 11.050n {vdd} 35.000n {vdd} 35.050n 0)
Rf2 f2_src f2 1k
Vf3 f3_src 0 PWL(0 0 15.000n 0 15.050n {vdd} 35.000n {vdd} 35.050n 0)
Rf3 f3_src f3 1k
Vf4 f4_src 0 PWL(0 0 19.000n 0 19.050n {vdd} 35.000n {vdd} 35.050n 0)
Rf4 f4_src f4 1k
Vf5 f5_src 0 PWL(0 0 23.000n 0 23.050n {vdd} 35.000n {vdd} 35.050n 0)
Rf5 f5_src f5 1k
Vf6 f6_src 0 PWL(0 0 27.000n 0 27.050n {vdd} 35.000n {vdd} 35.050n 0)
Rf6 f6_src f6 1k
Vf7 f7_src 0 PWL(0 0 31.000n 0 31.050n {vdd} 35.000n {vdd} 35.050n 0)
Rf7 f7_src f7 1k

Xline in_t in_c g0 g1 g2 g3 g4 f1 f2 f3 f4 f5 f6 f7 out vstrobe vss strobe_delay
Xnext out next_t next_c vdd vss rail_splitter
Cnext_t next_t 0 6f ; first delay unit estimate
Cnext_c next_c 0 6f ; first delay unit estimate
Cflop out 0 4f ; divider flop clock estimate
Cw3 out 0 6f ; wire estimate
Xdeskew dq_clk g0 g1 g2 f1 f2 f3 f4 f5 f6 f7 deskew_out vdd vss deskew_delay
Cbuf deskew_out 0 8f ; clock buffer input estimate
Cw5 deskew_out 0 4f ; wire estimate


.control
set num_threads=1
tran 20p 42.3n
let vh = 0.5*v(vdd)[0]

* tap times after one rising strobe edge, mean of the two rails
let tap = vector(32)
meas tran tin when v(in_t)=vh rise=1 td=19.900000000000002n
let tprev = tin
let k = 0
while k < 32
  if (k % 2) = 0
    meas tran tk when v(xline.tap_t$&k)=vh fall=1 td=$&tprev
    meas tran tj when v(xline.tap_c$&k)=vh rise=1 td=$&tprev
  else
    meas tran tk when v(xline.tap_c$&k)=vh fall=1 td=$&tprev
    meas tran tj when v(xline.tap_t$&k)=vh rise=1 td=$&tprev
  end
  let tap[k] = (0.5*(tk + tj) - tin)*1e12
  let tprev = 0.5*(tk + tj) - 20p
  let k = k + 1
end

* fine codes at tap 0 and code 8, settled edge of each hold
let fine = vector(9)
meas tran tin when v(in_t)=vh rise=1
meas tran tout when v(out)=vh rise=1 td=tin
let dprev = tout - tin
let c = 0
while c < 9
  let tfrom = 0.3n + (3 + c*4 + 1)*1.0n - 0.4n
  meas tran tin when v(in_t)=vh rise=1 td=$&tfrom
  let tfrom = tin + dprev - 0.4n
  meas tran tout when v(out)=vh rise=1 td=$&tfrom
  let dprev = tout - tin
  let fine[c] = dprev*1e12
  let c = c + 1
end

* deskew taps and fine steps
let dtap = vector(8)
meas tran tin when v(dq_clk)=vh rise=1 td=19.900000000000002n
let tprev = tin
let k = 0
while k < 8
  if (k % 2) = 0
    meas tran tk when v(xdeskew.tap_t$&k)=vh fall=1 td=$&tprev
    meas tran tj when v(xdeskew.tap_c$&k)=vh rise=1 td=$&tprev
  else
    meas tran tk when v(xdeskew.tap_c$&k)=vh fall=1 td=$&tprev
    meas tran tj when v(xdeskew.tap_t$&k)=vh rise=1 td=$&tprev
  end
  let dtap[k] = (0.5*(tk + tj) - tin)*1e12
  let tprev = 0.5*(tk + tj) - 20p
  let k = k + 1
end
let dfine = vector(9)
meas tran tin when v(dq_clk)=vh rise=1
meas tran tout when v(deskew_out)=vh rise=1 td=tin
let dprev = tout - tin
let c = 0
while c < 9
  let tfrom = 0.3n + (3 + c*4 + 1)*1.0n - 0.4n
  meas tran tin when v(dq_clk)=vh rise=1 td=$&tfrom
  let tfrom = tin + dprev - 0.4n
  meas tran tout when v(deskew_out)=vh rise=1 td=$&tfrom
  let dprev = tout - tin
  let dfine[c] = dprev*1e12
  let c = c + 1
end
let deskew_table_range_ps = dfine[7] - dfine[0] + dtap[7] - dtap[0]
let deskew_unit_ps = (dtap[7] - dtap[0])/7
let deskew_boundary_ps = dfine[8] - dfine[7]
print dtap
print deskew_unit_ps deskew_boundary_ps deskew_table_range_ps

* table
let delay = vector(256)
let c = 0
while c < 256
  let k = floor(c/8)
  let delay[c] = fine[c % 8] + tap[k] - tap[0]
  let c = c + 1
end
let step = delay[1,255] - delay[0,254]
let table_range_ps = delay[255] - delay[0]
let table_step_max_ps = vecmax(step)
let table_step_min_ps = vecmin(step)
let unit_ps = (tap[31] - tap[0])/31
let fine_span_ps = fine[7] - fine[0]
let fine_ratio = (fine[7] - fine[0])*8/7/unit_ps
let boundary_ps = fine[8] - fine[7]
let code8_check_ps = fine[8] - fine[0] - (tap[1] - tap[0])
print unit_ps fine_ratio fine_span_ps boundary_ps code8_check_ps
print table_range_ps table_step_max_ps table_step_min_ps
let c = 0
while c < 9
  let dd = fine[c]
  echo "fine_code $&c delay_ps $&dd"
  let c = c + 1
end
.endc
.end
