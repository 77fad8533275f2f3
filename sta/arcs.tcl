# Arc report of every instance, shared by write_sdf.tcl and dcalc.tcl

# find the SDF condition of an edge
# An edge does not give its Liberty arc set, so the cell's arc sets of the same pins, role and
# when are searched, and they must agree.
proc edge_sdf_cond {cell from to edge} {
    set found {}
    foreach arc_set [$cell timing_arc_sets] {
        if {[[$arc_set from] name] eq $from && [[$arc_set to] name] eq $to
            && [$arc_set role] eq [$edge role] && [$arc_set when] eq [$edge cond]} {
            lappend found [$arc_set sdf_cond]
        }
    }
    set found [lsort -unique $found]
    if {[llength $found] != 1} {
        error "edge $from -> $to [$edge role] when {[$edge cond]} matches [llength $found] SDF conditions"
    }
    return [lindex $found 0]
}

# list the edges between two pins
# The order is that of report_dcalc, which walks the same vertices and edges.
proc pin_edges {from_pin to_pin} {
    set edges {}
    set targets [$to_pin vertices]
    foreach from_vertex [$from_pin vertices] {
        set iterator [$from_vertex out_edge_iterator]
        while {[$iterator has_next]} {
            set edge [$iterator next]
            if {[$edge role] ne "wire" && [lsearch -exact $targets [$edge to]] >= 0} {
                lappend edges $edge
            }
        }
        $iterator finish
    }
    return $edges
}

# report every arc of every instance, in both analyses, to a file
proc report_arcs {report} {
    sta::redirect_file_begin $report
    sta::report_line "units"
    report_units
    set paths 0
    foreach instance [get_cells *] {
        set name [get_full_name $instance]
        set cell [$instance liberty_cell]
        sta::report_line "instance $name [get_name $cell]"
        foreach from_pin [get_pins -of_objects $instance] {
            if {[get_property $from_pin direction] ne "input"} {
                continue
            }
            foreach to_pin [get_pins -of_objects $instance] {
                set edges [pin_edges $from_pin $to_pin]
                if {$edges eq {}} {
                    continue
                }
                set from [get_name [$from_pin port]]
                set to [get_name [$to_pin port]]
                foreach analysis {min max} {
                    sta::report_line "path $name $from $to $analysis"
                    foreach edge $edges {
                        set sdf_cond [edge_sdf_cond $cell $from $to $edge]
                        sta::report_line "edge [$edge role] | [$edge sense] | when [$edge cond] | sdf_cond $sdf_cond"
                    }
                    report_dcalc -from [get_full_name $from_pin] -to [get_full_name $to_pin] -$analysis -digits 6
                }
                incr paths
            }
        }
    }
    sta::report_line "end of report, $paths paths"
    sta::redirect_file_end
    return $paths
}
