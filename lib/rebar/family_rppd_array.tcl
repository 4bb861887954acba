# Magic writes no EXTBlock (111/0) for a drawn rppd, and without it LVS
# finds no resistor, so every resistor leaf carries the layer as a
# MASKHINTS_EXTBLOCK property. tests/rppd_array.test holds these
# numbers to the .mag files.
namespace eval rebar::leaf {
    variable resistors {
        rppd_w1_l7p5 {
            model rppd w 1 l 7.5 pitch 190 bottom -70 top 820
            body {45 0 145 750} column {80 110}
            dummy rppd_w1_l7p5_dummy tie ptap_row_lv
        }
        rppd_w0p5_l126 {
            model rppd w 0.5 l 126 pitch 306 bottom -212 top 4260
            arms {{42 -92 92 4048} {128 0 178 4048} {214 0 264 4140}}
            column {138 168} dummy rppd_w0p5_l126_dummy tie ptap_row_w3p06
        }
    }
    variable ties
    dict set ties ptap_row_lv {width 190 height 60}
    dict set ties ptap_row_w3p06 {width 306 height 60}
}

proc rebar::leaf::resistor {name} {
    Entry resistors $name
}

namespace eval rebar::family::rppd_array {
    variable track_height 50
}

# Sections of unit resistors, interdigitated in one row between dummies.
# A section NAME has the ports NAME_A and NAME_B. In series its units form
# one string from left to right, joined alternately at the top and at the
# bottom, and the inner joints are the nets NAME_1, NAME_2 and so on.
proc rebar::family::rppd_array::plan {parameters} {
    rebar::Keys rppd_array $parameters {connect leaf units}
    set leaf [rebar::leaf::resistor [dict get $parameters leaf]]
    set connect [dict get $parameters connect]
    if {$connect ni {series parallel}} {
        error "an rppd_array is connected in series or parallel, not \"$connect\""
    }
    set units [dict get $parameters units]
    set row [rebar::pattern::interdigitated $units]

    set ports {}
    foreach {name count} $units {
        set net [string toupper $name]
        if {"${net}_A" in $ports} {
            error "two sections would both have the ports ${net}_A and ${net}_B"
        }
        lappend ports ${net}_A ${net}_B
        dict set sections $name [list $net $count]
    }
    lappend ports VSS

    # ends {bottom top} of every place, and its device
    set model [dict get $leaf model]
    set size "w=[rebar::Number [dict get $leaf w]]u l=[rebar::Number [dict get $leaf l]]u m=1"
    set ends {}
    set devices {}
    set seen {}
    set index 0
    foreach unit $row {
        if {$unit eq "dummy"} {
            set low VSS
            set high VSS
            set upward 1
        } else {
            lassign [dict get $sections $unit] net count
            dict incr seen $unit
            set k [dict get $seen $unit]
            if {$connect eq "parallel"} {
                set low ${net}_A
                set high ${net}_B
                set upward 1
            } else {
                set low [expr {$k == 1 ? "${net}_A" : "${net}_[expr {$k - 1}]"}]
                set high [expr {$k == $count ? "${net}_B" : "${net}_$k"}]
                set upward [expr {$k % 2}]
            }
        }
        lappend ends [expr {$upward ? [list $low $high] : [list $high $low]}]
        lappend devices [list R$index $model [list $low $high VSS] $size]
        incr index
    }

    return [dict create leaf [dict get $parameters leaf] connect $connect rows [list $row] \
        ends $ends ports $ports devices $devices]
}

# Metal2 tracks for the nets of one side of the row, nearest the row first,
# from a dictionary of net {left right}. Nets that join units share a track
# wherever gap is left between them. Each port gets a track of its own across
# the whole width, outside the others. Returns the tracks, each a list of
# {net left right}.
proc rebar::family::rppd_array::Tracks {spans ports width gap} {
    set joints {}
    dict for {net span} $spans {
        if {[catch {llength $span} size] || $size != 2
                || ![string is double -strict [lindex $span 0]] || ![string is double -strict [lindex $span 1]]} {
            error "the span of $net must be two numbers, got \"$span\""
        }
        lassign $span left right
        if {$right < $left} {
            error "the span of $net ends before it starts: \"$span\""
        }
        if {$net ni $ports} {
            lappend joints [list $net $left $right]
        }
    }

    # first fit, from the left
    set tracks {}
    set reach {}
    foreach joint [lsort -real -index 1 $joints] {
        lassign $joint net left right
        set placed 0
        for {set k 0} {$k < [llength $tracks]} {incr k} {
            if {$left - [lindex $reach $k] >= $gap} {
                lset tracks $k [concat [lindex $tracks $k] [list $joint]]
                lset reach $k $right
                set placed 1
                break
            }
        }
        if {!$placed} {
            lappend tracks [list $joint]
            lappend reach $right
        }
    }

    foreach net $ports {
        if {[dict exists $spans $net]} {
            lappend tracks [list [list $net 0 $width]]
        }
    }
    return $tracks
}

proc rebar::family::rppd_array::tile {name plan} {
    variable track_height
    variable ::rebar::track_gap
    variable ::rebar::bus_height

    set leaf [rebar::leaf::resistor [dict get $plan leaf]]
    if {![dict exists $leaf pitch]} {
        error "resistor \"[dict get $plan leaf]\" has no leaf drawn yet"
    }
    set pitch [dict get $leaf pitch]
    set bottom [dict get $leaf bottom]
    set top [dict get $leaf top]
    lassign [dict get $leaf column] column_left column_right
    set row [lindex [dict get $plan rows] 0]
    set ends [dict get $plan ends]
    set width [expr {[llength $row] * $pitch}]

    load $name -silent

    set index 0
    foreach unit $row {
        set cell [expr {$unit eq "dummy" ? [dict get $leaf dummy] : [dict get $plan leaf]}]
        rebar::Place $cell R$index [expr {$index * $pitch}] 0
        incr index
    }

    # spans of the nets on each side; a span reaches 10 past its columns
    set spans {bottom {} top {}}
    set index 0
    foreach unit $row pair $ends {
        set x [expr {$index * $pitch}]
        incr index
        if {$unit eq "dummy"} {
            continue
        }
        foreach side {bottom top} net $pair {
            set left [expr {$x + $column_left - 10}]
            set right [expr {$x + $column_right + 10}]
            if {[dict exists $spans $side $net]} {
                lassign [dict get $spans $side $net] low high
                set left [expr {min($left, $low)}]
                set right [expr {max($right, $high)}]
            }
            dict set spans $side $net [list $left $right]
        }
    }

    # tracks outward from the row on both sides
    set ports [dict get $plan ports]
    foreach side {bottom top} start [list [expr {$bottom - $track_gap}] [expr {$top + $track_gap}]] \
            step [list -1 1] {
        set y $start
        foreach track [Tracks [dict get $spans $side] $ports $width $track_gap] {
            set far [expr {$y + $step * $track_height}]
            set low [expr {min($y, $far)}]
            set high [expr {max($y, $far)}]
            foreach joint $track {
                lassign $joint net left right
                rebar::Paint metal2 $left $low $right $high
                set track_y($side,$net) [list $low $high]
            }
            set y [expr {$far + $step * $track_gap}]
        }
        set edge($side) [expr {$y - $step * $track_gap}]
    }

    # tie row and supply bus below the bottom tracks
    set bus_top [expr {$edge(bottom) - $track_gap}]
    set bus_bottom [expr {$bus_top - $bus_height}]
    set tie [dict get $leaf tie]
    set tie_height [dict get [rebar::leaf::tie $tie] height]
    for {set index 0} {$index < [llength $row]} {incr index} {
        rebar::Place $tie T$index [expr {$index * $pitch}] [expr {$bus_top - $tie_height}]
    }
    rebar::Paint metal1 0 $bus_bottom $width $bus_top
    rebar::Paint metal2 0 $bus_bottom $width $bus_top
    rebar::Paint via1 20 [expr {$bus_bottom + 20}] [expr {$width - 20}] [expr {$bus_top - $tie_height - 20}]
    rebar::Label VSS metal2 [expr {$width / 2 - 15}] [expr {$bus_bottom + 20}] [expr {$width / 2 + 15}] [expr {$bus_bottom + 50}]

    # columns from the heads to their tracks, dummies to the bus
    set index 0
    foreach unit $row pair $ends {
        set x [expr {$index * $pitch}]
        set left [expr {$x + $column_left}]
        set right [expr {$x + $column_right}]
        incr index
        if {$unit eq "dummy"} {
            rebar::Paint metal1 $left $bus_top $right $bottom
            continue
        }
        lassign $pair bottom_net top_net
        lassign $track_y(bottom,$bottom_net) low high
        rebar::Paint metal1 $left $low $right $bottom
        rebar::Paint via1 $left $low $right $high
        lassign $track_y(top,$top_net) low high
        rebar::Paint metal1 $left $top $right $high
        rebar::Paint via1 $left $low $right $high
    }

    # port labels mid-row
    set middle [expr {$width / 2}]
    foreach net [lrange $ports 0 end-1] {
        foreach side {bottom top} {
            if {[info exists track_y($side,$net)]} {
                lassign $track_y($side,$net) low high
                rebar::Label $net metal2 [expr {$middle - 15}] $low [expr {$middle + 15}] $high
            }
        }
    }
}
