# ----------------------------------------------------------------------------
# sar_calibration.sdc  timing of the calibration search
# ----------------------------------------------------------------------------
source /opt/signoff/sdc.tcl

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
create_clock -name clk -period 5.0 [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Strobe gate, found from the port back through any port buffer
proc strobe_gate_output {} {
    set pin [get_pins -quiet -of_objects [get_nets strobe] -filter "direction == output"]
    while {[llength $pin] == 1 && [string match "sg13g2_buf_*" [get_property [get_cells -of_objects $pin] ref_name]]} {
        set input [get_pins -of_objects [get_cells -of_objects $pin] -filter "direction == input"]
        set pin [get_pins -quiet -of_objects [get_nets -of_objects $input] -filter "direction == output"]
    }
    if {[llength $pin] != 1} { error "no single gate drives strobe" }
    return $pin
}
set strobe_gate [strobe_gate_output]

# strobe is searching AND NOT clk, so it rises on the falling edge of clk.
# The combinational clock on the gate keeps the timer from tracing strobe's
# latency through the searching register. The forwarded clock on the port is
# the edge that the comparator fires on.
create_generated_clock -name strobe_gate -source [get_ports clk] -combinational -invert $strobe_gate
create_generated_clock -name strobe -source $strobe_gate -master_clock strobe_gate -divide_by 1 [get_ports strobe]

# ----------------------------------------------------------------------------
# Derates and limits
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
set_max_fanout 8 [current_design]

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports rst_n]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports cmp]

# A level-shifter input and its wire take about 5 fF. strobe drives the
# comparator's tail and precharge gates, about 20 fF, over a longer wire.
set_load 0.005 [get_ports {trim[*] done cal_rst_n}]
set_load 0.025 [get_ports strobe]

# ----------------------------------------------------------------------------
# Port budgets
# ----------------------------------------------------------------------------
set outside [at_mean_arrival clk]

# cmp settles within 1.0 ns of strobe rising at the slow corner, the bar of
# the comparator's decision-time row in signoff/comparator.toml, and is
# sampled on the next rising edge of clk. The comparator's SR latch holds it
# while strobe is low, so it moves only after the next strobe rises, and the
# minimum takes no credit for the comparator's own delay.
set_input_delay -clock strobe -max 1.0 [get_ports cmp]
set_input_delay -clock strobe -min 0.0 [get_ports cmp]

# The outputs must settle within 1.5 ns of the rising edge, which leaves the
# level shifters and the trim DAC 1 ns before strobe fires on the falling
# edge. Nothing behind the level shifters is clocked, so the minimum only
# keeps the outputs from moving ahead of the edge.
set_output_delay {*}$outside -max 3.5 [get_ports {trim[*] done cal_rst_n}]
set_output_delay {*}$outside -min 0.0 [get_ports {trim[*] done cal_rst_n}]

# rst_n is asynchronous and reaches only the clear pins of the two-stage
# reset synchroniser, whose second stage re-times the release. Its recovery
# check against clk is replaced by a bound of half a period on the net, and
# its removal check is dropped.
set_input_delay {*}$outside 0.0 [get_ports rst_n]
set_max_delay 2.5 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
