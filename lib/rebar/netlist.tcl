namespace eval rebar::netlist {}

# LVS netlist of one tiled cell, from its plan alone
proc rebar::netlist::cell {name plan} {
    set lines [list ".subckt $name [join [dict get $plan ports]]"]
    foreach device [dict get $plan devices] {
        lassign $device instance model terminals size
        lappend lines "X$instance [join $terminals] $model $size"
    }
    lappend lines .ends
    return [join $lines \n]\n
}

# size tables: name {family parameters}, in order, over one or more files
proc rebar::netlist::read_table {paths} {
    set table {}
    foreach path $paths {
        set channel [open $path]
        set text [read $channel]
        close $channel
        set before [dict size $table]
        foreach line [split $text \n] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} {
                continue
            }
            if {[catch {llength $line} words] || $words != 3} {
                error "$path: a line needs a cell name, a family and parameters, got \"$line\""
            }
            lassign $line cell family parameters
            if {[dict exists $table $cell]} {
                error "$path: $cell is given twice"
            }
            dict set table $cell [list $family $parameters]
        }
        if {[dict size $table] == $before} {
            error "$path holds no cell"
        }
    }
    return $table
}
