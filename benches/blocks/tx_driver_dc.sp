tx_driver_dc: pull-up and pull-down arrays of tx_driver against a forced pad voltage
* msb = lsb = 1 selects level 3, where the pull-up code under test sits on pu3 and pd3 is zero.
* msb = lsb = 0 selects level 0, where the pull-down code under test sits on pd0 and pu0 is zero.
* Every other code bit is tied to vss. With the pad held by vpad the legs do not interact,
* so any code's current is the sum of its legs' currents at that pad voltage.

.include cells/tx_leg.sp
.include cells/tx_driver.sp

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
vpad pad 0 0

xdut msb lsb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pu0 pu1 pu2 pu3 pu4 pu5
+ pd0 pd1 pd2 pd3 pd4 pd5 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pad vdd 0 tx_driver

.control
op
let supply = v(vdd)
set supply = "$&supply"
let delta = supply/700
set delta = "$&delta"

* pull-up legs, one at a time, pad at vdd/6, vdd/3, vdd/2 and 1 mV either side of vdd/6
alter vmsb dc = $supply
alter vlsb dc = $supply
foreach point 1 2 3 4 5
  if $point < 4
    let padv = $point*$supply/6
  else
    let padv = $supply/6 + (2*$point - 9)*$delta
  end
  set padv$point = "$&padv"
  alter vpad dc = $padv
  op
  let off = v(pad) - v(pad)
  foreach leg 0 1 2 3 4 5
    let off = off + @r.xdut.xpu$leg.rs[i]
  end
  set puoff$point = "$&off"
  foreach leg 0 1 2 3 4 5
    alter vpu$leg dc = $supply
    op
    let on = @r.xdut.xpu$leg.rs[i]
    let share = (v(xdut.xpu$leg.drain) - v(pad))/($supply - v(pad))
    set puon$point$leg = "$&on"
    set pushare$leg = "$&share"
    alter vpu$leg dc = 0
  end
end

* pull-down legs, pad at 0 and 1 mV either side, vdd/6, vdd/3 and 1 mV either side of vdd/3
alter vmsb dc = 0
alter vlsb dc = 0
foreach point 1 2 3 4 5 6
  if $point < 3
    let padv = (2*$point - 3)*$delta
  else
    if $point < 5
      let padv = ($point - 2)*$supply/6
    else
      let padv = $supply/3 + (2*$point - 11)*$delta
    end
  end
  set padv$point = "$&padv"
  alter vpad dc = $padv
  op
  let off = v(pad) - v(pad)
  foreach leg 0 1 2 3 4 5
    let off = off - @r.xdut.xpd$leg.rs[i]
  end
  set pdoff$point = "$&off"
  foreach leg 0 1 2 3 4 5
    alter vpd$leg dc = $supply
    op
    let on = -@r.xdut.xpd$leg.rs[i]
    let share = v(pad) - v(xdut.xpd$leg.drain)
    let share = share/v(pad)
    set pdon$point$leg = "$&on"
    set pdshare$leg = "$&share"
    alter vpd$leg dc = 0
  end
end

* each leg at its worst operating point: pull-up at pad vdd/6 (level 1), pull-down at vdd/3 (level 2)
let ratio_worst = 0
let share_min = 1
foreach leg 0 1 2 3 4 5
  let chord = (5/6)*$supply/$puon1$leg
  let small = 2*$delta/($puon4$leg - $puon5$leg)
  let ratio = small/chord
  if ratio > ratio_worst
    let ratio_worst = ratio
  end
  if $pushare$leg < share_min
    let share_min = $pushare$leg
  end
  let chord = ($supply/3)/$pdon4$leg
  let small = 2*$delta/($pdon6$leg - $pdon5$leg)
  let ratio = small/chord
  if ratio > ratio_worst
    let ratio_worst = ratio
  end
  if $pdshare$leg < share_min
    let share_min = $pdshare$leg
  end
end

* code search: pull-up chord at level k must be k/150 S, pull-down chord (3-k)/150 S,
* which puts the pad at k*vdd/6 into 50 Ohm; level 0 pull-down uses the small-signal slope
let code = 0
let pu1_err = 1
let pu2_err = 1
let pu3_err = 1
let pd0_err = 1
let pd1_err = 1
let pd2_err = 1
while code < 64
  let up1 = $puoff1
  let up2 = $puoff2
  let up3 = $puoff3
  let dn1 = $pdoff1
  let dn2 = $pdoff2
  let dn3 = $pdoff3
  let dn4 = $pdoff4
  foreach leg 0 1 2 3 4 5
    let bit = floor(code/2^$leg) - 2*floor(code/2^($leg + 1))
    let up1 = up1 + bit*($puon1$leg - $puoff1/6)
    let up2 = up2 + bit*($puon2$leg - $puoff2/6)
    let up3 = up3 + bit*($puon3$leg - $puoff3/6)
    let dn1 = dn1 + bit*($pdon1$leg - $pdoff1/6)
    let dn2 = dn2 + bit*($pdon2$leg - $pdoff2/6)
    let dn3 = dn3 + bit*($pdon3$leg - $pdoff3/6)
    let dn4 = dn4 + bit*($pdon4$leg - $pdoff4/6)
  end
  let err = abs(up1/((5/6)*$supply) - 1/150)
  if err < pu1_err
    let pu1_err = err
    let pu1_code = code
  end
  let err = abs(up2/((2/3)*$supply) - 2/150)
  if err < pu2_err
    let pu2_err = err
    let pu2_code = code
  end
  let err = abs(up3/($supply/2) - 3/150)
  if err < pu3_err
    let pu3_err = err
    let pu3_code = code
    let code50_pu = code
  end
  let err = abs((dn2 - dn1)/(2*$delta) - 3/150)
  if err < pd0_err
    let pd0_err = err
    let pd0_code = code
    let code50_pd = code
  end
  let err = abs(dn3/($supply/6) - 2/150)
  if err < pd1_err
    let pd1_err = err
    let pd1_code = code
  end
  let err = abs(dn4/($supply/3) - 1/150)
  if err < pd2_err
    let pd2_err = err
    let pd2_code = code
  end
  let code = code + 1
end
print code50_pu code50_pd pu1_code pu2_code pu3_code pd0_code pd1_code pd2_code ratio_worst share_min
set code50_pu = "$&code50_pu"
set code50_pd = "$&code50_pd"

* code 40 and the 50 Ohm codes, each array alone with the pad swept over the supply
let half = $supply/2
set half = "$&half"
alter vmsb dc = $supply
alter vlsb dc = $supply
foreach code 40 $code50_pu
  foreach leg 0 1 2 3 4 5
    let level = $supply*(floor($code/2^$leg) - 2*floor($code/2^($leg + 1)))
    set level = "$&level"
    alter vpu$leg dc = $level
  end
  dc vpad 0 $supply $delta
  meas dc ihalf find i(vpad) at=$half
  let r_pu$code\_half_ohm = -$half/ihalf
  print r_pu$code\_half_ohm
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
  let slope = deriv(i(vpad))
  let r_pd$code\_zero_ohm = 1/slope[0]
  print r_pd$code\_zero_ohm
end

* driver capacitance at the pad at 6 GHz, level 0 with the last pull-down code on, then level 3
alter vpad dc = 0 ac = 1
ac lin 1 6e9 6e9
let c_pad0 = -imag(i(vpad))/(2*pi*6e9)
set c_pad0 = "$&c_pad0"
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
alter vpad dc = $half ac = 1
ac lin 1 6e9 6e9
let c_pad3 = -imag(i(vpad))/(2*pi*6e9)
let c_pad_ff = 1e15*max($c_pad0, c_pad3)
print c_pad_ff
.endc
.end
