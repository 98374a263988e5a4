read_db $::env(ERIPS_RESULTS)/6_final.odb
foreach library $::env(ERIPS_LIBERTY) {
    read_liberty $library
}
set ::clock_tree_built 1
read_sdc $::env(ERIPS_SDC)
read_spef $::env(ERIPS_RESULTS)/6_final.spef

if {![check_setup -verbose]} {
    error "check_setup: the constraints leave part of the block untimed"
}

# WORST ARRIVALS
# Register inputs whose every startpoint is a register clock pin, so that each arrival is made of
# delays alone, which a derate scales as a whole. Paths from ports start at an external delay,
# which no derate scales.
proc register_data_pins {} {
    set clock_pins [lmap pin [all_registers -clock_pins] {get_full_name $pin}]
    set found {}
    foreach pin [all_registers -data_pins] {
        set starts [lmap start [get_fanin -to $pin -startpoints_only -flat] {get_full_name $start}]
        if {![llength $starts]} continue
        set internal 1
        foreach start $starts {
            if {$start ni $clock_pins} { set internal 0; break }
        }
        if {$internal} { lappend found $pin }
    }
    return $found
}

# Asking for a slack makes OpenSTA search the arrivals first.
proc worst_arrivals {pins side} {
    worst_slack -max
    worst_slack -min
    set found {}
    foreach pin $pins {
        set path [sta::vertex_worst_arrival_path [lindex [$pin vertices] 0] $side]
        if {$path eq "NULL"} { error "no $side arrival at [get_full_name $pin]" }
        dict set found [get_full_name $pin] [$path arrival]
    }
    return $found
}

# SLACK AND ELECTRICAL LIMITS
# The fanout count crashes OpenROAD (CheckFanouts::check) unless a fanout report has run first.
set setup_slack [worst_slack -max]
set hold_slack [worst_slack -min]
report_check_types -max_slew -max_capacitance -max_fanout -violators
set slew [sta::max_slew_violation_count]
set capacitance [sta::max_capacitance_violation_count]
set fanout [sta::max_fanout_violation_count]
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

# DERATE READ BACK
# Arrivals with the constraints' derates against the same arrivals with none: the smallest
# stretch of a late arrival and shrink of an early one are the derates that the timing used.
set pins [register_data_pins]
if {![llength $pins]} { error "no register input is reached from registers alone" }
set late [worst_arrivals $pins max]
set early [worst_arrivals $pins min]
unset_timing_derate
set late_bare [worst_arrivals $pins max]
set early_bare [worst_arrivals $pins min]

set late_derate Inf
set early_derate Inf
foreach pin [dict keys $late] {
    set late_derate [expr {min($late_derate, [dict get $late $pin] / [dict get $late_bare $pin] - 1)}]
    set early_derate [expr {min($early_derate, 1 - [dict get $early $pin] / [dict get $early_bare $pin])}]
}

# RESULTS
set out [open $::env(ERIPS_STA_OUT) w]
puts $out "corner = $::env(ERIPS_CORNER)"
puts $out [format "setup_slack = %.6f" $setup_slack]
puts $out [format "hold_slack = %.6f" $hold_slack]
puts $out [format "late_derate = %.6f" [expr {100 * $late_derate}]]
puts $out [format "early_derate = %.6f" [expr {100 * $early_derate}]]
puts $out "derated_pins = [llength $pins]"
puts $out "max_slew_violations = $slew"
puts $out "max_capacitance_violations = $capacitance"
puts $out "max_fanout_violations = $fanout"
close $out
