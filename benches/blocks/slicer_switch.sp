slicer calibration switch: clock-to-sample delay and input load at the outer references
* The sampling-instant part of slicer_timing.sp at vdd/12 and 5 vdd/12, and its input load there.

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
let levels = vector(2)
let levels[0] = $&vddc/12
let levels[1] = 5*$&vddc/12
let half = $&vddc/2
let step_size = 0
let after_low = 0
let instant = 0
let base = 0
let r = 0
while r < 2
  let lev = levels[r]
  alter vlevel dc = $&lev
  alter rdiv = 1750
  alter cin = 1e-18
  alter @vpre[pulse] = [ -0.05 0 150p 20p 20p 1n 2n ]
  alter @vstep[pulse] = [ 0 $&vddc 1n 15p 15p 2n 4n ]
  let lo = -0.05
  let hi = 0.05
  let k = 0
  while k < 12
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
  let after_low = (lo + hi)/2
  alter @vstep[pulse] = [ 0 $&vddc 100p 15p 15p 2n 4n ]
  tran 1p 340p
  meas tran swing_lo find v(step_c) at=90p
  meas tran swing_hi find v(step_c) at=330p
  let step_size = (swing_hi - swing_lo)*25/1750
  destroy all
  let base = after_low - 0.5*step_size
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
    let instant = (tstep - tclk)*1e12
    destroy all
    let k = k + 1
  end
  if r = 0
    let instant_bottom_ps = instant
    print instant_bottom_ps
  else
    let instant_top_ps = instant
    print instant_top_ps
  end
  alter rdiv = 1e12
  alter cin = 200f
  alter @vpre[pulse] = [ 0 0 150p 20p 20p 1n 2n ]
  alter @vstep[pulse] = [ 0 $&vddc 1n 15p 15p 2n 4n ]
  alter vdelta dc = 0
  let r = r + 1
end
let lev = levels[0]
alter vlevel dc = $&lev
let slope = 0.1/2n
let current = vector(2)
let s = 0
while s < 2
  let v_start = -0.05 + 0.1*s
  let v_end = -v_start
  alter @vramp[pwl] = [ 0 $&v_start 0.5n $&v_start 2.5n $&v_end ]
  tran 1p 2.5n
  meas tran iin avg i(vin_meas) from=0.55n to=2.3834n
  let current[s] = iin
  destroy all
  let s = s + 1
end
let in_load_bottom_ff = (current[0] - current[1])/(2*slope)*1e15
print in_load_bottom_ff
let lev = levels[1]
alter vlevel dc = $&lev
let s = 0
while s < 2
  let v_start = -0.05 + 0.1*s
  let v_end = -v_start
  alter @vramp[pwl] = [ 0 $&v_start 0.5n $&v_start 2.5n $&v_end ]
  tran 1p 2.5n
  meas tran iin avg i(vin_meas) from=0.55n to=2.3834n
  let current[s] = iin
  destroy all
  let s = s + 1
end
let in_load_top_ff = (current[0] - current[1])/(2*slope)*1e15
print in_load_top_ff
.endc

.end
