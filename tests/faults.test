package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# a copy of the working tree without its build
proc copy {} {
    global env
    set scratch [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
    set folder [file join $scratch rebar_faults_[pid]_[clock clicks]]
    file mkdir $folder
    exec rsync -a --exclude /build/ --exclude /.git/ $::root/ $folder/
    return $folder
}

# exit code and output of a command run in a folder
proc run {folder args} {
    set here [pwd]
    cd $folder
    set status 0
    try {
        exec {*}$args 2>@1
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    } on ok output {
    } finally {
        cd $here
    }
    return [list $status $output]
}

proc build {folder table cell} {
    lassign [run $folder env REBAR_TABLE=$table REBAR_OUT=build/mag REBAR_CELLS=$cell \
        magic -dnull -noconsole -rcfile $::magicrc lib/rebar/build.tcl] status output
    if {$status} {
        error "building $cell failed: $output"
    }
}

proc check {folder table cell} {
    run $folder [info nameofexecutable] lib/rebar/check.tcl -path mag/leaf -table $table build/mag/$cell.mag
}

# built clean, checked, patched, built again and checked again
proc planted {patch table cell} {
    set folder [copy]
    try {
        build $folder $table $cell
        set clean [check $folder $table $cell]
        lassign [run $folder patch -p1 -s -i tests/faults/$patch] status output
        if {$status} {
            error "$patch does not apply: $output"
        }
        build $folder $table $cell
        set faulty [check $folder $table $cell]
    } finally {
        file delete -force $folder
    }
    return [list $clean $faulty]
}

foreach patch [lsort [glob -tails -directory [file join $root tests faults] *.patch]] {
    test header-$patch "$patch says first that it is a deliberate test bug" {
        set channel [open [file join $root tests faults $patch]]
        set first [gets $channel]
        close $channel
        string match -nocase "*deliberate test bug*" $first
    } 1
}

test fault-end-dummy {a dropped end dummy fails the layout check} -body {
    lassign [planted end_dummy.patch cells/rebar.cells mirror_ic_s] clean faulty
    list $clean $faulty
} -match glob -result [list \
    {0 {mirror_ic_s: pass (1 row, 0 rings, 7 devices)*layout check: 1 cell, 0 failed}} \
    {1 {mirror_ic_s: row of 6 sg13_hv_nmos at y = 0.00 um has no dummy at its right end*layout check: 1 cell, 1 failed}}]

test fault-ring-segment {a deleted ring segment fails the layout check} -body {
    lassign [planted ring_segment.patch cells/ring.cells ring_s] clean faulty
    list $clean $faulty
} -match glob -result [list \
    {0 {ring_s: pass (0 rows, 1 ring, 1 device)*layout check: 1 cell, 0 failed}} \
    {1 {ring_s: p+ tie ring is not closed around the device at*layout check: 1 cell, 1 failed}}]

test fault-ring-two-sides {a ring without two adjacent sides and their corner fails the layout check} -body {
    lassign [planted ring_two_sides.patch cells/ring.cells ring_s] clean faulty
    list $clean $faulty
} -result [list \
    [list 0 "ring_s: pass (0 rows, 1 ring, 1 device)\nlayout check: 1 cell, 0 failed"] \
    [list 1 "ring_s: planned p+ ring around 1 sg13_hv_nmos is not closed around its devices\nring_s: fail (0 rows, 0 rings, 1 device)\nlayout check: 1 cell, 1 failed"]]

test fault-tie-row-gap {an upper n+ tie row cut in two fails the layout check} -body {
    lassign [planted tie_row_gap.patch cells/sink_devices.cells pair_p_s] clean faulty
    list $clean $faulty
} -result [list \
    [list 0 "pair_p_s: pass (1 row, 0 rings, 2 tie rows, 6 devices)\nlayout check: 1 cell, 0 failed"] \
    [list 1 "pair_p_s: n+ tie row above the row of 6 sg13_hv_pmos at y = 0.00 um is not continuous: it runs under x = 0.70 to 10.20 um of the row's 0.70 to 19.70 um\npair_p_s: fail (1 row, 0 rings, 2 tie rows, 6 devices)\nlayout check: 1 cell, 1 failed"]]

test fault-cmim-frame {a unit in the top row of a cmim array fails the layout check} -body {
    lassign [planted cmim_frame.patch cells/cmim_array.cells cmim_array_s] clean faulty
    list $clean $faulty
} -match glob -result [list \
    {0 {cmim_array_s: pass (8 rows, 0 rings, 16 devices)*layout check: 1 cell, 0 failed}} \
    {1 {cmim_array_s: row of 4 cap_cmim at x = 34.50 um has no dummy at its top end*layout check: 1 cell, 1 failed}}]

test fault-rppd-end-dummy {a unit at the end of a folded rppd row fails the layout check} -body {
    lassign [planted rppd_end_dummy.patch cells/rppd_long.cells rppd_long_s] clean faulty
    list $clean $faulty
} -match glob -result [list \
    {0 {rppd_long_s: pass (1 row, 0 rings, 8 devices)*layout check: 1 cell, 0 failed}} \
    {1 {rppd_long_s: row of 6 rppd at y = -0.92 um has no dummy at its right end*layout check: 1 cell, 1 failed}}]

cleanupTests
