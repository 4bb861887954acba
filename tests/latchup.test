package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

set cases [file join $root tests cases]
set script [file join $root lib rebar latchup.py]
set folder [file join $root build tests latchup]
set rule {'Max. space from each part of N+Activ outside NWell to a substrate tie is 20.0 um'}
set drawn [lmap path [lsort [glob -directory $cases latchup_*.mag]] {file rootname [file tail $path]}]

# exit code and output of a command run in the project's folder
proc run {args} {
    set here [pwd]
    cd $::root
    set status 0
    try {
        exec {*}$args 2>@1
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    } trap POSIX {output} {
        set status -1
    } on ok output {
    } finally {
        cd $here
    }
    return [list $status $output]
}

proc check {gds report cells bare} {
    run klayout -b -r $::script -rd gds=$gds -rd cells=[join [lmap cell $cells {set cell test:$cell}]] \
        -rd report=$report -rd bare=$bare
}

# text of a cell's line in the full run
proc verdict {cell} {
    foreach line [split [lindex $::full 1] \n] {
        if {[string match "test:$cell/LU.b: *" $line]} {
            return [string range $line [string length "test:$cell/LU.b: "] end]
        }
    }
    return "no line for $cell"
}

# Three launches in all. The cases go through the Makefile's target with
# every program on PATH but klayout, so Magic writes their GDS and the check
# cannot start. The check then runs on that GDS once over every case and
# once over the clean ones.
file delete -force $folder
file mkdir [file join $folder bin]
foreach directory [split $env(PATH) :] {
    foreach program [glob -nocomplain -directory $directory -types {f x} *] {
        set link [file join $folder bin [file tail $program]]
        if {[file tail $program] ne "klayout" && ![file exists $link]} {
            file link -symbolic $link $program
        }
    }
}
set made [run env PATH=[file join $folder bin] make --no-print-directory \
    -o layouts -o build/layout/mag/sink4.mag check-latchup \
    LATCHUP=[file join $folder make] LATCHUP_PATH=$cases LATCHUP_CELLS=[lmap cell $drawn {set cell test:$cell}]]

# a setup error here would skip every test of the file, so a failed make
# shows in the tests instead
set gds [file join $folder make gds]
file mkdir $gds
catch {file copy -force [file join $gds latchup_20p00.gds] [file join $gds latchup_renamed.gds]}
set channel [open [file join $gds latchup_garbled.gds] w]
puts $channel "latchup_garbled: not a GDS stream"
close $channel
unset channel
set full [check $gds [file join $folder full.txt] [concat $drawn latchup_missing latchup_garbled latchup_renamed] \
    latchup_20p10]
set clean [check $gds [file join $folder clean.txt] {latchup_20p00 latchup_pmos latchup_no_activ} \
    {latchup_no_activ latchup_20p00}]

# distance
test reach-at {N+ active whose top edge is 20.0 um above a tie passes} {
    verdict latchup_20p00
} {pass, farthest 20.0 um}

test reach-grid-step {N+ active one 0.01 um step past 20.0 um fails} {
    verdict latchup_20p01
} "1 of $rule at (2.225, 20.605); farthest 20.1 um"

test reach-past {N+ active 20.1 um above a tie fails, though its cell is named as one without diffusion} {
    verdict latchup_20p10
} "1 of $rule at (2.225, 20.65); farthest 20.1 um"

test two-near-first {of two pieces, the farther one gives the farthest figure when it is listed second} {
    verdict latchup_two_near_first
} "2 of $rule at (21.8, 6.0), (23.3, 16.0); farthest 25.0 um"

test two-far-first {of two pieces, the farther one gives the farthest figure when it is listed first} {
    verdict latchup_two_far_first
} "2 of $rule at (23.3, 6.0), (21.8, 16.0); farthest 25.0 um"

test row {four pieces in a row are listed from the left, three of them by place} {
    verdict latchup_row
} "4 of $rule at (2.0, 22.1), (7.0, 22.1), (12.0, 22.1) and 1 more; farthest 22.0 um"

test pmos-in-well {a PMOS and an n tap in NWell, 40 um from the tie, are not judged} {
    verdict latchup_pmos
} {pass, farthest 5.0 um}

# what cannot pass
test no-tie {N+ active with no tie fails} {
    verdict latchup_no_tie
} {no substrate tie for the N+ active in PWell}

test no-activ {a cell without Activ that is not named as one without diffusion fails} {
    verdict latchup_no_activ
} {cannot be checked: no Activ (1/0) in latchup_no_activ}

test missing {a missing GDS file fails} -body {
    verdict latchup_missing
} -match glob -result {cannot be checked: no file */latchup_missing.gds}

test garbled {a text file named .gds fails} -body {
    verdict latchup_garbled
} -match glob -result {cannot be checked: */latchup_garbled.gds is no GDS file}

test absent-top {a GDS file without the named top cell fails} -body {
    verdict latchup_renamed
} -match glob -result {cannot be checked: no top cell latchup_renamed in */latchup_renamed.gds}

# the command
test command-fails {a failing cell makes the exit code nonzero, and the last line counts the cells} {
    list [lindex $full 0] [lindex [split [lindex $full 1] \n] end]
} {1 {latch-up check: 12 cells, 2 passed, 10 failed}}

test command-clean {clean cells exit 0, a cell named as one without diffusion among them} {
    set clean
} {0 {test:latchup_20p00/LU.b: pass, farthest 20.0 um
test:latchup_pmos/LU.b: pass, farthest 5.0 um
test:latchup_no_activ/LU.b: pass, no Activ in a cell drawn without diffusion
latch-up check: 3 cells, 3 passed, 0 failed}}

test command-report {the report holds the printed lines} -body {
    set channel [open [file join $folder full.txt]]
    set text [read -nonewline $channel]
    close $channel
    expr {$text eq [lindex $full 1]}
} -cleanup {
    unset channel text
} -result 1

test gds-no-layout {writing the GDS of a cell with no layout on the search path fails} -body {
    run env GDS_PATH=$cases GDS_CELLS=latchup_nothing GDS_OUT=[file join $folder nothing] \
        magic -dnull -noconsole -rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc] \
        lib/rebar/gds.tcl
} -match glob -result {1 {*gds write failed: no layout of latchup_nothing on the search path*}}

test make-no-klayout {the Makefile's target fails without klayout and leaves no report} -body {
    list [lindex $made 0] [string match {*klayout*not found*} [lindex $made 1]] \
        [file exists [file join $folder make report.txt]] [llength [glob -directory $gds latchup_*.gds]]
} -result [list 2 1 0 [expr {[llength $drawn] + 2}]]

unset cases script folder rule drawn made gds full clean
rename run {}
rename check {}
rename verdict {}
cleanupTests
