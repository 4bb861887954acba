namespace eval rebar::family::ring {
    variable edge 100
    variable thickness 60
    variable clearance 100
    variable ties {
        p {net VSS model sg13_hv_nmos edge ring_p_edge corner ring_p_corner well {}}
        n {net VNW model sg13_hv_pmos edge ring_n_edge corner ring_n_corner well nwell}
    }
    variable row_families {mirror pair}
}

# A ring is built from edge leaves of one length and four corners, so its
# inner box is a whole number of edges on each side. The content is either
# one finger leaf, whose terminals become ports D, G and S with its body on
# the ring's net, or a one-row cell of a row family drawn in place.
proc rebar::family::ring::plan {parameters} {
    variable ties
    variable clearance
    rebar::Keys ring $parameters {content height tie width}

    set tie [dict get $parameters tie]
    if {![dict exists $ties $tie]} {
        error "a ring ties p or n, not \"$tie\""
    }
    set kind [dict get $ties $tie]
    set net [dict get $kind net]

    set width [Length width [dict get $parameters width]]
    set height [Length height [dict get $parameters height]]

    set content [Content [dict get $parameters content] [dict get $kind model] $tie $net]
    lassign [dict get $content extent] x0 y0 x1 y1
    set need_width [expr {$x1 - $x0 + 2 * $clearance}]
    set need_height [expr {$y1 - $y0 + 2 * $clearance}]
    if {$width < $need_width || $height < $need_height} {
        error [format "an inner box of %s x %s um is too small for its content, which needs %s x %s um with %s um clear on every side" \
            [Microns $width] [Microns $height] [Microns $need_width] [Microns $need_height] [Microns $clearance]]
    }

    # the content stays where its tiler draws it and the ring is centred on it
    set left [expr {$x0 - ($width - ($x1 - $x0)) / 2}]
    set bottom [expr {$y0 - ($height - ($y1 - $y0)) / 2}]

    return [dict merge $content [dict create tie $tie net $net \
        edge [dict get $kind edge] corner [dict get $kind corner] well [dict get $kind well] \
        inner [list $left $bottom [expr {$left + $width}] [expr {$bottom + $height}]]]]
}

proc rebar::family::ring::Microns {lambda} {
    rebar::Number [expr {$lambda / 100.0}]
}

# um -> lambda, a whole number of edges
proc rebar::family::ring::Length {name value} {
    variable edge
    if {![regexp {^[0-9]+(\.[0-9]+)?$} $value] || $value == 0} {
        error "ring $name must be a length in um above 0, got \"$value\""
    }
    set lambda [expr {round($value * 100)}]
    if {abs($value * 100 - $lambda) > 1e-6 || $lambda % $edge} {
        error "ring $name must be a whole number of [Microns $edge] um edges, got $value um"
    }
    return $lambda
}

# what the ring encloses: ports, devices, the extent drawn, and what the
# tiler needs to draw it
proc rebar::family::ring::Content {content model tie net} {
    variable row_families
    if {[catch {lsort [dict keys $content]} keys] || $keys ni {finger {family parameters}}} {
        error "ring content is {finger LEAF} or {family NAME parameters {...}}, got \"$content\""
    }

    if {$keys eq "finger"} {
        set leaf [dict get $content finger]
        set finger [rebar::leaf::drawn $leaf]
        if {[dict get $finger model] ne $model} {
            error "a $tie ring encloses $model, and $leaf is [dict get $finger model]"
        }
        set size "w=[rebar::Number [dict get $finger w]]u l=[rebar::Number [dict get $finger l]]u ng=1 m=1"
        return [dict create content finger finger $leaf \
            extent [list 0 [dict get $finger bottom] [dict get $finger pitch] [dict get $finger top]] \
            ports [list D G S $net] devices [list [list U0 $model [list D G S $net] $size]]]
    }

    set family [dict get $content family]
    if {$family ni $row_families} {
        error "a ring encloses a finger or a cell of [join $row_families { or }], not \"$family\""
    }
    set inner [rebar::plan $family [dict get $content parameters]]
    foreach device [dict get $inner devices] {
        if {[lindex $device 1] ne $model} {
            error "a $tie ring encloses $model, and the $family holds [lindex $device 1]"
        }
    }
    set ports [dict get $inner ports]
    if {$net ni $ports} {
        lappend ports $net
    }
    return [dict create content family inside $inner extent [RowExtent $inner] \
        ports $ports devices [dict get $inner devices]]
}

# The box that rebar::TileRows paints for a one-row plan. The tiler
# compares it with what was drawn.
proc rebar::family::ring::RowExtent {plan} {
    set rows [dict get $plan rows]
    if {[llength $rows] != 1} {
        error "a ring encloses a single row, and this plan has [llength $rows]"
    }
    set pitch [dict get [rebar::leaf::drawn [dict get $plan finger]] pitch]
    set tracks [rebar::RowTracks $plan]
    set margin [dict get $tracks margin]
    return [list [expr {-$margin}] [dict get $tracks row_bottom] \
        [expr {[llength [lindex $rows 0]] * $pitch + $margin}] [dict get $tracks row_top]]
}

proc rebar::family::ring::tile {name plan} {
    variable edge
    variable thickness

    # content first, since a row tiler loads the cell itself
    if {[dict get $plan content] eq "finger"} {
        load $name -silent
        TileFinger [dict get $plan finger]
    } else {
        rebar::tile $name [dict get $plan inside]
        set drawn [Drawn]
        if {$drawn ne [dict get $plan extent]} {
            error "$name: the row was drawn over {$drawn}, and the ring was planned around {[dict get $plan extent]}"
        }
    }

    lassign [dict get $plan inner] left bottom right top
    set outer_left [expr {$left - $thickness}]
    set outer_bottom [expr {$bottom - $thickness}]
    if {[dict get $plan well] ne ""} {
        rebar::Paint [dict get $plan well] $left $bottom $right $top
    }

    # corners counterclockwise from the lower left
    set corner [dict get $plan corner]
    rebar::Place $corner corner_sw $outer_left $outer_bottom
    rebar::Place $corner corner_se $right $outer_bottom
    rebar::Place $corner corner_ne $right $top
    rebar::Place $corner corner_nw $outer_left $top

    # edges along each side
    set leaf [dict get $plan edge]
    for {set index 0; set x $left} {$x < $right} {incr index; incr x $edge} {
        rebar::Place $leaf bottom$index $x $outer_bottom
        rebar::Place $leaf top$index $x $top
    }
    for {set index 0; set y $bottom} {$y < $top} {incr index; incr y $edge} {
        PlaceTurned $leaf left$index $outer_left $y
        PlaceTurned $leaf right$index $right $y
    }

    # tie label on a metal1 pad in the lower left corner
    set x0 [expr {$outer_left + 15}]
    set y0 [expr {$outer_bottom + 15}]
    rebar::Paint metal1 $x0 $y0 [expr {$x0 + 30}] [expr {$y0 + 30}]
    rebar::Label [dict get $plan net] metal1 $x0 $y0 [expr {$x0 + 30}] [expr {$y0 + 30}]
}

# one finger at the origin, its terminals labelled on metal1 pads in the top
# cell so that the labels do not sit on subcell paint alone
proc rebar::family::ring::TileFinger {leaf} {
    set finger [rebar::leaf::drawn $leaf]
    rebar::Place $leaf U0 0 0
    set bottom [dict get $finger bottom]
    set top [dict get $finger top]
    foreach {port column low high} [list \
        D drain [expr {$top - 30}] $top \
        G gate $bottom [expr {$bottom + 16}] \
        S source $bottom [expr {$bottom + 30}]] {
        lassign [dict get $finger $column] x0 x1
        rebar::Paint metal1 $x0 $low $x1 $high
        rebar::Label $port metal1 $x0 $low $x1 $high
    }
}

# An edge turned a quarter clockwise, its box's lower left at x y. The
# child point is given in um because getcell reads bare numbers in the
# current units, and it is the leaf's own corner, since the n leaf's well
# reaches past its box.
proc rebar::family::ring::PlaceTurned {leaf use x y} {
    variable edge
    rebar::Box $x $y $x $y
    getcell $leaf 90 child [format %.2fum [expr {$edge / 100.0}]] 0um
    identify $use
}

# bounding box of the edit cell, in lambda
proc rebar::family::ring::Drawn {} {
    set saved [units]
    units microns
    select top cell
    set drawn [lmap value [box values] {expr {round($value * 100)}}]
    units {*}$saved
    select clear
    return $drawn
}

# what the layout check holds the drawn ring to: its tie kind, net and well,
# and the devices inside as model -> count
proc rebar::family::ring::rings {plan} {
    set devices {}
    foreach device [dict get $plan devices] {
        dict incr devices [lindex $device 1]
    }
    return [list [dict create kind [dict get $plan tie]+ net [dict get $plan net] \
        well [dict get $plan well] devices $devices]]
}

# the tie rows of a row drawn inside the ring
proc rebar::family::ring::tie_rows {plan} {
    if {[dict get $plan content] ne "family"} {
        return {}
    }
    rebar::TieRows [dict get $plan inside]
}

# A closed ring of the ring leaves drawn in the edit cell round a box
# (lambda) of placed cells, at least the ring's clearance from it, its uses
# named after name. Each side is one arrayed use of the edge leaf. The
# inner box keeps its lower left corner and grows up and right to whole
# edges; it is returned.
proc rebar::ring {name tie box} {
    namespace upvar ::rebar::family::ring ties ties edge edge thickness thickness clearance clearance
    if {![dict exists $ties $tie]} {
        error "a ring ties p or n, not \"$tie\""
    }
    set numbers [expr {![catch {llength $box} count] && $count == 4}]
    foreach value [expr {$numbers ? $box : {}}] {
        set numbers [expr {$numbers && [string is integer -strict $value]}]
    }
    if {!$numbers || [lindex $box 2] <= [lindex $box 0] || [lindex $box 3] <= [lindex $box 1]} {
        error "a ring goes round a box of four numbers in order, not \"$box\""
    }
    lassign $box x0 y0 x1 y1
    set kind [dict get $ties $tie]
    set left [expr {$x0 - $clearance}]
    set bottom [expr {$y0 - $clearance}]
    set across [expr {int(ceil(($x1 + $clearance - $left) / double($edge)))}]
    set up [expr {int(ceil(($y1 + $clearance - $bottom) / double($edge)))}]
    set right [expr {$left + $across * $edge}]
    set top [expr {$bottom + $up * $edge}]
    set outer_left [expr {$left - $thickness}]
    set outer_bottom [expr {$bottom - $thickness}]
    if {[dict get $kind well] ne ""} {
        rebar::Paint [dict get $kind well] $left $bottom $right $top
    }

    set corner [dict get $kind corner]
    rebar::Place $corner ${name}_sw $outer_left $outer_bottom
    rebar::Place $corner ${name}_se $right $outer_bottom
    rebar::Place $corner ${name}_ne $right $top
    rebar::Place $corner ${name}_nw $outer_left $top

    set leaf [dict get $kind edge]
    rebar::Place $leaf ${name}_bottom $left $outer_bottom
    array $across 1
    rebar::Place $leaf ${name}_top $left $top
    array $across 1
    family::ring::PlaceTurned $leaf ${name}_left $outer_left $bottom
    array 1 $up
    family::ring::PlaceTurned $leaf ${name}_right $right $bottom
    array 1 $up
    return [list $left $bottom $right $top]
}
