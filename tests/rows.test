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

test rows-nmos-near {four devices keep the lower tie row alone, 19.4 um from their far end} -body {
    set tracks [rebar::RowTracks [single_row 4]]
    list [dict get $tracks over_tie] [expr {[lower_gap $tracks] + 1000}]
} -result {{} 1940}

test rows-nmos-far {five devices get a tie row over their fingers, under their drain tracks} -body {
    set tracks [rebar::RowTracks [single_row 5]]
    list [dict get $tracks over_tie] [lindex [dict get $tracks tracks DD0] 0]
} -result {{1110 1210} 1260}

test rows-reach-limit {a lower tie row that leaves the far end exactly at the reach is enough} -body {
    with_reach 1940 {dict get [rebar::RowTracks [single_row 4]] over_tie}
} -result {}

test rows-reach-over {10 nm past the reach adds the tie row over the fingers} -body {
    with_reach 1939 {dict get [rebar::RowTracks [single_row 4]] over_tie}
} -result {1110 1210}

test rows-upper-limit {ten devices 21.4 um above their bus are 11.1 um from a tie at most, exactly the reach} -body {
    with_reach 1110 {dict get [rebar::RowTracks [single_row 10]] over_tie}
} -result {1110 1210}

test rows-upper-over {a reach below that fails} -body {
    with_reach 1109 {rebar::RowTracks [single_row 10]}
} -returnCodes error -result {the fingers of hvn_w10_l0p45 lie 21.4 um above their tie row and 1.1 um below the upper one, so part of them lies 11.10 um from a tie, more than rule LU.b allows}

test rows-no-over-leaf {a finger whose tie strip has no tie row to lie over it fails when it needs one} -body {
    rebar::RowTracks [single_row 10 hvn_w10_l2]
} -returnCodes error -result {the fingers of hvn_w10_l2 reach 31.4 um from their tie row, more than rule LU.b allows, and ptap_row has no tie row to lie over them}

proc with_gap {gap script} {
    set saved $rebar::leaf::ties
    dict set rebar::leaf::ties ptap_over_2p17 gap $gap
    try {
        uplevel 1 $script
    } finally {
        set rebar::leaf::ties $saved
    }
}

test rows-gap-limit {a drain column exactly 0.18 um clear of the over tie's Metal1 on both sides is allowed} -body {
    with_gap {136 202} {dict get [rebar::RowTracks [single_row 5]] over_tie}
} -result {1110 1210}

foreach {side gap} {left {137 202} right {136 201}} {
    test rows-gap-$side "Metal1 10 nm closer to the drain column on the $side fails" -body {
        with_gap $gap {rebar::RowTracks [single_row 5]}
    } -returnCodes error -result {ptap_over_2p17 leaves no room for the drain columns of hvn_w10_l0p45}
}

test rows-nmos-extent {the metal joining an upper p+ tie row widens the row by 0.4 um a side} -body {
    list [dict get [rebar::RowTracks [single_row 4]] margin] [dict get [rebar::RowTracks [single_row 5]] margin]
} -result {0 40}

test rows-farthest-middle {between two tie rows the farthest part lies where both are equally far} -body {
    list [rebar::Farthest 300 100 1000] [rebar::Farthest 100 300 1000]
} -result {700.0 700.0}

test rows-farthest-end {a tie row far off leaves the far end nearest the other} -body {
    list [rebar::Farthest 2140 110 1000] [rebar::Farthest 110 2140 1000]
} -result {1110.0 1110.0}

test rows-farthest-alone {with no upper tie row the top of the finger is farthest} -body {
    rebar::Farthest 240 {} 2000
} -result 2240.0

# a w20 mirror array of three rows
proc array_plan {} {
    rebar::plan mirror_cc {finger hvn_w20_l4 rows 3 units {ref 1 a 4 b 4}}
}

test rows-array-closing {a w20 array gets a closing tie row where a fourth row's bus would lie} -body {
    set tracks [rebar::RowTracks [array_plan]]
    list [dict get $tracks over_tie] [dict get $tracks closing_tie] \
        [expr {[dict get $tracks row_pitch] + [lindex [dict get $tracks tracks VSS] 1]}]
} -result {{} {2650 2710} 2710}

test rows-array-limit {each row of it lies 14.45 um from a tie at most, exactly the reach} -body {
    with_reach 1445 {dict get [rebar::RowTracks [array_plan]] closing_tie}
} -result {2650 2710}

test rows-array-over {a reach below that fails} -body {
    with_reach 1444 {rebar::RowTracks [array_plan]}
} -returnCodes error -result {the fingers of hvn_w20_l4 lie 2.4 um above their tie row and 6.5 um below the upper one, so part of them lies 14.45 um from a tie, more than rule LU.b allows}

test rows-pmos {a PMOS row has its upper tie row whatever its tracks} -body {
    dict get [rebar::RowTracks [rebar::plan pair {finger hvp_w10_l2 count 2}]] top_tie
} -result {1310 1370}

test rows-sink {the sink's NMOS rows that need a second tie row, over the fingers or over the top row} -body {
    set sink [rebar::netlist::read_table [file join $root sink4 sink4.cells]]
    set found {}
    dict for {name entry} $sink {
        lassign $entry family parameters
        if {$family ni {mirror_cc pair cascode}} continue
        set finger [rebar::leaf::finger [dict get $parameters finger]]
        if {[dict get $finger model] ne "sg13_hv_nmos"} continue
        set tracks [rebar::RowTracks [rebar::plan $family $parameters]]
        foreach kind {over_tie closing_tie} {
            if {[dict get $tracks $kind] ne ""} {
                lappend found $name $kind
            }
        }
    }
    set found
} -result {sink4_array closing_tie sink4_cascodes over_tie sink4_amp_n over_tie sink4_ar_n over_tie sink4_bias_n over_tie sink4_switch_n over_tie}

test rows-weak {the weak pull-up row is one finger between two dummies, 304.2 um long} -body {
    lassign [dict get [rebar::netlist::read_table [file join $root sink4 sink4.cells]] sink4_weak] family parameters
    set plan [rebar::plan $family $parameters]
    list [dict get $plan rows] [expr {[llength [lindex [dict get $plan rows] 0]] * [dict get [rebar::leaf::drawn hvp_w0p5_l100] pitch] / 100.0}]
} -result {{{dummy pull dummy}} 304.2}

# tracks of a cascode row that carries a given current
proc carry_heights {current} {
    set plan [rebar::plan cascode [list finger hvn_w10_l0p45 units {a 6 b 6} current $current]]
    set tracks [dict get [rebar::RowTracks $plan] tracks]
    lmap net {DA DB SA SB GA} {
        lassign [dict get $tracks $net] low high
        expr {$high - $low}
    }
}

test rows-current-none {without a current, six units a net keep 1.5 um tracks} -body {
    set tracks [dict get [rebar::RowTracks [rebar::plan cascode {finger hvn_w10_l0p45 units {a 6 b 6}}]] tracks]
    lmap net {DA SA} {expr {[lindex [dict get $tracks $net] 1] - [lindex [dict get $tracks $net] 0]}}
} -result {150 150}

test rows-current-sized {2 mA gives drain and source tracks 3 um tall and leaves the gates alone} -body {
    carry_heights 2
} -result {300 300 300 300 50}

test rows-current-past {just past 2 mA the tracks grow by one 10 nm step} -body {
    carry_heights 2.001
} -result {310 310 310 310 50}

test rows-current-small {a current below what the units ask for keeps the units' height} -body {
    carry_heights 0.99
} -result {150 150 150 150 50}

test rows-current-zero {a current of zero fails} -body {
    carry_heights 0
} -returnCodes error -result {a cascode's current is a number of mA above zero, not "0"}

test rows-current-garbled {a current that is no number fails} -body {
    carry_heights 2mA
} -returnCodes error -result {a cascode's current is a number of mA above zero, not "2mA"}

test rows-current-key {a cascode takes no other key} -body {
    rebar::plan cascode {finger hvn_w10_l0p45 units {a 6} amps 2}
} -returnCodes error -result {a cascode takes finger, units, not "amps"}

test rows-current-other {a pair takes no current} -body {
    rebar::plan pair {finger hvn_w10_l0p45 count 2 current 2}
} -returnCodes error -result {a pair takes count, finger, not "current"}

cleanupTests
