#!/usr/bin/env bash
# Post-synthesis timing estimate of dq_top: Yosys maps rtl/ to the asap7 slow corner and OpenSTA times the
# netlist with constraint.sdc, clocks ideal and no wires. Usage: flow/estimate.sh [RUN_FOLDER]
set -euo pipefail

flow_dir=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$flow_dir")
run=${1:-$root/build/estimate}
platform=${FLOW_HOME:-/opt/orfs/flow}/platforms/asap7
lib=$platform/lib/NLDM
mkdir -p "$run"
run=$(cd "$run" && pwd)

# slow corner, RVT, as the flow's CORNER = WC
libs=()
for group in AO_RVT_SS_nldm_211120.lib.gz INVBUF_RVT_SS_nldm_220122.lib.gz OA_RVT_SS_nldm_211120.lib.gz \
             SIMPLE_RVT_SS_nldm_211120.lib.gz; do
  gunzip -c "$lib/asap7sc7p5t_$group" > "$run/${group%.gz}"
  libs+=("$run/${group%.gz}")
done
libs+=("$lib/asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib")

sources=("$root/rtl/dq_pkg.sv")
for file in "$root"/rtl/*.sv; do
  [[ $file == */dq_pkg.sv ]] || sources+=("$file")
done

# synthesis
liberty_options=""
for file in "${libs[@]}"; do liberty_options+=" -liberty $file"; done
dont_use="-dont_use *x1p*_ASAP7* -dont_use *xp*_ASAP7* -dont_use SDF* -dont_use ICG*"
cat > "$run/synth.ys" <<YOSYS
read_slang ${sources[*]} --top dq_top
hierarchy -top dq_top
synth -top dq_top -flatten
opt_clean
dfflegalize -cell \$_DFF_P_ 01 -cell \$_DFF_N_ 01 -cell \$_DFF_PN0_ 01 -cell \$_DFF_PN1_ 01 -cell \$_DFF_NN0_ 01 -cell \$_DFF_NN1_ 01
rename -wire t:\$_DFF*
dfflibmap $liberty_options $dont_use
abc -script ${FLOW_HOME:-/opt/orfs/flow}/scripts/abc_area.script $liberty_options $dont_use
hilomap -singleton -hicell TIEHIx1_ASAP7_75t_R H -locell TIELOx1_ASAP7_75t_R L
opt_clean
tee -o $run/cells.txt stat $liberty_options
write_verilog -noattr -noexpr $run/dq_top.v
YOSYS
/usr/bin/time -f "yosys cpu %U+%S s" yosys -q -l "$run/yosys.log" "$run/synth.ys"

# timing
cat > "$run/timing.tcl" <<STA
foreach file {${libs[*]}} { read_liberty \$file }
read_verilog $run/dq_top.v
link_design dq_top
read_sdc $flow_dir/constraint.sdc

# The estimate has no buffer trees, so the reset port's fanout to every flip-flop is left to the flow.
set_false_path -from [get_ports rst_n]

proc worst {args} {
  set paths [find_timing_paths -path_delay max {*}\$args]
  if {[llength \$paths] == 0} { return "none" }
  return [format %.1f [get_property [lindex \$paths 0] slack]]
}
proc pins_named {registers names} {
  set found {}
  foreach name \$names {
    set found [concat \$found [get_pins -of_objects \$registers -filter "lib_pin_name == \$name"]]
  }
  return \$found
}

# The RX clocks share the checker's flip-flops, so rx_clk_0 stands for all of them.
set word [all_registers -clock clk]
set serial [all_registers -clock clk_ser]
set receive [all_registers -clock rx_clk_0]
set word_outputs [get_ports {bus_read_data[*] bus_refused train_status[*] pu[*] pd[*] refs[*] trims[*] strobe[*] \
                                cal[*] zq_*}]
puts "figure cells [llength [get_cells *]]"
puts "figure flip_flops [llength [all_registers]]"
puts "figure reset_flip_flops [llength [get_cells -filter "ref_name == DFFASRHQNx1_ASAP7_75t_R"]]"
puts "figure setup_clk [worst -from [get_clocks clk] -to [pins_named \$word D]]"
puts "figure setup_clk_outputs [worst -to \$word_outputs]"
puts "figure setup_clk_ser [worst -to [pins_named \$serial D]]"
puts "figure tx_outputs [worst -to [get_ports {tx_msb[*] tx_lsb[*]}]]"
puts "figure setup_rx_clk [worst -from [get_clocks rx_clk_0] -to [pins_named \$receive D]]"
puts "figure rx_between_clocks [worst -from [get_clocks rx_clk_1] -to [pins_named \$receive D]]"
puts "figure word_to_rx [worst -from [get_clocks {clk clk_ser}] -to [get_clocks rx_clk_0]]"
puts "figure rx_to_word [worst -from [get_clocks rx_clk_0] -to [get_clocks {clk clk_ser}]]"
puts "figure recovery_clk_ser [worst -to [pins_named \$serial {RESETN SETN}]]"
puts "figure recovery_rx_clk [worst -to [pins_named \$receive {RESETN SETN}]]"

report_checks -path_delay max -group_path_count 1 -format end -digits 1
report_checks -path_delay max -to [get_clocks clk] -digits 1 -fields {net}
report_checks -path_delay max -to [get_clocks clk_ser] -digits 1 -fields {net}
report_checks -path_delay max -to [get_clocks rx_clk_0] -digits 1 -fields {net}
report_checks -path_delay max -to [get_ports {tx_msb[*] tx_lsb[*]}] -format end -digits 1
exit
STA
DQ_FLOW_DIR=$flow_dir /usr/bin/time -f "sta cpu %U+%S s" sta -no_splash -threads 1 "$run/timing.tcl" > "$run/timing.log"
grep "^figure " "$run/timing.log"
