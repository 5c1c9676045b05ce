* slicer mismatch bench: untrimmed offset, calibration sweep, residual offset after trim

* supply and clock
Vsup vdd 0 {vdd}
Vck ck0 0 pulse(0 {vdd} 0.3n 50p 50p 450p 1n)
Rck ck0 clk 100

* input, 1k stands for the preamplifier output resistance
Vpd sp 0 dc 0.5
Vnd sn 0 dc 0.5
Rp sp inp 1k
Rn sn inn 1k

* trim code
Vt0 t0 0 dc 0
Vt1 t1 0 dc 0
Vt2 t2 0 dc 0
Vt3 t3 0 dc 0
Vt4 t4 0 dc 0

xdut inp inn clk t0 t1 t2 t3 t4 q qb vdd 0 slicer
Cdq q 0 3f ; demux flop input
Cdqb qb 0 3f ; demux flop input

.control
set num_threads=1
let vs = @vsup[dc]
let vcm = @vpd[dc]
let half = vs/2
let code = 0
let b = 0
let vd = 0
let decision = 0
let lo = 0
let hi = 0
let it = 0
let nit = 0
let th16 = 0
let th0 = 0
let th31 = 0
let th_code = 0
let th_below = 0
let chosen = 0
let found = 0

* Every trial is one decision on a DC input, read 0.6 ns after the clock edge at 0.3 ns. Only DC
* sources are altered, so the sample keeps its mismatch through every trial of the run.

* untrimmed threshold, code 16
alter vt4 dc = vs
let lo = -0.2
let hi = 0.2
let it = 0
while it lt 11
  let vd = (lo+hi)/2
  alter vpd dc = vcm + vd/2
  alter vnd dc = vcm - vd/2
  tran 10p 0.9n
  if v(q)[length(time)-1] gt half
    let hi = vd
  else
    let lo = vd
  end
  let it = it + 1
end
let th16 = (lo+hi)/2

* thresholds at codes 0 and 31
alter vt4 dc = 0
let lo = th16 - 0.25
let hi = th16 - 0.04
let it = 0
while it lt 10
  let vd = (lo+hi)/2
  alter vpd dc = vcm + vd/2
  alter vnd dc = vcm - vd/2
  tran 10p 0.9n
  if v(q)[length(time)-1] gt half
    let hi = vd
  else
    let lo = vd
  end
  let it = it + 1
end
let th0 = (lo+hi)/2
alter vt0 dc = vs
alter vt1 dc = vs
alter vt2 dc = vs
alter vt3 dc = vs
alter vt4 dc = vs
let lo = th16 + 0.04
let hi = th16 + 0.25
let it = 0
while it lt 10
  let vd = (lo+hi)/2
  alter vpd dc = vcm + vd/2
  alter vnd dc = vcm - vd/2
  tran 10p 0.9n
  if v(q)[length(time)-1] gt half
    let hi = vd
  else
    let lo = vd
  end
  let it = it + 1
end
let th31 = (lo+hi)/2

* calibration sweep with the inputs tied
* The code is the first one that gives a zero, and the code below it where its threshold lies nearer zero.
alter vpd dc = vcm
alter vnd dc = vcm
let code = 0
let found = 0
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
  tran 10p 0.9n
  if v(q)[length(time)-1] lt half
    let found = 1
    break
  end
  let code = code + 1
end

* thresholds either side of the flip
* The code found gives a zero, so its threshold lies above zero and the one below it lies below zero.
* A sweep without a zero ends at code 31, and a zero already at code 0 ends there.
let chosen = 31
let th_code = th31
if found eq 1
  let chosen = code
  let th_code = th0
end
if found eq 1
  if code gt 0
    let lo = 0
    let hi = 0.025
    let it = 0
    while it lt 7
      let vd = (lo+hi)/2
      alter vpd dc = vcm + vd/2
      alter vnd dc = vcm - vd/2
      tran 10p 0.9n
      if v(q)[length(time)-1] gt half
        let hi = vd
      else
        let lo = vd
      end
      let it = it + 1
    end
    let th_code = (lo+hi)/2
    let b = code - 1
    alter vt0 dc = vs*(b%2)
    let b = floor(b/2)
    alter vt1 dc = vs*(b%2)
    let b = floor(b/2)
    alter vt2 dc = vs*(b%2)
    let b = floor(b/2)
    alter vt3 dc = vs*(b%2)
    let b = floor(b/2)
    alter vt4 dc = vs*(b%2)
    let lo = -0.025
    let hi = 0
    let it = 0
    while it lt 7
      let vd = (lo+hi)/2
      alter vpd dc = vcm + vd/2
      alter vnd dc = vcm - vd/2
      tran 10p 0.9n
      if v(q)[length(time)-1] gt half
        let hi = vd
      else
        let lo = vd
      end
      let it = it + 1
    end
    let th_below = (lo+hi)/2
    if abs(th_below) lt abs(th_code)
      let chosen = code - 1
      let th_code = th_below
    end
  end
end

let residual = 1000*abs(th_code)
let step = 1000*(th31 - th0)/31
let range = 1000*abs(th31 - th16)
if 1000*abs(th0 - th16) lt range
  let range = 1000*abs(th0 - th16)
end
echo "residual_offset_mv = $&residual"
echo "trim_step_mv = $&step"
echo "trim_range_mv = $&range"
.endc
.end
