# Times each vector of $::env(VECTORS) through $::env(TOP), holding its other inputs by case analysis.
# A vector line reads: name input edge output output_edge, then each held input port and its value.

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(TOP)
# The SDC gives its values in ns and pF, and OpenSTA reads them in the Liberty's units.
# set_units warns when those differ, and the report reader fails on the warning.
set_units -time ns -capacitance pF
read_sdc $::env(SDC)
# a second session times the SDF that the first wrote
if {[info exists ::env(SDF)]} {
    read_sdf $::env(SDF)
}
report_units

# A pattern that matches a neighbour or a whole bus would time some other path, so match the name exactly.
proc port {name direction} {
    set found [get_ports -quiet $name]
    if {[llength $found] != 1 || [get_full_name $found] ne $name} {
        error "no port $name in $::env(TOP)"
    }
    if {[get_property $found direction] ne $direction} {
        error "port $name of $::env(TOP) is not an $direction"
    }
    return $found
}

set inputs {}
foreach port [all_inputs] {
    lappend inputs [get_full_name $port]
}
set inputs [lsort $inputs]
set seen [dict create]
set count 0

set vectors [open $::env(VECTORS)]
while {[gets $vectors line] >= 0} {
    set fields [regexp -all -inline {\S+} $line]
    lassign $fields name input edge output output_edge
    set held [lrange $fields 5 end]
    if {[llength $fields] < 5 || [llength $held] % 2 != 0
        || $edge ni {rise fall} || $output_edge ni {rise fall}} {
        error "cannot read vector line: $line"
    }
    if {[dict exists $seen $name]} {
        error "vector $name is given twice"
    }
    dict set seen $name 1

    # every other input held once
    set pins [dict keys $held]
    if {[llength $pins] != [llength $held] / 2} {
        error "vector $name holds an input twice"
    }
    if {[lsort [concat $input $pins]] ne $inputs} {
        error "vector $name toggles $input and holds [join $pins], not the inputs [join $inputs] of $::env(TOP)"
    }

    dict for {pin value} $held {
        if {$value ni {0 1}} {
            error "vector $name holds $pin at $value, not 0 or 1"
        }
    }
    set from [port $input input]
    set to [port $output output]

    puts "vector $name"
    dict for {pin value} $held {
        set_case_analysis $value [port $pin input]
    }
    # OpenSTA 3.1.0 merges into each pin the worst slew of every arc that reaches it, also from side inputs
    # that the case analysis holds or that toggle in the same vector. On a2 rise to lt, o211ai_1 A1 to Y
    # put its 96 ps slew on a B1 to Y edge whose own slew is 49 ps. So the path is timed path-based. The
    # held inputs are disabled, the path is found, the other inputs of each cell on it are disabled too,
    # and the path is reported again. OpenSTA keeps its old slews after set_disable_timing unless the
    # delays are invalidated.
    set disabled {}
    foreach pin [get_pins -quiet -of_objects [get_cells -quiet *]] {
        if {[get_property $pin direction] eq "input" && [sta::pin_sim_logic_value $pin] in {0 1}} {
            dict set disabled [get_full_name $pin] $pin
        }
    }
    if {[dict size $disabled] > 0} {
        set_disable_timing [dict values $disabled]
    }
    sta::delays_invalid
    foreach end [find_timing_paths -unconstrained -path_delay max -${edge}_from $from -${output_edge}_to $to] {
        foreach point [get_property $end points] {
            set pin [get_property $point pin]
            if {[get_property $pin is_port] || [get_property $pin direction] ne "input"} {
                continue
            }
            foreach other [get_pins -of_objects [get_cells -of_objects $pin] -filter "direction == input"] {
                set other_name [get_full_name $other]
                if {$other_name ne [get_full_name $pin] && ![dict exists $disabled $other_name]} {
                    dict set disabled $other_name $other
                    set_disable_timing $other
                }
            }
        }
    }
    sta::delays_invalid
    report_checks -unconstrained -path_delay max \
        -${edge}_from $from -${output_edge}_to $to \
        -fields {slew capacitance input_pin} -digits 6 -no_line_splits
    if {[dict size $disabled] > 0} {
        unset_disable_timing [dict values $disabled]
    }
    dict for {pin value} $held {
        unset_case_analysis [port $pin input]
    }
    incr count
}
close $vectors

if {$count == 0} {
    error "no vector in $::env(VECTORS)"
}
puts "vectors reported $count"
