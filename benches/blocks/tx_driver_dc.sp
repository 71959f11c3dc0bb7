tx_driver_dc: pull-up and pull-down arrays of tx_driver against a forced pad voltage
* msb = lsb = 1 selects level 3, where the pull-up code under test sits on pu3 and pd3 is zero.
* msb = lsb = 0 selects level 0, where the pull-down code under test sits on pd0 and pu0 is zero.
* Every other code bit is held at 0. With the pad held by vpad the legs do not interact,
* so any code's current is the sum of its legs' currents at that pad voltage.
* Every input comes from a kit inverter on vdd (INVx3 for msb and lsb, INVx1 a code bit), so each
* source below sets the complement of its bit.

.include cells/tx_leg.sp
.include cells/tx_driver.sp
* Newton from the zero start fails on the inverter chains; source stepping finds each point in about 70 iterations
.options gminsteps=0 noopiter

vdd vdd 0 {vdd}
vmsb msb_in 0 {vdd}
xmsb 0 vdd msb_in msb INVx3_ASAP7_75t_R
cw_msb msb 0 {0.15f*wire}
vlsb lsb_in 0 {vdd}
xlsb 0 vdd lsb_in lsb INVx3_ASAP7_75t_R
cw_lsb lsb 0 {0.15f*wire}
vpu0 pu0_in 0 {vdd}
xpu0 0 vdd pu0_in pu0 INVx1_ASAP7_75t_R
cw_pu0 pu0 0 {0.15f*wire}
vpu1 pu1_in 0 {vdd}
xpu1 0 vdd pu1_in pu1 INVx1_ASAP7_75t_R
cw_pu1 pu1 0 {0.15f*wire}
vpu2 pu2_in 0 {vdd}
xpu2 0 vdd pu2_in pu2 INVx1_ASAP7_75t_R
cw_pu2 pu2 0 {0.15f*wire}
vpu3 pu3_in 0 {vdd}
xpu3 0 vdd pu3_in pu3 INVx1_ASAP7_75t_R
cw_pu3 pu3 0 {0.15f*wire}
vpu4 pu4_in 0 {vdd}
xpu4 0 vdd pu4_in pu4 INVx1_ASAP7_75t_R
cw_pu4 pu4 0 {0.15f*wire}
vpu5 pu5_in 0 {vdd}
xpu5 0 vdd pu5_in pu5 INVx1_ASAP7_75t_R
cw_pu5 pu5 0 {0.15f*wire}
vpd0 pd0_in 0 {vdd}
xpd0 0 vdd pd0_in pd0 INVx1_ASAP7_75t_R
cw_pd0 pd0 0 {0.15f*wire}
vpd1 pd1_in 0 {vdd}
xpd1 0 vdd pd1_in pd1 INVx1_ASAP7_75t_R
cw_pd1 pd1 0 {0.15f*wire}
vpd2 pd2_in 0 {vdd}
xpd2 0 vdd pd2_in pd2 INVx1_ASAP7_75t_R
cw_pd2 pd2 0 {0.15f*wire}
vpd3 pd3_in 0 {vdd}
xpd3 0 vdd pd3_in pd3 INVx1_ASAP7_75t_R
cw_pd3 pd3 0 {0.15f*wire}
vpd4 pd4_in 0 {vdd}
xpd4 0 vdd pd4_in pd4 INVx1_ASAP7_75t_R
cw_pd4 pd4 0 {0.15f*wire}
vpd5 pd5_in 0 {vdd}
xpd5 0 vdd pd5_in pd5 INVx1_ASAP7_75t_R
cw_pd5 pd5 0 {0.15f*wire}
vpad pad 0 dc 0 ac 1

* code bits held at 0
xz0 0 vdd vdd z0 INVx1_ASAP7_75t_R
cw_z0 z0 0 {0.15f*wire}
xz1 0 vdd vdd z1 INVx1_ASAP7_75t_R
cw_z1 z1 0 {0.15f*wire}
xz2 0 vdd vdd z2 INVx1_ASAP7_75t_R
cw_z2 z2 0 {0.15f*wire}
xz3 0 vdd vdd z3 INVx1_ASAP7_75t_R
cw_z3 z3 0 {0.15f*wire}
xz4 0 vdd vdd z4 INVx1_ASAP7_75t_R
cw_z4 z4 0 {0.15f*wire}
xz5 0 vdd vdd z5 INVx1_ASAP7_75t_R
cw_z5 z5 0 {0.15f*wire}
xz6 0 vdd vdd z6 INVx1_ASAP7_75t_R
cw_z6 z6 0 {0.15f*wire}
xz7 0 vdd vdd z7 INVx1_ASAP7_75t_R
cw_z7 z7 0 {0.15f*wire}
xz8 0 vdd vdd z8 INVx1_ASAP7_75t_R
cw_z8 z8 0 {0.15f*wire}
xz9 0 vdd vdd z9 INVx1_ASAP7_75t_R
cw_z9 z9 0 {0.15f*wire}
xz10 0 vdd vdd z10 INVx1_ASAP7_75t_R
cw_z10 z10 0 {0.15f*wire}
xz11 0 vdd vdd z11 INVx1_ASAP7_75t_R
cw_z11 z11 0 {0.15f*wire}
xz12 0 vdd vdd z12 INVx1_ASAP7_75t_R
cw_z12 z12 0 {0.15f*wire}
xz13 0 vdd vdd z13 INVx1_ASAP7_75t_R
cw_z13 z13 0 {0.15f*wire}
xz14 0 vdd vdd z14 INVx1_ASAP7_75t_R
cw_z14 z14 0 {0.15f*wire}
xz15 0 vdd vdd z15 INVx1_ASAP7_75t_R
cw_z15 z15 0 {0.15f*wire}
xz16 0 vdd vdd z16 INVx1_ASAP7_75t_R
cw_z16 z16 0 {0.15f*wire}
xz17 0 vdd vdd z17 INVx1_ASAP7_75t_R
cw_z17 z17 0 {0.15f*wire}
xz18 0 vdd vdd z18 INVx1_ASAP7_75t_R
cw_z18 z18 0 {0.15f*wire}
xz19 0 vdd vdd z19 INVx1_ASAP7_75t_R
cw_z19 z19 0 {0.15f*wire}
xz20 0 vdd vdd z20 INVx1_ASAP7_75t_R
cw_z20 z20 0 {0.15f*wire}
xz21 0 vdd vdd z21 INVx1_ASAP7_75t_R
cw_z21 z21 0 {0.15f*wire}
xz22 0 vdd vdd z22 INVx1_ASAP7_75t_R
cw_z22 z22 0 {0.15f*wire}
xz23 0 vdd vdd z23 INVx1_ASAP7_75t_R
cw_z23 z23 0 {0.15f*wire}
xz24 0 vdd vdd z24 INVx1_ASAP7_75t_R
cw_z24 z24 0 {0.15f*wire}
xz25 0 vdd vdd z25 INVx1_ASAP7_75t_R
cw_z25 z25 0 {0.15f*wire}
xz26 0 vdd vdd z26 INVx1_ASAP7_75t_R
cw_z26 z26 0 {0.15f*wire}
xz27 0 vdd vdd z27 INVx1_ASAP7_75t_R
cw_z27 z27 0 {0.15f*wire}
xz28 0 vdd vdd z28 INVx1_ASAP7_75t_R
cw_z28 z28 0 {0.15f*wire}
xz29 0 vdd vdd z29 INVx1_ASAP7_75t_R
cw_z29 z29 0 {0.15f*wire}
xz30 0 vdd vdd z30 INVx1_ASAP7_75t_R
cw_z30 z30 0 {0.15f*wire}
xz31 0 vdd vdd z31 INVx1_ASAP7_75t_R
cw_z31 z31 0 {0.15f*wire}
xz32 0 vdd vdd z32 INVx1_ASAP7_75t_R
cw_z32 z32 0 {0.15f*wire}
xz33 0 vdd vdd z33 INVx1_ASAP7_75t_R
cw_z33 z33 0 {0.15f*wire}
xz34 0 vdd vdd z34 INVx1_ASAP7_75t_R
cw_z34 z34 0 {0.15f*wire}
xz35 0 vdd vdd z35 INVx1_ASAP7_75t_R
cw_z35 z35 0 {0.15f*wire}

xdut msb lsb z0 z1 z2 z3 z4 z5 z6 z7 z8 z9 z10 z11 z12 z13 z14 z15 z16 z17 pu0 pu1 pu2 pu3 pu4 pu5
+ pd0 pd1 pd2 pd3 pd4 pd5 z18 z19 z20 z21 z22 z23 z24 z25 z26 z27 z28 z29 z30 z31 z32 z33 z34 z35 pad vdd 0 tx_driver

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
alter vmsb dc = 0
alter vlsb dc = 0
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
    alter vpu$leg dc = 0
    op
    let puon[6*$point + $leg] = i(vpad) - puoff[$point]
    alter vpu$leg dc = $supply
  end
end

* pull-down legs one at a time at level 0; pad 1 mV either side of 0, vdd/6, vdd/3, 1 mV either side of vdd/3
alter vmsb dc = $supply
alter vlsb dc = $supply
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
    alter vpd$leg dc = 0
    op
    let pdon[6*$point + $leg] = -i(vpad) - pdoff[$point]
    alter vpd$leg dc = $supply
  end
end

* resistor share of each leg at its worst operating point (pad at vdd/6 pulling up, vdd/3 pulling down), all legs of one side on
let vdc = $supply/6
set vdc = "$&vdc"
alter vmsb dc = 0
alter vlsb dc = 0
foreach leg 0 1 2 3 4 5
  alter vpu$leg dc = 0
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
  alter vpu$leg dc = $supply
  alter vpd$leg dc = 0
end
alter vmsb dc = $supply
alter vlsb dc = $supply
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
  alter vpd$leg dc = $supply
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
alter vmsb dc = 0
alter vlsb dc = 0
foreach code 40 $code50_pu
  foreach leg 0 1 2 3 4 5
    let level = $supply*(1 - floor($code/2^$leg) + 2*floor($code/2^($leg + 1)))
    set level = "$&level"
    alter vpu$leg dc = $level
  end
  dc vpad 0 $supply $delta
  meas dc i_half find i(vpad) at=$half
  let chords[$code] = $half/i_half
end
foreach leg 0 1 2 3 4 5
  alter vpu$leg dc = $supply
end
alter vmsb dc = $supply
alter vlsb dc = $supply
foreach code 40 $code50_pd
  foreach leg 0 1 2 3 4 5
    let level = $supply*(1 - floor($code/2^$leg) + 2*floor($code/2^($leg + 1)))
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
  alter vpd$leg dc = $supply
end
alter vmsb dc = 0
alter vlsb dc = 0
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
  alter vpu$leg dc = $supply
end
ac lin 1 6e9 6e9
let c_pad_off_ff = 1e15*abs(imag(i(vpad)))/(2*pi*6e9)
let c_pad_ff = $c_pad_ff
print c_pad_ff c_pad_off_ff
.endc
.end
