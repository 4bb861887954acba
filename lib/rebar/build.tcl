# REBAR_TABLE="cells/a.cells cells/b.cells" REBAR_OUT=build/mag [REBAR_CELLS="a b"] \
#     magic -dnull -noconsole -rcfile <kit magicrc> lib/rebar/build.tcl
# Magic hands its own switches to the script in argv, so the inputs come in
# through the environment.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require rebar

foreach variable {REBAR_TABLE REBAR_OUT} {
    if {![info exists env($variable)] || $env($variable) eq ""} {
        puts stderr "rebar build failed: $variable is not set"
        exit 1
    }
}
set table $env(REBAR_TABLE)
set folder $env(REBAR_OUT)
set wanted [expr {[info exists env(REBAR_CELLS)] ? $env(REBAR_CELLS) : ""}]
file mkdir $folder
drc off
crashbackups stop
addpath [file join $root mag leaf]

if {[catch {
    rebar::leaf::require_kit [tech name]
    set cells [rebar::netlist::read_table $table]
    foreach name [expr {[llength $wanted] ? $wanted : [dict keys $cells]}] {
        if {![dict exists $cells $name]} {
            error "$name is in no size table"
        }
        lassign [dict get $cells $name] family parameters
        rebar::tile $name [rebar::plan $family $parameters]
        save [file join $folder $name]
        puts "built $name"
    }
} problem]} {
    puts stderr "rebar build failed: $problem"
    exit 1
}
quit -noprompt
