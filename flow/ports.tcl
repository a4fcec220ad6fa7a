# -----------------------------------------------------------------------------
# ports.tcl  output nets kept to their own flip-flop
# -----------------------------------------------------------------------------
# A buffer between a flip-flop and its port costs about 0.3 ns against the
# 1.6 ns output bound. Synthesis merges the RWL_EN and SAE_EN flip-flops,
# which have the same input, and drives SAE_EN through a buffer, and the
# placer's buffering puts READY behind a buffer that it shares with the start
# logic of every register. Each such buffer is replaced by a copy of the
# flip-flop, placed on it. Where a flip-flop then has more than one load
# besides its port, those loads are moved behind a buffer of their own.

set control_outputs {
    PCH_B RWL_EN SAE_EN SEL0 EN0A EN0B EN1A EN1B WEN WWL_EN READY
    RA_Q[*] WA_Q[*] DIN_Q[*]
}

proc port_net {port} {
    set bterm [[ord::get_db_block] findBTerm [get_full_name $port]]
    return [get_nets [[$bterm getNet] getName]]
}

proc copy_register {register buffer port} {
    set block [ord::get_db_block]
    set original [sta::sta_to_db_inst $register]
    set passing [sta::sta_to_db_inst $buffer]
    set net [[$passing findITerm X] getNet]
    set copy [odb::dbInst_create $block [$original getMaster] "[get_full_name $port]_copy"]
    foreach iterm [$original getITerms] {
        set input [$iterm getNet]
        if {$input ne "NULL" && ![$iterm isOutputSignal]} {
            [$copy findITerm [[$iterm getMTerm] getName]] connect $input
        }
    }
    $copy setLocation {*}[$passing getLocation]
    $copy setPlacementStatus PLACED
    odb::dbInst_destroy $passing
    [$copy findITerm Q] connect $net
}

proc driver_of {net} {
    set drivers [get_pins -quiet -of_objects $net -filter "direction==output"]
    if {[llength $drivers] != 1} {
        return ""
    }
    return [get_cells -of_objects $drivers]
}

proc is_register {cell} {
    return [expr {$cell ne "" && [string match *__df* [get_property $cell ref_name]]}]
}

foreach port [get_ports $control_outputs] {
    set buffer [driver_of [port_net $port]]
    if {$buffer eq "" || ![string match *__buf_* [get_property $buffer ref_name]]} {
        continue
    }
    set input [get_pins -of_objects $buffer -filter "direction==input"]
    set register [driver_of [get_nets -of_objects $input]]
    if {[is_register $register]} {
        copy_register $register $buffer $port
    }
}
global_connect

set split_count 0
foreach port [get_ports $control_outputs] {
    set net [port_net $port]
    if {![is_register [driver_of $net]]} {
        continue
    }

    set other_loads {}
    foreach load [get_pins -quiet -of_objects $net -filter "direction==input"] {
        set outputs [get_pins -of_objects [get_cells -of_objects $load] -filter "direction==output"]
        set drives_port 0
        foreach output $outputs {
            set bterms [[sta::sta_to_db_net [get_nets -of_objects $output]] getBTerms]
            if {$bterms ne ""} {
                set drives_port 1
            }
        }
        if {!$drives_port} {
            lappend other_loads $load
        }
    }

    if {[llength $other_loads] > 1} {
        insert_buffer -buffer_cell sky130_fd_sc_hd__buf_2 -net $net -load_pins $other_loads \
            -buffer_name port_split$split_count -net_name port_split_net$split_count
        incr split_count
    }
}
