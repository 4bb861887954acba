package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require rebar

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

dict for {name finger} $rebar::leaf::fingers {
    if {![dict exists $finger pitch]} {
        continue
    }
    dict with finger {}
    set gate_type [expr {$model eq "sg13_hv_pmos" ? "hvpmos" : "hvnmos"}]
    set contact_type [expr {$model eq "sg13_hv_pmos" ? "hvnsubdiffcont" : "hvpsubdiffcont"}]
    set height [expr {round($w * 100)}]

    foreach leaf [list $name $dummy] {
        test $leaf-bbox "$leaf box matches the pitch and ends the tiler uses" -body {
            dict get [read_leaf $leaf] bbox
        } -result [list 0 $bottom $pitch $top]

        test $leaf-source "$leaf source column reaches the bottom edge" -body {
            spans [dict get [read_leaf $leaf] metal1] {*}$source $bottom 0
        } -result 1

        test $leaf-gate-size "$leaf gate is W by L" -body {
            lassign [lindex [dict get [read_leaf $leaf] $gate_type] 0] x0 y0 x1 y1
            list [expr {($y1 - $y0) / 100.0}] [expr {($x1 - $x0) / 100.0}]
        } -result [list [expr {double($w)}] [expr {double($l)}]]
    }

    test $name-gate "$name gate stub reaches the bottom edge" -body {
        spans [dict get [read_leaf $name] metal1] {*}$gate $bottom [expr {$bottom + 10}]
    } -result 1

    test $name-drain "$name drain column reaches the top edge" -body {
        spans [dict get [read_leaf $name] metal1] {*}$drain $height $top
    } -result 1

    test $dummy-drain "$dummy drain stays below the drain tracks" -body {
        spans [dict get [read_leaf $dummy] metal1] {*}$drain $height $top
    } -result 0

    test $name-tie-size "$tie metal is one pitch of $name wide, contacts included" -body {
        set paint [read_leaf $tie]
        set rects [concat [dict get $paint metal1] [dict get $paint $contact_type]]
        set tie_size [rebar::leaf::tie $tie]
        list [dict get $tie_size width] [spans $rects 0 [dict get $tie_size width] 0 [dict get $tie_size height]]
    } -result [list $pitch 1]

    if {$model eq "sg13_hv_pmos"} {
        test $name-tie-well "$tie lies in the well that the tiler paints" -body {
            set tie_size [rebar::leaf::tie $tie]
            list [dict get $tie_size well] [covers [dict get [read_leaf $tie] nwell] 0 0 $pitch [dict get $tie_size height]]
        } -result {nwell 1}
    }
}

# the weak pull-up's finger: one straight gate 100 um long, which the
# generic tests above cannot tell from a folded one
set weak [rebar::leaf::drawn hvp_w0p5_l100]
foreach leaf {hvp_w0p5_l100 hvp_w0p5_l100_dummy} {
    test $leaf-one-gate "$leaf has one straight gate, contacted on both sides to 0.07 um of its edges" -body {
        set paint [read_leaf $leaf]
        lassign [lindex [dict get $paint hvpmos] 0] x0 y0 x1 y1
        list [llength [dict get $paint hvpmos]] $x0 $x1 \
            [spans [dict get $paint hvpdiffc] {*}[dict get $weak source] [expr {$y0 + 7}] [expr {$y1 - 7}]] \
            [spans [dict get $paint hvpdiffc] {*}[dict get $weak drain] [expr {$y0 + 7}] [expr {$y1 - 7}]]
    } -result {1 70 10070 1 1}

    test $leaf-well "$leaf NWell encloses its diffusion by 0.62 um" -body {
        set paint [read_leaf $leaf]
        set rects [concat [dict get $paint hvpdiff] [dict get $paint hvpdiffc] [dict get $paint hvpmos]]
        set x0 [tcl::mathfunc::min {*}[lmap r $rects {lindex $r 0}]]
        set y0 [tcl::mathfunc::min {*}[lmap r $rects {lindex $r 1}]]
        set x1 [tcl::mathfunc::max {*}[lmap r $rects {lindex $r 2}]]
        set y1 [tcl::mathfunc::max {*}[lmap r $rects {lindex $r 3}]]
        lassign [lindex [dict get $paint nwell] 0] w0 v0 w1 v1
        list [llength [dict get $paint nwell]] [expr {$x0 - $w0}] [expr {$y0 - $v0}] [expr {$w1 - $x1}] [expr {$v1 - $y1}]
    } -result {1 62 62 62 62}

    test $leaf-poly-contact "$leaf poly contact lies under the gate stub, inside the gate" -body {
        set paint [read_leaf $leaf]
        lassign [lindex [dict get $paint polycont] 0] x0 y0 x1 y1
        lassign [dict get $weak gate] left right
        list [llength [dict get $paint polycont]] [expr {$x0 < $left && $right < $x1}] \
            [expr {$x0 >= 70 && $x1 <= 10070}] [spans [dict get $paint metal1] $left $right [dict get $weak bottom] $y0]
    } -result {1 1 1 1}
}

test hvp_w0p5_l100-netlist {the weak pull-up is written 0.5 um wide and 100 um long} -body {
    set text [rebar::netlist::cell weak [rebar::plan cascode {finger hvp_w0p5_l100 units {pull 1}}]]
    lsort -unique [lmap line [split $text \n] {
        if {![string match X* $line]} continue
        lrange $line 5 end
    }]
} -result {{sg13_hv_pmos w=0.5u l=100u ng=1 m=1}}

test ntap_row_101p4-contacts {the weak finger's tie row is contacted to 0.1 um of both ends} -body {
    dict get [read_leaf ntap_row_101p4] hvnsubdiffcont
} -result {{10 15 10130 45}}

test tie-unknown {an unknown tie fails} -body {
    rebar::leaf::tie ntap_row
} -returnCodes error -match glob -result {no tie leaf "ntap_row"; the library has *}

cleanupTests
