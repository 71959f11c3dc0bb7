clk_buf: complementary slicer clocks at 6 GHz
* ck comes from two kit inverters, loaded to give strobe_dly's edges. Each output drives three slicers and
* one side of the clk_div, whose outputs clock the three deserialisers of the other output's slicers, as in the lane.

.include cells/clk_buf.sp
.include cells/clk_div.sp
.include cells/slicer.sp
.include cells/rx_deser.sp

* supplies ramp up from 0, because the dividers and the slicer latches leave no unique operating point
vdd vdd 0 pwl(0 0 100p {vdd})
vdd_buf vdd_buf 0 pwl(0 0 100p {vdd})

* ck source
vsrc src 0 pulse(0 {vdd} 20p 15p 15p 68.333p 166.667p)
rsrc src drive 50
xdrive1 0 vdd drive drive_b INVx1_ASAP7_75t_R
xdrive2 0 vdd drive_b ck_src INVx1_ASAP7_75t_R
* strobe_dly output stand-in: 0.6 fF on the driver gives 11 ps edges at tt and 16 ps at ss
csrc ck_src 0 0.6f
vsense ck_src ck 0
cw_ck ck 0 {0.15f*wire}

xbuf ck ck_s ckb_s vdd_buf 0 clk_buf
cw_s ck_s 0 {0.15f*wire}
cw_sb ckb_s 0 {0.15f*wire}

* received pad (25 Ohm, 200 fF) stepping every 1.5 UI, so that every slicer sees both decisions
vpad pad_src 0 pulse(0.02 0.33 30p 15p 15p 110p 250p)
rpad pad_src pad 25
cpad pad 0 {200f*cscale}

* reference taps (2 kOhm, 200 fF) at the three nominal thresholds
vref0 ref0_src 0 {vdd/12}
vref1 ref1_src 0 {vdd/4}
vref2 ref2_src 0 {5*vdd/12}
rref0 ref0_src ref0 2k
rref1 ref1_src ref1 2k
rref2 ref2_src ref2 2k
cref0 ref0 0 {200f*cscale}
cref1 ref1 0 {200f*cscale}
cref2 ref2 0 {200f*cscale}

* cal and trim bits from kit tie cells, trim 0
xtie 0 vdd low TIELOx1_ASAP7_75t_R

* three slicers on each output and the divider on both. As in the lane, the slicers on one clock are
* deserialised on the divided opposite clock.
xsl_s0 pad ref0 ck_s low low low low low low low q_s0 vdd 0 slicer
xsl_s1 pad ref1 ck_s low low low low low low low q_s1 vdd 0 slicer
xsl_s2 pad ref2 ck_s low low low low low low low q_s2 vdd 0 slicer
xsl_sb0 pad ref0 ckb_s low low low low low low low q_sb0 vdd 0 slicer
xsl_sb1 pad ref1 ckb_s low low low low low low low q_sb1 vdd 0 slicer
xsl_sb2 pad ref2 ckb_s low low low low low low low q_sb2 vdd 0 slicer
xdiv ck_s ckb_s ck3_0 ck1p5_0 ck3_1 ck1p5_1 vdd 0 clk_div
xdes_s0 q_s0 ck3_0 ck1p5_0 d_s0_0 d_s0_1 d_s0_2 d_s0_3 vdd 0 rx_deser
xdes_s1 q_s1 ck3_0 ck1p5_0 d_s1_0 d_s1_1 d_s1_2 d_s1_3 vdd 0 rx_deser
xdes_s2 q_s2 ck3_0 ck1p5_0 d_s2_0 d_s2_1 d_s2_2 d_s2_3 vdd 0 rx_deser
xdes_sb0 q_sb0 ck3_1 ck1p5_1 d_sb0_0 d_sb0_1 d_sb0_2 d_sb0_3 vdd 0 rx_deser
xdes_sb1 q_sb1 ck3_1 ck1p5_1 d_sb1_0 d_sb1_1 d_sb1_2 d_sb1_3 vdd 0 rx_deser
xdes_sb2 q_sb2 ck3_1 ck1p5_1 d_sb2_0 d_sb2_1 d_sb2_2 d_sb2_3 vdd 0 rx_deser
cw_pad pad 0 {0.15f*wire}
cw_low low 0 {0.15f*wire}
cw_ck3_1 ck3_1 0 {0.15f*wire}
cw_ck1p5_1 ck1p5_1 0 {0.15f*wire}
cw_ck3_0 ck3_0 0 {0.15f*wire}
cw_ck1p5_0 ck1p5_0 0 {0.15f*wire}
cw_q_s0 q_s0 0 {0.15f*wire}
cw_q_s1 q_s1 0 {0.15f*wire}
cw_q_s2 q_s2 0 {0.15f*wire}
cw_q_sb0 q_sb0 0 {0.15f*wire}
cw_q_sb1 q_sb1 0 {0.15f*wire}
cw_q_sb2 q_sb2 0 {0.15f*wire}

.options method=gear
.ic v(ref0)={vdd/12} v(ref1)={vdd/4} v(ref2)={5*vdd/12}
.tran 0.25p 1.3n uic

.control
run
let vdd_level = v(vdd)[length(v(vdd)) - 1]
let half = 0.5*vdd_level
let low_level = 0.2*vdd_level
let high_level = 0.8*vdd_level
let in = v(ck) - half
let out = v(ck_s) - half
let outb = v(ckb_s) - half
let skew_ps = 0
let duty_error_ps = 0
let rise_ps = 0
let fall_ps = 0
let clock_duty_error_ps = 0
let spacing_error_ps = 0

* two clock cycles, because the dividers load alternate edges differently
foreach start 0.6n 0.766667n
  meas tran in_rise when in=0 rise=1 td=$start
  meas tran in_fall when in=0 fall=1 td=$&in_rise
  meas tran s_rise when out=0 rise=1 td=$&in_rise
  meas tran s_fall when out=0 fall=1 td=$&s_rise
  meas tran sb_fall when outb=0 fall=1 td=$&in_rise
  meas tran sb_rise when outb=0 rise=1 td=$&sb_fall
  meas tran s_edge_rise trig v(ck_s) val=$&low_level rise=1 td=$start targ v(ck_s) val=$&high_level rise=1 td=$start
  meas tran s_edge_fall trig v(ck_s) val=$&high_level fall=1 td=$start targ v(ck_s) val=$&low_level fall=1 td=$start
  meas tran sb_edge_rise trig v(ckb_s) val=$&low_level rise=1 td=$start targ v(ckb_s) val=$&high_level rise=1 td=$start
  meas tran sb_edge_fall trig v(ckb_s) val=$&high_level fall=1 td=$start targ v(ckb_s) val=$&low_level fall=1 td=$start
  let skew_rise = (s_rise - sb_fall)*1e12
  let skew_fall = (s_fall - sb_rise)*1e12
  let duty_in = (in_fall - in_rise)*1e12 - 83.3333
  let added_s = (s_fall - s_rise)*1e12 - 83.3333 - duty_in
  let added_sb = 83.3333 - (sb_rise - sb_fall)*1e12 + duty_in
  let duty_s = (s_fall - s_rise)*1e12 - 83.3333
  let duty_sb = 83.3333 - (sb_rise - sb_fall)*1e12
  let spacing = (sb_rise - s_rise)*1e12 - 83.3333
  if abs(duty_s) > abs(clock_duty_error_ps)
    let clock_duty_error_ps = duty_s
  end
  if abs(duty_sb) > abs(clock_duty_error_ps)
    let clock_duty_error_ps = duty_sb
  end
  if abs(spacing) > abs(spacing_error_ps)
    let spacing_error_ps = spacing
  end
  if abs(skew_rise) > abs(skew_ps)
    let skew_ps = skew_rise
  end
  if abs(skew_fall) > abs(skew_ps)
    let skew_ps = skew_fall
  end
  if abs(added_s) > abs(duty_error_ps)
    let duty_error_ps = added_s
  end
  if abs(added_sb) > abs(duty_error_ps)
    let duty_error_ps = added_sb
  end
  let rise_ps = max(rise_ps, max(s_edge_rise, sb_edge_rise)*1e12)
  let fall_ps = max(fall_ps, max(s_edge_fall, sb_edge_fall)*1e12)
  echo cycle at $start: skew $&skew_rise $&skew_fall, duty in $&duty_in, added $&added_s $&added_sb, out $&duty_s $&duty_sb, spacing $&spacing
end

* power over two cycles, input capacitance from the charge of one rising edge
meas tran supply avg i(vdd_buf) from=0.6n to=0.9333333n
let q_from = in_rise - 41.667e-12
let q_to = in_rise + 41.667e-12
meas tran charge integ i(vsense) from=$&q_from to=$&q_to
meas tran ck_edge trig v(ck) val=$&low_level rise=1 td=0.6n targ v(ck) val=$&high_level rise=1 td=0.6n
let power_uw = -supply*vdd_level*1e6
let delay_ps = (s_rise - in_rise)*1e12
let cin_ff = charge/vdd_level*1e15
let ck_edge_ps = ck_edge*1e12
print skew_ps duty_error_ps clock_duty_error_ps spacing_error_ps rise_ps fall_ps power_uw delay_ps cin_ff ck_edge_ps
.endc
.end
