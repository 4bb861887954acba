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
    lsearch -inline [split [stages::table $folder] \n] total*
} -result {total                  wall    905.0  cpu   3103.0  2-core   1755.0 s (29.2 min)}

test budget-after-total {the table ends on the total and the estimate against 60 and 45 minutes} -body {
    set folder [stage_folder budget [case_text stages_times.txt] stages_signoff_sink4.out]
    lrange [split [stages::table $folder] \n] end-2 end
} -match glob -result {{total *} {2-core estimate 29.2 min against the specification's 60 min (30.8 min to spare)} {2-core estimate 29.2 min against the 45 min target for a run alone (15.8 min to spare)}}

test budget-under {an estimate just under 60 minutes is within the limit and over the target} -body {
    stages::budget 3594.0
} -result {{2-core estimate 59.9 min against the specification's 60 min (0.1 min to spare)} {2-core estimate 59.9 min against the 45 min target for a run alone (14.9 min over)}}

test budget-over {an estimate just over 60 minutes is over the limit} -body {
    lindex [stages::budget 3606.0] 0
} -result {2-core estimate 60.1 min against the specification's 60 min (0.1 min over)}

test budget-target {an estimate just under 45 minutes meets the target for a run alone} -body {
    lindex [stages::budget 2694.0] 1
} -result {2-core estimate 44.9 min against the 45 min target for a run alone (0.1 min to spare)}

test budget-script {the script prints the estimate over the limit and still exits 0} -body {
    set over [stage_folder over "unit 3606.0 3606.0 0\n"]
    set status [catch {exec tclsh [file join $::root .ci stage_table.tcl] $over} output]
    list $status [lindex [split $output \n] end-1]
} -result {0 {2-core estimate 60.1 min against the specification's 60 min (0.1 min over)}}

test script-garbled {the script exits 1 on a garbled times file, after a message} -body {
    set garbled [stage_folder script_garbled "unit 100.0 lots 0\n"]
    set status [catch {exec tclsh [file join $::root .ci stage_table.tcl] $garbled} output]
    list $status [string match {stage table: *unparsed line 'unit 100.0 lots 0'*} $output]
} -result {1 1}

test script-missing {the script exits 1 on a folder without times} -body {
    set missing [file join $::root build tests stages script_missing]
    file delete -force $missing
    file mkdir $missing
    set status [catch {exec tclsh [file join $::root .ci stage_table.tcl] $missing} output]
    list $status [string match {stage table: no file *times*} $output]
} -result {1 1}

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
