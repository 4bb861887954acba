package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require rebar

proc devices {text} {
    lmap line [split $text \n] {
        if {![string match X* $line]} continue
        lrange $line 1 4
    }
}

proc sizes {text} {
    lsort -unique [lmap line [split $text \n] {
        if {![string match X* $line]} continue
        lrange $line 5 end
    }]
}

set table [rebar::netlist::read_table [file join $root cells rebar.cells]]
proc netlist {name} {
    global table
    lassign [dict get $table $name] family parameters
    rebar::netlist::cell $name [rebar::plan $family $parameters]
}

test table-names {the table holds the mirrors and pairs} -body {
    dict keys $table
} -result {mirror_ic_s mirror_ic_m mirror_ic_l pair_s pair_m pair_l mirror_cc_s mirror_cc_m mirror_cc_l}

foreach {name ports outputs references dummies} {
    mirror_ic_s {DREF DOUT G VSS} 4 1 2
    mirror_ic_m {DREF DOUT G VSS} 8 1 2
    mirror_ic_l {DREF DOUT G VSS} 16 1 2
} {
    test $name-ports "$name port order" -body {
        lrange [lindex [split [netlist $name] \n] 0] 2 end
    } -result $ports
    test $name-devices "$name units by terminal" -body {
        set found [devices [netlist $name]]
        list [llength [lsearch -all -exact $found {DOUT G VSS VSS}]] \
            [llength [lsearch -all -exact $found {DREF G VSS VSS}]] \
            [llength [lsearch -all -exact $found {VSS VSS VSS VSS}]] [llength $found]
    } -result [list $outputs $references $dummies [expr {$outputs + $references + $dummies}]]
    test $name-sizes "$name every device is the unit finger" -body {
        sizes [netlist $name]
    } -result {{sg13_hv_nmos w=10u l=2u ng=1 m=1}}
}

foreach {name count} {pair_s 2 pair_m 4 pair_l 8} {
    test $name-ports "$name port order" -body {
        lrange [lindex [split [netlist $name] \n] 0] 2 end
    } -result {DA DB GA GB VSS}
    test $name-devices "$name units by terminal" -body {
        set found [devices [netlist $name]]
        list [llength [lsearch -all -exact $found {DA GA VSS VSS}]] \
            [llength [lsearch -all -exact $found {DB GB VSS VSS}]] \
            [llength [lsearch -all -exact $found {VSS VSS VSS VSS}]]
    } -result [list $count $count 2]
}

foreach {name ports outputs units} {
    mirror_cc_s {DREF DA DB G VSS} {DA DB} 4
    mirror_cc_m {DREF DA DB DC DD G VSS} {DA DB DC DD} 6
    mirror_cc_l {DREF DA DB DC DD G VSS} {DA DB DC DD} 16
} {
    test $name-ports "$name port order" -body {
        lrange [lindex [split [netlist $name] \n] 0] 2 end
    } -result $ports
    test $name-devices "$name units of each output, the reference and the dummies" -body {
        set found [devices [netlist $name]]
        set counts {}
        foreach output $outputs {
            lappend counts [llength [lsearch -all -exact $found [list $output G VSS VSS]]]
        }
        list $counts [llength [lsearch -all -exact $found {DREF G VSS VSS}]] \
            [llength [lsearch -all -exact $found {VSS VSS VSS VSS}]]
    } -result [list [lrepeat [llength $outputs] $units] 1 \
        [expr {2 * [llength [dict get [rebar::plan {*}[dict get $table $name]] rows]]}]]
}

test netlist-ends {a subcircuit closes} -body {
    lindex [split [string trim [netlist pair_s]] \n] end
} -result .ends

test plan-family {an unknown family fails} -body {
    rebar::plan ladder {finger hvn_w10_l2}
} -returnCodes error -match glob -result {unknown family "ladder"*}

test plan-key {an unknown parameter fails} -body {
    rebar::plan pair {finger hvn_w10_l2 count 2 rows 2}
} -returnCodes error -result {a pair takes count, finger, not "rows"}

test plan-missing {a missing parameter fails} -body {
    rebar::plan mirror {finger hvn_w10_l2 units {ref 1 out 4}}
} -returnCodes error -result {a mirror needs "arrange"}

test plan-garbled {a parameter list that is no dictionary fails} -body {
    rebar::plan pair {finger hvn_w10_l2 count}
} -returnCodes error -match glob -result {parameters of a pair must be a dictionary*}

test plan-finger {an unknown finger fails} -body {
    rebar::plan pair {finger hvn_w1_l1 count 2}
} -returnCodes error -match glob -result {no finger leaf "hvn_w1_l1"*}

test plan-count {a garbled count fails} -body {
    rebar::plan pair {finger hvn_w10_l2 count two}
} -returnCodes error -match glob -result {count of A must be a whole number*}

test plan-arrange {a mirror arrangement the library lacks fails} -body {
    rebar::plan mirror {arrange spiral finger hvn_w10_l2 units {ref 1 out 4}}
} -returnCodes error -result {a mirror is arranged interdigitated, not "spiral"}

test kit-wrong {a kit the leaves are not drawn for fails} -body {
    rebar::leaf::require_kit nokit
} -returnCodes error -result {the leaves are drawn for ihp-sg13g2, not for "nokit"}

test kit-right {the leaves' own kit passes} -body {
    rebar::leaf::require_kit ihp-sg13g2
} -result {}

set cases [file join $root tests cases]
test pmos-pair {a PMOS pair has a common source and its well as ports} -body {
    set text [rebar::netlist::cell input [rebar::plan pair {finger hvp_w20_l5 count 2}]]
    list [lrange [lindex [split $text \n] 0] 2 end] [devices $text]
} -result {{DA DB GA GB S NW} {{NW NW NW NW} {DA GA S NW} {DB GB S NW} {DB GB S NW} {DA GA S NW} {NW NW NW NW}}}

test sink4-table {the sink's cells are planned from its own table} -body {
    set sink [rebar::netlist::read_table [file join $root sink4 sink4.cells]]
    set counts {}
    dict for {name entry} $sink {
        lassign $entry family parameters
        lappend counts $name [llength [devices [rebar::netlist::cell $name [rebar::plan $family $parameters]]]]
    }
    set counts
} -result {sink4_array 75 sink4_cascodes 26 sink4_input 6 sink4_load 6 sink4_amp_p 6 sink4_amp_n 3 sink4_ar_p 13 sink4_ar_n 6 sink4_miller 24 sink4_miller_ref 30 sink4_rnull 3 sink4_rset 10 sink4_rdiv 26 sink4_rbias 5 sink4_bias_n 4 sink4_bias_p 4 sink4_switch_n 12 sink4_switch_p 4 sink4_weak 3}

test undrawn-finger {a finger sized for a netlist but not drawn can't be tiled} -setup {
    set saved $rebar::leaf::fingers
    dict set rebar::leaf::fingers hvn_w40_l8 {model sg13_hv_nmos w 40 l 8}
} -body {
    rebar::leaf::drawn hvn_w40_l8
} -cleanup {
    set rebar::leaf::fingers $saved
} -returnCodes error -result {finger "hvn_w40_l8" has no leaf drawn yet}

test sink-fingers-drawn {every finger of the sink's table has its leaf} -body {
    set sink [rebar::netlist::read_table [file join $root sink4 sink4.cells]]
    set fingers {}
    dict for {name entry} $sink {
        set parameters [lindex $entry 1]
        if {[dict exists $parameters finger]} {
            dict set fingers [dict get $parameters finger] [dict exists [rebar::leaf::drawn [dict get $parameters finger]] dummy]
        }
    }
    set fingers
} -result {hvn_w20_l4 1 hvn_w10_l0p45 1 hvp_w20_l5 1 hvn_w7_l28 1 hvp_w10_l2 1 hvp_w0p5_l100 1}

# the largest cell of each family for the sink is the sink's own entry
set devices_table [rebar::netlist::read_table [file join $root cells sink_devices.cells]]
foreach {cell entry} {mirror_cc_w20_l sink4_array pair_p_l sink4_input pair_long_l sink4_load} {
    test $cell-sink "$cell is exactly $entry" -body {
        set sink [rebar::netlist::read_table [file join $root sink4 sink4.cells]]
        expr {[dict get $devices_table $cell] eq [dict get $sink $entry]}
    } -result 1
}

test devices-table-names {the table of the sink's devices holds four families at three sizes} -body {
    dict keys $devices_table
} -result {mirror_cc_w20_s mirror_cc_w20_m mirror_cc_w20_l pair_p_s pair_p_m pair_p_l pair_long_s pair_long_m pair_long_l cascode_s cascode_m cascode_l}

foreach {name count} {pair_p_s 2 pair_p_m 4 pair_p_l 2} {
    test $name-ports "$name has its common source and well as ports" -body {
        lassign [dict get $devices_table $name] family parameters
        set text [rebar::netlist::cell $name [rebar::plan $family $parameters]]
        set found [devices $text]
        list [lrange [lindex [split $text \n] 0] 2 end] \
            [llength [lsearch -all -exact $found {DA GA S NW}]] [llength [lsearch -all -exact $found {DB GB S NW}]] \
            [llength [lsearch -all -exact $found {NW NW NW NW}]]
    } -result [list {DA DB GA GB S NW} $count $count 2]
}

test cascode-ports {each device of a cascode row has its own drain, gate and source} -body {
    set text [rebar::netlist::cell c [rebar::plan cascode {finger hvn_w10_l0p45 units {a 2 b 2}}]]
    list [lrange [lindex [split $text \n] 0] 2 end] [devices $text]
} -result {{DA GA SA DB GB SB VSS} {{VSS VSS VSS VSS} {DA GA SA VSS} {DB GB SB VSS} {DA GA SA VSS} {DB GB SB VSS} {VSS VSS VSS VSS}}}

test cascode-sink {the large cascode row holds the sink's four cascodes of six fingers} -body {
    lassign [dict get $devices_table cascode_l] family parameters
    set text [rebar::netlist::cell cascode_l [rebar::plan $family $parameters]]
    set counts {}
    foreach tag {A B C D} {
        lappend counts [llength [lsearch -all -exact [devices $text] [list D$tag G$tag S$tag VSS]]]
    }
    list $counts [sizes $text]
} -result {{6 6 6 6} {{sg13_hv_nmos w=10u l=0.45u ng=1 m=1}}}

test cascode-missing {a cascode row without units fails} -body {
    rebar::plan cascode {finger hvn_w10_l0p45}
} -returnCodes error -result {a cascode needs "units"}

test cascode-key {a cascode row takes no count} -body {
    rebar::plan cascode {finger hvn_w10_l0p45 units {a 2} count 2}
} -returnCodes error -result {a cascode takes finger, units, not "count"}

test table-missing {a missing table fails} -body {
    rebar::netlist::read_table [file join $cases no_such.cells]
} -returnCodes error -match glob -result {couldn't open*}

test table-garbled {a line with too few words fails} -body {
    rebar::netlist::read_table [file join $cases garbled.cells]
} -returnCodes error -match glob -result {*a line needs a cell name, a family and parameters*}

test table-twice {a cell given twice fails} -body {
    rebar::netlist::read_table [file join $cases twice.cells]
} -returnCodes error -match glob -result {*pair_s is given twice}

test table-empty {a table with no cell fails} -body {
    rebar::netlist::read_table [file join $cases empty.cells]
} -returnCodes error -match glob -result {*holds no cell}

cleanupTests
