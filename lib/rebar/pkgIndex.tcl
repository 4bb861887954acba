package ifneeded rebar 0.1 [list apply {{dir} {
    foreach part {pattern leaf plan netlist tile} {
        source [file join $dir $part.tcl]
    }
    foreach part [lsort [glob -nocomplain -directory $dir family_*.tcl check*.tcl]] {
        source $part
    }
    package provide rebar 0.1
}} $dir]
