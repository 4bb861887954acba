# SINK4_PATH="build/mag build/amp/mag build/bias/mag" SINK4_OUT=build/layout/mag \
#     magic -dnull -noconsole -rcfile <kit magicrc> sink4/layout.tcl
# The folders come in through the environment, as for sink4/amp.tcl.
# SINK4_PATH holds the tiled cells of sink4/sink4.cells and the built
# amplifier and bias blocks.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require rebar
source [file join $here wire.tcl]

foreach variable {SINK4_PATH SINK4_OUT} {
    if {![info exists env($variable)] || $env($variable) eq ""} {
        puts stderr "sink4 layout failed: $variable is not set"
        exit 1
    }
}
drc off
crashbackups stop
addpath [file join $root mag leaf]
foreach folder $env(SINK4_PATH) {
    addpath $folder
}

# tracks of a channel, stacked from y up or down, each 1 um from the next
proc channel {prefix y direction tracks} {
    set space 100
    foreach {net height} $tracks {
        if {$direction eq "up"} {
            wire::track $prefix$net $net $y $height
            set y [expr {$y + $height + $space}]
        } else {
            set y [expr {$y - $height}]
            wire::track $prefix$net $net $y $height
            set y [expr {$y - $space}]
        }
    }
    expr {$direction eq "up" ? $y - $space : $y + $space}
}

# A tiled cell of the lower row with a trunk for each of its nets on its
# right, placed with its right edge at right and its top at top. Returns the
# cell's left edge.
proc lower_cell {cell use right top connections} {
    set pitch 200
    set gap 200
    set nets {}
    foreach {port net} $connections {
        if {$net ni $nets} {
            lappend nets $net
        }
    }
    lassign [dict get $wire::cells $cell box] x0 - x1 y1
    set x [expr {$right - [llength $nets] * $pitch}]
    wire::place $cell $use [expr {$x - $gap - $x1}] [expr {$top - $y1}]
    foreach net $nets {
        incr x $pitch
        wire::trunk $use.$net $net [expr {$x - $pitch / 2}]
    }
    foreach {port net} $connections {
        wire::stub $use $port $use.$net
    }
    lindex [wire::bounds $use] 0
}

if {[catch {
    rebar::leaf::require_kit [tech name]

    # cells and blocks, and the ports that the wiring reaches
    wire::read_cell sink4_array {DREF DA DB DC DD G VSS}
    wire::read_cell sink4_cascodes {DA GA SA DB GB SB DC GC SC DD GD SD VSS}
    wire::read_cell sink4_rset {SET_A SET_B VSS}
    wire::read_cell sink4_rdiv {TOP_A TOP_B LOW_A LOW_B VSS}
    wire::read_cell sink4_switch_n {DKICK GKICK SKICK DPULL GPULL SPULL DCORE GCORE SCORE
        DHOLD GHOLD SHOLD DINV GINV SINV DVG GVG SVG DG1 GG1 SG1 DG2 GG2 SG2 DG3 GG3 SG3
        DG4 GG4 SG4 VSS}
    wire::read_cell sink4_switch_p {DINV GINV SINV DPBIAS GPBIAS SPBIAS NW}
    wire::read_cell sink4_amp {inp inm out pbias vdd vss}
    wire::read_cell sink4_amp_ref {inp inm out pbias vdd vss}
    wire::read_cell sink4_bias {pbias core kick enb vdd vss}

    file delete [file join $env(SINK4_OUT) sink4.mag]
    load sink4 -silent
    set gap 200
    set block_gap 500
    set riser_pitch 300

    # output array at the origin, the risers between the channels right of it
    wire::place sink4_array xarray 0 0
    lassign [wire::bounds xarray] array_left array_bottom array_right array_top
    set risers {VDD pbias core kick ENB VDREF G1 G2 G3 G4}
    set x [expr {$array_right + $gap + $riser_pitch / 2}]
    foreach net $risers {
        wire::trunk riser.$net $net $x
        incr x $riser_pitch
    }

    # Nothing else reaches a channel between zone_left and zone_right, so
    # the array's takeoffs and the risers cross no other trunk there.
    set zone_left [expr {$array_left - $gap}]
    set zone_right [expr {$x - $riser_pitch / 2 + $gap}]

    # Each channel's drain has a sense line of its own (D1_sense) from the
    # middle of its strap to its amplifier, kept apart from the cascode's
    # source (D1) by the spacing check as for another net.
    set upper_top [channel up. [expr {$array_top + $gap}] up {
        VSS 400 VDD 200 pbias 100 core 100 kick 100 ENB 100 VG 100 VDREF 100
        XR 100 G1 100 G2 100 G3 100 G4 100
        D1_sense 100 D2_sense 100 D3_sense 100 D4_sense 100
    }]
    set lower_bottom [channel low. [expr {$array_bottom - $gap}] down {
        VSS 400 D1 200 D2 200 D3 200 D4 200 XR 100 VG 100 VDD 200 pbias 100 core 100
        kick 100 ENB 100 EN 100 VREF 100 VDREF 100 G1 100 G2 100 G3 100 G4 100
    }]

    # array: sense lines up from the labels at the middle row, the
    # cascodes' current in at the straps' lower ends, gate and source
    # straps through both channels
    foreach port {DA DB DC DD} channel {1 2 3 4} {
        wire::takeoff xarray $port sense.D$channel D${channel}_sense up 100
        wire::tap sense.D$channel up.D${channel}_sense
        lassign [wire::port xarray $port] - x0 y0 x1
        wire::trunk force.D$channel D$channel [expr {($x0 + $x1) / 2}] [expr {$x1 - $x0}]
        wire::reach force.D$channel [expr {$y0 - 50}] [expr {$y0 - 50}]
        wire::tap force.D$channel low.D$channel
    }

    # the reference strap is only as tall as its label, so its sense line
    # and RSET's current meet there
    wire::takeoff xarray DREF sense.XR XR up
    wire::tap sense.XR up.XR
    wire::takeoff xarray DREF force.XR XR down
    wire::tap force.XR low.XR
    wire::takeoff xarray G gate VG both
    wire::tap gate up.VG
    wire::tap gate low.VG
    wire::takeoff xarray VSS source VSS both
    wire::tap source up.VSS
    wire::tap source low.VSS
    foreach net $risers {
        wire::tap riser.$net up.$net
        wire::tap riser.$net low.$net
    }

    # amplifiers and bias above the upper channel, clear of the zone
    set blocks_left {
        xa2 sink4_amp {inp XR inm D2_sense out G2 pbias pbias vdd VDD vss VSS}
        xa1 sink4_amp {inp XR inm D1_sense out G1 pbias pbias vdd VDD vss VSS}
        xbias sink4_bias {pbias pbias core core kick kick enb ENB vdd VDD vss VSS}
    }
    set blocks_right {
        xar sink4_amp_ref {inp XR inm VDREF out VG pbias pbias vdd VDD vss VSS}
        xa3 sink4_amp {inp XR inm D3_sense out G3 pbias pbias vdd VDD vss VSS}
        xa4 sink4_amp {inp XR inm D4_sense out G4 pbias pbias vdd VDD vss VSS}
    }
    set left [expr {$zone_left - $block_gap}]
    set right [expr {$zone_right + $block_gap}]
    foreach {use cell connections} [concat $blocks_left $blocks_right] {
        lassign [dict get $wire::cells $cell box] x0 y0 x1
        set y [expr {$upper_top + $gap - $y0}]
        if {$use in {xa2 xa1 xbias}} {
            wire::place $cell $use [expr {$left - $x1}] $y
            set left [expr {$left - ($x1 - $x0) - $block_gap}]
        } else {
            wire::place $cell $use [expr {$right - $x0}] $y
            set right [expr {$right + ($x1 - $x0) + $block_gap}]
        }
        foreach {port net} $connections {
            wire::takeoff $use $port $use.$port $net down
            wire::tap $use.$port up.$net
        }
    }

    # lower row: resistors and switches left of the zone, cascodes right
    set top [expr {$lower_bottom - $gap}]
    set edge $top
    set right $zone_left
    foreach {cell use connections} {
        sink4_switch_p xswitch_p {DINV ENB GINV EN SINV VDD DPBIAS pbias GPBIAS EN SPBIAS VDD NW VDD}
        sink4_switch_n xswitch_n {DKICK pbias GKICK kick SKICK VSS DPULL kick GPULL core SPULL VSS
            DCORE core GCORE ENB SCORE VSS DHOLD kick GHOLD ENB SHOLD VSS DINV ENB GINV EN SINV VSS
            DVG VG GVG ENB SVG VSS DG1 G1 GG1 ENB SG1 VSS DG2 G2 GG2 ENB SG2 VSS
            DG3 G3 GG3 ENB SG3 VSS DG4 G4 GG4 ENB SG4 VSS VSS VSS}
        sink4_rset xrset {SET_A VREF SET_B XR VSS VSS}
        sink4_rdiv xrdiv {TOP_A VREF TOP_B VDREF LOW_A VDREF LOW_B VSS VSS VSS}
    } {
        set right [expr {[lower_cell $cell $use $right $top $connections] - $gap}]
        set edge [expr {min($edge, [lindex [wire::bounds $use] 1])}]
    }
    lassign [dict get $wire::cells sink4_cascodes box] x0 - x1
    set cascode_right [expr {$zone_right + $gap + ($x1 - $x0) + $gap + 13 * 200}]
    lower_cell sink4_cascodes xcascodes $cascode_right $top {
        DA OUT1 DB OUT2 DC OUT3 DD OUT4 VSS VSS
        SA D1 SB D2 SC D3 SD D4 GA G1 GB G2 GC G3 GD G4
    }
    set edge [expr {min($edge, [lindex [wire::bounds xcascodes] 1]) - $gap}]
    foreach trunk [dict keys $wire::trunks] {
        lassign [split $trunk .] use net
        if {$use in {xswitch_p xswitch_n xrset xrdiv xcascodes} && ![string match OUT* $net]} {
            wire::tap $trunk low.$net
        }
    }

    # ports along the lower edge, VSS right under the array's source strap
    foreach trunk {xcascodes.OUT1 xcascodes.OUT2 xcascodes.OUT3 xcascodes.OUT4
            xrset.VREF xswitch_p.EN xswitch_p.VDD source} {
        wire::pin $trunk $edge
    }

    wire::tracks
    wire::trunks

    save [file join $env(SINK4_OUT) sink4]
    puts "built sink4"
} problem]} {
    puts stderr "sink4 layout failed: $problem"
    exit 1
}
quit -noprompt
