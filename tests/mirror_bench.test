package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

# A bench deck with stand-in cells from tests/cases in place of the
# extracted cells, in its own folder; returns the values printed as name.
proc bench {deck case {name error_pct}} {
    set folder [file join $::root build tests mirror_bench $deck.$case]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $::root bench rebar $deck.sp]]
    set lines [split [read $channel] \n]
    close $channel
    set text [join [linsert $lines 1 ".include [file join $::root tests cases $case.spice]"] \n]
    set channel [open [file join $folder bench.sp] w]
    puts $channel $text
    close $channel
    set log [exec ngspice -b [file join $folder bench.sp] 2>@1]
    lmap line [split $log \n] {
        if {![regexp "^$name = *(.*)\$" $line -> value]} continue
        string trim $value
    }
}

proc rounded {values} {
    lmap value $values {format %.4f [expr {abs($value) < 5e-5 ? 0.0 : $value}]}
}

proc passes {value limit} {
    expr {[string is double -strict $value] && $value <= $limit}
}

test mirror-ic-ratio {outputs 0.51 % high and low read 0.51 %, an exact one 0} -body {
    rounded [bench mirror_ic mirror_ratio]
} -result {0.5100 0.5100 0.0000}

test mirror-cc-ratio {each output against n times its own reference, in port order} -body {
    rounded [bench mirror_cc mirror_ratio]
} -result {0.5100 0.4900 0.0000 0.3000 0.3000 0.5100 0.0000 0.0000 0.0000 0.0000}

test mirror-cc-signed {the signed figure keeps the sense of each error} -body {
    rounded [bench mirror_cc mirror_ratio signed_pct]
} -result {0.5100 -0.4900 0.0000 0.3000 -0.3000 -0.5100 0.0000 0.0000 0.0000 0.0000}

test pair-ratio {A high and B high by 0.51 % both read about 0.51 %} -body {
    rounded [bench pair mirror_ratio]
} -result {0.5100 0.5074 0.0000}

test mirror-missing {a missing cell stops the bench} -body {
    bench mirror_ic mirror_missing
} -returnCodes error -match glob -result {*unknown subckt*}

test mirror-open {an open reference gives no passing figure} -body {
    lmap value [bench mirror_ic mirror_open] {passes $value 0.5}
} -result {0 0 1}

cleanupTests
