package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require rebar

# layer -> rects, and each property, of one leaf's own paint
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
        } elseif {[regexp {^string (\w+) (.*)$} $line -> key value]} {
            dict set found $key $value
        }
    }
    return $found
}

# is the box wholly covered by the rects; checked at the middle of every
# cell of the grid that the rects' edges cut the box into
proc covers {rects x0 y0 x1 y1} {
    set xs [list $x0 $x1]
    set ys [list $y0 $y1]
    foreach rect $rects {
        lassign $rect a b c d
        foreach x [list $a $c] { if {$x > $x0 && $x < $x1} { lappend xs $x } }
        foreach y [list $b $d] { if {$y > $y0 && $y < $y1} { lappend ys $y } }
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
        foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
            set x [expr {($xa + $xb) / 2.0}]
            set y [expr {($ya + $yb) / 2.0}]
            set inside 0
            foreach rect $rects {
                lassign $rect a b c d
                if {$x > $a && $x < $c && $y > $b && $y < $d} {
                    set inside 1
                    break
                }
            }
            if {!$inside} {
                return 0
            }
        }
    }
    return 1
}

proc spans {rects left right low high} {
    covers $rects $left $low $right $high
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

proc plan {units {connect series}} {
    rebar::plan rppd_array [list connect $connect leaf rppd_w1_l7p5 units $units]
}

# nets met walking a string of two-terminal devices from one net to another
proc walk {devices from to} {
    set path [list $from]
    set used {}
    set net $from
    while {$net ne $to} {
        set next {}
        foreach device $devices {
            lassign $device instance model terminals
            lassign $terminals a b
            if {$instance in $used || $net ni [list $a $b]} continue
            lappend used $instance
            set next [expr {$net eq $a ? $b : $a}]
            break
        }
        if {$next eq ""} {
            error "the string stops at $net"
        }
        lappend path [set net $next]
    }
    return $path
}

set resistor [rebar::leaf::resistor rppd_w1_l7p5]
dict with resistor {}
lassign $body body_left body_low body_right body_high

# leaves
foreach leaf [list rppd_w1_l7p5 $dummy] {
    test $leaf-bbox "$leaf box matches the pitch and ends the tiler uses" -body {
        dict get [read_leaf $leaf] FIXED_BBOX
    } -result [list 0 $bottom $pitch $top]

    test $leaf-body "$leaf body is W by L where the tiler expects it" -body {
        set rects [dict get [read_leaf $leaf] ppolyres]
        list $rects [expr {($body_right - $body_left) / 100.0}] [expr {($body_high - $body_low) / 100.0}]
    } -result [list [list $body] [expr {double($w)}] [expr {double($l)}]]

    test $leaf-contacts "$leaf contacts lie exactly 0.2 um from the body (Rppd.c)" -body {
        lmap rect [lsort -integer -index 1 [dict get [read_leaf $leaf] polycont]] {
            lassign $rect x0 y0 x1 y1
            expr {$y1 <= $body_low ? $body_low - $y1 : $y0 - $body_high}
        }
    } -result {20 20}

    test $leaf-extblock "$leaf EXTBlock hint encloses the poly by 0.18 um (Rppd.d)" -body {
        set paint [read_leaf $leaf]
        lassign [extent [concat [dict get $paint poly] [dict get $paint ppolyres]]] left low right high
        lassign [dict get $paint MASKHINTS_EXTBLOCK] a b c d
        list [expr {min($left - $a, $low - $b, $c - $right, $d - $high) >= 18}] \
            [expr {$a >= 0 && $b >= $bottom && $c <= $pitch && $d <= $top}]
    } -result {1 1}

    test $leaf-bottom "$leaf column reaches the bottom edge" -body {
        spans [dict get [read_leaf $leaf] metal1] {*}$column $bottom [expr {$bottom + 30}]
    } -result 1
}

test resistor-top {a unit's column reaches the top edge} -body {
    spans [dict get [read_leaf rppd_w1_l7p5] metal1] {*}$column [expr {$top - 30}] $top
} -result 1

test dummy-tied {a dummy's heads are joined, and its top stays below the tracks} -body {
    set paint [read_leaf $dummy]
    set metal [concat [dict get $paint metal1] [dict get $paint polycont]]
    list [spans $metal {*}$column $bottom [expr {$body_high + 30}]] [spans $metal {*}$column [expr {$top - 10}] $top]
} -result {1 0}

# Magic grows pSD and EXTBlock 0.18 um and SalBlock 0.2 um past each body
# in its own cell, so neighbours must leave the spacing rules between them.
test resistor-neighbours {pSD, EXTBlock and SalBlock of neighbours keep their spacing} -body {
    set width [expr {$body_right - $body_left}]
    list [expr {$pitch - $width - 36 >= 31}] [expr {$pitch - $width - 40 >= 42}]
} -result {1 1}

test tie-size {the tie's metal and contacts span one pitch} -body {
    set paint [read_leaf $tie]
    set tie_size [rebar::leaf::tie $tie]
    list [dict get $tie_size width] [covers [concat [dict get $paint metal1] [dict get $paint psubdiffcont]] \
        0 0 [dict get $tie_size width] [dict get $tie_size height]]
} -result [list $pitch 1]

test resistor-unknown {an unknown resistor leaf fails} -body {
    rebar::leaf::resistor rppd_w2_l15
} -returnCodes error -result {no resistor leaf "rppd_w2_l15"; the library has rppd_w1_l7p5, rppd_w0p5_l126}

test resistor-undrawn {a resistor sized for a netlist but not drawn can't be tiled} -setup {
    set saved $rebar::leaf::resistors
    dict set rebar::leaf::resistors rppd_w2_l20 {model rppd w 2 l 20}
} -body {
    rebar::family::rppd_array::tile r [rebar::plan rppd_array {connect parallel leaf rppd_w2_l20 units {set 8}}]
} -cleanup {
    set rebar::leaf::resistors $saved
    unset saved
} -returnCodes error -result {resistor "rppd_w2_l20" has no leaf drawn yet}

# the folded 126 um unit
set long [rebar::leaf::resistor rppd_w0p5_l126]

# nearest distance between two rects, 0 where they touch
proc gap {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {max(0, $bx0 - $ax1, $ax0 - $bx1)}]
    set dy [expr {max(0, $by0 - $ay1, $ay0 - $by1)}]
    expr {hypot($dx, $dy)}
}

foreach leaf [list rppd_w0p5_l126 [dict get $long dummy]] {
    test $leaf-bbox "$leaf box matches the pitch and ends the tiler uses" -body {
        dict get [read_leaf $leaf] FIXED_BBOX
    } -result [list 0 [dict get $long bottom] [dict get $long pitch] [dict get $long top]]

    test $leaf-contacts "$leaf contacts lie exactly 0.2 um from the nearest body (Rppd.c)" -body {
        set paint [read_leaf $leaf]
        lsort -unique [lmap contact [dict get $paint polycont] {
            tcl::mathfunc::min {*}[lmap body [dict get $paint ppolyres] {gap $contact $body}]
        }]
    } -result 20.0

    test $leaf-extblock "$leaf EXTBlock hint encloses the poly by 0.18 um and fills the pitch" -body {
        set paint [read_leaf $leaf]
        lassign [extent [concat [dict get $paint poly] [dict get $paint ppolyres]]] left low right high
        lassign [dict get $paint MASKHINTS_EXTBLOCK] a b c d
        list [expr {min($left - $a, $low - $b, $c - $right, $d - $high) >= 18}] \
            [list $a $c] [expr {$b >= [dict get $long bottom] && $d <= [dict get $long top]}]
    } -result [list 1 [list 0 [dict get $long pitch]] 1]

    test $leaf-bottom "$leaf column reaches the bottom edge" -body {
        spans [dict get [read_leaf $leaf] metal1] {*}[dict get $long column] [dict get $long bottom] \
            [expr {[dict get $long bottom] + 30}]
    } -result 1
}

test long-length {the folded body is 126 um long as Magic counts it, area over width} -body {
    set area 0
    foreach rect [dict get [read_leaf rppd_w0p5_l126] ppolyres] {
        lassign $rect x0 y0 x1 y1
        incr area [expr {($x1 - $x0) * ($y1 - $y0)}]
    }
    expr {$area / 50 / 100.0}
} -result 126.0

test long-arms {the arms are 0.5 um wide where the tiler's numbers put them} -body {
    set rects [dict get [read_leaf rppd_w0p5_l126] ppolyres]
    lmap arm [dict get $long arms] {
        lassign $arm x0 y0 x1 y1
        list [expr {$x1 - $x0}] [covers $rects {*}$arm]
    }
} -result {{50 1} {50 1} {50 1}}

# Magic grows pSD 0.18 um and SalBlock 0.2 um past the body. Inside a unit
# the pSD must close (0.36 um at most), between units both must keep
# their spacing (pSD.b 0.31 um, Sal.b 0.42 um).
test long-spacing {arms 0.36 um apart inside a unit, units 0.82 um or more} -body {
    set arms [lsort -integer -index 0 [dict get $long arms]]
    set inside [lmap a [lrange $arms 0 end-1] b [lrange $arms 1 end] {expr {[lindex $b 0] - [lindex $a 2]}}]
    set between [expr {[dict get $long pitch] - [lindex $arms end 2] + [lindex $arms 0 0]}]
    list $inside [expr {$between - 36 >= 31 && $between - 40 >= 42}]
} -result {{36 36} 1}

test long-top {a unit's column reaches the top edge} -body {
    spans [dict get [read_leaf rppd_w0p5_l126] metal1] {*}[dict get $long column] \
        [expr {[dict get $long top] - 30}] [dict get $long top]
} -result 1

# Magic works out a bent resistor whose ends share a node as garbage (a
# negative width), so the dummy is two straight arms, one rect each.
test long-dummy-straight {the dummy's arms are straight, where the unit's outer arms are} -body {
    set rects [dict get [read_leaf [dict get $long dummy]] ppolyres]
    set arms [lsort -integer -index 0 [dict get $long arms]]
    list [llength $rects] [lsort -unique [lmap rect $rects {expr {[lindex $rect 2] - [lindex $rect 0]}}]] \
        [lsort -integer [lmap rect $rects {lindex $rect 0}]] [list [lindex $arms 0 0] [lindex $arms end 0]]
} -result {2 50 {42 214} {42 214}}

test long-dummy-tied {every head of the dummy is on its column, which stays below the top edge} -body {
    set paint [read_leaf [dict get $long dummy]]
    set metal [concat [dict get $paint metal1] [dict get $paint polycont]]
    lassign [dict get $long column] left right
    list [llength [dict get $paint polycont]] \
        [lsort -unique [lmap contact [dict get $paint polycont] {
            lassign $contact x0 y0 x1 y1
            covers $metal [expr {min($x0, $left)}] $y0 [expr {max($x1, $right)}] $y1
        }]] \
        [spans $metal $left $right [dict get $long bottom] [expr {[dict get $long top] - 200}]] \
        [spans $metal $left $right [expr {[dict get $long top] - 10}] [dict get $long top]]
} -result {4 1 1 0}

test long-tie-size {the tie's metal and contacts span one pitch} -body {
    set tie [dict get $long tie]
    set paint [read_leaf $tie]
    list [dict get [rebar::leaf::tie $tie] width] [covers [concat [dict get $paint metal1] [dict get $paint psubdiffcont]] \
        0 0 [dict get [rebar::leaf::tie $tie] width] [dict get [rebar::leaf::tie $tie] height]]
} -result [list [dict get $long pitch] 1]

# plans
test plan-ports {two ports a section, in order, then VSS} -body {
    dict get [plan {ref 1 out 4}] ports
} -result {REF_A REF_B OUT_A OUT_B VSS}

test plan-dummies {the row ends in a shorted dummy on both sides} -body {
    set devices [dict get [plan {ref 1 out 8}] devices]
    list [lindex $devices 0 2] [lindex $devices end 2] [llength $devices]
} -result {{VSS VSS VSS} {VSS VSS VSS} 11}

test plan-series {a series section is one string from A to B through every unit} -body {
    set devices [lrange [dict get [plan {ref 1 out 16}] devices] 1 end-1]
    list [walk $devices OUT_A OUT_B] [walk $devices REF_A REF_B]
} -result {{OUT_A OUT_1 OUT_2 OUT_3 OUT_4 OUT_5 OUT_6 OUT_7 OUT_8 OUT_9 OUT_10 OUT_11 OUT_12 OUT_13 OUT_14 OUT_15 OUT_B} {REF_A REF_B}}

test plan-series-sides {the units of a string alternate and meet on one side} -body {
    set plan [plan {ref 1 out 4}]
    dict get $plan ends
} -result {{VSS VSS} {OUT_A OUT_1} {OUT_2 OUT_1} {REF_A REF_B} {OUT_2 OUT_3} {OUT_B OUT_3} {VSS VSS}}

test plan-series-odd {a string of an odd count ends at the top} -body {
    lrange [dict get [plan {a 3}] ends] 1 end-1
} -result {{A_A A_1} {A_2 A_1} {A_2 A_B}}

test plan-parallel {a parallel section joins every unit between A and B} -body {
    lsort -unique [lmap device [dict get [plan {ref 1 out 4} parallel] devices] {lindex $device 2}]
} -result {{OUT_A OUT_B VSS} {REF_A REF_B VSS} {VSS VSS VSS}}

test plan-parallel-sides {parallel units run upwards, A below and B above} -body {
    lsort -unique [lrange [dict get [plan {ref 1 out 4} parallel] ends] 1 end-1]
} -result {{OUT_A OUT_B} {REF_A REF_B}}

test plan-connect {only series and parallel} -body {
    plan {ref 1 out 4} ladder
} -returnCodes error -result {an rppd_array is connected in series or parallel, not "ladder"}

test plan-leaf {an unknown leaf fails} -body {
    rebar::plan rppd_array {connect series leaf hvn_w10_l2 units {ref 1 out 4}}
} -returnCodes error -match glob -result {no resistor leaf "hvn_w10_l2"*}

test plan-keys {a missing key fails} -body {
    rebar::plan rppd_array {connect series units {ref 1 out 4}}
} -returnCodes error -result {a rppd_array needs "leaf"}

test plan-clash {section names that differ only in case fail} -body {
    plan {ref 1 REF 4}
} -returnCodes error -result {two sections would both have the ports REF_A and REF_B}

test plan-garbled {a garbled unit list fails} -body {
    plan {ref 1 out}
} -returnCodes error -match glob -result {units must be a list of names and counts*}

# tracks
set tracks rebar::family::rppd_array::Tracks

test tracks-share {joints a gap apart share a track} -body {
    $tracks {a {0 100} b {150 300}} {} 1000 50
} -result {{{a 0 100} {b 150 300}}}

test tracks-crowded {joints just under a gap apart take two tracks} -body {
    $tracks {a {0 100} b {149 300}} {} 1000 50
} -result {{{a 0 100}} {{b 149 300}}}

test tracks-order {the order of the spans does not change the tracks} -body {
    list [$tracks {a {0 100} b {149 300} c {350 400}} {} 1000 50] \
        [$tracks {c {350 400} b {149 300} a {0 100}} {} 1000 50]
} -result [lrepeat 2 {{{a 0 100} {c 350 400}} {{b 149 300}}}]

test tracks-ports {each port on the side gets a whole track, outside the joints} -body {
    $tracks {P {20 40} a {0 100} Q {500 600}} {P R Q} 1000 50
} -result {{{a 0 100}} {{P 0 1000}} {{Q 0 1000}}}

test tracks-garbled {a span that is not two numbers fails} -body {
    $tracks {a {0 x}} {} 1000 50
} -returnCodes error -result {the span of a must be two numbers, got "0 x"}

test tracks-short {a span of one number fails} -body {
    $tracks {a 10} {} 1000 50
} -returnCodes error -result {the span of a must be two numbers, got "10"}

test tracks-reversed {a span that ends before it starts fails} -body {
    $tracks {a {100 0}} {} 1000 50
} -returnCodes error -result {the span of a ends before it starts: "100 0"}

# the signed-off sizes
set table [rebar::netlist::read_table [file join $root cells rppd_array.cells]]

test table-names {the table holds the three sizes} -body {
    dict keys $table
} -result {rppd_array_s rppd_array_m rppd_array_l}

foreach {name count} {rppd_array_s 4 rppd_array_m 8 rppd_array_l 16} {
    test $name-netlist "$name holds its strings, two dummies and one size" -body {
        lassign [dict get $table $name] family parameters
        set lines [split [rebar::netlist::cell $name [rebar::plan $family $parameters]] \n]
        set devices [lsearch -all -inline -glob $lines X*]
        list [lrange [lindex $lines 0] 2 end] [llength $devices] \
            [llength [lsearch -all -glob $devices {* VSS VSS VSS *}]] \
            [lsort -unique [lmap line $devices {lrange $line 4 end}]]
    } -result [list {REF_A REF_B OUT_A OUT_B VSS} [expr {$count + 3}] 2 {{rppd w=1u l=7.5u m=1}}]
}

set long_table [rebar::netlist::read_table [file join $root cells rppd_long.cells]]
set sink_table [rebar::netlist::read_table [file join $root sink4 sink4.cells]]

test long-table-names {the 126 um table holds three series sizes and the parallel form} -body {
    dict keys $long_table
} -result {rppd_long_s rppd_long_m rppd_long_l rppd_long_p}

test long-table-divider {the largest series size is exactly the sink's divider} -body {
    string equal [dict get $long_table rppd_long_l] [dict get $sink_table sink4_rdiv]
} -result 1

test long-table-forms {the parallel and three-unit forms are the sink's RSET and bias forms} -body {
    lassign [dict get $long_table rppd_long_p] - parallel
    lassign [dict get $sink_table sink4_rset] - rset
    lassign [dict get $long_table rppd_long_s] - series
    lassign [dict get $sink_table sink4_rbias] - bias
    list [dict get $parallel connect] [dict get $parallel units set] [dict get $rset units set] \
        [dict get $series connect] [dict get $series units bias] [dict get $bias units bias]
} -result {parallel 8 8 series 3 3}

foreach {name ports count} {
    rppd_long_s {REF_A REF_B BIAS_A BIAS_B VSS} 4
    rppd_long_m {TOP_A TOP_B LOW_A LOW_B VSS} 12
    rppd_long_l {TOP_A TOP_B LOW_A LOW_B VSS} 24
    rppd_long_p {REF_A REF_B SET_A SET_B VSS} 9
} {
    test $name-netlist "$name holds its units, two dummies and one size" -body {
        lassign [dict get $long_table $name] family parameters
        set lines [split [rebar::netlist::cell $name [rebar::plan $family $parameters]] \n]
        set devices [lsearch -all -inline -glob $lines X*]
        list [lrange [lindex $lines 0] 2 end] [llength $devices] \
            [llength [lsearch -all -glob $devices {* VSS VSS VSS *}]] \
            [lsort -unique [lmap line $devices {lrange $line 4 end}]]
    } -result [list $ports [expr {$count + 2}] 2 {{rppd w=0.5u l=126u m=1}}]
}

# the sink's own resistor entries, built from its table and checked
test sink-resistors-tile {the sink's RSET, divider and bias resistor tile and pass the layout check} -setup {
    set folder [file join $root build tests sink_resistors]
    file delete -force $folder
    file mkdir $folder
    set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set cells {sink4_rset sink4_rdiv sink4_rbias}
} -body {
    exec env REBAR_TABLE=[file join $root sink4 sink4.cells] REBAR_OUT=$folder REBAR_CELLS=$cells \
        magic -dnull -noconsole -rcfile $magicrc [file join $root lib rebar build.tcl] >& [file join $folder build.log]
    lmap cell $cells {
        lindex [rebar::check::cell [file join $folder $cell.mag] [list [file join $root mag leaf]] \
            [list [file join $root sink4 sink4.cells]]] 0
    }
} -cleanup {
    unset folder magicrc cells
} -result {pass pass pass}

cleanupTests
