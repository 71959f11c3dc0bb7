tx_serialiser: tx_retime into tx_mux4 for one bit, PRBS7 at 12 GBd

.include cells/tx_retime.sp
.include cells/tx_mux4.sp
.include cells/tx_driver.sp
.include cells/tx_leg.sp
.include cells/pad_esd.sp
.include cells/rx_term.sp

.param ui={1/12g} t0={4*ui} edge=25p

* clock phase errors at the source: ck90 and ck270 late by quadrature, every 3 GHz phase high for
* duty longer than 2 UI, and ck1p5 and ck1p5b late by word_skew
.param quadrature=3p duty=0 word_skew=0

* one data pin, a 50 Ohm source with 25 ps ramps (15 ps from 20 to 80 %)
* b<k> is driven from 4 UI before capture edge k, at t0 + 8k UI, to 4 UI after it
.subckt data_pin pin b0=0 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 b7=0 b8=0 b9=0 b10=0 b11=0 b12=0 b13=0 b14=0 b15=0
+ b16=0 b17=0 b18=0 b19=0 b20=0 b21=0
vsrc src 0 pwl(0 {b0*vdd}
+ {t0+4*ui-edge/2} {b0*vdd} {t0+4*ui+edge/2} {b1*vdd}
+ {t0+12*ui-edge/2} {b1*vdd} {t0+12*ui+edge/2} {b2*vdd}
+ {t0+20*ui-edge/2} {b2*vdd} {t0+20*ui+edge/2} {b3*vdd}
+ {t0+28*ui-edge/2} {b3*vdd} {t0+28*ui+edge/2} {b4*vdd}
+ {t0+36*ui-edge/2} {b4*vdd} {t0+36*ui+edge/2} {b5*vdd}
+ {t0+44*ui-edge/2} {b5*vdd} {t0+44*ui+edge/2} {b6*vdd}
+ {t0+52*ui-edge/2} {b6*vdd} {t0+52*ui+edge/2} {b7*vdd}
+ {t0+60*ui-edge/2} {b7*vdd} {t0+60*ui+edge/2} {b8*vdd}
+ {t0+68*ui-edge/2} {b8*vdd} {t0+68*ui+edge/2} {b9*vdd}
+ {t0+76*ui-edge/2} {b9*vdd} {t0+76*ui+edge/2} {b10*vdd}
+ {t0+84*ui-edge/2} {b10*vdd} {t0+84*ui+edge/2} {b11*vdd}
+ {t0+92*ui-edge/2} {b11*vdd} {t0+92*ui+edge/2} {b12*vdd}
+ {t0+100*ui-edge/2} {b12*vdd} {t0+100*ui+edge/2} {b13*vdd}
+ {t0+108*ui-edge/2} {b13*vdd} {t0+108*ui+edge/2} {b14*vdd}
+ {t0+116*ui-edge/2} {b14*vdd} {t0+116*ui+edge/2} {b15*vdd}
+ {t0+124*ui-edge/2} {b15*vdd} {t0+124*ui+edge/2} {b16*vdd}
+ {t0+132*ui-edge/2} {b16*vdd} {t0+132*ui+edge/2} {b17*vdd}
+ {t0+140*ui-edge/2} {b17*vdd} {t0+140*ui+edge/2} {b18*vdd}
+ {t0+148*ui-edge/2} {b18*vdd} {t0+148*ui+edge/2} {b19*vdd}
+ {t0+156*ui-edge/2} {b19*vdd} {t0+156*ui+edge/2} {b20*vdd}
+ {t0+164*ui-edge/2} {b20*vdd} {t0+164*ui+edge/2} {b21*vdd})
rsrc src pin 50
.ends data_pin

vdd_core vdd_core 0 {vdd}
vdd_clk vdd_clk 0 {vdd}

* data pins: PRBS7 (x^7 + x^6 + 1, seed 0x7F) in sending order, so word k carries bits 8k to 8k+7, d0 first
xpin0 d0 data_pin b0=1 b1=0 b2=0 b3=0 b4=1 b5=0 b6=1 b7=1 b8=0 b9=0 b10=1 b11=1 b12=1 b13=0 b14=1 b15=0 b16=1 b17=0 b18=0 b19=1 b20=1 b21=1
xpin1 d1 data_pin b0=1 b1=0 b2=0 b3=1 b4=1 b5=1 b6=1 b7=1 b8=0 b9=1 b10=0 b11=0 b12=0 b13=0 b14=1 b15=1 b16=1 b17=0 b18=0 b19=0 b20=1 b21=0
xpin2 d2 data_pin b0=1 b1=0 b2=0 b3=0 b4=1 b5=0 b6=0 b7=1 b8=0 b9=0 b10=1 b11=1 b12=0 b13=1 b14=1 b15=0 b16=1 b17=0 b18=1 b19=1 b20=0 b21=1
xpin3 d3 data_pin b0=1 b1=0 b2=1 b3=1 b4=0 b5=1 b6=1 b7=1 b8=1 b9=0 b10=1 b11=1 b12=0 b13=0 b14=0 b15=1 b16=1 b17=0 b18=1 b19=0 b20=0 b21=1
xpin4 d4 data_pin b0=1 b1=0 b2=1 b3=0 b4=0 b5=1 b6=0 b7=1 b8=1 b9=1 b10=0 b11=1 b12=1 b13=1 b14=0 b15=0 b16=1 b17=1 b18=0 b19=0 b20=1 b21=0
xpin5 d5 data_pin b0=1 b1=1 b2=0 b3=0 b4=1 b5=0 b6=1 b7=0 b8=1 b9=0 b10=1 b11=1 b12=1 b13=1 b14=1 b15=1 b16=1 b17=0 b18=0 b19=0 b20=0 b21=0
xpin6 d6 data_pin b0=1 b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 b7=1 b8=0 b9=0 b10=0 b11=0 b12=0 b13=1 b14=1 b15=0 b16=0 b17=0 b18=0 b19=1 b20=0 b21=1
xpin7 d7 data_pin b0=0 b1=0 b2=0 b3=1 b4=0 b5=1 b6=0 b7=0 b8=0 b9=1 b10=1 b11=1 b12=1 b13=0 b14=0 b15=1 b16=0 b17=0 b18=0 b19=1 b20=0 b21=1
cw_d0 d0 0 {0.15f*wire}
cw_d1 d1 0 {0.15f*wire}
cw_d2 d2 0 {0.15f*wire}
cw_d3 d3 0 {0.15f*wire}
cw_d4 d4 0 {0.15f*wire}
cw_d5 d5 0 {0.15f*wire}
cw_d6 d6 0 {0.15f*wire}
cw_d7 d7 0 {0.15f*wire}

* clock sources, the inverse of each phase: ck(i) rises at t0 + i UI, ck1p5 at t0
vck0 ck0_src 0 pulse({vdd} 0 {t0-edge/2} {edge} {edge} {2*ui-edge+duty} {4*ui})
vck90 ck90_src 0 pulse({vdd} 0 {t0+ui+quadrature-edge/2} {edge} {edge} {2*ui-edge+duty} {4*ui})
vck180 ck180_src 0 pulse(0 {vdd} {t0+duty-edge/2} {edge} {edge} {2*ui-edge-duty} {4*ui})
vck270 ck270_src 0 pulse(0 {vdd} {t0+ui+quadrature+duty-edge/2} {edge} {edge} {2*ui-edge-duty} {4*ui})
vck1p5 ck1p5_src 0 pulse({vdd} 0 {t0+word_skew-edge/2} {edge} {edge} {4*ui-edge} {8*ui})
vck1p5b ck1p5b_src 0 pulse(0 {vdd} {t0+word_skew-edge/2} {edge} {edge} {4*ui-edge} {8*ui})

* local clock buffers, on their own supply
rck0 ck0_src ck0_in 50
rck90 ck90_src ck90_in 50
rck180 ck180_src ck180_in 50
rck270 ck270_src ck270_in 50
rck1p5 ck1p5_src ck1p5_in 50
rck1p5b ck1p5b_src ck1p5b_in 50
xck0 0 vdd_clk ck0_in ck0 INVx3_ASAP7_75t_R
xck90 0 vdd_clk ck90_in ck90 INVx3_ASAP7_75t_R
xck180 0 vdd_clk ck180_in ck180 INVx3_ASAP7_75t_R
xck270 0 vdd_clk ck270_in ck270 INVx3_ASAP7_75t_R
xck1p5 0 vdd_clk ck1p5_in ck1p5 INVx3_ASAP7_75t_R
xck1p5b 0 vdd_clk ck1p5b_in ck1p5b INVx3_ASAP7_75t_R

* the other bit's clock pins as their gate capacitance (sizing/tx_serialiser.py), and the wire of four block
* pins, two for ck1p5 and ck1p5b
cbit_ck0 ck0 0 0.77f
cbit_ck90 ck90 0 0.77f
cbit_ck180 ck180 0 0.77f
cbit_ck270 ck270 0 0.77f
cbit_ck1p5 ck1p5 0 0.97f
cbit_ck1p5b ck1p5b 0 0.97f
cw_ck0 ck0 0 {0.6f*wire}
cw_ck90 ck90 0 {0.6f*wire}
cw_ck180 ck180 0 {0.6f*wire}
cw_ck270 ck270 0 {0.6f*wire}
cw_ck1p5 ck1p5 0 {0.3f*wire}
cw_ck1p5b ck1p5b 0 {0.3f*wire}

xretime d0 d1 d2 d3 d4 d5 d6 d7 ck1p5 ck1p5b ck0 ck90 ck180 ck270 q0 q1 q2 q3 vdd_core 0 tx_retime
xmux q0 q1 q2 q3 ck0 ck90 ck180 ck270 out vdd_core 0 tx_mux4
cw_q0 q0 0 {0.15f*wire}
cw_q1 q1 0 {0.15f*wire}
cw_q2 q2 0 {0.15f*wire}
cw_q3 q3 0 {0.15f*wire}

* driver, on its own supply: msb from out, lsb held low, the codes of a trained pin (pull-up 0, 13, 27, 40
* and pull-down 40, 27, 13, 0 for levels 0 to 3), pad into its ESD load and a 50 Ohm termination
vdd_drv vdd_drv 0 {vdd}
xdriver out 0 0 0 0 0 0 0 vdd_drv 0 vdd_drv vdd_drv 0 0 vdd_drv vdd_drv 0 vdd_drv vdd_drv 0 0 0 0 vdd_drv 0 vdd_drv
+ 0 0 0 vdd_drv 0 vdd_drv vdd_drv vdd_drv 0 vdd_drv vdd_drv 0 vdd_drv 0 vdd_drv vdd_drv 0 0 0 0 0 0 0 0 pad vdd_drv 0 tx_driver
xpad pad 0 pad_esd
xterm pad 0 rx_term
cw_out out 0 {0.15f*wire}

* The held nodes of the dynamic latches have no DC path, so the run starts from rest (uic) instead of from
* an operating point. Words 0 and 1 flush that state. interp puts the results on a 1 ps grid.
.options method=gear interp
.tran 1p {t0+181*ui} uic

.control
run

let supply = v(vdd_core)[0]
let half = supply/2
let low = 0.2*supply
let high = 0.8*supply
let ui = 1/12e9
let t0 = 4*ui
let grid = 1e-12
let first = 16
let last = 175

* sent bits
let bit = 0*vector(176)
let k = 0
while k lt 176
  if k lt 7
    let bit[k] = 1
  else
    let pair = bit[k-6] + bit[k-7]
    let bit[k] = pair*(2 - pair)
  end
  let k = k + 1
end

* bit errors, each bit sampled 1 UI after its window opens
let bit_errors = 0
let n = first
while n le last
  let index = floor((t0 + (n + 5)*ui)/grid + 0.5)
  let got = v(out)[index] gt half
  if got ne bit[n]
    let bit_errors = bit_errors + 1
  end
  let n = n + 1
end
let bits_checked = last - first + 1
print bit_errors bits_checked

if bit_errors eq 0

* out crossings against the window grid, each the only crossing of its level between two bit samples
  let offset = 0*vector(180)
  let parity = 0*vector(180)
  let count = 0
  let out_rise_ps = 0
  let out_fall_ps = 0
  let n = first + 1
  while n le last
    if bit[n] ne bit[n-1]
      let start = floor((t0 + (n + 4)*ui)/grid)
      let seg = v(out)[start, start + 84]
      let above = mean(seg gt half)*length(seg)
      let lowcount = mean(seg gt low)*length(seg)
      let highcount = mean(seg gt high)*length(seg)
      if bit[n] eq 1
        let at = length(seg) - above
        let at_low = length(seg) - lowcount
        let at_high = length(seg) - highcount
      else
        let at = above
        let at_low = lowcount
        let at_high = highcount
      end
      let crossing = (start + at - 1 + (half - seg[at-1])/(seg[at] - seg[at-1]))*grid
      let time_low = (at_low - 1 + (low - seg[at_low-1])/(seg[at_low] - seg[at_low-1]))*grid
      let time_high = (at_high - 1 + (high - seg[at_high-1])/(seg[at_high] - seg[at_high-1]))*grid
      let offset[count] = crossing - (t0 + (n + 4)*ui)
      let parity[count] = n - 2*floor(n/2)
      if bit[n] eq 1
        let edge_ps = (time_high - time_low)*1e12
        if edge_ps gt out_rise_ps
          let out_rise_ps = edge_ps
        end
      else
        let edge_ps = (time_low - time_high)*1e12
        if edge_ps gt out_fall_ps
          let out_fall_ps = edge_ps
        end
      end
      let count = count + 1
    end
    let n = n + 1
  end
  let offset = offset[0, count - 1]
  let parity = parity[0, count - 1]
  let jitter_pp_ps = (vecmax(offset) - vecmin(offset))*1e12
  let even = mean(offset*(1 - parity))/mean(1 - parity)
  let odd = mean(offset*parity)/mean(parity)
  let ui_even_ps = (ui + odd - even)*1e12
  let ui_odd_ps = (ui + even - odd)*1e12
  let dcd_ps = ui_even_ps - ui_odd_ps
  let delay_ps = mean(offset)*1e12
  print jitter_pp_ps out_rise_ps out_fall_ps ui_even_ps ui_odd_ps dcd_ps delay_ps

* runt: the largest move of out toward the other level across a boundary between equal bits, where one
* lane closes as the next opens
  let runt_mv = 0
  let n = first + 1
  while n le last
    if bit[n] eq bit[n-1]
      let start = floor((t0 + (n + 4)*ui)/grid)
      let seg = v(out)[start, start + 84]
      if bit[n] eq 1
        let excursion = (supply - vecmin(seg))*1e3
      else
        let excursion = vecmax(seg)*1e3
      end
      if excursion gt runt_mv
        let runt_mv = excursion
      end
    end
    let n = n + 1
  end
  print runt_mv

* latency from the ck1p5 rising edge at tx_retime to the start of d0 at out
  let start = floor((t0 + 40*ui)/grid) - 42
  let seg = v(ck1p5)[start, start + 126]
  let at = length(seg) - mean(seg gt half)*length(seg)
  let capture = (start + at - 1 + (half - seg[at-1])/(seg[at] - seg[at-1]))*grid
  let latency_ui = (t0 + 44*ui + mean(offset) - capture)/ui
  print latency_ui

* power over the 20 checked words
  let first_sample = floor((t0 + 20*ui)/grid)
  let last_sample = floor((t0 + 180*ui)/grid)
  let power_uw = -mean(i(vdd_core)[first_sample, last_sample])*supply*1e6
  let clock_power_uw = -mean(i(vdd_clk)[first_sample, last_sample])*supply*1e6
  print power_uw clock_power_uw
end

* Setup is the closing edge less the last change of the held node in the open phase before it. Hold is
* the first change of the sampled node after the closing edge less that edge. Edges are 50 % crossings
* at the cell pins, searched from half a UI before to a UI after the source edge, so that word_skew can move
* ck1p5. Each row: group (1 capture, 2 re-latch, 3 hand-off inside a flip-flop or to a hold latch), sampled
* node, held node, closing clock, closing edge (1 rising), source edge in UI within the period, period, and
* the spans searched before and after the edge, in UI.
set group = ( 1 1 1 1 1 1 1 1 3 3 3 3 3 3 3 3 2 2 3 2 2 3 2 2 2 2 )
set sampled = ( d0 d1 d2 d3 d4 d5 d6 d7 xretime.m4 xretime.m5 xretime.m6 xretime.m7 xretime.s6 xretime.s7 xretime.a2 xretime.a3 xretime.a0 xretime.s4 xretime.x0 xretime.a1 xretime.s5 xretime.x1 xretime.b2 xretime.y6 xretime.b3 xretime.y7 )
set held = ( xretime.a0 xretime.a1 xretime.a2 xretime.a3 xretime.m4 xretime.m5 xretime.m6 xretime.m7 xretime.s4 xretime.s5 xretime.s6 xretime.s7 xretime.y6 xretime.y7 xretime.b2 xretime.b3 xretime.x0 xretime.x0 q0 xretime.x1 xretime.x1 q1 q2 q2 q3 q3 )
set clock = ( ck1p5 ck1p5 ck1p5 ck1p5 ck1p5 ck1p5 ck1p5 ck1p5 ck1p5 ck1p5 ck1p5 ck1p5 ck1p5 ck1p5 ck90 ck90 ck0 ck0 ck180 ck90 ck90 ck270 ck0 ck0 ck90 ck90 )
set closing = ( 1 1 1 1 1 1 1 1 -1 -1 -1 -1 1 1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 -1 )
set phase = ( 0 0 0 0 0 0 0 0 4 4 4 4 0 0 3 3 2 6 0 3 7 1 6 2 7 3 )
set period = ( 8 8 8 8 8 8 8 8 8 8 8 8 8 8 8 8 8 8 4 8 8 4 8 8 8 8 )
set open = ( 5 5 5 5 5 5 5 5 5 5 5 5 5 5 2 2 2 2 2 2 2 2 2 2 2 2 )
set after = ( 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 3 4 4 3 4 4 4 4 )
let setup = 1e-9*(0*vector(3) + 1)
let hold = 1e-9*(0*vector(3) + 1)
foreach row 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26
  let cycle = 2
  while (t0 + (cycle*$period[$row] + $phase[$row])*ui) lt (t0 + 178*ui)
    let source = t0 + (cycle*$period[$row] + $phase[$row])*ui
    let start = floor(source/grid) - 42
    let seg = v($clock[$row])[start, start + 126]
    if $closing[$row] eq 1
      let at = length(seg) - mean(seg gt half)*length(seg)
    else
      let at = mean(seg gt half)*length(seg)
    end
    let edge_at = (start + at - 1 + (half - seg[at-1])/(seg[at] - seg[at-1]))*grid
    let ending = floor(edge_at/grid)
    let start = ending - floor($open[$row]*ui/grid)
    let seg = v($held[$row])[start, ending]
    let was_high = seg[0] gt half
    let is_high = seg[length(seg)-1] gt half
    if was_high ne is_high
      let above = mean(seg gt half)*length(seg)
      if is_high eq 1
        let at = length(seg) - above
      else
        let at = above
      end
      let change = (start + at - 1 + (half - seg[at-1])/(seg[at] - seg[at-1]))*grid
      if (edge_at - change) lt setup[$group[$row]-1]
        let setup[$group[$row]-1] = edge_at - change
      end
    end
    let start = ending + 1
    let seg = v($sampled[$row])[start, start + floor($after[$row]*ui/grid)]
    let was_high = seg[0] gt half
    let is_high = seg[length(seg)-1] gt half
    if was_high ne is_high
      let above = mean(seg gt half)*length(seg)
      if is_high eq 1
        let at = length(seg) - above
      else
        let at = above
      end
      let change = (start + at - 1 + (half - seg[at-1])/(seg[at] - seg[at-1]))*grid
      if (change - edge_at) lt hold[$group[$row]-1]
        let hold[$group[$row]-1] = change - edge_at
      end
    end
    let cycle = cycle + 1
  end
end

* each q must hold still from its window's opening edge, ck(i) rising, to its closing edge, ck(i+3) falling
set lane = ( q0 q1 q2 q3 )
set opens = ( ck0 ck90 ck180 ck270 )
set closes = ( ck270 ck0 ck90 ck180 )
foreach row 1 2 3 4
  let cycle = 1
  while (t0 + (4*cycle + $row)*ui) lt (t0 + 178*ui)
    let start = floor((t0 + (4*cycle + $row - 1)*ui)/grid)
    let seg = v($opens[$row])[start, start + 42]
    let at = length(seg) - mean(seg gt half)*length(seg)
    let opening = (start + at - 1 + (half - seg[at-1])/(seg[at] - seg[at-1]))*grid
    let start = floor((t0 + (4*cycle + $row)*ui)/grid)
    let seg = v($closes[$row])[start, start + 42]
    let at = mean(seg gt half)*length(seg)
    let closing_edge = (start + at - 1 + (half - seg[at-1])/(seg[at] - seg[at-1]))*grid
    let ending = floor(opening/grid)
    let start = ending - floor(3*ui/grid)
    let seg = v($lane[$row])[start, ending]
    if (seg[0] gt half) ne (seg[length(seg)-1] gt half)
      let above = mean(seg gt half)*length(seg)
      if seg[length(seg)-1] gt half
        let at = length(seg) - above
      else
        let at = above
      end
      let change = (start + at - 1 + (half - seg[at-1])/(seg[at] - seg[at-1]))*grid
      if (opening - change) lt setup[1]
        let setup[1] = opening - change
      end
    end
    let start = floor(closing_edge/grid) + 1
    let seg = v($lane[$row])[start, start + floor(3*ui/grid)]
    if (seg[0] gt half) ne (seg[length(seg)-1] gt half)
      let above = mean(seg gt half)*length(seg)
      if seg[length(seg)-1] gt half
        let at = length(seg) - above
      else
        let at = above
      end
      let change = (start + at - 1 + (half - seg[at-1])/(seg[at] - seg[at-1]))*grid
      if (change - closing_edge) lt hold[1]
        let hold[1] = change - closing_edge
      end
    end
    let cycle = cycle + 1
  end
end

let capture_setup_ps = setup[0]*1e12
let capture_hold_ps = hold[0]*1e12
let relatch_setup_ps = setup[1]*1e12
let relatch_hold_ps = hold[1]*1e12
let handoff_setup_ps = setup[2]*1e12
let handoff_hold_ps = hold[2]*1e12
let setup_margin_ps = vecmin(setup[0,1])*1e12
let hold_margin_ps = vecmin(hold[0,1])*1e12
print capture_setup_ps capture_hold_ps relatch_setup_ps relatch_hold_ps handoff_setup_ps handoff_hold_ps
print setup_margin_ps hold_margin_ps
.endc
.end
