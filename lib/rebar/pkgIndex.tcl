package ifneeded rebar 0.1 [list apply {{dir} {
    foreach part {pattern leaf plan netlist} {
        source [file join $dir $part.tcl]
    }
    if {[info commands ::magic::box] ne "" || [info commands box] ne ""} {
        source [file join $dir tile.tcl]
    }
    package provide rebar 0.1
}} $dir]
