# -----------------------------------------------------------------------------
# constraint.sdc  timing constraints of the rdctl controller
# -----------------------------------------------------------------------------

# =============================================================================
# Clock
# =============================================================================
# The high time may lie anywhere from 45% to 55% of the period. A timing
# session sets clock_high_percent before reading this file to pick one limit.
# Every flip-flop here and the row path's clock gate act on the rising edge,
# so the high time moves no setup or hold check, and both limits are timed.

if {![info exists clock_high_percent]} {
    set clock_high_percent 55
}

set clock_period 2.5
set clock_high   [expr {$clock_period * $clock_high_percent / 100.0}]

create_clock -name CLK -period $clock_period -waveform [list 0 $clock_high] [get_ports CLK]
set_input_transition 0.15 [get_ports CLK]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# =============================================================================
# Inputs
# =============================================================================
# The requests come from the user's flip-flops on the same CLK and must be
# valid 1.0 ns after the CLK pin edge, because the request gates the loading
# of about 30 flip-flops. They must hold 0.1 ns past the edge. A user's
# flip-flop alone takes 0.26 ns from clock to output at ff_100C_1v95, so its
# clock may run up to 0.16 ns ahead of this CLK pin.

set user_inputs [get_ports {RE RA[*] WE WA[*] DIN[*] SKEW[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__dfxtp_1 -from_pin CLK -pin Q [get_ports {RST_N RE RA[*] WE WA[*] DIN[*] SKEW[*]}]
set_input_delay -clock CLK -max 1.0 $user_inputs
set_input_delay -clock CLK -min 0.1 $user_inputs

# RST_N is asserted asynchronously and released through the two-stage
# synchroniser, so its own timing is left out.
set_false_path -from [get_ports RST_N]

# =============================================================================
# Outputs
# =============================================================================
# Every control output must move within 1.6 ns of the CLK pin. The Liberty
# estimate at ss_n40C_1v60 is 1.53 ns, and the read access budget at ss_cold
# has no room for more, so the output delay is the rest of the period.

set output_limit 1.6

set row_inputs    [get_ports {RA_Q[*] WA_Q[*] DIN_Q[*] READY}]
set column_inputs [get_ports {PCH_B SEL0 EN0A EN0B EN1A EN1B WEN WWL_EN}]
set gate_inputs   [get_ports {RWL_EN SAE_EN}]
set control_outputs [concat $row_inputs $column_inputs $gate_inputs]

# loads, kit input and 15 fF of wire
set_load 0.0169 $row_inputs
set_load 0.0175 $column_inputs
set_load 0.0169 $gate_inputs

set_output_delay -clock CLK -max [expr {$clock_period - $output_limit}] $control_outputs
set_output_delay -clock CLK -min 0.0 $control_outputs

# The row path's clock gate is clocked through a clkbuf_8 (0.29 ns at
# ss_n40C_1v60) and closes on each rising edge, so SAE_EN, and RWL_EN beside
# it, must hold that long past the CLK pin edge.
set_output_delay -clock CLK -min -0.3 $gate_inputs
