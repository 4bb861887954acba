# BIAS_CELLS=build/mag BIAS_OUT=build/bias/mag \
#     magic -dnull -noconsole -rcfile <kit magicrc> sink4/bias.tcl
# The folders come in through the environment, as for sink4/amp.tcl.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require rebar
source [file join $here wire.tcl]

wire::begin sink4_bias {BIAS_CELLS BIAS_OUT} BIAS_CELLS

if {[catch {
    rebar::leaf::require_kit [tech name]

    # tiled cells and the ports that the wiring reaches
    wire::read_cell sink4_bias_p {DM3 GM3 SM3 DM4 GM4 SM4 NW}
    wire::read_cell sink4_bias_n {DM1 GM1 SM1 DM2 GM2 SM2 VSS}
    wire::read_cell sink4_rbias {BIAS_A BIAS_B VSS}
    wire::read_cell sink4_weak {DPULL GPULL SPULL NW}

    file delete [file join $env(BIAS_OUT) sink4_bias.mag]
    load sink4_bias -silent
    set pitch 200
    set gap 200

    # The weak pull-up's long fingers make it the widest cell, so it runs
    # along the bottom with the core row centred over it.
    wire::place sink4_weak xweak 0 0
    lassign [wire::bounds xweak] weak_left weak_bottom weak_right weak_top
    set lowest 0
    foreach cell {sink4_bias_p sink4_bias_n sink4_rbias} {
        set lowest [expr {min($lowest, [lindex [dict get $wire::cells $cell box] 1])}]
    }
    set row [expr {$weak_top + $gap - $lowest}]

    # core row: PMOS mirror, pbias and core trunks, NMOS pair, sense
    # trunk, resistor, vss trunk; the stubs of both rows' pbias and core
    # then cross only where they carry the same net or lie 0.5 um apart
    set widths {}
    foreach cell {sink4_bias_p sink4_bias_n sink4_rbias} {
        lassign [dict get $wire::cells $cell box] x0 - x1
        dict set widths $cell [expr {$x1 - $x0}]
    }
    set span [expr {[dict get $widths sink4_bias_p] + [dict get $widths sink4_bias_n] \
        + [dict get $widths sink4_rbias] + 4 * $pitch}]
    set x [expr {($weak_left + $weak_right - $span) / 2}]
    foreach cell {sink4_bias_p sink4_bias_n sink4_rbias} use {xp xn xr} \
            trunks {{pbias core} sense vss} {
        lassign [dict get $wire::cells $cell box] x0
        wire::place $cell $use [expr {$x - $x0}] $row
        set x [expr {$x + [dict get $widths $cell]}]
        foreach name $trunks {
            incr x $pitch
            wire::trunk $name $name $x
        }
        incr x $pitch
    }
    lassign [wire::bounds xp] p_left
    wire::trunk vdd vdd [expr {$p_left - $pitch}]
    wire::trunk kick kick [expr {$p_left - 2 * $pitch}]
    wire::trunk enb enb [expr {$p_left - 3 * $pitch}]

    # PMOS mirror
    wire::stub xp DM3 core
    wire::stub xp GM3 pbias
    wire::stub xp DM4 pbias
    wire::stub xp GM4 pbias
    wire::stub xp SM3 vdd
    wire::stub xp SM4 vdd
    wire::stub xp NW vdd

    # NMOS pair and the resistor
    wire::stub xn DM1 core
    wire::stub xn GM2 core
    wire::stub xn DM2 pbias
    wire::stub xn GM1 sense
    wire::stub xn SM2 sense
    wire::stub xn SM1 vss
    wire::stub xn VSS vss
    wire::stub xr BIAS_A sense
    wire::stub xr BIAS_B vss
    wire::stub xr VSS vss

    # start-up pull-up
    wire::stub xweak DPULL kick
    wire::stub xweak GPULL enb
    wire::stub xweak SPULL vdd
    wire::stub xweak NW vdd

    # ports along the lower edge
    set edge [expr {$weak_bottom - $gap}]
    foreach name {pbias core kick enb vdd vss sense} {
        wire::pin $name $edge
    }
    wire::trunks

    save [file join $env(BIAS_OUT) sink4_bias]
    puts "built sink4_bias"
} problem]} {
    puts stderr "sink4_bias layout failed: $problem"
    exit 1
}
quit -noprompt
