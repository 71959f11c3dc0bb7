# dq_top at 16 pins; asap7 times are in ps and loads in fF
current_design dq_top

# Port budgets count from each clock's mean arrival at the registers; before the tree that is the clock itself.
source /opt/signoff/sdc.tcl

# rx_deser clock-to-output at ss and ff
# The flow reads a copy of this file from its results folder, so the table is found through DQ_FLOW_DIR.
source [file join $::env(DQ_FLOW_DIR) rx_deser_timing.tcl]

# Clocks
# Both word-side periods sit just under 750 MHz and 1.5 GHz, exactly two to one, so the two clocks keep one
# common period in the timer.
set core_period 1333.2
set serial_period 666.6
create_clock -name clk -period $core_period [get_ports clk]
create_clock -name clk_ser -period $serial_period [get_ports clk_ser]

# Each pin's RX clock comes from its own clk_div, with a phase set by its own strobe.
set rx_clocks {}
for {set pin 0} {$pin < 16} {incr pin} {
  create_clock -name rx_clk_$pin -period $serial_period [get_ports "rx_clk\[$pin\]"]
  lappend rx_clocks rx_clk_$pin
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 3.0 [all_outputs]

# Register bus, data words, reset and the ZQ comparator on the word clock
set word_clock [at_mean_arrival clk]
set word_inputs [get_ports {bus_write bus_read bus_address[*] bus_write_data[*] tx_data[*] rst_n zq_cmp}]
set_input_delay {*}$word_clock -max [expr {0.2 * $core_period}] $word_inputs
set_input_delay {*}$word_clock -min 0 $word_inputs

set word_outputs [get_ports {bus_read_data[*] bus_refused train_status[*]}]
set_output_delay {*}$word_clock -max [expr {0.3 * $core_period}] $word_outputs
set_output_delay {*}$word_clock -min 0 $word_outputs

# Analog codes
# The codes are written on the word clock and held while the blocks use them. Driver codes change only while
# the transmitter idles, the strobe code is retimed inside strobe_dly, and zq_cal waits its own cycles after a
# code change, so one word cycle less the line to the block bounds every code.
set code_outputs [get_ports {pu[*] pd[*] refs[*] trims[*] strobe[*] cal[*] zq_pu_a[*] zq_pd_a[*] zq_pu_b[*] \
                                 zq_pd_b[*] zq_in_sel zq_ref_sel[*] zq_cal zq_trim[*]}]
set_output_delay {*}$word_clock -max [expr {0.3 * $core_period}] $code_outputs
set_output_delay {*}$word_clock -min 0 $code_outputs

# Transmit words to tx_retime
# tx_retime captures on ck1p5 rising, which is the serial clock's falling edge, 4 UI after the logic launches
# the word. Its capture latches pass d while ck1p5 is low and hold it from the rising edge. The logic must
# settle its outputs one UI ahead of that edge and keep them one UI after it, which also covers the 40 ps of
# ck1p5 skew that the serialiser runs allow.
set unit_interval [expr {$serial_period / 8}]
set tx_outputs [get_ports {tx_msb[*] tx_lsb[*]}]
set serial_clock [at_mean_arrival clk_ser]
set_output_delay {*}$serial_clock -clock_fall -max $unit_interval $tx_outputs
set_output_delay {*}$serial_clock -clock_fall -min [expr {-$unit_interval}] $tx_outputs

# Receive bits from rx_deser, each on its own pin's RX clock
for {set pin 0} {$pin < 16} {incr pin} {
  set bits {}
  for {set bit [expr {24 * $pin}]} {$bit < 24 * ($pin + 1)} {incr bit} {
    lappend bits "rx_q\[$bit\]"
  }
  set rx_clock [at_mean_arrival rx_clk_$pin]
  # rx_clk is ck1p5_0; interleave 1's bits (the upper three of each six) come from ck1p5_1, 82.7 / 81.6 / 83.3 ps later at tt / ss / ff (clk_div bench of 0e92e83, schematic)
  set_input_delay {*}$rx_clock -max $rx_deser_slow_max [get_ports $bits]
  set_input_delay {*}$rx_clock -min $rx_deser_fast_min [get_ports $bits]

  set decoded {}
  for {set bit [expr {16 * $pin}]} {$bit < 16 * ($pin + 1)} {incr bit} {
    lappend decoded "rx_bits\[$bit\]"
  }
  set_output_delay {*}$rx_clock -max [expr {0.3 * $serial_period}] [get_ports $decoded]
  set_output_delay {*}$rx_clock -min 0 [get_ports $decoded]
}

# The checker's input stage takes a pin's bits only while its clock switch passes that pin's clock, so the
# paths from them to the checker under another pin's clock are false. They are set after the last
# at_mean_arrival, which times the whole design again after every new exception.
for {set pin 0} {$pin < 16} {incr pin} {
  set bits {}
  for {set bit [expr {24 * $pin}]} {$bit < 24 * ($pin + 1)} {incr bit} {
    lappend bits "rx_q\[$bit\]"
  }
  set_false_path -from [get_ports $bits] -to [get_clocks [lsearch -all -inline -not -exact $rx_clocks rx_clk_$pin]]
}

# Crossings
# The RX clocks run at the serial rate with no fixed phase to the word clock or to each other. Every path
# between two of them, or between one and the word side, passes a toggle synchroniser, a glitch-free clock
# switch or a count that holds still while it is read, so each keeps a one serial period bound on its data
# path and no hold check.
set word_clocks [get_clocks {clk clk_ser}]

# rst_n reaches the serial and RX clocks only at their reset synchronisers, whose release is asynchronous by design.
set_false_path -from [get_ports rst_n] -to [get_clocks [concat clk_ser $rx_clocks]]

foreach clock $rx_clocks {
  set others [concat [lsearch -all -inline -not -exact $rx_clocks $clock] clk clk_ser]
  set_max_delay -ignore_clock_latency $serial_period -from [get_clocks $clock] -to [get_clocks $others]
  set_max_delay -ignore_clock_latency $serial_period -from $word_clocks -to [get_clocks $clock]
  set_false_path -hold -from [get_clocks $clock] -to [get_clocks $others]
  set_false_path -hold -from $word_clocks -to [get_clocks $clock]
}
