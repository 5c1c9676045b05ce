* slicer block bench: threshold and trim, aperture, clock to q, power
.include @HEADER@
.include @CELLS@

.param vcm=0.5 rsrc=1k vda=0 vdb=0 tz=1n pat=0

* supplies
* The slicer has its own supply so that its power is measured alone.
Vsup vdd 0 {vdd}
Vbuf vddb 0 {vdd}

* clock, 1 GHz through 100 ohm and two kit inverters
Vck ck0 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
Rck ck0 ck1 100
XC1P ck2 ck1 vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1N ck2 ck1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2P clk ck2 vddb vddb sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC2N clk ck2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwck clk 0 5f ; wire estimate

* differential input
* A DC part that the searches alter, a step with 30 ps edges at tz (vda before, vdb after) and a data
* pattern that pat switches on.
* rsrc stands for the preamplifier output resistance.
Vpd sp1 0 dc {vcm}
Vnd sn1 0 dc {vcm}
Vpt sp sp1 pwl(0 {vda/2} {tz-15p} {vda/2} {tz+15p} {vdb/2})
Vnt sn sn1 pwl(0 {-vda/2} {tz-15p} {-vda/2} {tz+15p} {-vdb/2})
Vpr sp2 sp pwl(0 {0.05*pat} 1.1n {0.05*pat} 1.13n {-0.05*pat} 2.1n {-0.05*pat} 2.13n {0.05*pat} 4.1n {0.05*pat}
+ 4.13n {-0.05*pat} 6.1n {-0.05*pat} 6.13n {0.05*pat} 9.1n {0.05*pat} 9.13n {-0.05*pat} 12.1n {-0.05*pat}
+ 12.13n {0.05*pat} 13.1n {0.05*pat} 13.13n {-0.05*pat} 14.1n {-0.05*pat} 14.13n {0.05*pat})
Vnr sn2 sn pwl(0 {-0.05*pat} 1.1n {-0.05*pat} 1.13n {0.05*pat} 2.1n {0.05*pat} 2.13n {-0.05*pat} 4.1n {-0.05*pat}
+ 4.13n {0.05*pat} 6.1n {0.05*pat} 6.13n {-0.05*pat} 9.1n {-0.05*pat} 9.13n {0.05*pat} 12.1n {0.05*pat}
+ 12.13n {-0.05*pat} 13.1n {-0.05*pat} 13.13n {0.05*pat} 14.1n {0.05*pat} 14.13n {-0.05*pat})
Rp sp2 inp {rsrc}
Rn sn2 inn {rsrc}

* trim code, 16 by default
Vt0 t0 0 dc 0
Vt1 t1 0 dc 0
Vt2 t2 0 dc 0
Vt3 t3 0 dc 0
Vt4 t4 0 dc {vdd}

xdut inp inn clk t0 t1 t2 t3 t4 q qb vdd 0 slicer
Cdq q 0 3f ; demux flop input
Cdqb qb 0 3f ; demux flop input

.control
set num_threads=1
let vs = @vsup[dc]
let vcm = @vpd[dc]
let half = vs/2
let codes = vector(3)
let codes[0] = 16
let codes[1] = 0
let codes[2] = 31
let thr = vector(3)
let edges = vector(4)
let lo = 0
let hi = 0
let mid = 0
let it = 0
let ic = 0
let b = 0
let clk_edge = 0
let ctq5 = 0
let aperture = 0
let power = 0

* thresholds at codes 16, 0 and 31
* Each trial makes two decisions on the same DC input and reads the second one at 2.3 ns.
while ic < 3
  let b = codes[ic]
  alter vt0 dc = vs*(b%2)
  let b = floor(b/2)
  alter vt1 dc = vs*(b%2)
  let b = floor(b/2)
  alter vt2 dc = vs*(b%2)
  let b = floor(b/2)
  alter vt3 dc = vs*(b%2)
  let b = floor(b/2)
  alter vt4 dc = vs*(b%2)
  let lo = -0.3
  let hi = 0.3
  let it = 0
  while it < 12
    let mid = (lo+hi)/2
    alter vpd dc = vcm + mid/2
    alter vnd dc = vcm - mid/2
    tran 5p 2.3n
    if v(q)[length(time)-1] gt half
      let hi = mid
    else
      let lo = mid
    end
    let it = it + 1
  end
  let thr[ic] = 1000*(lo+hi)/2
  let ic = ic + 1
end
let offset = thr[0]
let low = thr[1]
let high = thr[2]
let step = (high-low)/31
echo "slicer_offset_mv = $&offset"
echo "slicer_trim_step_mv = $&step"
echo "slicer_trim_low_mv = $&low"
echo "slicer_trim_high_mv = $&high"

* timing runs at code 16
* Every run saves 1.2 to 2.5 ns only, so each crossing below is the window start plus the time spent on
* one side of vdd/2. The clock window ends at 2 ns, before its falling edge.
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = vs
alter vpd dc = vcm
alter vnd dc = vcm

* clock to q at +-50 mV
* The first decision sets the latch to the opposite state and the input steps at 1 ns.
alterparam tz = 1n
alterparam vda = -0.05
alterparam vdb = 0.05
reset
tran 2p 2.5n 1.2n
let n = length(time)
let below = (v(clk) lt half)*(time lt 2e-9)
let clk_edge = time[0] + integ(below)[n-1]
let below = v(q) lt half
let edges[0] = time[0] + integ(below)[n-1] - clk_edge
let above = v(qb) gt half
let edges[1] = time[0] + integ(above)[n-1] - clk_edge
alterparam vda = 0.05
alterparam vdb = -0.05
reset
tran 2p 2.5n 1.2n
let n = length(time)
let above = v(q) gt half
let edges[2] = time[0] + integ(above)[n-1] - clk_edge
let below = v(qb) lt half
let edges[3] = time[0] + integ(below)[n-1] - clk_edge
let ctq = 1e12*vecmax(edges)
echo "slicer_clk_to_q_ps = $&ctq"

* decision time at 5 mV
alterparam vda = -0.005
alterparam vdb = 0.005
reset
tran 2p 2.5n 1.2n
let n = length(time)
let below = v(q) lt half
let ctq5 = 1e12*(time[0] + integ(below)[n-1] - clk_edge)
echo "slicer_clk_to_q_5mv_ps = $&ctq5"

* aperture
* A stiff 50 ohm source keeps the pin crossing on top of tz, so the figure belongs to the slicer alone.
alterparam rsrc = 50
alterparam vda = -0.1
alterparam vdb = 0.1
let lo = clk_edge - 150e-12
let hi = clk_edge + 150e-12
let it = 0
while it < 8
  let mid = (lo+hi)/2
  alterparam tz = $&mid
  reset
  tran 5p 2.3n
  if v(q)[length(time)-1] gt half
    let lo = mid
  else
    let hi = mid
  end
  let it = it + 1
end
let aperture = 1e12*((lo+hi)/2 - clk_edge)
echo "slicer_aperture_ps = $&aperture"

* power with a 16-bit pseudo-random pattern at +-100 mV
alterparam rsrc = 1k
alterparam vda = 0
alterparam vdb = 0
alterparam pat = 1
reset
tran 5p 17.2n 1.2n
let n = length(time)
let charge = integ(vsup#branch)[n-1]
let power = -1e6*vs*charge/(time[n-1] - time[0])
echo "slicer_power_uw = $&power"
.endc
.end
