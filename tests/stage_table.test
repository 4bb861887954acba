package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root .ci stage_table.tcl]

proc stage_folder {name times {signoff ""}} {
    set folder [file join $::root build tests stages $name]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder times] w]
    puts -nonewline $channel $times
    close $channel
    if {$signoff ne ""} {
        file copy [file join $::root tests cases $signoff] [file join $folder signoff_sink4.out]
    }
    return $folder
}

proc case_text {name} {
    stages::slurp [file join $::root tests cases $name]
}

# by hand: serial checks 0 + 20 + 40 + 60 + 180 = 300 s, so the sink's
# stage counts 300 + (3000 - 300) / 2 = 1650 s, and the total 5 + 100 + 1650
test estimate-hand {the two-core total is worked out by hand} -body {
    set folder [stage_folder hand [case_text stages_times.txt] stages_signoff_sink4.out]
    lindex [split [stages::table $folder] \n] end
} -result {total                  wall    905.0  cpu   3103.0  2-core   1755.0 s (29.2 min)}

test estimate-serial {a serial stage counts its wall time, whatever its CPU time} -body {
    stages::estimate unit 100.0 180.0 {}
} -result 100.0

test estimate-spec-apart {spec's own time is not counted whole} -body {
    stages::estimate signoff_rebar 400.0 1000.0 {{lvs 50} {spec 300} {faults 150}}
} -result 600.0

test estimate-clamped {checks that take more wall time than the stage's CPU time add no negative share} -body {
    stages::estimate signoff_rebar 400.0 150.0 {{lvs 50} {faults 150}}
} -result 200.0

test estimate-no-checks {a signoff stage with no timed check fails} -body {
    stages::estimate signoff_sink4 800.0 3000.0 {}
} -returnCodes error -result {stage signoff_sink4 printed no check with its time}

test checks-read {check lines with their time are read, notes and the verdict are not} -body {
    stages::checks [case_text stages_signoff_sink4.out]
} -result {{lock 0} {lvs 20} {drc 40} {pex 60} {spec 500} {faults 180}}

test times-garbled {a times line that is no number fails} -body {
    stages::read_times [file join [stage_folder garbled "unit 100.0 lots 0\n"] times]
} -returnCodes error -match glob -result {*unparsed line 'unit 100.0 lots 0'}

test times-short {a times line with a field missing fails} -body {
    stages::read_times [file join [stage_folder short "unit 100.0 98.0\n"] times]
} -returnCodes error -match glob -result {*unparsed line 'unit 100.0 98.0'}

test times-empty {a times file with no stage fails} -body {
    stages::read_times [file join [stage_folder empty "\n"] times]
} -returnCodes error -match glob -result {*holds no stage}

test signoff-output-missing {a signoff stage whose output is missing fails} -body {
    stages::table [stage_folder missing [case_text stages_times.txt]]
} -returnCodes error -match glob -result {no file *signoff_sink4.out}

# .ci/stage against GNU time, on two children that spin side by side
test stage-cpu {.ci/stage counts the CPU time of every child, within 10 % of /usr/bin/time} -body {
    set folder [file join $::root build tests stages measured]
    file delete -force $folder
    file mkdir $folder
    set spin {for i in 1 2; do ( n=0; while [ $n -lt 200000 ]; do n=$((n+1)); done ) & done; wait}
    set here [pwd]
    cd $folder
    exec /usr/bin/time -f "%U %S" -o gnu.txt bash [file join $::root .ci stage] spin bash -c $spin
    cd $here
    lassign [stages::slurp [file join $folder gnu.txt]] user system
    lassign [lindex [stages::read_times [file join $folder build stages times]] 0] name wall cpu status
    set gnu [expr {$user + $system}]
    list $name $status [expr {abs($cpu - $gnu) <= 0.1 * $gnu}]
} -result {spin 0 1}

cleanupTests
