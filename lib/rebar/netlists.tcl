# tclsh lib/rebar/netlists.tcl build/spice cells/*.cells
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require rebar

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh lib/rebar/netlists.tcl FOLDER TABLE ..."
    exit 2
}
set folder [lindex $argv 0]
file mkdir $folder
if {[catch {
    dict for {name entry} [rebar::netlist::read_table [lrange $argv 1 end]] {
        lassign $entry family parameters
        set text "* $name, written by lib/rebar/netlists.tcl from its size table\n"
        append text [rebar::netlist::cell $name [rebar::plan $family $parameters]]
        set channel [open [file join $folder $name.spice] w]
        puts -nonewline $channel $text
        close $channel
    }
} problem]} {
    puts stderr "rebar netlists failed: $problem"
    exit 1
}
