clk_buf: complementary slicer clocks at 6 GHz
* ck comes from two kit inverters, loaded to give strobe_dly's edges. Each output drives one
* clk_div (the divider cell) and three slicer clock pins, which are 1.2 fF capacitors because the slicer
* has no cell yet. The divider outputs carry 2 fF each as a stand-in for their own loads.

.include cells/clk_buf.sp
.include cells/clk_div.sp

vdd vdd 0 {vdd}
vdd_buf vdd_buf 0 {vdd}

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

* slicer clock pins and one divider on each output
cslice_s ck_s 0 3.6f
cslice_sb ckb_s 0 3.6f
cw_s ck_s 0 {0.15f*wire}
cw_sb ckb_s 0 {0.15f*wire}
xdiv_s ck_s half_s quarter_s vdd 0 clk_div
xdiv_sb ckb_s half_sb quarter_sb vdd 0 clk_div
chalf_s half_s 0 2f
cquarter_s quarter_s 0 2f
chalf_sb half_sb 0 2f
cquarter_sb quarter_sb 0 2f

.options method=gear
.tran 0.25p 1.3n

.control
run
let half = 0.5*v(vdd)
let low_level = 0.2*v(vdd)[0]
let high_level = 0.8*v(vdd)[0]
let in = v(ck) - half
let out = v(ck_s) - half
let outb = v(ckb_s) - half
let skew_ps = 0
let duty_error_ps = 0
let rise_ps = 0
let fall_ps = 0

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
  echo cycle at $start: skew $&skew_rise $&skew_fall, duty in $&duty_in, added $&added_s $&added_sb
end

* power over two cycles, input capacitance from the charge of one rising edge
meas tran supply avg i(vdd_buf) from=0.6n to=0.9333333n
let q_from = in_rise - 41.667e-12
let q_to = in_rise + 41.667e-12
meas tran charge integ i(vsense) from=$&q_from to=$&q_to
meas tran ck_edge trig v(ck) val=$&low_level rise=1 td=0.6n targ v(ck) val=$&high_level rise=1 td=0.6n
let power_uw = -supply*v(vdd)[0]*1e6
let delay_ps = (s_rise - in_rise)*1e12
let cin_ff = charge/v(vdd)[0]*1e15
let ck_edge_ps = ck_edge*1e12
print skew_ps duty_error_ps rise_ps fall_ps power_uw delay_ps cin_ff ck_edge_ps
.endc
.end
