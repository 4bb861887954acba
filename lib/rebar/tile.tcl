# Tiling inside Magic; the procedures are only called there. Coordinates are
# lambda (0.01 um), as in the leaves.
namespace eval rebar {
    variable track_gap 50
    variable gate_track 50
    variable bus_height 300
    variable via_height 50
    variable strap_gap 60
    variable bar_pitch 100
    variable well_margin 62
    variable tie_reach 2000
    variable tie_strap 40
    variable metal_space 18
    variable track_per_ma 150
}

proc rebar::Box {x0 y0 x1 y1} {
    box values {*}[lmap value [list $x0 $y0 $x1 $y1] {format %.2fum [expr {$value / 100.0}]}]
}

# the box that holds every rect of a list
proc rebar::Bounds {rects} {
    lassign [lindex $rects 0] left bottom right top
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        set left [expr {min($left, $x0)}]
        set bottom [expr {min($bottom, $y0)}]
        set right [expr {max($right, $x1)}]
        set top [expr {max($top, $y1)}]
    }
    return [list $left $bottom $right $top]
}

proc rebar::Paint {layer x0 y0 x1 y1} {
    Box $x0 $y0 $x1 $y1
    paint $layer
}

proc rebar::Label {text layer x0 y0 x1 y1} {
    Box $x0 $y0 $x1 $y1
    label $text c $layer
}

# Magic makes an empty cell of a name it cannot find, so a layout missing
# from the search path fails here instead.
proc rebar::load_layout {cell} {
    foreach folder [path search] {
        if {[file exists [file join $folder $cell.mag]]} {
            load $cell -silent
            return
        }
    }
    error "no layout of $cell on the search path"
}

proc rebar::Place {leaf use x y} {
    Box $x $y $x $y
    getcell $leaf child 0 0
    identify $use
}

# Vias as bars 0.3 um wide across the current's path. Magic's resistance
# extraction takes a whole via area as one node, so a via painted along a
# strap would hide the strap's own resistance.
proc rebar::Bars {layer x0 y0 x1 y1 along} {
    variable bar_pitch
    if {$along eq "x"} {
        for {set x $x0} {$x + 30 <= $x1} {incr x $bar_pitch} {
            Paint $layer $x $y0 [expr {$x + 30}] $y1
        }
    } else {
        for {set y $y0} {$y + 30 <= $y1} {incr y $bar_pitch} {
            Paint $layer $x0 $y [expr {$x1}] [expr {$y + 30}]
        }
    }
}

# drain track height grows with the current it carries
proc rebar::TrackHeight {units} {
    return [expr {max(50, 25 * $units)}]
}

# A plan that gives its devices' current (mA) gets drain and source tracks
# of 1.5 um a mA, which loses under 2 mV along a 56 um row at 2 mA.
proc rebar::CarryHeight {plan units} {
    variable track_per_ma
    set height [TrackHeight $units]
    if {[dict exists $plan current]} {
        set height [expr {max($height, 10 * int(ceil([dict get $plan current] * $track_per_ma / 10.0)))}]
    }
    return $height
}

proc rebar::tile {name plan} {
    ::rebar::family::[dict get $plan family]::tile $name $plan
}

proc rebar::family::mirror::tile {name plan} {
    rebar::TileRows $name $plan
}

proc rebar::family::pair::tile {name plan} {
    rebar::TileRows $name $plan
}

proc rebar::family::mirror_cc::tile {name plan} {
    rebar::TileRows $name $plan
}

proc rebar::family::cascode::tile {name plan} {
    rebar::TileRows $name $plan
}

# One row's tracks relative to its fingers, from the plan alone, so that a
# ring can be planned around a row before the row is drawn. Track heights
# come from the most units a net has in any one row. Below the fingers lie
# the source tracks of sources that are not the bulk, the gate tracks and
# the tie bus, which carries the bulk net.
proc rebar::RowTracks {plan} {
    variable track_gap
    variable gate_track
    variable bus_height

    set finger [leaf::drawn [dict get $plan finger]]
    set rows [dict get $plan rows]
    set bus [lindex [RowSupplies $finger] 1]
    set drain_nets {}
    set source_nets {}
    set per_row {}
    set sources [UnitSources $plan]
    dict for {unit net} [dict get $plan drains] {
        set source [dict get $sources $unit]
        if {$net ni $drain_nets} {
            lappend drain_nets $net
        }
        if {$source ne $bus && $source ni $source_nets} {
            lappend source_nets $source
        }
        foreach row $rows {
            set count [llength [lsearch -all -exact $row $unit]]
            dict set per_row $net [expr {max([Get $per_row $net 0], $count)}]
        }
    }
    foreach row $rows {
        set counts {}
        foreach unit $row {
            if {$unit ne "dummy"} {
                dict incr counts [dict get $sources $unit]
            }
        }
        dict for {net count} $counts {
            dict set per_row $net [expr {max([Get $per_row $net 0], $count)}]
        }
    }
    set gate_nets [lsort -unique [dict values [dict get $plan gates]]]

    set y [expr {[dict get $finger bottom] - $track_gap}]
    foreach net $source_nets {
        set height [CarryHeight $plan [dict get $per_row $net]]
        dict set tracks $net [list [expr {$y - $height}] $y]
        set y [expr {$y - $height - $track_gap}]
    }
    foreach net $gate_nets {
        dict set tracks $net [list [expr {$y - $gate_track}] $y]
        set y [expr {$y - $gate_track - $track_gap}]
    }
    dict set tracks $bus [list [expr {$y - $bus_height}] $y]
    set bus_top $y
    set row_bottom [expr {$y - $bus_height}]

    # A row on the substrate that its tie bus leaves farther than rule LU.b
    # allows gets a second tie row right over its fingers, open where the
    # drain columns pass. The rows of an array share the next row's bus
    # instead, and the top row gets a closing tie row where the next bus
    # would lie.
    variable tie_reach
    variable tie_strap
    set tie [leaf::tie [dict get $finger tie]]
    set diffusion [expr {round(100 * [dict get $finger w])}]
    set below [expr {-$bus_top}]
    set over_tie {}
    set closing_tie {}
    set margin 0
    set y [expr {[dict get $finger top] + $track_gap}]
    set alone [expr {![dict exists $tie well] && [Farthest $below {} $diffusion] > $tie_reach}]
    if {$alone && [llength $rows] == 1} {
        if {![dict exists $tie over]} {
            error "the fingers of [dict get $plan finger] reach [expr {[Farthest $below {} $diffusion] / 100.0}] um\
                from their tie row, more than rule LU.b allows, and [dict get $finger tie] has no tie row to lie over them"
        }
        set over [leaf::tie [dict get $tie over]]
        lassign [dict get $over gap] gap_left gap_right
        lassign [dict get $finger drain] drain_left drain_right
        variable metal_space
        if {$drain_left - $gap_left < $metal_space || $gap_right - $drain_right < $metal_space} {
            error "[dict get $tie over] leaves no room for the drain columns of [dict get $plan finger]"
        }
        set over_tie [list $y [expr {$y + [dict get $over height]}]]
        CheckReach $plan $below [expr {$y - $diffusion}] $diffusion
        set y [expr {$y + [dict get $over height] + $track_gap}]
        set margin $tie_strap
    }
    foreach net $drain_nets {
        set height [CarryHeight $plan [dict get $per_row $net]]
        dict set tracks $net [list $y [expr {$y + $height}]]
        set y [expr {$y + $height + $track_gap}]
    }

    # a row in a well has its second tie row above its drain tracks, and
    # the well reaches past both tie rows
    set top_tie {}
    if {[dict exists $tie well]} {
        variable well_margin
        set top_tie [list $y [expr {$y + [dict get $tie height]}]]
        set y [expr {$y + [dict get $tie height] + $well_margin + $track_gap}]
        set margin $well_margin
    }
    set row_pitch [expr {$y - $row_bottom}]
    if {$alone && [llength $rows] > 1} {
        set low [expr {$row_pitch + $bus_top - [dict get $tie height]}]
        set closing_tie [list $low [expr {$row_pitch + $bus_top}]]
        CheckReach $plan $below [expr {$low - $diffusion}] $diffusion
        set margin $tie_strap
    }
    return [dict create tracks $tracks drain_nets $drain_nets source_nets $source_nets \
        gate_nets $gate_nets bus $bus top_tie $top_tie over_tie $over_tie closing_tie $closing_tie \
        margin $margin row_bottom $row_bottom row_top [expr {$y - $track_gap}] row_pitch $row_pitch]
}

# The farthest any part of a finger's diffusion, h tall, lies from the
# nearer of a tie row below its bottom and one above its top, all in lambda.
proc rebar::Farthest {below above height} {
    if {$above eq ""} {
        return [expr {double($below + $height)}]
    }
    set y [expr {max(0.0, min(double($height), ($above + $height - $below) / 2.0))}]
    expr {min($below + $y, $above + $height - $y)}
}

proc rebar::CheckReach {plan below above height} {
    variable tie_reach
    set farthest [Farthest $below $above $height]
    if {$farthest > $tie_reach} {
        error "the fingers of [dict get $plan finger] lie [expr {$below / 100.0}] um above their tie row and\
            [expr {$above / 100.0}] um below the upper one, so part of them lies [format %.2f [expr {$farthest / 100.0}]] um\
            from a tie, more than rule LU.b allows"
    }
}

# Rows of fingers, each with its gate tracks and tie bus below and a drain
# track for every drain net above. Rows are stacked in one orientation, so
# every unit sees the same surroundings.
proc rebar::TileRows {name plan} {
    set finger [leaf::drawn [dict get $plan finger]]
    set pitch [dict get $finger pitch]
    set rows [dict get $plan rows]
    set width [expr {[llength [lindex $rows 0]] * $pitch}]
    set layout [RowTracks $plan]
    dict with layout {}

    load $name -silent
    set index 0
    foreach row $rows {
        if {[llength $row] * $pitch != $width} {
            error "rows of $name differ in length"
        }
        DrawRow $plan $finger $row $index [expr {$index * $row_pitch}] $layout $width
        incr index
    }

    if {[llength $rows] == 1} {
        # port labels mid-row on the tracks, as tall as the track where the
        # plan gives a current, so that a stub or via can take its full height
        set middle [expr {$width / 2}]
        dict for {net span} $tracks {
            lassign $span low high
            if {![dict exists $plan current]} {
                set high [expr {min($high, $low + 50)}]
            }
            Label $net metal2 [expr {$middle - 15}] $low [expr {$middle + 15}] $high
        }
        return
    }
    Straps $plan $rows $layout $width

    # closing tie row over the top row
    if {$closing_tie ne ""} {
        set y0 [expr {([llength $rows] - 1) * $row_pitch}]
        lassign $closing_tie low high
        UpperTie [dict get $finger tie] C [llength [lindex $rows 0]] $pitch \
            [expr {$y0 + [lindex [dict get $tracks $bus] 0]}] [expr {$y0 + $low}] [expr {$y0 + $high}]
    }
}

# A tie row of count leaves from low up, joined to the bus of its row by
# Metal1 at both ends. A leaf contacted from its left edge gets a piece of
# diffusion before the row, which the first contact needs round it, and an
# end piece that contacts the last stretch.
proc rebar::UpperTie {leaf prefix count pitch bus_bottom low high} {
    variable tie_strap
    for {set column 0} {$column < $count} {incr column} {
        Place $leaf ${prefix}_$column [expr {$column * $pitch}] $low
    }
    set width [expr {$count * $pitch}]
    set size [leaf::tie $leaf]
    if {[dict exists $size end]} {
        Place [dict get $size head] ${prefix}_head -[dict get [leaf::tie [dict get $size head]] width] $low
        Place [dict get $size end] ${prefix}_end $width $low
    }
    Paint metal1 -$tie_strap $bus_bottom 0 $high
    Paint metal1 $width $bus_bottom [expr {$width + $tie_strap}] $high
}

# one row of leaves, its tie row, tracks and columns
proc rebar::DrawRow {plan finger row index y0 layout width} {
    variable via_height
    variable well_margin

    set tracks [dict get $layout tracks]
    set bus [dict get $layout bus]
    set sources [UnitSources $plan]
    set pitch [dict get $finger pitch]
    set bottom [expr {$y0 + [dict get $finger bottom]}]
    set top [expr {$y0 + [dict get $finger top]}]
    set tie [dict get $finger tie]
    set tie_size [leaf::tie $tie]
    set tie_height [dict get $tie_size height]
    lassign [dict get $tracks $bus] bus_bottom bus_top
    set bus_bottom [expr {$y0 + $bus_bottom}]
    set bus_top [expr {$y0 + $bus_top}]

    set column 0
    foreach unit $row {
        set leaf [expr {$unit eq "dummy" ? [dict get $finger dummy] : [dict get $plan finger]}]
        Place $leaf U${index}_$column [expr {$column * $pitch}] $y0
        Place $tie T${index}_$column [expr {$column * $pitch}] [expr {$bus_top - $tie_height}]
        incr column
    }

    # Tie rows in a well lie below the fingers and above the drain tracks,
    # so that no part of a long finger is far from a tie (rule LU.a wants
    # 20 um at most). Metal1 at both ends joins the upper row to the bus,
    # and one well covers both rows and the fingers.
    if {[dict get $layout top_tie] ne ""} {
        lassign [dict get $layout top_tie] low high
        UpperTie $tie V$index [llength $row] $pitch $bus_bottom [expr {$y0 + $low}] [expr {$y0 + $high}]
    }

    # substrate tie row over the fingers
    if {[dict get $layout over_tie] ne ""} {
        lassign [dict get $layout over_tie] low high
        UpperTie [dict get $tie_size over] W$index [llength $row] $pitch $bus_bottom \
            [expr {$y0 + $low}] [expr {$y0 + $high}]
    }
    if {[dict exists $tie_size well]} {
        lassign [dict get $layout top_tie] low high
        Paint [dict get $tie_size well] -$well_margin [expr {$bus_top - $tie_height - $well_margin}] \
            [expr {$width + $well_margin}] [expr {$y0 + $high + $well_margin}]
    }

    # tie bus and tracks
    Paint metal1 0 $bus_bottom $width $bus_top
    Paint metal2 0 $bus_bottom $width $bus_top
    Bars via1 20 [expr {$bus_bottom + 20}] [expr {$width - 20}] [expr {$bus_top - $tie_height - 20}] x
    dict for {net span} $tracks {
        if {$net ne $bus} {
            lassign $span low high
            Paint metal2 0 [expr {$y0 + $low}] $width [expr {$y0 + $high}]
        }
    }

    # columns down to the bus and to the tracks; every drain column gets the
    # same via, since a larger one on a wider track would lower the output
    # fingers' resistance against the reference finger's
    lassign [dict get $finger source] source_left source_right
    lassign [dict get $finger gate] gate_left gate_right
    lassign [dict get $finger drain] drain_left drain_right
    set column 0
    foreach unit $row {
        set x [expr {$column * $pitch}]
        incr column
        if {$unit eq "dummy" || [dict get $sources $unit] eq $bus} {
            Paint metal1 [expr {$x + $source_left}] $bus_top [expr {$x + $source_right}] $bottom
        } else {
            lassign [dict get $tracks [dict get $sources $unit]] low high
            set low [expr {$y0 + $low}]
            set high [expr {$y0 + $high}]
            Paint metal1 [expr {$x + $source_left}] $low [expr {$x + $source_right}] $bottom
            if {[dict exists $plan current]} {
                Paint via1 [expr {$x + $source_left}] $low [expr {$x + $source_right}] $high
            } else {
                Paint via1 [expr {$x + $source_left}] [expr {$high - $via_height}] [expr {$x + $source_right}] $high
            }
        }
        if {$unit eq "dummy"} {
            continue
        }
        lassign [dict get $tracks [dict get $plan gates $unit]] low high
        set low [expr {$y0 + $low}]
        set high [expr {$y0 + $high}]
        Paint metal1 [expr {$x + $gate_left}] $low [expr {$x + $gate_right}] $bottom
        Paint via1 [expr {$x + $gate_left}] $low [expr {$x + $gate_right}] $high
        lassign [dict get $tracks [dict get $plan drains $unit]] low high
        set low [expr {$y0 + $low}]
        set high [expr {$y0 + $high}]
        Paint metal1 [expr {$x + $drain_left}] $top [expr {$x + $drain_right}] $high
        if {[dict exists $plan current]} {
            Paint via1 [expr {$x + $drain_left}] $low [expr {$x + $drain_right}] $high
        } else {
            Paint via1 [expr {$x + $drain_left}] $low [expr {$x + $drain_right}] [expr {$low + $via_height}]
        }
    }
}

# Vertical straps of Metal3 and Metal4 over the middle of the array join each
# net's tracks in every row, and carry the port labels at the middle row.
# The outputs share the drop along their straps and the reference does not,
# so the straps are made as wide as the array allows: Metal3 alone at 0.25 um
# a unit left the outputs 0.25 to 0.55 % low at ss. A strap's width follows
# the units it collects, and a net held by the middle row alone (the
# reference) gets its strap right over the middle column.
proc rebar::Straps {plan rows layout width} {
    variable strap_gap
    dict with layout {}
    set middle_row [expr {[llength $rows] / 2}]
    set middle [expr {$width / 2}]

    # units collected by each net, and the rows it is found in
    set sources [UnitSources $plan]
    set units {}
    set owners {}
    dict for {unit net} [dict get $plan drains] {
        dict lappend owners $net $unit
        dict lappend owners [dict get $sources $unit] $unit
        foreach row $rows {
            set count [llength [lsearch -all -exact $row $unit]]
            dict incr units $net $count
            dict incr units [dict get $sources $unit] $count
        }
    }

    set centre {}
    set sides {}
    set nets [concat $drain_nets $source_nets $gate_nets $bus]
    foreach net $nets {
        set present {}
        set index 0
        foreach row $rows {
            if {$net in $gate_nets || $net eq $bus} {
                lappend present $index
            } else {
                foreach unit [dict get $owners $net] {
                    if {$unit in $row} {
                        lappend present $index
                        break
                    }
                }
            }
            incr index
        }
        dict set reach $net [list [tcl::mathfunc::min {*}$present] [tcl::mathfunc::max {*}$present]]
        if {$present eq [list $middle_row] && $centre eq ""} {
            set centre $net
        } else {
            lappend sides $net
        }
    }

    # widths share 80 % of the array in proportion to the units collected
    set budget [expr {0.8 * $width - ([llength $nets] + 1) * $strap_gap - 100 * [llength $gate_nets]}]
    set total [tcl::mathop::+ {*}[dict values $units]]
    foreach net $nets {
        set share [expr {$net in $gate_nets ? 0 : $budget * [Get $units $net 0] / $total}]
        dict set widths $net [expr {max(100, 10 * int($share / 10))}]
    }

    # centre strap, then the rest, widest first, on whichever side is shorter
    set left [expr {$middle - $strap_gap / 2}]
    set right [expr {$middle + $strap_gap / 2}]
    if {$centre ne ""} {
        set left [expr {$middle - [dict get $widths $centre] / 2}]
        set right [expr {$left + [dict get $widths $centre]}]
        dict set place $centre [list $left $right]
        set left [expr {$left - $strap_gap}]
        set right [expr {$right + $strap_gap}]
    }
    foreach net [lsort -command [list rebar::Wider $widths] $sides] {
        set strap [dict get $widths $net]
        if {$right - $middle <= $middle - $left} {
            dict set place $net [list $right [expr {$right + $strap}]]
            set right [expr {$right + $strap + $strap_gap}]
        } else {
            dict set place $net [list [expr {$left - $strap}] $left]
            set left [expr {$left - $strap - $strap_gap}]
        }
    }
    if {$left < 0 || $right > $width} {
        error "the straps need [expr {($right - $left) / 100.0}] um, more than the array's [expr {$width / 100.0}] um"
    }

    dict for {net span} $place {
        lassign $span x0 x1
        lassign [dict get $reach $net] first last
        lassign [dict get $tracks $net] low high
        Paint metal3 $x0 [expr {$first * $row_pitch + $low}] $x1 [expr {$last * $row_pitch + $high}]
        Paint metal4 $x0 [expr {$first * $row_pitch + $low}] $x1 [expr {$last * $row_pitch + $high}]
        Bars via3 $x0 [expr {$first * $row_pitch + $low + 10}] $x1 [expr {$last * $row_pitch + $high - 10}] y
        for {set index $first} {$index <= $last} {incr index} {
            Paint via2 $x0 [expr {$index * $row_pitch + $low}] $x1 [expr {$index * $row_pitch + $high}]
        }
        set y [expr {$middle_row * $row_pitch + $low}]
        Label $net metal3 $x0 $y $x1 [expr {$y + 50}]
    }
}

proc rebar::Get {dictionary key default} {
    expr {[dict exists $dictionary $key] ? [dict get $dictionary $key] : $default}
}

proc rebar::Wider {widths a b} {
    expr {[dict get $widths $b] - [dict get $widths $a]}
}
