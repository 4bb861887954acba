package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require rebar

set table [rebar::netlist::read_table [file join $root cells ring.cells]]
proc plan {name} {
    lassign [dict get $::table $name] family parameters
    rebar::plan $family $parameters
}

proc ring {parameters} {
    rebar::plan ring $parameters
}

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

# bounding box of a list of rects
proc extent {rects} {
    set xs {}
    set ys {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
}

# summed area of non-overlapping rects, as Magic writes them
proc area {rects} {
    set total 0
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        incr total [expr {($x1 - $x0) * ($y1 - $y0)}]
    }
    return $total
}

set edge $rebar::family::ring::edge
set thickness $rebar::family::ring::thickness
set clearance $rebar::family::ring::clearance

test ring-table {the table holds the three ring cells} -body {
    dict keys $table
} -result {ring_s ring_m ring_l}

# sizes
set unit {w=10u l=2u ng=1 m=1}
set pair [list \
    [list U0 sg13_hv_nmos {VSS VSS VSS VSS} $unit] [list U1 sg13_hv_nmos {DA GA VSS VSS} $unit] \
    [list U2 sg13_hv_nmos {DB GB VSS VSS} $unit] [list U3 sg13_hv_nmos {DB GB VSS VSS} $unit] \
    [list U4 sg13_hv_nmos {DA GA VSS VSS} $unit] [list U5 sg13_hv_nmos {VSS VSS VSS VSS} $unit]]
foreach {name ports devices size} [list \
    ring_s {D G S VSS} [list [list U0 sg13_hv_nmos {D G S VSS} $unit]] {600 1400} \
    ring_m {D G S VNW} [list [list U0 sg13_hv_pmos {D G S VNW} $unit]] {700 1400} \
    ring_l {DA DB GA GB VSS} $pair {2400 2400}] {
    test $name-ports "$name port order" -body {
        dict get [plan $name] ports
    } -result $ports
    test $name-devices "$name devices, terminals and sizes" -body {
        dict get [plan $name] devices
    } -result $devices
    test $name-size "$name inner box in lambda" -body {
        lassign [dict get [plan $name] inner] left bottom right top
        list [expr {$right - $left}] [expr {$top - $bottom}]
    } -result $size
    test $name-netlist "$name subcircuit line" -body {
        lindex [split [rebar::netlist::cell $name [plan $name]] \n] 0
    } -result ".subckt $name $ports"
    test $name-clear "$name keeps the content clear of the ring" -body {
        set plan [plan $name]
        lassign [dict get $plan inner] left bottom right top
        lassign [dict get $plan extent] x0 y0 x1 y1
        expr {min($x0 - $left, $y0 - $bottom, $right - $x1, $top - $y1) >= $clearance}
    } -result 1
    test $name-centre "$name ring is centred on its content to a lambda" -body {
        set plan [plan $name]
        lassign [dict get $plan inner] left bottom right top
        lassign [dict get $plan extent] x0 y0 x1 y1
        list [expr {abs($left + $right - $x0 - $x1) <= 1}] [expr {abs($bottom + $top - $y0 - $y1) <= 1}]
    } -result {1 1}
}

test ring_s-inner {a finger's ring in lambda, from the leaf's box} -body {
    dict get [plan ring_s] inner
} -result {-130 -215 470 1185}

test ring-leaves {p rings use the p leaves and VSS, n rings the n leaves in NWell and VNW} -body {
    lmap name {ring_s ring_m} {
        set plan [plan $name]
        lmap key {net edge corner well} {dict get $plan $key}
    }
} -result {{VSS ring_p_edge ring_p_corner {}} {VNW ring_n_edge ring_n_corner nwell}}

test ring-row-extent {a row's extent is one row of fingers wide and reaches below and above them} -body {
    lassign [dict get [plan ring_l] extent] x0 y0 x1 y1
    list $x0 $x1 [expr {$y0 < -90}] [expr {$y1 > 1060}]
} -result {0 2040 1 1}

test ring-row-rows {a ring around more than one row fails} -body {
    rebar::family::ring::RowExtent {finger hvn_w10_l2 rows {{dummy A dummy} {dummy A dummy}} drains {A DA} gates {A G}}
} -returnCodes error -result {a ring encloses a single row, and this plan has 2}

# The box's limits. One finger needs 5.4 x 13.5 um, so 6 x 14 fits and one
# edge less on either side fails. A row's need follows its tiler's tracks,
# so its limit is found from the plan's extent.
test ring-limit-finger {a finger fits the smallest whole box} -body {
    dict get [ring {tie p width 6 height 14 content {finger hvn_w10_l2}}] inner
} -result {-130 -215 470 1185}

test ring-narrow-finger {a finger in a box one edge too narrow fails} -body {
    ring {tie p width 5 height 14 content {finger hvn_w10_l2}}
} -returnCodes error -result {an inner box of 5 x 14 um is too small for its content, which needs 5.4 x 13.5 um with 1 um clear on every side}

test ring-short-finger {a finger in a box one edge too short fails} -body {
    ring {tie p width 6 height 13 content {finger hvn_w10_l2}}
} -returnCodes error -result {an inner box of 6 x 13 um is too small for its content, which needs 5.4 x 13.5 um with 1 um clear on every side}

set row {family pair parameters {finger hvn_w10_l2 count 2}}
lassign [dict get [plan ring_l] extent] x0 y0 x1 y1
set fit_width [expr {int(ceil(($x1 - $x0 + 2 * $clearance) / double($edge))) * $edge / 100}]
set fit_height [expr {int(ceil(($y1 - $y0 + 2 * $clearance) / double($edge))) * $edge / 100}]

test ring-limit-row {a row fits the smallest whole box} -body {
    dict exists [ring [list tie p width $fit_width height $fit_height content $row]] inner
} -result 1

test ring-narrow-row {a row in a box one edge too narrow fails} -body {
    ring [list tie p width [expr {$fit_width - 1}] height $fit_height content $row]
} -returnCodes error -match glob -result "an inner box of [expr {$fit_width - 1}] x $fit_height um is too small for its content*"

test ring-short-row {a row in a box one edge too short fails} -body {
    ring [list tie p width $fit_width height [expr {$fit_height - 1}] content $row]
} -returnCodes error -match glob -result "an inner box of $fit_width x [expr {$fit_height - 1}] um is too small for its content*"

test ring-table-small {a table entry with too small a box fails at its plan} -body {
    set small [rebar::netlist::read_table [file join $root tests cases ring_too_small.cells]]
    lassign [dict get $small ring_narrow] family parameters
    rebar::plan $family $parameters
} -returnCodes error -match glob -result {an inner box of 5 x 14 um is too small*}

# garbled or missing parameters
test ring-missing {a missing parameter fails} -body {
    ring {tie p width 6 content {finger hvn_w10_l2}}
} -returnCodes error -result {a ring needs "height"}

test ring-unknown {an unknown parameter fails} -body {
    ring {tie p width 6 height 14 depth 2 content {finger hvn_w10_l2}}
} -returnCodes error -result {a ring takes content, height, tie, width, not "depth"}

test ring-garbled {a parameter list that is no dictionary fails} -body {
    ring {tie p width 6 height}
} -returnCodes error -match glob -result {parameters of a ring must be a dictionary*}

test ring-tie {a tie other than p or n fails} -body {
    ring {tie x width 6 height 14 content {finger hvn_w10_l2}}
} -returnCodes error -result {a ring ties p or n, not "x"}

foreach {case value} {word six negative -6 zero 0 exponent 6e0 empty {}} {
    test ring-width-$case "a width given as \"$value\" fails" -body {
        ring [list tie p width $value height 14 content {finger hvn_w10_l2}]
    } -returnCodes error -result "ring width must be a length in um above 0, got \"$value\""
}

test ring-width-part {a width that is no whole number of edges fails} -body {
    ring {tie p width 6.5 height 14 content {finger hvn_w10_l2}}
} -returnCodes error -result {ring width must be a whole number of 1 um edges, got 6.5 um}

test ring-height-part {a height that is no whole number of edges fails} -body {
    ring {tie p width 6 height 14.25 content {finger hvn_w10_l2}}
} -returnCodes error -result {ring height must be a whole number of 1 um edges, got 14.25 um}

test ring-width-decimal {a whole number written with decimals passes} -body {
    dict get [ring {tie p width 6.0 height 14 content {finger hvn_w10_l2}}] inner
} -result {-130 -215 470 1185}

foreach {case content} {
    garbled finger
    empty {}
    key {leaf hvn_w10_l2}
    both {finger hvn_w10_l2 family pair}
} {
    test ring-content-$case "content given as \"$content\" fails" -body {
        ring [list tie p width 6 height 14 content $content]
    } -returnCodes error -result "ring content is {finger LEAF} or {family NAME parameters {...}}, got \"$content\""
}

test ring-content-leaf {an unknown finger leaf fails} -body {
    ring {tie p width 6 height 14 content {finger hvn_w1_l1}}
} -returnCodes error -match glob -result {no finger leaf "hvn_w1_l1"*}

test ring-content-family {a family that is no row fails} -body {
    ring {tie p width 6 height 14 content {family ring parameters {}}}
} -returnCodes error -result {a ring encloses a finger or a cell of mirror or pair, not "ring"}

test ring-content-row {a row with garbled parameters fails} -body {
    ring {tie p width 30 height 30 content {family pair parameters {finger hvn_w10_l2 count two}}}
} -returnCodes error -match glob -result {count of A must be a whole number*}

test ring-p-pmos {a p ring around a PMOS finger fails} -body {
    ring {tie p width 7 height 14 content {finger hvp_w10_l2}}
} -returnCodes error -result {a p ring encloses sg13_hv_nmos, and hvp_w10_l2 is sg13_hv_pmos}

test ring-n-nmos {an n ring around an NMOS finger fails} -body {
    ring {tie n width 7 height 14 content {finger hvn_w10_l2}}
} -returnCodes error -result {a n ring encloses sg13_hv_pmos, and hvn_w10_l2 is sg13_hv_nmos}

test ring-n-row {an n ring around an NMOS row fails} -body {
    ring {tie n width 30 height 30 content {family pair parameters {finger hvn_w10_l2 count 2}}}
} -returnCodes error -result {a n ring encloses sg13_hv_pmos, and the pair holds sg13_hv_nmos}

# the leaves hold the numbers the tiler uses
foreach tie {p n} {
    set diffusion [expr {$tie eq "p" ? "hvpsubdiff" : "hvnsubdiff"}]
    set contact ${diffusion}cont
    foreach {piece length} [list edge $edge corner $thickness] {
        set leaf ring_${tie}_$piece
        test $leaf-bbox "$leaf box is $length by the ring's thickness" -body {
            dict get [read_leaf $leaf] bbox
        } -result [list 0 0 $length $thickness]
        test $leaf-diffusion "$leaf diffusion and contact fill its box" -body {
            set paint [read_leaf $leaf]
            set rects [concat [dict get $paint $diffusion] [dict get $paint $contact]]
            list [extent $rects] [area $rects]
        } -result [list [list 0 0 $length $thickness] [expr {$length * $thickness}]]
        test $leaf-metal "$leaf metal1 and contact fill its box" -body {
            set paint [read_leaf $leaf]
            set rects [concat [dict get $paint metal1] [dict get $paint $contact]]
            list [extent $rects] [area $rects]
        } -result [list [list 0 0 $length $thickness] [expr {$length * $thickness}]]
    }
}

# NW.e1 wants 0.62 um of NWell past a thick-oxide well tie
test ring_n_edge-well {the n edge's NWell reaches 0.62 um past its diffusion across the ring} -body {
    dict get [read_leaf ring_n_edge] nwell
} -result [list [list 0 -62 $edge [expr {$thickness + 62}]]]

test ring_n_corner-well {the n corner's NWell reaches 0.62 um past it on every side} -body {
    dict get [read_leaf ring_n_corner] nwell
} -result [list [list -62 -62 [expr {$thickness + 62}] [expr {$thickness + 62}]]]

set finger [rebar::leaf::finger hvp_w10_l2]
test hvp_w10_l2-bbox {the PMOS finger's box matches its pitch and ends} -body {
    dict get [read_leaf hvp_w10_l2] bbox
} -result [list 0 [dict get $finger bottom] [dict get $finger pitch] [dict get $finger top]]

test hvp_w10_l2-gate {the PMOS gate is W by L} -body {
    lassign [lindex [dict get [read_leaf hvp_w10_l2] hvpmos] 0] x0 y0 x1 y1
    list [expr {($y1 - $y0) / 100.0}] [expr {($x1 - $x0) / 100.0}]
} -result [list [expr {double([dict get $finger w])}] [expr {double([dict get $finger l])}]]

test hvp_w10_l2-terminals {source, gate and drain metal reach where the ring's pads go} -body {
    set metal [dict get [read_leaf hvp_w10_l2] metal1]
    set bottom [dict get $finger bottom]
    set top [dict get $finger top]
    list [expr {[list {*}[dict get $finger source] $bottom] in [lmap r $metal {list [lindex $r 0] [lindex $r 2] [lindex $r 1]}]}] \
        [expr {[list {*}[dict get $finger gate] $bottom] in [lmap r $metal {list [lindex $r 0] [lindex $r 2] [lindex $r 1]}]}] \
        [expr {[list {*}[dict get $finger drain] $top] in [lmap r $metal {list [lindex $r 0] [lindex $r 2] [lindex $r 3]}]}]
} -result {1 1 1}

test hvp_w10_l2-well {the PMOS finger's NWell encloses its diffusion by 0.62 um} -body {
    set paint [read_leaf hvp_w10_l2]
    lassign [extent [concat [dict get $paint hvpdiff] [dict get $paint hvpdiffc] [dict get $paint hvpmos]]] x0 y0 x1 y1
    lassign [lindex [dict get $paint nwell] 0] w0 v0 w1 v1
    list [expr {$x0 - $w0}] [expr {$y0 - $v0}] [expr {$w1 - $x1}] [expr {$v1 - $y1}]
} -result {62 62 62 62}

# rings round a box of placed cells
test ring-around-tie {a ring round a box ties p or n} -body {
    rebar::ring guard x {0 0 100 100}
} -returnCodes error -result {a ring ties p or n, not "x"}

foreach {name box} {short {0 0 100} swapped {0 0 100 -100} word {0 0 100 top}} {
    test ring-around-box-$name "a ring round a box that is not four numbers in order fails" -body {
        rebar::ring guard p $box
    } -returnCodes error -result "a ring goes round a box of four numbers in order, not \"$box\""
}

cleanupTests
