# AMP_CELLS=build/mag AMP_OUT=build/amp/mag \
#     magic -dnull -noconsole -rcfile <kit magicrc> sink4/amp.tcl
# Magic hands its own switches to the script in argv, so the folders come in
# through the environment. AMP_CELLS holds the tiled cells of sink4_amp and
# sink4_amp_ref, built from sink4/sink4.cells.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require rebar
source [file join $here wire.tcl]

wire::begin sink4_amp {AMP_CELLS AMP_OUT} AMP_CELLS

# Both amplifiers share the first stage and the floorplan. The reference
# amplifier's top plate hangs on the nulling resistor's far end (zero),
# which is placed right of the second-stage NMOS.
proc amplifier {name source_cell second_cell miller_cell {null_cell ""}} {
    global env
    wire::reset

    # tiled cells and the ports that the wiring reaches
    wire::read_cell sink4_input {DA DB GA GB S NW}
    wire::read_cell sink4_load {DA DB GA GB VSS}
    wire::read_cell $source_cell {DTAIL GTAIL STAIL DSOURCE GSOURCE SSOURCE NW}
    wire::read_cell $second_cell {DSECOND GSECOND SSECOND VSS}
    wire::read_cell $miller_cell {TOP C VSS}
    if {$null_cell ne ""} {
        wire::read_cell $null_cell {NULL_A NULL_B VSS}
    }

    # start from an empty cell, not from the last run's layout
    file delete [file join $env(AMP_OUT) $name.mag]
    load $name -silent
    set pitch 200
    set gap 200

    # load pair along the bottom, input pair centred over it
    wire::place sink4_load xload 0 0
    lassign [wire::bounds xload] load_left load_bottom load_right load_top
    set axis [expr {($load_left + $load_right) / 2}]
    set lowest 0
    foreach cell [list sink4_input $source_cell $second_cell] {
        set lowest [expr {min($lowest, [lindex [dict get $wire::cells $cell box] 1])}]
    }
    set row [expr {$load_top + $gap - $lowest}]
    lassign [dict get $wire::cells sink4_input box] x0 - x1
    wire::place sink4_input xinput [expr {$axis - ($x0 + $x1) / 2}] $row
    lassign [wire::bounds xinput] input_left - input_right

    # a and the tail left of the input pair, b right of it, and each
    # input at the same distance on its own side
    wire::trunk a a [expr {$input_left - $pitch}]
    wire::trunk inm inm [expr {$input_left - 2 * $pitch}]
    wire::trunk tail tail [expr {$input_left - 3 * $pitch}]
    set b_x [expr {$input_right + $pitch}]
    wire::trunk b b $b_x
    wire::trunk inp inp [expr {$input_right + 2 * $pitch}]

    # current sources left, second-stage NMOS right
    lassign [dict get $wire::cells $source_cell box] - - x1
    wire::place $source_cell xp [expr {$input_left - 4 * $pitch - $x1}] $row
    lassign [wire::bounds xp] p_left
    wire::trunk out_left out [expr {$p_left - $pitch}]
    wire::trunk pbias pbias [expr {$p_left - 2 * $pitch}]
    wire::trunk vdd vdd [expr {$p_left - 3 * $pitch}]
    lassign [dict get $wire::cells $second_cell box] x0
    wire::place $second_cell xn [expr {$input_right + 3 * $pitch - $x0}] $row
    set plate b
    set plate_x $b_x

    # nulling resistor right of the second stage, raised so that its lower
    # end runs to b between the second stage's source and drain tracks
    if {$null_cell ne ""} {
        lassign [wire::bounds xn] - - n_right
        lassign [dict get $wire::cells $null_cell box] x0
        lassign [dict get $wire::cells $null_cell labels NULL_A] - - y0
        wire::place $null_cell xnull [expr {$n_right + $gap - $x0}] [expr {$row + 500 - $y0}]
        lassign [wire::bounds xnull] - - null_right
        set plate zero
        set plate_x [expr {$null_right + $pitch}]
        wire::trunk zero zero $plate_x
    }

    # Miller capacitor above, its top plate right over its trunk, with
    # the out run and the top plate's via stack in the channel below it
    set row_top 0
    foreach use [expr {$null_cell eq "" ? {xinput xp xn} : {xinput xp xn xnull}}] {
        set row_top [expr {max($row_top, [lindex [wire::bounds $use] 3])}]
    }
    set channel [expr {$row_top + 100}]
    set stack [expr {$channel + 450}]
    lassign [dict get $wire::cells $miller_cell labels TOP] - x0 - x1
    lassign [dict get $wire::cells $miller_cell box] - y0
    wire::place $miller_cell xmiller [expr {$plate_x - ($x0 + $x1) / 2}] \
        [expr {$stack + 350 - $y0}]
    lassign [wire::bounds xmiller] - - miller_right
    wire::trunk out_right out [expr {$miller_right + $pitch}]
    wire::trunk vss vss [expr {$miller_right + 2 * $pitch}]

    # first stage
    wire::stub xinput DA a
    wire::stub xload DA a
    wire::stub xload GA a
    wire::stub xload GB a
    wire::stub xinput DB b
    wire::stub xload DB b
    wire::stub xinput GA inm
    wire::stub xinput GB inp
    wire::stub xinput S tail
    wire::stub xp DTAIL tail

    # second stage and the Miller capacitor
    wire::stub xn GSECOND b
    if {$null_cell ne ""} {
        wire::stub xnull NULL_A b
        wire::stub xnull NULL_B zero
        wire::stub xnull VSS vss
    }
    wire::top_plate xmiller TOP $plate $stack
    wire::stub xp DSOURCE out_left
    wire::stub xn DSECOND out_right
    wire::stub xmiller C out_right
    wire::run out_left out_right $channel

    # bias and supplies
    wire::stub xp GTAIL pbias
    wire::stub xp GSOURCE pbias
    wire::stub xinput NW vdd
    wire::stub xp NW vdd
    wire::stub xp STAIL vdd
    wire::stub xp SSOURCE vdd
    wire::stub xload VSS vss
    wire::stub xn VSS vss
    wire::stub xn SSECOND vss
    wire::stub xmiller VSS vss

    # ports along the lower edge
    set edge [expr {$load_bottom - $gap}]
    foreach trunk {inp inm out_right pbias vdd vss} {
        wire::pin $trunk $edge
    }
    wire::trunks

    save [file join $env(AMP_OUT) $name]
    puts "built $name"
}

if {[catch {rebar::leaf::require_kit [tech name]} problem]} {
    puts stderr "sink4_amp layout failed: $problem"
    exit 1
}
foreach {name cells} {
    sink4_amp {sink4_amp_p sink4_amp_n sink4_miller}
    sink4_amp_ref {sink4_ar_p sink4_ar_n sink4_miller_ref sink4_rnull}
} {
    if {[catch {amplifier $name {*}$cells} problem]} {
        puts stderr "$name layout failed: $problem"
        exit 1
    }
}
quit -noprompt
