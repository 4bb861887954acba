# A bench deck run with stand-in cells from tests/cases in place of the
# extracted cells, in its own folder under build/tests; returns the values
# printed under name.
proc standin_bench {deck case {name error_pct}} {
    set folder [file join $::root build tests standin $deck.$case]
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
