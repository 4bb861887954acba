# GDS_PATH="build/mag build/amp/mag" GDS_CELLS="cascode_l sink4_amp" GDS_OUT=build/latchup/gds \
#     magic -dnull -noconsole -rcfile <kit magicrc> lib/rebar/gds.tcl
# Writes GDS_OUT/CELL.gds for each cell, as the sign-off reads a layout. The
# inputs come in through the environment, as for lib/rebar/build.tcl.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require rebar

foreach variable {GDS_PATH GDS_CELLS GDS_OUT} {
    if {![info exists env($variable)] || $env($variable) eq ""} {
        puts stderr "gds write failed: $variable is not set"
        exit 1
    }
}
file mkdir $env(GDS_OUT)
drc off
crashbackups stop
addpath [file join $root mag leaf]
foreach folder $env(GDS_PATH) {
    addpath $folder
}

if {[catch {
    foreach cell $env(GDS_CELLS) {
        rebar::load_layout $cell
        set file [file join $env(GDS_OUT) $cell.gds]
        file delete $file
        gds write $file
        if {![file exists $file] || [file size $file] == 0} {
            error "no GDS written for $cell"
        }
        puts "wrote $file"
    }
} problem]} {
    puts stderr "gds write failed: $problem"
    exit 1
}
quit -noprompt
