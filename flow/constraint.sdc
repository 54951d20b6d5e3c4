# =============================================================================
# constraint.sdc  timing constraints of adc_logic
# =============================================================================

current_design adc_logic

# Logic clock
# CLKD is timed at the 20 MS/s stretch rate, which covers 10 MS/s too.
set clk_period 50.0
create_clock -name CLKD -period $clk_period [get_ports {din[0]}]

# Port names
set sleep [get_ports {din[1]}]
set decision_names {}
for {set bit 2} {$bit <= 16} {incr bit} {
    lappend decision_names "din\[$bit\]"
}
set decisions [get_ports $decision_names]

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Decision window
# Odd stages decide as PH1E falls, a quarter period before a rising CLKD
# edge, and even stages and the flash half a period later. Every decision
# therefore changes between a quarter and three quarters of a period after
# an edge. Delays count from CLKD at the port, where the macro times them.
set_input_delay -clock CLKD -min [expr {0.25 * $clk_period}] $decisions
set_input_delay -clock CLKD -max [expr {0.75 * $clk_period}] $decisions

# Sleep release
# PDS falls on the CLK edge that starts PH1, three quarters of a period
# before the first CLKD edge, so its recovery and removal are timed from a
# quarter period after an edge.
set_input_delay -clock CLKD [expr {0.25 * $clk_period}] $sleep

# PDS rises on any PD pulse, asynchronously to CLKD, and clears every
# register at once. Its rise is not timed.
set_false_path -rise_from $sleep

# Outputs
# A downstream register on CLKD gets half a period.
set_output_delay -clock CLKD -max [expr {0.5 * $clk_period}] [all_outputs]
set_output_delay -clock CLKD -min 0.0 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay
