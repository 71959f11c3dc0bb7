clk_rx: forwarded clock receiver at 6 GHz through the board pair
* Each transmitter leg is 0 to 0.35 V open circuit through 50 Ohm with 18 ps edges. amp scales the swing
* (percent) and cm, when not zero, moves both legs so that the received common mode is cm millivolts.
* The pair crosses channel/board.sp (board_channel, 3.5 dB at 6 GHz) from the DRAM end to the controller
* end, where the pads carry pad_esd. The three DQ lines of the board are quiet and terminated in 50 Ohm.

.param amp=100 cm=0
.param gain={50*rscale/(50+50*rscale)}
.param swing={0.35*amp/100}
.param shift={cm > 0 ? cm/1000/gain-swing/2 : 0}
.param lo={shift} hi={shift+swing} mid={shift+swing/2}

.include channel/board.sp
.include cells/pad_esd.sp
.include cells/clk_rx.sp

vdd_rx vdd_rx 0 {vdd}

* transmitter, starting at mid level so that the ac coupling starts settled
vtx_p tx_p 0 pwl(0 {mid} 9p {hi} 74.333p {hi} 92.333p {lo} 157.667p {lo} 175.667p {hi}) r=9p
vtx_n tx_n 0 pwl(0 {mid} 9p {lo} 74.333p {lo} 92.333p {hi} 157.667p {hi} 175.667p {lo}) r=9p
rtx_p tx_p launch_p 50
rtx_n tx_n launch_n 50

* board, quiet DQ lines terminated at both ends
xboard a_near v_near b_near pad_p pad_n a_far v_far b_far launch_p launch_n 0 board_channel
ra_near a_near 0 50
rv_near v_near 0 50
rb_near b_near 0 50
ra_far a_far 0 50
rv_far v_far 0 50
rb_far b_far 0 50

* pads and receiver
xpad_p pad_p 0 pad_esd
xpad_n pad_n 0 pad_esd
cw_pad_p pad_p 0 {0.15f*wire}
cw_pad_n pad_n 0 {0.15f*wire}
xrx pad_p pad_n ck vdd_rx 0 clk_rx

* strobe_dly input stand-in: 2 fF of gate plus the ck wire
cload ck 0 2f
cw_ck ck 0 {0.15f*wire}

.options method=gear

.control
* clock stopped with both legs at mid level, as at the start of every run
op
let stopped_power_uw = -i(vdd_rx)*v(vdd_rx)*1e6
let stopped_ck_mv = v(ck)*1e3
let tail_ua = -@n.xrx.ntail[ids]*1e6
let pair_gm_us = @n.xrx.nin_p[gm]*1e6
let drain_mv = v(xrx.drain_p)*1e3
let trip_mv = v(xrx.mid)*1e3
print stopped_power_uw stopped_ck_mv tail_ua pair_gm_us drain_mv trip_mv

* nominal first, then every amplitude (percent) and common mode (mV, 0 for the natural level)
set worst = 0
foreach a 100 70 130
  foreach c 0 40 110
    alterparam amp=$a
    alterparam cm=$c
    reset
    tran 0.5p 3n
    let vin = v(pad_p) - v(pad_n)
    let ckh = v(ck) - 0.5*v(vdd_rx)
    meas tran in_rise when vin=0 rise=1 td=2.3n
    meas tran in_fall when vin=0 fall=1 td=$&in_rise
    meas tran ck_rise when ckh=0 rise=1 td=$&in_rise
    meas tran ck_fall when ckh=0 fall=1 td=$&ck_rise
    meas tran ck_rise2 when ckh=0 rise=1 td=$&ck_fall
    meas tran ck_fall2 when ckh=0 fall=1 td=$&ck_rise2
    meas tran supply avg i(vdd_rx) from=2.3n to=2.6333333n
    let duty = ((ck_fall - ck_rise) + (ck_fall2 - ck_rise2))/2*1e12 - 83.3333
    if abs(duty) > abs($worst)
      set worst = "$&duty"
    end
    if $c = 0
      if $a = 100
        let duty_error_ps = duty
        let delay_ps = (ck_rise - in_rise)*1e12
        let delay_fall_ps = (ck_fall - in_fall)*1e12
        let power_uw = -supply*v(vdd_rx)[0]*1e6
        meas tran vin_max max vin from=2.3n to=2.6333333n
        meas tran vin_min min vin from=2.3n to=2.6333333n
        meas tran pad_mean avg v(pad_p) from=2.3n to=2.6333333n
        let pad_peak_mv = (vin_max - vin_min)/2*1e3
        let pad_cm_mv = pad_mean*1e3
        print duty_error_ps delay_ps delay_fall_ps power_uw pad_peak_mv pad_cm_mv
      else
        let duty_error_a{$a}_ps = duty
        print duty_error_a{$a}_ps
        set duty_amp_{$a} = "$&duty"
      end
    else
      let duty_error_a{$a}_c{$c}_ps = duty
      print duty_error_a{$a}_c{$c}_ps
    end
  end
end

* duty error per 10 % of amplitude, from 70 % to 130 %
let duty_slope_ps = ($duty_amp_130 - $duty_amp_70)/6
let duty_error_worst_ps = $worst
print duty_slope_ps duty_error_worst_ps
.endc
.end
