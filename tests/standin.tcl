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

# A sink4 bench deck run as signoff runs it at tt, 27 C and 3.3 V (or the
# given VDD): ROOT set for its $ROOT includes, and the given lines put after
# the title line. Fails when ngspice exits non-zero; returns its log.
proc sink4_bench {deck run lines_after_title {vdd 3.3}} {
    set folder [file join $::root build tests sink4 $run]
    file delete -force $folder
    file mkdir $folder
    set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    file copy $spiceinit [file join $folder .spiceinit]
    set channel [open [file join $::root bench sink4 $deck.sp]]
    set lines [split [read $channel] \n]
    close $channel
    set head [concat [list ".param vdd=$vdd" ".temp 27"] $lines_after_title]
    set text [join [linsert $lines 1 {*}$head] \n]
    set channel [open [file join $folder bench.sp] w]
    puts $channel $text
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec env PDK=ihp-sg13g2 ROOT=$::root ngspice -b bench.sp 2>@1} log]
    cd $here
    if {$status} {
        error "ngspice failed: [join [lrange [split $log \n] end-11 end] { / }]"
    }
    return $log
}

# values printed under name, in order
proc printed {log name} {
    lmap line [split $log \n] {
        if {![regexp "^$name = *(\\S+)\$" [string trim $line] -> value]} continue
        set value
    }
}

proc sink4_case {name} {
    return ".include [file join $::root tests cases $name.spice]"
}
