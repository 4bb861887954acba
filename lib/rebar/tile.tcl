# Tiling inside Magic; the procedures are only called there. Coordinates are
# lambda (0.01 um), as in the leaves.
namespace eval rebar {
    variable track_gap 50
    variable gate_track 50
    variable bus_height 300
    variable via_height 50
}

proc rebar::Box {x0 y0 x1 y1} {
    box values {*}[lmap value [list $x0 $y0 $x1 $y1] {format %.2fum [expr {$value / 100.0}]}]
}

proc rebar::Paint {layer x0 y0 x1 y1} {
    Box $x0 $y0 $x1 $y1
    paint $layer
}

proc rebar::Label {text layer x0 y0 x1 y1} {
    Box $x0 $y0 $x1 $y1
    label $text c $layer
}

proc rebar::Place {leaf use x y} {
    Box $x $y $x $y
    getcell $leaf child 0 0
    identify $use
}

# drain track height grows with the current it carries
proc rebar::TrackHeight {units} {
    return [expr {max(50, 25 * $units)}]
}

proc rebar::tile {name plan} {
    ::rebar::family::[dict get $plan family]::tile $name $plan
}

proc rebar::family::mirror::tile {name plan} {
    rebar::TileRow $name $plan
}

proc rebar::family::pair::tile {name plan} {
    rebar::TileRow $name $plan
}

# one row of fingers with its gate tracks, drain tracks and tie bus
proc rebar::TileRow {name plan} {
    variable track_gap
    variable gate_track
    variable bus_height
    variable via_height

    set finger [leaf::finger [dict get $plan finger]]
    set pitch [dict get $finger pitch]
    set bottom [dict get $finger bottom]
    set top [dict get $finger top]
    set row [lindex [dict get $plan rows] 0]
    set width [expr {[llength $row] * $pitch}]

    load $name -silent

    set index 0
    foreach unit $row {
        set leaf [expr {$unit eq "dummy" ? [dict get $finger dummy] : [dict get $plan finger]}]
        Place $leaf U$index [expr {$index * $pitch}] 0
        incr index
    }

    # gate tracks below the fingers
    set gate_nets [lsort -unique [dict values [dict get $plan gates]]]
    set y [expr {$bottom - $track_gap}]
    foreach net $gate_nets {
        set gate_y($net) [list [expr {$y - $gate_track}] $y]
        Paint metal2 0 {*}[lindex $gate_y($net) 0] $width $y
        set y [expr {$y - $gate_track - $track_gap}]
    }

    # tie row and supply bus
    set bus_top $y
    set bus_bottom [expr {$bus_top - $bus_height}]
    set tie [dict get $finger tie]
    set tie_height [dict get [leaf::tie $tie] height]
    for {set index 0} {$index < [llength $row]} {incr index} {
        Place $tie T$index [expr {$index * $pitch}] [expr {$bus_top - $tie_height}]
    }
    Paint metal1 0 $bus_bottom $width $bus_top
    Paint metal2 0 $bus_bottom $width $bus_top
    Paint via1 20 [expr {$bus_bottom + 20}] [expr {$width - 20}] [expr {$bus_top - $tie_height - 20}]
    Label VSS metal2 [expr {$width / 2 - 15}] [expr {$bus_bottom + 20}] [expr {$width / 2 + 15}] [expr {$bus_bottom + 50}]

    # drain tracks above the fingers, each as tall as its current needs
    set drain_nets {}
    dict for {unit net} [dict get $plan drains] {
        dict incr units_on $net [llength [lsearch -all -exact $row $unit]]
        if {$net ni $drain_nets} {
            lappend drain_nets $net
        }
    }
    set y [expr {$top + $track_gap}]
    foreach net $drain_nets {
        set height [TrackHeight [dict get $units_on $net]]
        set drain_y($net) [list $y [expr {$y + $height}]]
        Paint metal2 0 $y $width [expr {$y + $height}]
        set y [expr {$y + $height + $track_gap}]
    }

    # columns down to the bus and to the tracks; every drain column gets the
    # same via, since a larger one on the wide track would lower the output
    # fingers' resistance against the reference finger's
    lassign [dict get $finger source] source_left source_right
    lassign [dict get $finger gate] gate_left gate_right
    lassign [dict get $finger drain] drain_left drain_right
    set index 0
    foreach unit $row {
        set x [expr {$index * $pitch}]
        incr index
        Paint metal1 [expr {$x + $source_left}] $bus_top [expr {$x + $source_right}] $bottom
        if {$unit eq "dummy"} {
            continue
        }
        lassign $gate_y([dict get $plan gates $unit]) low high
        Paint metal1 [expr {$x + $gate_left}] $low [expr {$x + $gate_right}] $bottom
        Paint via1 [expr {$x + $gate_left}] $low [expr {$x + $gate_right}] $high
        lassign $drain_y([dict get $plan drains $unit]) low high
        Paint metal1 [expr {$x + $drain_left}] $top [expr {$x + $drain_right}] $high
        Paint via1 [expr {$x + $drain_left}] $low [expr {$x + $drain_right}] [expr {$low + $via_height}]
    }

    # port labels mid-row
    set middle [expr {$width / 2}]
    foreach net $gate_nets {
        lassign $gate_y($net) low high
        Label $net metal2 [expr {$middle - 15}] $low [expr {$middle + 15}] $high
    }
    foreach net $drain_nets {
        lassign $drain_y($net) low high
        Label $net metal2 [expr {$middle - 15}] $low [expr {$middle + 15}] [expr {min($high, $low + 50)}]
    }
}
