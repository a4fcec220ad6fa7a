# -----------------------------------------------------------------------------
# sta.tcl  routed timing and power of rdctl at one corner
# -----------------------------------------------------------------------------

foreach name {FLOW_ODB FLOW_LIB FLOW_SDC FLOW_RCX_RULES FLOW_HIGH_PERCENT FLOW_FIGURES} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
}

# =============================================================================
# Design and parasitics
# =============================================================================

read_db      $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)

set clock_high_percent $::env(FLOW_HIGH_PERCENT)
read_sdc $::env(FLOW_SDC)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
set_propagated_clock [all_clocks]

set figures [open $::env(FLOW_FIGURES) w]

proc figure {name value} {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        error "$name has no finite value ($value)"
    }
    puts $::figures [format "%s = %.4f" $name $value]
}

# =============================================================================
# Slack with the constraint's derate
# =============================================================================

figure setup_slack_ns [sta::worst_slack -max]
figure hold_slack_ns  [sta::worst_slack -min]

report_checks -path_delay max -group_path_count 10 -format end
report_checks -path_delay min -group_path_count 10 -format end
report_checks -path_delay max -fields {slew cap fanout}
report_checks -path_delay min -fields {slew cap fanout}

# =============================================================================
# Clock to output, nominal
# =============================================================================
# The figure replaces the nominal Liberty sum in the co-simulation bridge, so
# the derate is taken off first.

set_timing_derate -early 1.0
set_timing_derate -late  1.0

set control_outputs {
    PCH_B RWL_EN SAE_EN SEL0 EN0A EN0B EN1A EN1B WEN WWL_EN READY
    RA_Q[*] WA_Q[*] DIN_Q[*]
}

set clock_to_output 0.0
set output_count 0
foreach port [get_ports $control_outputs] {
    set path [lindex [find_timing_paths -to $port -path_delay max] 0]
    if {$path eq ""} {
        error "no timed path to [get_full_name $port]"
    }
    set arrival [get_property [lindex [get_property $path points] end] arrival]
    set clock_to_output [expr {max($clock_to_output, $arrival)}]
    incr output_count
}
if {$output_count != 41} {
    error "found $output_count control outputs, expected 41"
}
figure clk_to_out_ns $clock_to_output

# =============================================================================
# Supply current
# =============================================================================
# Activity of back-to-back accesses, each a read and a write over four CLK
# periods with RE and WE held high. Sequencing flip-flops toggle twice per
# access, and address, data and sector flip-flops take a random new value
# once per access. Transitions are counted per CLK period.
#
# | Flip-flops                                 | Activity | Reason                    |
# |--------------------------------------------|----------|---------------------------|
# | phase0 phase1 phase2 READY PCH_B RWL_EN    | 0.5      | one pulse per access      |
# | SAE_EN WEN WWL_EN                          | 0.5      | one pulse per access      |
# | RA_Q WA_Q DIN_Q SEL0 EN0A EN0B EN1A EN1B   | 0.125    | half the bits per access  |
# | reset_sync we_q                            | 0        | held high                 |

if {[info exists ::env(FLOW_SUPPLY_V)] && $::env(FLOW_SUPPLY_V) ne ""} {
    set activity_table {
        phase0 0.5  phase1 0.5  phase2 0.5  READY 0.5  PCH_B 0.5
        RWL_EN 0.5  SAE_EN 0.5  WEN 0.5  WWL_EN 0.5
        RA_Q 0.125  WA_Q 0.125  DIN_Q 0.125
        SEL0 0.125  EN0A 0.125  EN0B 0.125  EN1A 0.125  EN1B 0.125
        reset_sync 0  we_q 0
    }

    set_power_activity -input_ports {RA[*] WA[*] DIN[*]} -activity 0.125
    set_power_activity -input_ports {RE WE RST_N} -activity 0 -duty 1
    set_power_activity -input_ports {SKEW[*]} -activity 0

    foreach register [all_registers -cells] {
        set register_name [get_full_name $register]
        regsub {(\[[0-9]+\])?(\$.*|_copy)$} $register_name {} signal
        if {![dict exists $activity_table $signal]} {
            error "no activity for flip-flop $register_name"
        }
        set activity [dict get $activity_table $signal]
        set duty [expr {$activity == 0 ? 1.0 : 0.5}]
        set output_pins [get_pins -of_objects $register -filter "direction==output"]
        set_power_activity -pins $output_pins -activity $activity -duty $duty
    }

    set total_power [lindex [sta::design_power [sta::cmd_scene]] 3]
    figure current_ma [expr {1000.0 * $total_power / $::env(FLOW_SUPPLY_V)}]
    report_power
}

close $figures
