slicer offset and trim transfer at the three references
* Each threshold is the in - ref (mV) at which the first decision after a long reset flips, found by
* bisection on a DC input. The trim codes are signed (t5 = 1 is negative), -31 is the highest threshold.

.include cells/slicer.sp

vdd vdd 0 {vdd}

* reference tap (2 kOhm, 200 fF) and the pad (25 Ohm, 200 fF), both from the same level
vlevel level 0 {vdd/4}
rref level ref 2k
cref ref 0 200f
vdelta din level 0
vpre dpre din pulse(0 0 150p 20p 20p 1n 2n)
rin dpre in 25
cin in 0 200f

* clock through the slicer clock buffer stand-in, first rising edge at 63 ps
vclk clk_src 0 pulse({vdd} 0 50p 15p 15p 68.333p 166.667p)
rclk clk_src clk_a 50
xclk 0 vdd clk_a clk INVx4_ASAP7_75t_R

* cal and trim bits through kit inverters, so each source holds the complement of its bit
vcal cal_n 0 {vdd}
xcal 0 vdd cal_n cal INVx1_ASAP7_75t_R
vt0 t0_n 0 {vdd}
xt0 0 vdd t0_n t0 INVx1_ASAP7_75t_R
vt1 t1_n 0 {vdd}
xt1 0 vdd t1_n t1 INVx1_ASAP7_75t_R
vt2 t2_n 0 {vdd}
xt2 0 vdd t2_n t2 INVx1_ASAP7_75t_R
vt3 t3_n 0 {vdd}
xt3 0 vdd t3_n t3 INVx1_ASAP7_75t_R
vt4 t4_n 0 {vdd}
xt4 0 vdd t4_n t4 INVx1_ASAP7_75t_R
vt5 t5_n 0 {vdd}
xt5 0 vdd t5_n t5 INVx1_ASAP7_75t_R

xslicer in ref clk cal t0 t1 t2 t3 t4 t5 q vdd 0 slicer

* deserialiser input and its wire
cq q 0 1f
cwq q 0 {0.15f*wire}

.options method=gear
.csparam vddc={vdd}

.control
let levels = vector(3)
let levels[0] = $&vddc/12
let levels[1] = $&vddc/4
let levels[2] = 5*$&vddc/12
* 64 entries: -31 .. -1, -0, +0, +1 .. +31
let thr = vector(64)
let ncode = 64

* the end codes and +0 first, so that the others can bisect narrowly around their straight line
let order = vector(64)
let order[0] = 0
let order[1] = 63
let order[2] = 32
let n = 3
while n < 34
  let order[n] = n - 2
  let n = n + 1
end
while n < 64
  let order[n] = n - 1
  let n = n + 1
end

let r = 0
while r < 3
  let lev = levels[r]
  alter vlevel dc = $&lev
  let n = 0
  while n < ncode
    let idx = order[n]
    if idx < 32
      let mag = 31 - idx
      let sgn = 1
    else
      let mag = idx - 32
      let sgn = 0
    end
    let v0 = (mag - 2*floor(mag/2))*$&vddc
    let v1 = (floor(mag/2) - 2*floor(mag/4))*$&vddc
    let v2 = (floor(mag/4) - 2*floor(mag/8))*$&vddc
    let v3 = (floor(mag/8) - 2*floor(mag/16))*$&vddc
    let v4 = floor(mag/16)*$&vddc
    let v5 = sgn*$&vddc
    let n0 = $&vddc - v0
    alter vt0 dc = $&n0
    let n1 = $&vddc - v1
    alter vt1 dc = $&n1
    let n2 = $&vddc - v2
    alter vt2 dc = $&n2
    let n3 = $&vddc - v3
    alter vt3 dc = $&n3
    let n4 = $&vddc - v4
    alter vt4 dc = $&n4
    let n5 = $&vddc - v5
    alter vt5 dc = $&n5
    if n < 3
      let lo = -0.1
      let hi = 0.1
      let steps = 13
    else
      if idx < 32
        let guess = thr[32] + (thr[0] - thr[32])*mag/31
      else
        let guess = thr[32] + (thr[63] - thr[32])*mag/31
      end
      let lo = guess/1000 - 0.005
      let hi = guess/1000 + 0.005
      let steps = 9
    end
    let k = 0
    while k < steps
      let mid = (lo + hi)/2
      alter vdelta dc = $&mid
      tran 1p 165p
      meas tran qv find v(q) at=160p
      if qv > $&vddc/2
        let hi = mid
      else
        let lo = mid
      end
      destroy all
      let k = k + 1
    end
    let thr[idx] = (lo + hi)/2*1000
    let n = n + 1
  end

  * transfer to the log, one line a code
  let idx = 0
  while idx < ncode
    if idx < 32
      let mag = 31 - idx
      let sgn = 1
    else
      let mag = idx - 32
      let sgn = 0
    end
    let value = thr[idx]
    echo transfer ref $&r t5 $&sgn magnitude $&mag threshold_mv $&value
    let idx = idx + 1
  end

  * largest step, steps against the order, the smaller side of the range, mean step
  let step = 0
  let nonmono = 0
  let idx = 1
  while idx < ncode
    let d = thr[idx - 1] - thr[idx]
    if d < -0.05
      let nonmono = nonmono + 1
    end
    if abs(d) > step
      let step = abs(d)
    end
    let idx = idx + 1
  end
  let up = thr[0] - thr[32]
  let down = thr[32] - thr[63]
  let range = up
  if down < up
    let range = down
  end
  let lsb = (thr[0] - thr[63])/62
  if r = 0
    let offset_ref1_mv = thr[32]
    let trim_step_ref1_mv = step
    let trim_range_ref1_mv = range
    let trim_lsb_ref1_mv = lsb
    let trim_nonmono_ref1 = nonmono
    print offset_ref1_mv
    print trim_step_ref1_mv
    print trim_range_ref1_mv
    print trim_lsb_ref1_mv
    print trim_nonmono_ref1
  end
  if r = 1
    let offset_ref2_mv = thr[32]
    let trim_step_ref2_mv = step
    let trim_range_ref2_mv = range
    let trim_lsb_ref2_mv = lsb
    let trim_nonmono_ref2 = nonmono
    print offset_ref2_mv
    print trim_step_ref2_mv
    print trim_range_ref2_mv
    print trim_lsb_ref2_mv
    print trim_nonmono_ref2
  end
  if r = 2
    let offset_ref3_mv = thr[32]
    let trim_step_ref3_mv = step
    let trim_range_ref3_mv = range
    let trim_lsb_ref3_mv = lsb
    let trim_nonmono_ref3 = nonmono
    print offset_ref3_mv
    print trim_step_ref3_mv
    print trim_range_ref3_mv
    print trim_lsb_ref3_mv
    print trim_nonmono_ref3
  end

  * calibration: cal = 1 with in parked at 0 V and the codes stepped upwards. q must turn to 1 at the
  * code where the transfer above crosses zero, whatever in does.
  alter vcal dc = 0
  let park = -levels[r]
  alter vdelta dc = $&park
  let first_one = 99
  let idx = 0
  while idx < ncode
    if idx < 32
      let mag = 31 - idx
      let sgn = 1
    else
      let mag = idx - 32
      let sgn = 0
    end
    let v0 = (mag - 2*floor(mag/2))*$&vddc
    let v1 = (floor(mag/2) - 2*floor(mag/4))*$&vddc
    let v2 = (floor(mag/4) - 2*floor(mag/8))*$&vddc
    let v3 = (floor(mag/8) - 2*floor(mag/16))*$&vddc
    let v4 = floor(mag/16)*$&vddc
    let v5 = sgn*$&vddc
    let n0 = $&vddc - v0
    alter vt0 dc = $&n0
    let n1 = $&vddc - v1
    alter vt1 dc = $&n1
    let n2 = $&vddc - v2
    alter vt2 dc = $&n2
    let n3 = $&vddc - v3
    alter vt3 dc = $&n3
    let n4 = $&vddc - v4
    alter vt4 dc = $&n4
    let n5 = $&vddc - v5
    alter vt5 dc = $&n5
    tran 1p 165p
    meas tran qv find v(q) at=160p
    if qv > $&vddc/2
      if first_one = 99
        let first_one = idx
      end
    end
    destroy all
    let idx = idx + 1
  end
  let expect = 99
  let idx = 0
  while idx < ncode
    if thr[idx] < 0
      if expect = 99
        let expect = idx
      end
    end
    let idx = idx + 1
  end
  if r = 0
    let cal_miss_ref1 = first_one - expect
    print cal_miss_ref1
  end
  if r = 1
    let cal_miss_ref2 = first_one - expect
    print cal_miss_ref2
  end
  if r = 2
    let cal_miss_ref3 = first_one - expect
    print cal_miss_ref3
  end
  alter vcal dc = $&vddc
  alter vdelta dc = 0
  let r = r + 1
end

* decision memory at the middle reference and trim 0: threshold after a 1 less threshold after a 0
alter vt0 dc = $&vddc
alter vt1 dc = $&vddc
alter vt2 dc = $&vddc
alter vt3 dc = $&vddc
alter vt4 dc = $&vddc
alter vt5 dc = $&vddc
let mid_level = levels[1]
alter vlevel dc = $&mid_level
let after = vector(2)
let h = 0
while h < 2
  let pre = 0.05 - 0.1*h
  alter @vpre[pulse] = [ $&pre 0 150p 20p 20p 1n 2n ]
  let lo = -0.02
  let hi = 0.02
  let k = 0
  while k < 11
    let mid = (lo + hi)/2
    alter vdelta dc = $&mid
    tran 1p 335p
    meas tran qv find v(q) at=325p
    if qv > $&vddc/2
      let hi = mid
    else
      let lo = mid
    end
    destroy all
    let k = k + 1
  end
  let after[h] = (lo + hi)/2*1000
  let h = h + 1
end
let hysteresis_mv = after[0] - after[1]
print hysteresis_mv
.endc

.end
