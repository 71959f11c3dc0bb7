* ref_ladder: threshold voltage at every code
.include cells/ref_ladder.sp
vdd vdd 0 {vdd}
vcode code 0 0
* code bits from the swept code, in quarter steps with a ramp between codes, since a jump of every tap
* at once (31 to 32) defeats the operating-point solver
.func codebit(n, k) = {floor(n/pow(2, k) + 1e-6) - 2*floor(n/pow(2, k + 1) + 1e-6)}
.func coderamp(x) = {min(max(2*(x - floor(x + 1e-6)) - 1, 0), 1)}
.func sweptbit(x, k) = {codebit(floor(x + 1e-6), k)*(1 - coderamp(x)) + codebit(floor(x + 1e-6) + 1, k)*coderamp(x)}
ba0 a0 0 v = {vdd} * sweptbit(v(code), 0)
ba1 a1 0 v = {vdd} * sweptbit(v(code), 1)
ba2 a2 0 v = {vdd} * sweptbit(v(code), 2)
ba3 a3 0 v = {vdd} * sweptbit(v(code), 3)
ba4 a4 0 v = {vdd} * sweptbit(v(code), 4)
ba5 a5 0 v = {vdd} * sweptbit(v(code), 5)
bn0 na0 0 v = {vdd} - v(a0)
bn1 na1 0 v = {vdd} - v(a1)
bn2 na2 0 v = {vdd} - v(a2)
bn3 na3 0 v = {vdd} - v(a3)
bn4 na4 0 v = {vdd} - v(a4)
bn5 na5 0 v = {vdd} - v(a5)
* threshold 1 takes the complement code, so each code is read on two taps
xdut a0 a1 a2 a3 a4 a5 na0 na1 na2 na3 na4 na5 a0 a1 a2 a3 a4 a5 ref0 ref1 ref2 vdd 0 ref_ladder
.control
set wr_singlescale
set wr_vecnames
dc vcode 0 63 0.25
wrdata ref_ladder.txt v(ref0) v(ref1) v(ref2) i(vdd)
let ref = v(ref0)
let other = v(ref1)
let third = v(ref2)
let largest = 0
let smallest = 1
let k = 1
while k < 64
  let step = ref[4*k] - ref[4*k - 4]
  if step > largest
    let largest = step
  end
  if step < smallest
    let smallest = step
  end
  let k = k + 1
end
let step_max_mv = largest * 1000
let step_min_mv = smallest * 1000
let ref_code0_mv = ref[0] * 1000
let ref_code63_mv = ref[252] * 1000
let tap_spread_mv = abs(third[160] - other[92]) * 1000
let power_uw = -mean(i(vdd) * v(vdd)) * 1e6
echo step_max_mv = $&step_max_mv
echo step_min_mv = $&step_min_mv
echo ref_code0_mv = $&ref_code0_mv
echo ref_code63_mv = $&ref_code63_mv
echo tap_spread_mv = $&tap_spread_mv
echo power_uw = $&power_uw
.endc
.end
