# Where the tiler meets each capacitor leaf, in lambda (0.01 um);
# tests/cmim_array.test holds these numbers to the .mag files. The MIM's
# top plate comes out on TopMetal1 over the whole MIM, the bottom plate on
# a Metal4 landing under its tab, 0.89 um below the MIM.
namespace eval rebar::leaf {
    variable capacitors {
        cmim_w14_l14 {
            model cap_cmim w 14 l 14 pitch {1660 1780}
            mim {130 210 1530 1610} plate {70 30 1590 1670} landing {185 86 395 126}
            dummy cmim_w14_l14_dummy
        }
    }
}

proc rebar::leaf::capacitor {name} {
    Entry capacitors $name
}

namespace eval rebar::family::cmim_array {
    # bottom-plate tracks under each row's MIMs, on Metal3
    variable track_start 100
    variable track_height 30
    variable track_pitch 60

    # Metal4 jog from a unit's landing to its track, and the straps right of the array
    variable jog {240 270}
    variable strap_gap 100
    variable strap_width 30
    variable strap_pitch 60

    # TopMetal1 bridges between neighbouring units, 2 um wide, at these
    # heights across the column gap and these places across the row gap.
    # Where the neighbour is a dummy, a stub takes the bridge's place and
    # ends this far past the bottom plate, so every unit's plate edge lies
    # under the top plate on all four sides, as an inner unit's does.
    variable bridge_y {1100 1300}
    variable bridge_x {1150 1350}
    variable stub_reach 30
}

# Units of a common top plate, in groups that each have their own bottom
# plate, placed on a grid of rows with a ring of dummies round it. Each
# group's units are dealt out in pairs on places that mirror each other
# through the centre, so a group of even count has its centroid there.
# The odd units of groups with odd counts take the centre, if the grid has
# one, and otherwise mirrored pairs of the places nearest it.
proc rebar::family::cmim_array::Grid {units rows} {
    if {![string is integer -strict $rows] || $rows < 1} {
        error "rows must be a whole number of at least 1, got \"$rows\""
    }
    set total [rebar::pattern::Units $units $rows]
    if {$total % $rows} {
        error "$total units do not fill $rows equal rows"
    }
    set columns [expr {$total / $rows}]
    set places [lrepeat $total {}]

    set odd {}
    set halves {}
    foreach {name count} $units {
        if {$count % 2} {
            lappend odd $name
        }
        if {$count / 2} {
            lappend halves $name [expr {$count / 2}]
        }
    }

    # free pairs {index mirror}, the nearest the centre first
    set centre_row [expr {($rows - 1) / 2.0}]
    set centre_column [expr {($columns - 1) / 2.0}]
    set pairs {}
    for {set index 0} {$index < $total - 1 - $index} {incr index} {
        set distance [expr {hypot($index / $columns - $centre_row, $index % $columns - $centre_column)}]
        lappend pairs [list $index [expr {$total - 1 - $index}] $distance]
    }
    set nearest [lsort -real -index 2 $pairs]

    if {$total % 2} {
        set odd [lassign $odd middle]
        lset places [expr {$total / 2}] $middle
    }
    set taken {}
    foreach {first second} $odd {
        lassign [lindex $nearest [llength $taken]] index mirror
        lset places $index $first
        lset places $mirror $second
        lappend taken $index
    }

    set free [lmap pair $pairs {expr {[lindex $pair 0] in $taken ? [continue] : [lindex $pair 0]}}]
    set order [expr {[llength $halves] ? [lrange [rebar::pattern::interdigitated $halves] 1 end-1] : {}}]
    foreach index $free name $order {
        lset places $index $name
        lset places [expr {$total - 1 - $index}] $name
    }

    set grid {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend grid [lrange $places [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]]
    }
    return $grid
}

# rows from the bottom, each with a dummy at both ends, and a row of
# dummies below and above
proc rebar::family::cmim_array::Framed {grid} {
    set width [expr {[llength [lindex $grid 0]] + 2}]
    set framed [list [lrepeat $width dummy]]
    foreach row $grid {
        lappend framed [list dummy {*}$row dummy]
    }
    lappend framed [lrepeat $width dummy]
    return $framed
}

proc rebar::family::cmim_array::plan {parameters} {
    rebar::Keys cmim_array $parameters {leaf rows units}
    set leaf [rebar::leaf::capacitor [dict get $parameters leaf]]
    set units [dict get $parameters units]
    set grid [Framed [Grid $units [dict get $parameters rows]]]

    set ports TOP
    set nets {}
    foreach {name count} $units {
        set net [string toupper $name]
        if {$net in [concat $ports VSS]} {
            error "group $name would have the port $net, which is taken"
        }
        lappend ports $net
        dict set nets $name $net
    }
    lappend ports VSS

    # the MIM's top plate first, as the kit's LVS wants it
    set size "w=[rebar::Number [dict get $leaf w]]u l=[rebar::Number [dict get $leaf l]]u m=1"
    set devices {}
    set index 0
    foreach row $grid {
        foreach unit $row {
            set terminals [expr {$unit eq "dummy" ? {VSS VSS} : [list TOP [dict get $nets $unit]]}]
            lappend devices [list C$index [dict get $leaf model] $terminals $size]
            incr index
        }
    }
    return [dict create leaf [dict get $parameters leaf] grid $grid nets $nets ports $ports devices $devices]
}

proc rebar::family::cmim_array::tile {name plan} {
    variable track_start
    variable track_height
    variable track_pitch
    variable jog
    variable strap_gap
    variable strap_width
    variable strap_pitch
    variable bridge_y
    variable bridge_x
    variable stub_reach

    set leaf [rebar::leaf::capacitor [dict get $plan leaf]]
    lassign [dict get $leaf pitch] pitch_x pitch_y
    lassign [dict get $leaf mim] mim_left mim_bottom mim_right mim_top
    lassign [dict get $leaf plate] plate_left plate_bottom plate_right plate_top
    lassign [dict get $leaf landing] - landing_bottom
    lassign $jog jog_left jog_right
    set grid [dict get $plan grid]
    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]
    set width [expr {$columns * $pitch_x}]

    # one track a row for each group, then VSS
    set nets [concat [dict values [dict get $plan nets]] VSS]
    set track {}
    set strap {}
    set index 0
    foreach net $nets {
        set low [expr {$mim_bottom + $track_start + $index * $track_pitch}]
        dict set track $net [list $low [expr {$low + $track_height}]]
        set left [expr {$width + $strap_gap + $index * $strap_pitch}]
        dict set strap $net [list $left [expr {$left + $strap_width}]]
        incr index
    }
    if {[lindex [dict get $track VSS] 1] > [lindex $bridge_y 0]} {
        error "[llength $nets] bottom-plate tracks do not fit under the MIM below the bridges"
    }

    load $name -silent
    set active {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set unit [lindex $grid $row $column]
            set cell [expr {$unit eq "dummy" ? [dict get $leaf dummy] : [dict get $plan leaf]}]
            set x [expr {$column * $pitch_x}]
            set y [expr {$row * $pitch_y}]
            rebar::Place $cell C${row}_$column $x $y
            set net [expr {$unit eq "dummy" ? "VSS" : [dict get $plan nets $unit]}]
            dict set active $row,$column [expr {$unit ne "dummy"}]

            # jog from the landing up to the unit's track
            lassign [dict get $track $net] low high
            rebar::Paint metal4 [expr {$x + $jog_left}] [expr {$y + $landing_bottom}] \
                [expr {$x + $jog_right}] [expr {$y + $high}]
            rebar::Paint via3 [expr {$x + $jog_left}] [expr {$y + $low}] [expr {$x + $jog_right}] [expr {$y + $high}]
        }
    }

    # top plates joined to their neighbours on the right and above, and
    # stubs towards the dummies; the ring is all dummies, so every unit has
    # a neighbour on each side
    lassign $bridge_x bridge_left bridge_right
    lassign $bridge_y bridge_bottom bridge_top
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            if {![dict get $active $row,$column]} {
                continue
            }
            set x [expr {$column * $pitch_x}]
            set y [expr {$row * $pitch_y}]
            if {[dict get $active $row,[expr {$column + 1}]]} {
                rebar::Paint metal6 [expr {$x + $mim_right}] [expr {$y + $bridge_bottom}] \
                    [expr {$x + $pitch_x + $mim_left}] [expr {$y + $bridge_top}]
            } else {
                rebar::Paint metal6 [expr {$x + $mim_right}] [expr {$y + $bridge_bottom}] \
                    [expr {$x + $plate_right + $stub_reach}] [expr {$y + $bridge_top}]
            }
            if {![dict get $active $row,[expr {$column - 1}]]} {
                rebar::Paint metal6 [expr {$x + $plate_left - $stub_reach}] [expr {$y + $bridge_bottom}] \
                    [expr {$x + $mim_left}] [expr {$y + $bridge_top}]
            }
            if {[dict get $active [expr {$row + 1}],$column]} {
                rebar::Paint metal6 [expr {$x + $bridge_left}] [expr {$y + $mim_top}] \
                    [expr {$x + $bridge_right}] [expr {$y + $pitch_y + $mim_bottom}]
            } else {
                rebar::Paint metal6 [expr {$x + $bridge_left}] [expr {$y + $mim_top}] \
                    [expr {$x + $bridge_right}] [expr {$y + $plate_top + $stub_reach}]
            }
            if {![dict get $active [expr {$row - 1}],$column]} {
                rebar::Paint metal6 [expr {$x + $bridge_left}] [expr {$y + $plate_bottom - $stub_reach}] \
                    [expr {$x + $bridge_right}] [expr {$y + $mim_bottom}]
            }
        }
    }

    # tracks to their straps, straps through every row
    foreach net $nets {
        lassign [dict get $track $net] low high
        lassign [dict get $strap $net] left right
        for {set row 0} {$row < $rows} {incr row} {
            set y [expr {$row * $pitch_y}]
            rebar::Paint metal3 0 [expr {$y + $low}] $right [expr {$y + $high}]
            rebar::Paint via3 $left [expr {$y + $low}] $right [expr {$y + $high}]
        }
        rebar::Paint metal4 $left $low $right [expr {($rows - 1) * $pitch_y + $high}]
        set middle [expr {($rows / 2) * $pitch_y}]
        rebar::Label $net metal4 $left [expr {$middle + $low}] $right [expr {$middle + $high}]
    }

    # top plate labelled over the active unit nearest the centre
    set best {}
    dict for {place on} $active {
        if {!$on} {
            continue
        }
        lassign [split $place ,] row column
        set distance [expr {hypot($row - ($rows - 1) / 2.0, $column - ($columns - 1) / 2.0)}]
        if {$best eq "" || $distance < [lindex $best 0]} {
            set best [list $distance $row $column]
        }
    }
    lassign $best - row column
    set x [expr {$column * $pitch_x + ($mim_left + $mim_right) / 2}]
    set y [expr {$row * $pitch_y + ($mim_bottom + $mim_top) / 2}]
    rebar::Label TOP metal6 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
}
