package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require rebar

# a cascode row of separate single-finger devices, each with its own
# source and gate track below the fingers
proc single_row {count {finger hvn_w10_l0p45}} {
    set units {}
    for {set index 0} {$index < $count} {incr index} {
        lappend units d$index 1
    }
    rebar::plan cascode [list finger $finger units $units]
}

proc lower_gap {tracks} {
    expr {-[lindex [dict get $tracks tracks [dict get $tracks bus]] 1]}
}

proc with_reach {reach script} {
    set saved $rebar::tie_reach
    set rebar::tie_reach $reach
    try {
        uplevel 1 $script
    } finally {
        set rebar::tie_reach $saved
    }
}

test rows-nmos-gap {the lower tie row of nine and ten single devices lies 19.4 um and 21.4 um below the fingers} -body {
    list [lower_gap [rebar::RowTracks [single_row 9]]] [lower_gap [rebar::RowTracks [single_row 10]]]
} -result {1940 2140}

test rows-nmos-near {nine devices keep the lower tie row alone} -body {
    dict get [rebar::RowTracks [single_row 9]] top_tie
} -result {}

test rows-nmos-far {ten devices get a tie row above their drain tracks} -body {
    dict get [rebar::RowTracks [single_row 10]] top_tie
} -result {2110 2170}

test rows-reach-limit {a lower tie row exactly at the reach is enough} -body {
    with_reach 2140 {dict get [rebar::RowTracks [single_row 10]] top_tie}
} -result {}

test rows-reach-over {a lower tie row 10 nm past the reach adds the upper one} -body {
    with_reach 2139 {dict get [rebar::RowTracks [single_row 10]] top_tie}
} -result {2110 2170}

test rows-upper-limit {an upper tie row exactly at the reach above the fingers passes} -body {
    with_reach 1110 {dict get [rebar::RowTracks [single_row 10]] top_tie}
} -result {2110 2170}

test rows-upper-over {an upper tie row past the reach as well fails} -body {
    with_reach 1109 {rebar::RowTracks [single_row 10]}
} -returnCodes error -result {the fingers of hvn_w10_l0p45 lie 21.4 um above the lower tie row and 11.1 um below an upper one, more than rule LU.b allows}

test rows-nmos-extent {the metal joining an upper p+ tie row widens the row by 0.4 um a side} -body {
    list [dict get [rebar::RowTracks [single_row 9]] margin] [dict get [rebar::RowTracks [single_row 10]] margin]
} -result {0 40}

test rows-pmos {a PMOS row has its upper tie row whatever its tracks} -body {
    dict get [rebar::RowTracks [rebar::plan pair {finger hvp_w10_l2 count 2}]] top_tie
} -result {1310 1370}

test rows-sink {of the sink's NMOS rows only the switch row needs the upper tie row} -body {
    set sink [rebar::netlist::read_table [file join $root sink4 sink4.cells]]
    set found {}
    dict for {name entry} $sink {
        lassign $entry family parameters
        if {$family ni {mirror_cc pair cascode}} continue
        set finger [rebar::leaf::finger [dict get $parameters finger]]
        if {[dict get $finger model] ne "sg13_hv_nmos"} continue
        if {[dict get [rebar::RowTracks [rebar::plan $family $parameters]] top_tie] ne ""} {
            lappend found $name
        }
    }
    set found
} -result sink4_switch_n

test rows-weak {the weak pull-up row is one finger between two dummies, 304.2 um long} -body {
    lassign [dict get [rebar::netlist::read_table [file join $root sink4 sink4.cells]] sink4_weak] family parameters
    set plan [rebar::plan $family $parameters]
    list [dict get $plan rows] [expr {[llength [lindex [dict get $plan rows] 0]] * [dict get [rebar::leaf::drawn hvp_w0p5_l100] pitch] / 100.0}]
} -result {{{dummy pull dummy}} 304.2}

cleanupTests
