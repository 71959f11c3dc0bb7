tx_driver_dc: pull-up and pull-down arrays of tx_driver against a forced pad voltage
* msb = lsb = 1 selects level 3, where the pull-up code under test sits on pu3 and pd3 is zero.
* msb = lsb = 0 selects level 0, where the pull-down code under test sits on pd0 and pu0 is zero.
* Every other code bit is tied to vss. With the pad held by vpad the legs do not interact,
* so any code's current is the sum of its legs' currents at that pad voltage.

.include cells/tx_leg.sp
.include cells/tx_driver.sp
* Newton from the zero start fails on the inverter chains; source stepping finds each point in about 70 iterations
.options gminsteps=0 noopiter

vdd vdd 0 {vdd}
vmsb msb 0 0
vlsb lsb 0 0
vpu0 pu0 0 0
vpu1 pu1 0 0
vpu2 pu2 0 0
vpu3 pu3 0 0
vpu4 pu4 0 0
vpu5 pu5 0 0
vpd0 pd0 0 0
vpd1 pd1 0 0
vpd2 pd2 0 0
vpd3 pd3 0 0
vpd4 pd4 0 0
vpd5 pd5 0 0
vpad pad 0 dc 0 ac 1

xdut msb lsb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pu0 pu1 pu2 pu3 pu4 pu5
+ pd0 pd1 pd2 pd3 pd4 pd5 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pad vdd 0 tx_driver

.control
op
let supply = v(vdd)
set supply = "$&supply"
let delta = supply/700
set delta = "$&delta"
let half = supply/2
set half = "$&half"
setplot const
let puon = vector(30)
let puoff = vector(5)
let pdon = vector(36)
let pdoff = vector(6)
let shares = vector(12)
let chords = vector(64)
let slopes = vector(64)
setplot op1

* pull-up legs one at a time at level 3; pad at vdd/6, vdd/3, vdd/2, then 1 mV either side of vdd/6.
* The pad source takes a leg's current plus the other legs' leakage, which the all-off point gives.
alter vmsb dc = $supply
alter vlsb dc = $supply
foreach point 0 1 2 3 4
  if $point < 3
    let padv = ($point + 1)*$supply/6
  else
    let padv = $supply/6 + (2*$point - 7)*$delta
  end
  set padv = "$&padv"
  alter vpad dc = $padv
  op
  let puoff[$point] = i(vpad)
  foreach leg 0 1 2 3 4 5
    alter vpu$leg dc = $supply
    op
    let puon[6*$point + $leg] = i(vpad) - puoff[$point]
    alter vpu$leg dc = 0
  end
end

* pull-down legs one at a time at level 0; pad 1 mV either side of 0, vdd/6, vdd/3, 1 mV either side of vdd/3
alter vmsb dc = 0
alter vlsb dc = 0
foreach point 0 1 2 3 4 5
  if $point < 2
    let padv = (2*$point - 1)*$delta
  else
    if $point < 4
      let padv = ($point - 1)*$supply/6
    else
      let padv = $supply/3 + (2*$point - 9)*$delta
    end
  end
  set padv = "$&padv"
  alter vpad dc = $padv
  op
  let pdoff[$point] = -i(vpad)
  foreach leg 0 1 2 3 4 5
    alter vpd$leg dc = $supply
    op
    let pdon[6*$point + $leg] = -i(vpad) - pdoff[$point]
    alter vpd$leg dc = 0
  end
end

* resistor share of each leg at its worst operating point (pad at vdd/6 pulling up, vdd/3 pulling down), all legs of one side on
let vdc = $supply/6
set vdc = "$&vdc"
alter vmsb dc = $supply
alter vlsb dc = $supply
foreach leg 0 1 2 3 4 5
  alter vpu$leg dc = $supply
end
alter vpad dc = $vdc
op
let shares[0] = (v(xdut.xpu0.drain) - v(pad))/($supply - v(pad))
let shares[1] = (v(xdut.xpu1.drain) - v(pad))/($supply - v(pad))
let shares[2] = (v(xdut.xpu2.drain) - v(pad))/($supply - v(pad))
let shares[3] = (v(xdut.xpu3.drain) - v(pad))/($supply - v(pad))
let shares[4] = (v(xdut.xpu4.drain) - v(pad))/($supply - v(pad))
let shares[5] = (v(xdut.xpu5.drain) - v(pad))/($supply - v(pad))
foreach leg 0 1 2 3 4 5
  alter vpu$leg dc = 0
  alter vpd$leg dc = $supply
end
alter vmsb dc = 0
alter vlsb dc = 0
let vdc = $supply/3
set vdc = "$&vdc"
alter vpad dc = $vdc
op
let shares[6] = (v(pad) - v(xdut.xpd0.drain))/v(pad)
let shares[7] = (v(pad) - v(xdut.xpd1.drain))/v(pad)
let shares[8] = (v(pad) - v(xdut.xpd2.drain))/v(pad)
let shares[9] = (v(pad) - v(xdut.xpd3.drain))/v(pad)
let shares[10] = (v(pad) - v(xdut.xpd4.drain))/v(pad)
let shares[11] = (v(pad) - v(xdut.xpd5.drain))/v(pad)
let share_min = vecmin(shares)
foreach leg 0 1 2 3 4 5
  alter vpd$leg dc = 0
end

* each leg at its worst operating point: pull-up with the pad at vdd/6 (level 1), pull-down at vdd/3 (level 2)
let ratio_worst = 0
foreach leg 0 1 2 3 4 5
  let ratio = (2*$delta/(puon[18 + $leg] - puon[24 + $leg]))/((5/6)*$supply/puon[$leg])
  if ratio > ratio_worst
    let ratio_worst = ratio
  end
  let ratio = (2*$delta/(pdon[30 + $leg] - pdon[24 + $leg]))/(($supply/3)/pdon[18 + $leg])
  if ratio > ratio_worst
    let ratio_worst = ratio
  end
end

* code search from the legs' currents: the pull-up chord at level k must be k/150 S and the pull-down
* chord (3-k)/150 S, which puts the pad at k*vdd/6 into 50 Ohm; at level 0 the pull-down slope is used
let targets = vector(6)/150
let targets[0] = 1/150
let targets[1] = 2/150
let targets[2] = 3/150
let targets[3] = 3/150
let targets[4] = 2/150
let targets[5] = 1/150
let errors = vector(7) + 1
let codes = vector(7)*0
let code = 0
while code < 64
  let current = vector(7)*0
  foreach point 0 1 2
    let current[$point] = puoff[$point]
  end
  foreach point 0 1 2 3
    let current[3 + $point] = pdoff[$point]
  end
  foreach leg 0 1 2 3 4 5
    let bit = floor(code/2^$leg) - 2*floor(code/2^($leg + 1))
    foreach point 0 1 2
      let current[$point] = current[$point] + bit*(puon[6*$point + $leg] - puoff[$point]/6)
    end
    foreach point 0 1 2 3
      let current[3 + $point] = current[3 + $point] + bit*(pdon[6*$point + $leg] - pdoff[$point]/6)
    end
  end
  let conductance = vector(7)
  let conductance[0] = current[0]/((5/6)*$supply)
  let conductance[1] = current[1]/((4/6)*$supply)
  let conductance[2] = current[2]/((3/6)*$supply)
  let conductance[3] = (current[4] - current[3])/(2*$delta)
  let conductance[4] = current[5]/($supply/6)
  let conductance[5] = current[6]/($supply/3)
  foreach index 0 1 2 3 4 5
    let error = abs(conductance[$index] - targets[$index])
    if error < errors[$index]
      let errors[$index] = error
      let codes[$index] = code
    end
  end
  let code = code + 1
end
let pu1_code = codes[0]
let pu2_code = codes[1]
let pu3_code = codes[2]
let pd0_code = codes[3]
let pd1_code = codes[4]
let pd2_code = codes[5]
let code50_pu = pu3_code
let code50_pd = pd0_code
print code50_pu code50_pd pu1_code pu2_code pu3_code pd0_code pd1_code pd2_code ratio_worst share_min
set code50_pu = "$&code50_pu"
set code50_pd = "$&code50_pd"

* code 40 and the 50 Ohm codes, each array alone with the pad swept over the supply
alter vmsb dc = $supply
alter vlsb dc = $supply
foreach code 40 $code50_pu
  foreach leg 0 1 2 3 4 5
    let level = $supply*(floor($code/2^$leg) - 2*floor($code/2^($leg + 1)))
    set level = "$&level"
    alter vpu$leg dc = $level
  end
  dc vpad 0 $supply $delta
  meas dc i_half find i(vpad) at=$half
  let chords[$code] = $half/i_half
end
foreach leg 0 1 2 3 4 5
  alter vpu$leg dc = 0
end
alter vmsb dc = 0
alter vlsb dc = 0
foreach code 40 $code50_pd
  foreach leg 0 1 2 3 4 5
    let level = $supply*(floor($code/2^$leg) - 2*floor($code/2^($leg + 1)))
    set level = "$&level"
    alter vpd$leg dc = $level
  end
  dc vpad 0 $supply $delta
  let slopes[$code] = $delta/(i(vpad)[1] - i(vpad)[0])
end
let r_pu40_half_ohm = chords[40]
let r_pd40_zero_ohm = -slopes[40]
let r_pu_code50_half_ohm = chords[$code50_pu]
let r_pd_code50_zero_ohm = -slopes[$code50_pd]
print r_pu40_half_ohm r_pd40_zero_ohm r_pu_code50_half_ohm r_pd_code50_zero_ohm

* driver capacitance at the pad at 6 GHz: level 0 with the 50 Ohm pull-down code, level 3 with the
* 50 Ohm pull-up code (the larger is c_pad_ff), then every leg off
alter vpad dc = 0
ac lin 1 6e9 6e9
let c_pad = abs(imag(i(vpad)))/(2*pi*6e9)
set c_pad_level0 = "$&c_pad"
foreach leg 0 1 2 3 4 5
  alter vpd$leg dc = 0
end
alter vmsb dc = $supply
alter vlsb dc = $supply
foreach leg 0 1 2 3 4 5
  let level = $supply*(floor($code50_pu/2^$leg) - 2*floor($code50_pu/2^($leg + 1)))
  set level = "$&level"
  alter vpu$leg dc = $level
end
alter vpad dc = $half
ac lin 1 6e9 6e9
let c_pad_ff = 1e15*abs(imag(i(vpad)))/(2*pi*6e9)
if c_pad_ff < 1e15*$c_pad_level0
  let c_pad_ff = 1e15*$c_pad_level0
end
set c_pad_ff = "$&c_pad_ff"
foreach leg 0 1 2 3 4 5
  alter vpu$leg dc = 0
end
ac lin 1 6e9 6e9
let c_pad_off_ff = 1e15*abs(imag(i(vpad)))/(2*pi*6e9)
let c_pad_ff = $c_pad_ff
print c_pad_ff c_pad_off_ff
.endc
.end
