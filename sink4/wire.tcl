# Wiring between tiled cells, drawn from their port labels. Coordinates are
# lambda (0.01 um), as in the library. A port is reached at its label: a via
# takes it to a Metal3 stub that runs along the label's own track to a
# vertical Metal4 trunk of its net. Only read_cell, place, paint and the
# procedures that call them need Magic.
namespace eval wire {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable trunk_width 100
    variable via_size 30
    # Metal3 past the vias at both ends of a stub
    variable stub_reach 20
    variable pin_height 100

    # spacing kept between nets on each layer; the wide-metal rule (0.24 um
    # next to metal over 0.39 um wide) is taken for every width
    variable spacing {metal3 24 metal4 24 metal5 24 metal6 164 metal7 200}

    # via from a label's layer to the stub's Metal3
    variable stub_vias {metal2 via2 metal4 via3}
    variable takeoff_layers {metal4 via2 via3}
}

# Magic hands its own switches to a script in argv, so each block script
# takes its folders from the environment; a missing one stops the build.
# The leaves and the folders in path_variable are put on Magic's search path.
proc wire::begin {block variables path_variable} {
    variable root
    foreach variable $variables {
        if {![info exists ::env($variable)] || $::env($variable) eq ""} {
            puts stderr "$block layout failed: $variable is not set"
            exit 1
        }
    }
    drc off
    crashbackups stop
    addpath [file join $root mag leaf]
    foreach folder $::env($path_variable) {
        addpath $folder
    }
}

proc wire::reset {} {
    variable cells {}
    variable places {}
    variable claims {}
    variable trunks {}
    variable tracks {}
    variable rings {}
}
wire::reset

proc wire::Lambda {values} {
    lmap value $values {expr {round($value * 100)}}
}

proc wire::Get {dictionary key default} {
    expr {[dict exists $dictionary $key] ? [dict get $dictionary $key] : $default}
}

# bounding box and port labels of a tiled cell, in its own lambda
proc wire::read_cell {cell ports} {
    variable cells
    rebar::load_layout $cell
    select top cell
    set box [Lambda [box values]]
    set labels {}
    foreach port $ports {
        # findlabel leaves the box where it was when the label is missing
        select top cell
        findlabel $port
        select clear
        select area labels
        set found [setlabel text]
        set index [lsearch -exact $found $port]
        if {$index < 0} {
            select clear
            error "$cell has no label $port"
        }
        dict set labels $port [list [lindex [setlabel layer] $index] {*}[Lambda [box values]]]
        select clear
    }
    dict set cells $cell [dict create box $box labels $labels]
}

proc wire::place {cell use x y} {
    variable cells
    variable places
    if {![dict exists $cells $cell]} {
        error "$cell is placed before it is read"
    }
    rebar::Place $cell $use $x $y
    dict set places $use [list $cell $x $y]
}

# a placed cell's box, or one of its labels, in the top cell
proc wire::bounds {use} {
    variable cells
    variable places
    lassign [dict get $places $use] cell x y
    lassign [dict get $cells $cell box] x0 y0 x1 y1
    list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]
}

proc wire::port {use port} {
    variable cells
    variable places
    lassign [dict get $places $use] cell x y
    if {![dict exists $cells $cell labels $port]} {
        error "$port of $use was not read"
    }
    lassign [dict get $cells $cell labels $port] layer x0 y0 x1 y1
    list $layer [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]
}

# the net of earlier wiring that a new shape comes too near, if any
proc wire::clash {net layer x0 y0 x1 y1} {
    variable spacing
    variable claims
    if {![dict exists $spacing $layer]} {
        return {}
    }
    set space [dict get $spacing $layer]
    foreach claim [Get $claims $layer {}] {
        lassign $claim other a0 b0 a1 b1
        if {$other ne $net && $x0 < $a1 + $space && $a0 < $x1 + $space
                && $y0 < $b1 + $space && $b0 < $y1 + $space} {
            return $other
        }
    }
    return {}
}

# Own wiring is held apart by net as it is drawn, so that a crossing fails
# here and not first in LVS.
proc wire::claim {net layer x0 y0 x1 y1} {
    variable claims
    set other [clash $net $layer $x0 $y0 $x1 $y1]
    if {$other ne ""} {
        error [format "%s of %s at (%.2f %.2f %.2f %.2f) comes too near %s" $layer $net \
            {*}[lmap value [list $x0 $y0 $x1 $y1] {expr {$value / 100.0}}] $other]
    }
    dict lappend claims $layer [list $net $x0 $y0 $x1 $y1]
}

proc wire::paint {net layer x0 y0 x1 y1} {
    claim $net $layer $x0 $y0 $x1 $y1
    rebar::Paint $layer $x0 $y0 $x1 $y1
}

proc wire::trunk {name net x {width ""}} {
    variable trunks
    variable trunk_width
    if {[dict exists $trunks $name]} {
        error "trunk $name is given twice"
    }
    if {$width eq ""} {
        set width $trunk_width
    }
    if {![string is integer -strict $width] || $width <= 0} {
        error "trunk $name has no width \"$width\""
    }
    set left [expr {$x - $width / 2}]
    dict set trunks $name [dict create net $net x $x left $left right [expr {$left + $width}] \
        low {} high {}]
}

proc wire::Trunk {name} {
    variable trunks
    if {![dict exists $trunks $name]} {
        error "no trunk $name"
    }
    dict get $trunks $name
}

proc wire::reach {name y0 y1} {
    variable trunks
    Trunk $name
    set low [dict get $trunks $name low]
    set high [dict get $trunks $name high]
    dict set trunks $name low [expr {$low eq "" ? $y0 : min($low, $y0)}]
    dict set trunks $name high [expr {$high eq "" ? $y1 : max($high, $y1)}]
}

proc wire::Rect {label} {
    set garbled "a label is a layer and four numbers, not \"$label\""
    if {[catch {llength $label} length] || $length != 5} {
        error $garbled
    }
    foreach value [lrange $label 1 end] {
        if {![string is integer -strict $value]} {
            error $garbled
        }
    }
    return $label
}

# via at the label, Metal3 along the label's track to x, via down onto the
# trunk at x
proc wire::stub_shapes {label x} {
    variable stub_vias
    variable via_size
    variable stub_reach
    lassign [Rect $label] layer x0 y0 x1 y1
    if {![dict exists $stub_vias $layer]} {
        error "a label on $layer is reached by no stub"
    }
    set centre [expr {($x0 + $x1) / 2}]
    set half [expr {$via_size / 2}]
    list [list [dict get $stub_vias $layer] [expr {$centre - $half}] $y0 [expr {$centre + $half}] $y1] \
        [list metal3 [expr {min($centre, $x) - $half - $stub_reach}] $y0 \
            [expr {max($centre, $x) + $half + $stub_reach}] $y1] \
        [list via3 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1]
}

proc wire::stub {use port name} {
    set trunk [Trunk $name]
    set label [port $use $port]
    foreach shape [stub_shapes $label [dict get $trunk x]] {
        paint [dict get $trunk net] {*}$shape
    }
    reach $name [lindex $label 2] [lindex $label 4]
}

# a horizontal Metal3 run between two trunks of one net, as tall as a trunk is wide
proc wire::run {first second y} {
    variable trunk_width
    variable via_size
    variable stub_reach
    set net [dict get [Trunk $first] net]
    if {[dict get [Trunk $second] net] ne $net} {
        error "trunks $first and $second carry different nets"
    }
    set x0 [dict get [Trunk $first] x]
    set x1 [dict get [Trunk $second] x]
    set y1 [expr {$y + $trunk_width}]
    set half [expr {$via_size / 2}]
    paint $net metal3 [expr {min($x0, $x1) - $half - $stub_reach}] $y [expr {max($x0, $x1) + $half + $stub_reach}] $y1
    foreach name [list $first $second] x [list $x0 $x1] {
        paint $net via3 [expr {$x - $half}] $y [expr {$x + $half}] $y1
        reach $name $y $y1
    }
}

# port label on the trunk's Metal4 from y up
proc wire::pin {name y {text ""}} {
    variable pin_height
    set trunk [Trunk $name]
    if {$text eq ""} {
        set text [dict get $trunk net]
    }
    reach $name $y [expr {$y + $pin_height}]
    rebar::Label $text metal4 [dict get $trunk left] $y [dict get $trunk right] [expr {$y + $pin_height}]
}

proc wire::trunk_shapes {} {
    variable trunks
    set shapes {}
    dict for {name trunk} $trunks {
        dict with trunk {}
        if {$low eq ""} {
            error "trunk $name of $net reaches nothing"
        }
        lappend shapes [list $net metal4 $left $low $right $high]
    }
    return $shapes
}

# A port on Metal4, or on a strap that carries Metal4 along its length (an
# array labels its straps over the via2 at the middle row), leaves on a
# trunk of its own width, or narrower, that starts at the label and runs
# up or down to the tracks it taps.
proc wire::takeoff {use port name net direction {width ""}} {
    variable takeoff_layers
    lassign [Rect [port $use $port]] layer x0 y0 x1 y1
    if {$layer ni $takeoff_layers} {
        error "$port of $use is on $layer, which has no Metal4 to leave on"
    }
    if {$width eq ""} {
        set width [expr {$x1 - $x0}]
    }
    if {$width > $x1 - $x0} {
        error "a takeoff [expr {$width / 100.0}] um wide is wider than $port of $use"
    }
    trunk $name $net [expr {($x0 + $x1) / 2}] $width
    switch -- $direction {
        up {reach $name $y0 $y0}
        down {reach $name $y1 $y1}
        both {reach $name $y0 $y1}
        default {error "a takeoff runs up, down or both, not \"$direction\""}
    }
}

# Horizontal Metal3 tracks join the trunks that tap them. A track spans its
# taps when the tracks are drawn, with a via over each crossing.
proc wire::track {name net y height} {
    variable tracks
    if {[dict exists $tracks $name]} {
        error "track $name is given twice"
    }
    dict set tracks $name [dict create net $net low $y high [expr {$y + $height}] left {} right {} \
        vias {}]
}

proc wire::tap {trunk_name track_name} {
    variable tracks
    variable stub_reach
    set trunk [Trunk $trunk_name]
    if {![dict exists $tracks $track_name]} {
        error "no track $track_name"
    }
    set track [dict get $tracks $track_name]
    if {[dict get $trunk net] ne [dict get $track net]} {
        error "trunk $trunk_name of [dict get $trunk net] taps track $track_name of [dict get $track net]"
    }
    set left [expr {[dict get $trunk left] - $stub_reach}]
    set right [expr {[dict get $trunk right] + $stub_reach}]
    set low [dict get $track low]
    set high [dict get $track high]
    if {[dict get $track left] ne ""} {
        set left [expr {min($left, [dict get $track left])}]
        set right [expr {max($right, [dict get $track right])}]
    }
    dict set tracks $track_name left $left
    dict set tracks $track_name right $right
    reach $trunk_name $low $high
    dict set tracks $track_name vias [linsert [dict get $track vias] end \
        [list [dict get $trunk left] $low [dict get $trunk right] $high]]
}

proc wire::track_shapes {} {
    variable tracks
    set shapes {}
    dict for {name track} $tracks {
        dict with track {}
        if {$left eq ""} {
            error "track $name of $net is tapped by no trunk"
        }
        lappend shapes [list $net metal3 $left $low $right $high]
        foreach via $vias {
            lappend shapes [list $net via3 {*}$via]
        }
    }
    return $shapes
}

proc wire::tracks {} {
    foreach shape [track_shapes] {
        paint {*}$shape
    }
}

proc wire::trunks {} {
    foreach shape [trunk_shapes] {
        paint {*}$shape
    }
}

# A cmim array's top plate lies among dummy top plates on VSS, so it leaves
# on TopMetal2 from a TopVia2 over its labelled unit and comes down a via
# stack beside the array, at y, onto the trunk. The label must lie right
# over the trunk.
proc wire::top_plate_shapes {label x y} {
    lassign [Rect $label] layer x0 y0 x1 y1
    if {$layer ne "metal6"} {
        error "a top plate is labelled on metal6, not on $layer"
    }
    set centre [expr {($x0 + $x1) / 2}]
    set middle [expr {($y0 + $y1) / 2}]
    if {$centre != $x} {
        error "the top plate's label lies at x = [expr {$centre / 100.0}] um, off its trunk at [expr {$x / 100.0}] um"
    }
    set shapes [list [list via6 [expr {$x - 95}] [expr {$middle - 95}] [expr {$x + 95}] [expr {$middle + 95}]] \
        [list metal7 [expr {$x - 120}] [expr {min($y, $middle) - 120}] [expr {$x + 120}] [expr {max($y, $middle) + 120}]]]
    # the stack's squares: TopVia2 1.9 um, TopMetal1 2.4 um, TopVia1 0.8 um,
    # Metal5 1.2 um and Via4 0.5 um, onto the trunk's 1 um of Metal4
    foreach {layer half} {via6 95 metal6 120 via5 40 metal5 60 via4 25} {
        lappend shapes [list $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
    }
    return $shapes
}

proc wire::top_plate {use port name y} {
    set trunk [Trunk $name]
    foreach shape [top_plate_shapes [port $use $port] [dict get $trunk x] $y] {
        paint [dict get $trunk net] {*}$shape
    }
    reach $name [expr {$y - 60}] [expr {$y + 60}]
}

# A trunk that crosses a Metal2 track of its own net comes down onto it
# through via bars, Metal3 and via bars over the whole crossing, so that a
# large current leaves the track with little drop. The port's label must
# cover the track's full height.
proc wire::drop_shapes {label bounds left right} {
    lassign [Rect $label] layer x0 y0 x1 y1
    lassign $bounds cell_left - cell_right
    if {$layer ne "metal2"} {
        error "a trunk drops onto a metal2 track, not onto $layer"
    }
    if {$left < $cell_left || $right > $cell_right} {
        error [format "a drop from %.2f to %.2f um lies off the track, which runs from %.2f to %.2f um" \
            {*}[lmap value [list $left $right $cell_left $cell_right] {expr {$value / 100.0}}]]
    }
    list [list metal3 $left $y0 $right $y1]
}

proc wire::drop {use port name} {
    set trunk [Trunk $name]
    set label [port $use $port]
    set left [dict get $trunk left]
    set right [dict get $trunk right]
    foreach shape [drop_shapes $label [bounds $use] $left $right] {
        paint [dict get $trunk net] {*}$shape
    }
    lassign $label - - y0 - y1
    foreach layer {via2 via3} {
        rebar::Bars $layer [expr {$left + 20}] $y0 [expr {$right - 20}] $y1 x
    }
    reach $name $y0 $y1
}

# A guard ring of p+ substrate ties round the boxes given, from the
# library's ring leaves. Its net is reached only through wire::tie.
proc wire::ring {name net boxes} {
    variable rings
    if {[dict exists $rings $name]} {
        error "ring $name is given twice"
    }
    if {![llength $boxes]} {
        error "ring $name goes round nothing"
    }
    set thickness $rebar::family::ring::thickness
    lassign [rebar::ring $name p [rebar::Bounds $boxes]] x0 y0 x1 y1
    dict set rings $name [dict create net $net outer [list [expr {$x0 - $thickness}] \
        [expr {$y0 - $thickness}] [expr {$x1 + $thickness}] [expr {$y1 + $thickness}]]]
    return [dict get $rings $name outer]
}

proc wire::Ring {name} {
    variable rings
    if {![dict exists $rings $name]} {
        error "no ring $name"
    }
    dict get $rings $name
}

# A Metal1 tab outside the ring's top or bottom side, under a crossing
# trunk, with a stack of vias up to it. The vias keep off the ring leaves,
# whose contacts fill the middle of the side. The tab laps 0.15 um onto the
# side's plain Metal1 edge.
proc wire::tie_shapes {outer side left right} {
    lassign $outer outer_left outer_bottom outer_right outer_top
    if {$left < $outer_left || $right > $outer_right} {
        error [format "a tie from %.2f to %.2f um lies off the ring, which runs from %.2f to %.2f um" \
            {*}[lmap value [list $left $right $outer_left $outer_right] {expr {$value / 100.0}}]]
    }
    switch -- $side {
        bottom {
            set y0 [expr {$outer_bottom - 60}]
            set lap [list $outer_bottom [expr {$outer_bottom + 15}]]
        }
        top {
            set y0 $outer_top
            set lap [list [expr {$outer_top - 15}] $outer_top]
        }
        default {error "a ring is tied on its top or bottom side, not \"$side\""}
    }
    set y1 [expr {$y0 + 60}]
    list [list metal1 $left [expr {min($y0, [lindex $lap 0])}] $right [expr {max($y1, [lindex $lap 1])}]] \
        [list metal2 $left $y0 $right $y1] [list metal3 $left $y0 $right $y1]
}

proc wire::tie {ring name side} {
    set trunk [Trunk $name]
    set ring [Ring $ring]
    if {[dict get $trunk net] ne [dict get $ring net]} {
        error "trunk $name of [dict get $trunk net] ties a ring of [dict get $ring net]"
    }
    set left [dict get $trunk left]
    set right [dict get $trunk right]
    set shapes [tie_shapes [dict get $ring outer] $side $left $right]
    foreach shape $shapes {
        lassign $shape layer
        if {$layer eq "metal3"} {
            paint [dict get $trunk net] {*}$shape
        } else {
            rebar::Paint {*}$shape
        }
    }
    lassign [lindex $shapes end] - - y0 - y1
    foreach layer {via1 via2 via3} {
        rebar::Bars $layer [expr {$left + 20}] [expr {$y0 + 15}] [expr {$right - 20}] [expr {$y1 - 15}] x
    }
    reach $name $y0 $y1
}
