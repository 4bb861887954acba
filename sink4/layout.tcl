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

wire::begin sink4 {SINK4_PATH SINK4_OUT} SINK4_PATH

# Tracks of a channel, stacked from y up or down, each 1 um from the next,
# given as name, net and height. Returns the far edge.
proc channel {prefix y direction tracks} {
    set space 100
    foreach {name net height} $tracks {
        if {$direction eq "up"} {
            wire::track $prefix$name $net $y $height
            set y [expr {$y + $height + $space}]
        } else {
            set y [expr {$y - $height}]
            wire::track $prefix$name $net $y $height
            set y [expr {$y - $space}]
        }
    }
    expr {$direction eq "up" ? $y - $space : $y + $space}
}

# A tiled cell of the lower row, its left edge at left or further right,
# with a trunk for each of its nets on its right, placed with its top at top.
# The cell and its trunks keep out of the zone, and the trunks keep clear of
# the x spans in busy, where wiring comes down into the same channel.
# Returns the right edge of its trunks.
proc lower_cell {cell use left top connections zone busy} {
    set pitch 200
    set gap 200
    set nets {}
    foreach {port net} $connections {
        if {$net ni $nets} {
            lappend nets $net
        }
    }
    lassign [dict get $wire::cells $cell box] x0 - x1 y1
    lassign $zone zone_left zone_right
    while 1 {
        set first [expr {$left + ($x1 - $x0) + $gap + $pitch / 2}]
        set right [expr {$first + ([llength $nets] - 1) * $pitch + $pitch / 2}]
        if {$left < $zone_right && $zone_left < $right} {
            set left $zone_right
            continue
        }
        set moved 0
        for {set x $first} {$x < $right} {incr x $pitch} {
            foreach span $busy {
                lassign $span low high
                if {$x - 50 < $high && $low < $x + 50} {
                    set left [expr {$left + $high - ($x - 50)}]
                    set moved 1
                    break
                }
            }
            if {$moved} {
                break
            }
        }
        if {!$moved} {
            break
        }
    }
    wire::place $cell $use [expr {$left - $x0}] [expr {$top - $y1}]
    set x $first
    foreach net $nets {
        wire::trunk $use.$net $net $x
        incr x $pitch
    }
    foreach {port net} $connections {
        wire::stub $use $port $use.$net
    }
    return $right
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
    wire::read_cell sink4_bias {pbias core kick enb vdd vss sense}

    file delete [file join $env(SINK4_OUT) sink4.mag]
    load sink4 -silent
    set gap 200
    set block_gap 500
    set riser_pitch 300
    set edges {}

    # A guard ring lies this far from its block at most, with its tie tab.
    set ring_room 300

    # output array at the origin in its ring, the risers between the
    # channels right of it
    wire::place sink4_array xarray 0 0
    lassign [wire::ring array VSS [list [wire::bounds xarray]]] array_left array_bottom array_right array_top
    set risers {VDD pbias VDREF G1 G2 XR D3_sense D4_sense VSS}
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
    # source (D1) by the spacing check as for another net. XR has a sense
    # track of its own in the lower channel, beside RSET's.
    set upper_top [channel up. [expr {$array_top + $gap}] up {
        VSS VSS 400 VDD VDD 200 pbias pbias 100 VG VG 100 VDREF VDREF 100 XR XR 100
        G1 G1 100 G2 G2 100 D1_sense D1_sense 100 D2_sense D2_sense 100
        D3_sense D3_sense 100 D4_sense D4_sense 100
    }]
    set lower_bottom [channel low. [expr {$array_bottom - $gap}] down {
        VSS VSS 400 XR XR 100 XR_sense XR 100
        D3_sense D3_sense 100 D4_sense D4_sense 100 VG VG 100 VDD VDD 200 pbias pbias 100
        core core 100 kick kick 100 sense sense 100 ENB ENB 100 EN EN 100 VREF VREF 100 VDREF VDREF 100
        G1 G1 100 G2 G2 100 G3 G3 100 G4 G4 100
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
    # The array's sources return on their own trunk to the VSS pin. The
    # channels' VSS tracks, which the amplifiers, the bias, the divider and
    # the switches use, meet it only there, on the VSS riser: were they
    # tapped onto the source strap, the output currents' drop along it would
    # move the divider's low end and so VDREF and XR with each channel's
    # current, a path round every channel loop that does not pass its input.
    wire::takeoff xarray VSS source VSS both
    wire::tie array source top
    wire::tie array source bottom
    foreach net $risers {
        wire::tap riser.$net up.$net
        wire::tap riser.$net low.[expr {$net eq "XR" ? "XR_sense" : $net}]
    }

    # Channel amplifiers 1 and 2 and the reference amplifier sit over the
    # upper channel, amplifiers 3 and 4 and the bias beside the array over
    # the lower one. Every block's ports are on its lower edge. Each block
    # has a ring of its own, tied to its channel's VSS track through the
    # block's vss trunk.
    set lower_top [expr {$array_bottom - $gap}]
    set channel_pins {inp XR inm D%1$s_sense out G%1$s pbias pbias vdd VDD vss VSS}
    set busy {}
    foreach {use cell side bottom connections} [list \
        xa1 sink4_amp left $upper_top [format $channel_pins 1] \
        xa2 sink4_amp left $upper_top [format $channel_pins 2] \
        xar sink4_amp_ref right $upper_top {inp XR inm VDREF out VG pbias pbias vdd VDD vss VSS} \
        xa3 sink4_amp left $lower_top [format $channel_pins 3] \
        xa4 sink4_amp left $lower_top [format $channel_pins 4] \
        xbias sink4_bias right $lower_top {pbias pbias core core kick kick enb ENB vdd VDD vss VSS sense sense}] {
        if {![dict exists $edges $side $bottom]} {
            dict set edges $side $bottom [expr {$side eq "left" ? $zone_left : $zone_right}]
        }
        set edge [dict get $edges $side $bottom]
        lassign [dict get $wire::cells $cell box] x0 y0 x1
        set y [expr {$bottom + $gap + $ring_room - $y0}]
        if {$side eq "left"} {
            set x [expr {$edge - $block_gap - $ring_room - $x1}]
            dict set edges $side $bottom [expr {$x + $x0 - $ring_room}]
        } else {
            set x [expr {$edge + $block_gap + $ring_room - $x0}]
            dict set edges $side $bottom [expr {$x + $x1 + $ring_room}]
        }
        wire::place $cell $use $x $y
        wire::ring $use VSS [list [wire::bounds $use]]
        set channel [expr {$bottom == $upper_top ? "up" : "low"}]
        foreach {port net} $connections {
            wire::takeoff $use $port $use.$port $net down
            if {$net eq "XR" && $channel eq "low"} {
                wire::tap $use.$port low.XR_sense
            } else {
                wire::tap $use.$port $channel.$net
            }
            if {$channel eq "low"} {
                lassign [wire::port $use $port] - x0 - x1
                lappend busy [list [expr {$x0 - 100}] [expr {$x1 + 100}]]
            }
        }
        wire::tie $use $use.vss bottom
    }

    # The cascodes sit under the array, so each channel's drain strap comes
    # straight down onto its cascode's source track. The outputs leave their
    # drain tracks on trunks 4 um wide left of the straps, and the gates rise
    # right of the gate strap into the lower channel.
    set top [expr {$lower_bottom - $gap}]
    set out_width 400
    set out_pitch 500
    set straps_left [lindex [wire::port xarray DD] 1]
    set out_left [expr {$straps_left - $gap / 2 - 4 * $out_pitch + ($out_pitch - $out_width)}]
    lassign [dict get $wire::cells sink4_cascodes box] x0 - - y1
    set cascodes_left [expr {$out_left - $gap / 2}]
    wire::place sink4_cascodes xcascodes [expr {$cascodes_left - $x0}] [expr {$top - $y1}]
    foreach channel {1 2 3 4} tag {A B C D} {
        wire::trunk xcascodes.OUT$channel OUT$channel \
            [expr {$out_left + ($channel - 1) * $out_pitch + $out_width / 2}] $out_width
        wire::drop xcascodes D$tag xcascodes.OUT$channel
        wire::drop xcascodes S$tag force.D$channel
    }
    set x [expr {[lindex [wire::port xarray G] 3] + 150}]
    foreach channel {1 2 3 4} tag {A B C D} {
        wire::trunk xcascodes.G$channel G$channel $x
        wire::stub xcascodes G$tag xcascodes.G$channel
        incr x 200
    }
    wire::stub xcascodes VSS source
    set zone_left [expr {min($zone_left, $cascodes_left - $gap)}]

    # lower row: switches and resistors from the left, clear of the zone
    # and of the blocks' ports
    # The resistors share one ring round both cells and their trunks, so
    # they sit lower by its room and clear of the zone by as much.
    set left [expr {min([dict get $edges left $upper_top], [dict get $edges left $lower_top])}]
    set edge [expr {min($top, [lindex [wire::bounds xcascodes] 1])}]
    set resistors {}
    foreach {cell use ringed connections} {
        sink4_switch_n xswitch_n 0 {DKICK pbias GKICK kick SKICK sense DPULL kick GPULL VG SPULL VSS
            DCORE core GCORE ENB SCORE VSS DHOLD kick GHOLD ENB SHOLD VSS DINV ENB GINV EN SINV VSS
            DVG VG GVG ENB SVG VSS DG1 G1 GG1 ENB SG1 VSS DG2 G2 GG2 ENB SG2 VSS
            DG3 G3 GG3 ENB SG3 VSS DG4 G4 GG4 ENB SG4 VSS VSS VSS}
        sink4_switch_p xswitch_p 0 {DINV ENB GINV EN SINV VDD DPBIAS pbias GPBIAS EN SPBIAS VDD NW VDD}
        sink4_rset xrset 1 {SET_A VREF SET_B XR VSS VSS}
        sink4_rdiv xrdiv 1 {TOP_A VREF TOP_B VDREF LOW_A VDREF LOW_B VSS VSS VSS}
    } {
        set room [expr {$ringed ? $ring_room : 0}]
        if {$ringed && ![llength $resistors]} {
            incr left $ring_room
        }
        set right [lower_cell $cell $use $left [expr {$top - $room}] $connections \
            [list [expr {$zone_left - $room}] $zone_right] $busy]
        if {$ringed} {
            lassign [wire::bounds $use] - bottom - high
            lappend resistors [wire::bounds $use] [list $right $bottom $right $high]
        }
        set left [expr {$right + $gap}]
        set edge [expr {min($edge, [lindex [wire::bounds $use] 1])}]
    }
    set edge [expr {min($edge, [lindex [wire::ring resistors VSS $resistors] 1]) - $gap}]
    wire::tie resistors xrset.VSS top
    wire::tie resistors xrdiv.VSS top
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
    wire::run riser.VSS source $edge

    wire::tracks
    wire::trunks

    save [file join $env(SINK4_OUT) sink4]
    puts "built sink4"
} problem]} {
    puts stderr "sink4 layout failed: $problem"
    exit 1
}
quit -noprompt
