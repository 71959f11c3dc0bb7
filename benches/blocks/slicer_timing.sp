slicer timing, sensitivity, sampling window, power and pin loads at the three references
* Section 1 centres the input on the first-decision threshold and toggles it by 10 mV, then by 2 mV,
* every cycle. Section 2 steps the input across the threshold at swept times around the second clock
* edge. Section 3 ramps the input and counts the clock charge for the pin loads. Trim is 0 throughout.

.include cells/slicer.sp

vdd vdd 0 {vdd}
* the slicer has its own supply so that its power excludes the bench buffers
vdd_slicer vdd_s 0 {vdd}

* reference tap (2 kOhm, 200 fF)
vlevel level 0 {vdd/4}
rref level ref 2k
cref ref 0 200f

* pad (25 Ohm, 200 fF): level + bisected offset + toggling pattern + history bit + ramp.
* The pattern moves 70 ps after each clock edge, with 15 ps edges.
vdelta d1 level 0
vpattern d2 d1 pulse(0 0 118p 15p 15p 151.667p 333.333p)
vpre d3 d2 pulse(0 0 150p 20p 20p 1n 2n)
vramp d4 d3 pwl(0 0 1n 0)
rin d4 in 25
cin in 0 200f
vin_meas in in_pin 0

* fast step for the sampling window: two kit inverters into 1750 Ohm, against the 25 Ohm pad resistor
* with the pad capacitance out, a step of about 1/70 of the inverter swing. Open (1 TOhm) outside section 2.
vstep step_src 0 pulse(0 {vdd} 1n 15p 15p 2n 4n)
rstep step_src step_a 50
xstep_a 0 vdd step_a step_b INVx8_ASAP7_75t_R
xstep_b 0 vdd step_b step_c INVx8_ASAP7_75t_R
rdiv step_c in 1e12

* clock through the slicer clock buffer stand-in, rising edges at 63 ps + k*166.7 ps
vclk clk_src 0 pulse({vdd} 0 50p 15p 15p 68.333p 166.667p)
rclk clk_src clk_a 50
xclk 0 vdd clk_a clk INVx4_ASAP7_75t_R
vclk_meas clk clk_pin 0

* cal and trim 0 from a kit tie cell
xtie 0 vdd low TIELOx1_ASAP7_75t_R
cwlow low 0 {0.15f*wire}

xslicer in_pin ref clk_pin low low low low low low low q vdd_s 0 slicer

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
let period = 166.667e-12
let hi_level = 0.9*$&vddc
let lo_level = 0.1*$&vddc
let half = $&vddc/2

let worst_10 = 0
let worst_2 = 0
let errors_10 = 0
let errors_2 = 0
let worst_window = 0

let r = 0
while r < 3
  let lev = levels[r]
  alter vlevel dc = $&lev

  * section 1: first-decision threshold
  alter @vpattern[pulse] = [ 0 0 118p 15p 15p 151.667p 333.333p ]
  let lo = -0.05
  let hi = 0.05
  let k = 0
  while k < 13
    let mid = (lo + hi)/2
    alter vdelta dc = $&mid
    tran 1p 165p
    meas tran qv find v(q) at=160p
    if qv > half
      let hi = mid
    else
      let lo = mid
    end
    destroy all
    let k = k + 1
  end
  let centre = (lo + hi)/2
  alter vdelta dc = $&centre

  * toggling by 10 mV and by 2 mV around it: edge k sees -A for odd k and +A for even k
  let a = 0
  while a < 2
    let amp = 0.01 - 0.008*a
    let amp_n = -amp
    alter @vpattern[pulse] = [ $&amp_n $&amp 118p 15p 15p 151.667p 333.333p ]
    tran 0.5p 1.62n
    let slowest = 0
    let wrong = 0
    let e = 2
    while e < 10
      meas tran tclk when v(clk)=$&half rise=$&e
      let tsample = tclk + 150p
      meas tran qend find v(q) at=$&tsample
      let bit = 1 - (e - 2*floor(e/2))
      if bit = 1
        meas tran tq when v(q)=$&hi_level rise=1 td=$&tclk
        if qend < half
          let wrong = wrong + 1
        end
      else
        meas tran tq when v(q)=$&lo_level fall=1 td=$&tclk
        if qend > half
          let wrong = wrong + 1
        end
      end
      let delay = (tq - tclk)*1e12
      if delay > slowest
        let slowest = delay
      end
      let e = e + 1
    end
    if a = 0
      meas tran tstart when v(clk)=$&half rise=2
      let tstop = tstart + 8*period
      meas tran isupply avg i(vdd_slicer) from=$&tstart to=$&tstop
      let power = -isupply*$&vddc*1e6
      if slowest > worst_10
        let worst_10 = slowest
      end
      let errors_10 = errors_10 + wrong
      if r = 0
        let clk_to_q_ref1_ps = slowest
        let power_ref1_uw = power
        print clk_to_q_ref1_ps
        print power_ref1_uw
      end
      if r = 1
        let clk_to_q_ref2_ps = slowest
        let power_uw = power
        print clk_to_q_ref2_ps
        print power_uw
      end
      if r = 2
        let clk_to_q_ref3_ps = slowest
        let power_ref3_uw = power
        print clk_to_q_ref3_ps
        print power_ref3_uw
      end
    else
      if slowest > worst_2
        let worst_2 = slowest
      end
      let errors_2 = errors_2 + wrong
    end
    destroy all
    let a = a + 1
  end

  * kickback with a steady input 10 mV above the threshold
  alter @vpattern[pulse] = [ 0 0 118p 15p 15p 151.667p 333.333p ]
  let above = centre + 0.01
  alter vdelta dc = $&above
  tran 0.5p 1.62n
  meas tran tstart when v(clk)=$&half rise=2
  let tstop = tstart + 8*period
  meas tran in_max max v(in) from=$&tstart to=$&tstop
  meas tran in_min min v(in) from=$&tstart to=$&tstop
  meas tran ref_max max v(ref) from=$&tstart to=$&tstop
  meas tran ref_min min v(ref) from=$&tstart to=$&tstop
  let kick_in = (in_max - in_min)*1000
  let kick_ref = (ref_max - ref_min)*1000
  if r = 0
    let kick_in_ref1_mv = kick_in
    let kick_ref_ref1_mv = kick_ref
    print kick_in_ref1_mv
    print kick_ref_ref1_mv
  end
  if r = 1
    let kick_in_ref2_mv = kick_in
    let kick_ref_ref2_mv = kick_ref
    print kick_in_ref2_mv
    print kick_ref_ref2_mv
  end
  if r = 2
    let kick_in_ref3_mv = kick_in
    let kick_ref_ref3_mv = kick_ref
    print kick_in_ref3_mv
    print kick_ref_ref3_mv
  end
  destroy all

  * section 2: the step path in, the pad capacitance out, a low history bit before the second edge
  alter rdiv = 1750
  alter cin = 1e-18
  alter @vpre[pulse] = [ -0.05 0 150p 20p 20p 1n 2n ]
  alter @vstep[pulse] = [ 0 $&vddc 1n 15p 15p 2n 4n ]
  let lo = -0.05
  let hi = 0.05
  let k = 0
  while k < 13
    let mid = (lo + hi)/2
    alter vdelta dc = $&mid
    tran 1p 340p
    meas tran qv find v(q) at=330p
    if qv > half
      let hi = mid
    else
      let lo = mid
    end
    destroy all
    let k = k + 1
  end
  let step_size = 0
  let edge_10 = 0
  let edge_90 = 0
  let after_low = (lo + hi)/2
  * the step in units of the bisected offset, from the inverter's levels into 1750 Ohm
  alter @vstep[pulse] = [ 0 $&vddc 100p 15p 15p 2n 4n ]
  tran 1p 340p
  meas tran swing_lo find v(step_c) at=90p
  meas tran swing_hi find v(step_c) at=330p
  let step_size = (swing_hi - swing_lo)*25/1750
  let edge_10 = swing_lo + 0.1*(swing_hi - swing_lo)
  let edge_90 = swing_lo + 0.9*(swing_hi - swing_lo)
  destroy all

  * steps from frac*step below the threshold to (1 - frac)*step above, frac = 0.9, 0.5 and 0.1
  let crossing = vector(3)
  let step_edge = 0
  let f = 0
  while f < 3
    let frac = 0.9 - 0.4*f
    let base = after_low - frac*step_size
    alter vdelta dc = $&base
    let early = 120p
    let late = 260p
    let k = 0
    while k < 12
      let when = (early + late)/2
      alter @vstep[pulse] = [ 0 $&vddc $&when 15p 15p 2n 4n ]
      tran 0.25p 340p
      meas tran qv find v(q) at=330p
      meas tran tstep when v(step_c)=$&half rise=1
      meas tran tclk when v(clk)=$&half rise=2
      if qv > half
        let early = when
      else
        let late = when
      end
      let crossing[f] = (tstep - tclk)*1e12
      if f = 1
        meas tran edge_a when v(step_c)=$&edge_10 rise=1
        meas tran edge_b when v(step_c)=$&edge_90 rise=1
        let step_edge = (edge_b - edge_a)*1e12
      end
      destroy all
      let k = k + 1
    end
    let f = f + 1
  end
  let window = crossing[2] - crossing[0]
  let instant = crossing[1]
  if window > worst_window
    let worst_window = window
  end
  if r = 0
    let aperture_ref1_ps = window
    let sample_offset_ref1_ps = instant
    print aperture_ref1_ps
    print sample_offset_ref1_ps
  end
  if r = 1
    let aperture_ref2_ps = window
    let sample_offset_ps = instant
    let step_edge_ps = step_edge
    print aperture_ref2_ps
    print sample_offset_ps
    print step_edge_ps
  end
  if r = 2
    let aperture_ref3_ps = window
    let sample_offset_ref3_ps = instant
    print aperture_ref3_ps
    print sample_offset_ref3_ps
  end
  alter rdiv = 1e12
  alter cin = 200f
  alter @vpre[pulse] = [ 0 0 150p 20p 20p 1n 2n ]
  alter @vstep[pulse] = [ 0 $&vddc 1n 15p 15p 2n 4n ]
  alter vdelta dc = 0
  let r = r + 1
end

let clk_to_q_ps = worst_10
let errors_10mv = errors_10
let clk_to_q_2mv_ps = worst_2
let errors_2mv = errors_2
let aperture_ps = worst_window
print clk_to_q_ps
print errors_10mv
print clk_to_q_2mv_ps
print errors_2mv
print aperture_ps

* section 3: input load from a 100 mV ramp over 2 ns, up and down, at the middle reference,
* and the clock load from the charge of one rising edge
let lev = levels[1]
alter vlevel dc = $&lev
alter @vpattern[pulse] = [ 0 0 118p 15p 15p 151.667p 333.333p ]
let slope = 0.1/2n
let current = vector(2)
let clk_load_ff = 0
let s = 0
while s < 2
  let v_start = -0.05 + 0.1*s
  let v_end = -v_start
  alter @vramp[pwl] = [ 0 $&v_start 0.5n $&v_start 2.5n $&v_end ]
  tran 1p 2.5n
  meas tran iin avg i(vin_meas) from=0.55n to=2.3834n
  let current[s] = iin
  if s = 0
    meas tran tedge when v(clk)=$&half rise=4
    let t_a = tedge - 40p
    let t_b = tedge + 40p
    meas tran qclk integ i(vclk_meas) from=$&t_a to=$&t_b
    let clk_load_ff = qclk/$&vddc*1e15
  end
  destroy all
  let s = s + 1
end
let in_load_ff = (current[0] - current[1])/(2*slope)*1e15
print in_load_ff
print clk_load_ff
.endc

.end
