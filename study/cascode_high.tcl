set here [file dirname [file normalize [info script]]]
source [file join $here ngspice.tcl]

set options [study::arguments {
    netlist build/spice/sink4.spice
    candidates all
    report build/study/cascode_high.txt
} $argv]
dict with options {}

# candidates: fingers a channel, finger W and L in um, arrangement
# single: one device a finger, bulk at VSS
# source_bulk: as single, bulk on the source (needs an isolated p-well)
# stack_gate: two devices in series a finger, both gates on the amplifier
# stack_vdd: two devices in series a finger, the upper gate at VDD
set all {
    base        {6 10 0.45 single}
    source_bulk {6 10 0.45 source_bulk}
    long_1u     {12 10 1.0 single}
    long_2u     {24 10 2.0 single}
    stack_gate  {12 10 0.45 stack_gate}
    stack_vdd   {12 10 0.45 stack_vdd}
}
if {$candidates eq "all"} {set candidates [dict keys $all]}

proc cascodes {fingers width length arrangement} {
    set text ".subckt sink4_cascodes DA GA SA DB GB SB DC GC SC DD GD SD VSS TOP\n"
    set size "w=${width}u l=${length}u ng=1 m=$fingers"
    foreach channel {A B C D} {
        set d D$channel
        set g G$channel
        set s S$channel
        switch $arrangement {
            single {append text "XL$channel $d $g $s VSS sg13_hv_nmos $size\n"}
            source_bulk {append text "XL$channel $d $g $s $s sg13_hv_nmos $size\n"}
            stack_gate - stack_vdd {
                set upper [expr {$arrangement eq "stack_gate" ? $g : "TOP"}]
                append text "XL$channel M$channel $g $s VSS sg13_hv_nmos $size\n"
                append text "XU$channel $d $upper M$channel VSS sg13_hv_nmos $size\n"
            }
        }
    }
    append text ".ends\n"
}

# the netlist with its cascodes replaced and VDD taken to their TOP port
proc variant {netlist name subckt} {
    set path [file join $::study::build cascode_high $name.spice]
    study::write $path [study::replace_cascodes $netlist $subckt]
    return $path
}

# a sink4 bench at one point, its printed figures as a dict
proc bench {deck cells corner temperature vdd} {
    set sections [dict get {
        tt {mos_tt res_typ cap_typ} ss {mos_ss res_wcs cap_wcs} ff {mos_ff res_bcs cap_bcs}
    } $corner]
    lassign $sections mos res cap
    set handle [open [file join $::study::root bench sink4 $deck.sp]]
    set lines [split [read $handle] \n]
    close $handle
    set head [list [lindex $lines 0] \
        ".lib cornerMOShv.lib $mos" ".lib cornerMOSlv.lib $mos" ".lib cornerRES.lib $res" \
        ".lib cornerCAP.lib $cap" ".temp $temperature" ".param vdd=$vdd" ".include $cells"]
    set name [file rootname [file tail $cells]]_${deck}_${corner}_${temperature}_$vdd
    set printed [study::run cascode_high/$name [join [concat $head [lrange $lines 1 end]] \n]\n]
    set values {}
    foreach line $printed {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> key value]} {dict set values $key $value}
    }
    return $values
}

set ::env(ROOT) $::study::root
set ratio_points {{tt 27 3.3} {tt -40 3.3} {ss -40 2.7} {ff -40 3.6}}
set text "[study::command cascode_high.tcl $argv]\n"
append text "commit [exec git -C $::study::root rev-parse --short HEAD]\n"
append text "netlist $netlist, cascodes replaced; ratio from bench/sink4/mc.sp without mismatch,\n"
append text "compliance from bench/sink4/compliance.sp; figures in %\n\n"
append text [format "%-12s %-24s" candidate cascode]
foreach point $ratio_points {append text [format " %17s" [join $point /]]}
append text [format " %17s\n" "ss/125/2.7"]
append text [format "%-12s %-24s" "" ""]
foreach point $ratio_points {append text [format " %8s %8s" 1V 3.3V]}
append text [format " %8s %8s\n" compl 0.35V]

foreach candidate $candidates {
    if {![dict exists $all $candidate]} {study::fail "unknown candidate $candidate"}
    lassign [dict get $all $candidate] fingers width length arrangement
    set cells [variant $netlist $candidate [cascodes $fingers $width $length $arrangement]]
    set size [format "%d x %g/%g %s" $fingers $width $length $arrangement]
    append text [format "%-12s %-24s" $candidate $size]
    foreach point $ratio_points {
        set values [bench mc $cells {*}$point]
        append text [format " %8.4f %8.4f" [study::value $values ratio_error_pct] \
            [study::value $values ratio_error_high_pct]]
    }
    set values [bench compliance $cells ss 125 2.7]
    set low [bench mc $cells ss 125 2.7]
    append text [format " %8.4f %8.4f\n" [study::value $values error_pct] \
        [study::value $low ratio_error_low_pct]]
}
study::report $report $text
