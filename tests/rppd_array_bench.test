package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

# The bench with stand-in cells from tests/cases in place of the extracted
# arrays, each run in its own folder; returns the printed error_pct values.
proc bench {case} {
    set folder [file join $::root build tests rppd_array_bench $case]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $::root bench rebar rppd_array.sp]]
    set lines [split [read $channel] \n]
    close $channel
    set deck [join [linsert $lines 1 ".include [file join $::root tests cases $case.spice]"] \n]
    set channel [open [file join $folder bench.sp] w]
    puts $channel $deck
    close $channel
    set log [exec ngspice -b [file join $folder bench.sp] 2>@1]
    lmap line [split $log \n] {
        if {![regexp {^error_pct = *(.*)$} $line -> value]} continue
        string trim $value
    }
}

proc rounded {values} {
    lmap value $values {format %.4f $value}
}

proc within {value limit} {
    expr {[string is double -strict $value] && $value <= $limit}
}

test bench-ratio {a string high or low by 0.51 % reads 0.51 %, an exact one 0} -body {
    rounded [bench rppd_ratio]
} -result {0.5100 0.5100 0.0000}

test bench-missing {a missing array stops the bench} -body {
    bench rppd_missing
} -returnCodes error -match glob -result {*unknown subckt*}

test bench-garbled {an open string gives no passing figure} -body {
    lmap value [bench rppd_garbled] {within $value 0.5}
} -result {1 1 0}

cleanupTests
