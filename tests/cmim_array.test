package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require rebar

source [file join $root tests standin.tcl]

# layer -> rects, and FIXED_BBOX, of one leaf's own paint
proc read_leaf {name} {
    set channel [open [file join $::root mag leaf $name.mag]]
    set lines [split [read $channel] \n]
    close $channel
    set layer {}
    set found {}
    foreach line $lines {
        if {[regexp {^<< (\w+) >>$} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            dict lappend found $layer [list $x0 $y0 $x1 $y1]
        } elseif {[regexp {^string FIXED_BBOX (.*)$} $line -> box]} {
            dict set found bbox $box
        }
    }
    return $found
}

# a rect that holds them all
proc extent {rects} {
    lassign [lindex $rects 0] left low right high
    foreach rect $rects {
        lassign $rect a b c d
        set left [expr {min($left, $a)}]
        set low [expr {min($low, $b)}]
        set right [expr {max($right, $c)}]
        set high [expr {max($high, $d)}]
    }
    list $left $low $right $high
}

# nearest distance between two rects, 0 where they touch
proc gap {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {max(0, $bx0 - $ax1, $ax0 - $bx1)}]
    set dy [expr {max(0, $by0 - $ay1, $ay0 - $by1)}]
    expr {hypot($dx, $dy)}
}

proc plan {units rows} {
    rebar::plan cmim_array [list leaf cmim_w14_l14 rows $rows units $units]
}

# {name {mean row, mean column}} of the inner grid, rows from the bottom
proc centroids {grid} {
    set sums {}
    set row 0
    foreach line $grid {
        set column 0
        foreach name $line {
            dict lappend sums $name [list $row $column]
            incr column
        }
        incr row
    }
    set result {}
    foreach name [lsort [dict keys $sums]] {
        set places [dict get $sums $name]
        set count [llength $places]
        set r [expr {[tcl::mathop::+ {*}[lmap place $places {lindex $place 0}]] / double($count)}]
        set c [expr {[tcl::mathop::+ {*}[lmap place $places {lindex $place 1}]] / double($count)}]
        lappend result $name [list $r $c]
    }
    return $result
}

set unit [rebar::leaf::capacitor cmim_w14_l14]
lassign [dict get $unit pitch] pitch_x pitch_y
set mim [dict get $unit mim]
set plate [dict get $unit plate]

# leaves
foreach leaf [list cmim_w14_l14 [dict get $unit dummy]] {
    test $leaf-bbox "$leaf box is one pitch each way" -body {
        dict get [read_leaf $leaf] bbox
    } -result [list 0 0 $pitch_x $pitch_y]

    test $leaf-mim "$leaf MIM is W by L where the tiler expects it, under its top plate contact" -body {
        set rects [dict get [read_leaf $leaf] mimcapcontact]
        lassign [extent $rects] x0 y0 x1 y1
        list [llength $rects] [list $x0 $y0 $x1 $y1] [expr {($x1 - $x0) / 100.0}] [expr {($y1 - $y0) / 100.0}]
    } -result [list 1 $mim [expr {double([dict get $unit w])}] [expr {double([dict get $unit l])}]]

    test $leaf-plate "$leaf bottom plate is the tiler's and encloses the MIM by 0.6 um (MIM.c)" -body {
        set plate_rects [concat [dict get [read_leaf $leaf] metal5] [dict get [read_leaf $leaf] via4] \
            [expr {[dict exists [read_leaf $leaf] via5] ? [dict get [read_leaf $leaf] via5] : {}}]]
        lassign [extent $plate_rects] x0 y0 x1 y1
        lassign $mim a b c d
        list [list $x0 $y0 $x1 $y1] [expr {min($a - $x0, $b - $y0, $x1 - $c, $y1 - $d) >= 60}]
    } -result [list $plate 1]

    test $leaf-landing "$leaf Metal4 landing is the tiler's, its via 0.81 um or more from the MIM" -body {
        set paint [read_leaf $leaf]
        set landing [extent [concat [dict get $paint metal4] [dict get $paint via4]]]
        list $landing [expr {[gap [lindex [dict get $paint via4] 0] $mim] >= 81}]
    } -result [list [dict get $unit landing] 1]
}

test unit-top-apart {a unit's top plate is the MIM contact alone, so it stays apart from the bottom plate} -body {
    set paint [read_leaf cmim_w14_l14]
    list [dict exists $paint metal6] [dict exists $paint via5]
} -result {0 0}

test dummy-shorted {the dummy's top plate reaches its bottom plate through TopVia1, 1.117 um or more from the MIM} -body {
    set paint [read_leaf [dict get $unit dummy]]
    set via [lindex [dict get $paint via5] 0]
    set top [concat [dict get $paint metal6] [dict get $paint mimcapcontact]]
    lassign [extent [concat [dict get $paint metal6] [list $via]]] x0 y0 x1 y1
    list [llength [dict get $paint via5]] [expr {[gap $via $mim] >= 111.7}] \
        [expr {[lindex $via 0] > [lindex $plate 0] && [lindex $via 2] < [lindex $plate 2] && [lindex $via 1] > [lindex $plate 1]}] \
        [expr {$y1 >= [lindex $mim 1]}]
} -result {1 1 1 1}

test capacitor-unknown {an unknown capacitor leaf fails} -body {
    rebar::leaf::capacitor cmim_w7_l7
} -returnCodes error -result {no capacitor leaf "cmim_w7_l7"; the library has cmim_w14_l14}

# grids
set grid rebar::family::cmim_array::Grid

test grid-quad {two groups of two in two rows cross} -body {
    $grid {a 2 b 2} 2
} -result {{a b} {b a}}

test grid-centre {a lone unit takes the centre of an odd grid} -body {
    $grid {a 1 b 4} 1
} -result {{b b a b b}}

test grid-centroids {every group of even count has its centroid at the centre} -body {
    set means [centroids [$grid {c 1 b0 1 b1 2 b2 4 b3 8 b4 16} 4]]
    lmap name {b1 b2 b3 b4} {dict get $means $name}
} -cleanup {
    unset means
} -result {{1.5 3.5} {1.5 3.5} {1.5 3.5} {1.5 3.5}}

test grid-odd-pair {two lone units take mirrored places next to the centre} -body {
    set means [centroids [$grid {c 1 b0 1 b1 2 b2 4 b3 8 b4 16} 4]]
    list [dict get $means c] [dict get $means b0]
} -cleanup {
    unset means
} -result {{1.0 3.0} {2.0 4.0}}

test grid-counts {each group keeps its count} -body {
    set places [concat {*}[$grid {c 1 b0 1 b1 2 b2 4 b3 8 b4 16} 4]]
    lmap name {c b0 b1 b2 b3 b4} {llength [lsearch -all -exact $places $name]}
} -result {1 1 2 4 8 16}

test grid-unfilled {units that do not fill equal rows fail} -body {
    $grid {a 1 b 4} 2
} -returnCodes error -result {5 units do not fill 2 equal rows}

test grid-rows {rows must be a whole number of at least 1} -body {
    $grid {a 2 b 2} 0
} -returnCodes error -result {rows must be a whole number of at least 1, got "0"}

test grid-garbled {a garbled unit list fails} -body {
    $grid {a 2 b} 1
} -returnCodes error -match glob -result {units must be a list of names and counts*}

# plans
test plan-frame {dummies all round the grid} -body {
    set framed [dict get [plan {a 2 b 2} 2] grid]
    list [llength $framed] [lindex $framed 0] [lindex $framed end] [lmap row $framed {list [lindex $row 0] [lindex $row end]}]
} -result {4 {dummy dummy dummy dummy} {dummy dummy dummy dummy} {{dummy dummy} {dummy dummy} {dummy dummy} {dummy dummy}}}

test plan-ports {the common top plate, one bottom plate a group, then VSS} -body {
    dict get [plan {c 1 b0 1 b1 2} 2] ports
} -result {TOP C B0 B1 VSS}

test plan-top-first {every unit has the top plate first, and every dummy both plates on VSS} -body {
    lsort -unique [lmap device [dict get [plan {a 1 b 4} 1] devices] {lindex $device 2}]
} -result {{TOP A} {TOP B} {VSS VSS}}

test plan-clash {a group that would take the top plate's port fails} -body {
    plan {top 1 b 1} 1
} -returnCodes error -result {group top would have the port TOP, which is taken}

test plan-clash-vss {a group named vss fails} -body {
    plan {vss 1 b 1} 1
} -returnCodes error -result {group vss would have the port VSS, which is taken}

test plan-keys {a missing key fails} -body {
    rebar::plan cmim_array {leaf cmim_w14_l14 units {a 1}}
} -returnCodes error -result {a cmim_array needs "rows"}

test plan-leaf {an unknown leaf fails} -body {
    rebar::plan cmim_array {leaf rppd_w1_l7p5 rows 1 units {a 1}}
} -returnCodes error -match glob -result {no capacitor leaf "rppd_w1_l7p5"*}

# the signed-off sizes
set table [rebar::netlist::read_table [file join $root cells cmim_array.cells]]

test table-names {the table holds the three sizes} -body {
    dict keys $table
} -result {cmim_array_s cmim_array_m cmim_array_l}

foreach {name ports counts total} {
    cmim_array_s {TOP A B VSS} {2 2} 16
    cmim_array_m {TOP A B VSS} {1 4} 21
    cmim_array_l {TOP C B0 B1 B2 B3 B4 VSS} {1 1 2 4 8 16} 60
} {
    test $name-netlist "$name holds its groups, a ring of dummies and one size" -body {
        lassign [dict get $table $name] family parameters
        set lines [split [rebar::netlist::cell $name [rebar::plan $family $parameters]] \n]
        set devices [lsearch -all -inline -glob $lines X*]
        list [lrange [lindex $lines 0] 2 end] [llength $devices] \
            [lmap net [lrange $ports 1 end-1] {llength [lsearch -all -glob $devices "* TOP $net *"]}] \
            [lsort -unique [lmap line $devices {lrange $line 3 end}]]
    } -result [list $ports $total $counts {{cap_cmim w=14u l=14u m=1}}]
}

# the bench, with stand-ins
test bench-ratio {groups 0.51 % high or low a unit read 0.51 %, exact ones 0} -body {
    rounded [standin_bench cmim_array cmim_ratio]
} -result {0.5100 0.5074 0.0000 0.0000 0.5100 0.0000 0.5100}

test bench-order {a high reference and a high group both read about 0.51 %} -body {
    lrange [rounded [standin_bench cmim_array cmim_ratio]] 0 1
} -result {0.5100 0.5074}

test bench-unit {the unit capacitance is read from the small cell's first group} -body {
    rounded [standin_bench cmim_array cmim_ratio unit_ff]
} -result 300.0000

test bench-missing {a missing array stops the bench} -body {
    standin_bench cmim_array cmim_missing
} -returnCodes error -match glob -result {*unknown subckt*}

test bench-open {a group that reaches no top plate gives no passing figure} -body {
    lmap value [standin_bench cmim_array cmim_open] {passes $value 0.5}
} -result {1 1 1 1 1 0 1}

cleanupTests
