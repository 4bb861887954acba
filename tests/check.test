package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require rebar

set cases [file join $root tests cases]
set script [file join $root lib rebar check.tcl]

set table [file join $cases check.cells]

# verdict and lines of one case layout, planned from a table
proc judged {name {table ""}} {
    if {$table eq ""} {
        set table $::table
    }
    lassign [rebar::check::cell [file join $::cases $name.mag] {} [list $table]] verdict lines
    return [list $verdict [join $lines \n]]
}

# exit code and output of the check as a command
proc command {prefix arguments} {
    set status 0
    if {[catch {exec {*}$prefix [info nameofexecutable] $::script {*}$arguments 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

proc ext {name} {
    dict get [rebar::check::read_ext [file join $::cases $name.ext]] devices
}

# rows

test row-clean {a row with a shorted dummy at each end passes} {
    judged check_row_clean
} {pass {check_row_clean: pass (1 row, 0 rings, 5 devices)}}

test row-no-left {a row without its left dummy fails} -body {
    judged check_row_no_left
} -match glob -result {fail {check_row_no_left: row of 4 sg13_hv_nmos at y = 0.00 um has no dummy at its left end (device at x = 2.40 um)*}}

test row-no-right {a row without its right dummy fails} -body {
    judged check_row_no_right
} -match glob -result {fail {check_row_no_right: row of 4 sg13_hv_nmos at y = 0.00 um has no dummy at its right end (device at x = 6.40 um)*}}

test row-loose-end {an end device with a floating gate and drain is no dummy} -body {
    judged check_row_loose_end
} -match glob -result {fail {*has no dummy at its right end (device at x = 8.40 um)*}}

proc device {x y {dummy 1} {model m}} {
    dict create class msubckt model $model x $x y $y centre [list $x $y] dummy $dummy
}

proc row_summary {devices} {
    lmap row [rebar::check::Rows $devices] {
        lassign $row axis line members
        list $axis $line [lmap member $members {dict get $member [expr {$axis eq "x" ? "x" : "y"}]}]
    }
}

test rows-gap-two-pitches {a gap of two pitches stays within the row} {
    row_summary [list [device 0 0] [device 100 0] [device 300 0] [device 400 0]]
} {{x 0 {0 100 300 400}}}

test rows-gap-past-two-pitches {a gap just past two pitches ends the row} {
    row_summary [list [device 0 0] [device 100 0] [device 301 0] [device 401 0]]
} {{x 0 {0 100}} {x 0 {301 401}}}

test rows-lone-device {a device with no neighbour in line is no row} {
    row_summary [list [device 0 0] [device 50 70]]
} {}

test rows-columns {devices closer along y than along x form columns} {
    lsort [row_summary [list [device 0 0] [device 0 100] [device 500 0] [device 500 100] [device 0 200] [device 500 200]]]
} {{y 0 {0 100 200}} {y 500 {0 100 200}}}

test rows-columns-either-order {the nearer axis wins whatever the order} {
    lsort [row_summary [list [device 0 200] [device 500 100] [device 500 0] [device 0 0] [device 500 200] [device 0 100]]]
} {{y 0 {0 100 200}} {y 500 {0 100 200}}}

test rows-by-model {devices of two models make two rows} {
    llength [rebar::check::Rows [list [device 0 0 1 a] [device 100 0 1 b] [device 200 0 1 a] [device 300 0 1 b]]]
} 2

proc capacitor {x y} {
    set device [device $x $y]
    dict set device class csubckt
    return $device
}

test rows-capacitors-both-ways {a capacitor grid is judged along its rows and its columns} {
    lsort [row_summary [list [capacitor 0 0] [capacitor 0 100] [capacitor 500 0] [capacitor 500 100]]]
} {{x 0 {0 500}} {x 100 {0 500}} {y 0 {0 100}} {y 500 {0 100}}}

test rows-capacitor-line {capacitors in one line have no columns} {
    row_summary [list [capacitor 0 0] [capacitor 100 0] [capacitor 200 0]]
} {{x 0 {0 100 200}}}

test cap-ring {a capacitor with dummies all round passes} {
    judged check_cap_ring
} {pass {check_cap_ring: pass (6 rows, 0 rings, 9 devices)}}

test cap-no-top {a column of capacitors without its top dummy fails} -body {
    judged check_cap_no_top
} -match glob -result {fail {check_cap_no_top: row of 3 cap_cmim at x = 4.50 um has no dummy at its top end (device at y = 11.50 um)*}}

test cap-no-bottom {a column of capacitors without its bottom dummy fails} -body {
    judged check_cap_no_bottom
} -match glob -result {fail {check_cap_no_bottom: row of 3 cap_cmim at x = 4.50 um has no dummy at its bottom end (device at y = 1.50 um)*}}

test cap-no-right {a row of capacitors without its right dummy fails} -body {
    judged check_cap_no_right
} -match glob -result {fail {check_cap_no_right: row of 3 cap_cmim at y = 6.50 um has no dummy at its right end (device at x = 8.50 um)*}}

# rings

test ring-closed {a closed, contacted, labelled ring passes} {
    judged check_ring_closed
} {pass {check_ring_closed: pass (0 rows, 1 ring, 1 device)}}

test ring-gap {a ring with a 1 um gap in one side is not closed} -body {
    judged check_ring_gap
} -match glob -result {fail {check_ring_gap: p+ tie ring is not closed around the device at (0.40, 0.00) um*}}

test ring-two-pieces {a ring cut at two corners into two pieces is not closed} -body {
    judged check_ring_two_pieces
} -match glob -result {fail {check_ring_two_pieces: p+ tie ring is not closed around the device at (0.40, 0.00) um*}}

test ring-three-sides {a tie on three sides of a device is a ring with a gap} -body {
    judged check_tie_three_sides
} -match glob -result {fail {*p+ tie ring is not closed*}}

test ring-two-sides {a tie on two sides of a device is no ring} {
    judged check_tie_two_sides
} {pass {check_tie_two_sides: pass (0 rows, 0 rings, 1 device)}}

test ring-unlabelled {a ring whose metal carries no label is not tied} -body {
    judged check_ring_unlabelled
} -match glob -result {fail {*p+ tie ring is not tied: its contacts reach no labelled metal*}}

test ring-far-label {a label on metal the ring does not touch does not tie it} -body {
    judged check_ring_far_label
} -match glob -result {fail {*p+ tie ring is not tied: its contacts reach no labelled metal*}}

test ring-uncontacted {a ring of bare diffusion is not tied} -body {
    judged check_ring_uncontacted
} -match glob -result {fail {*p+ tie ring is not tied: its diffusion has no contact*}}

test ring-reach-limit {diffusion exactly 0.5 um from a contact passes} {
    judged check_ring_reach_limit
} {pass {check_ring_reach_limit: pass (0 rows, 1 ring, 1 device)}}

test ring-reach-over {diffusion 0.51 um from a contact fails} -body {
    judged check_ring_reach_over
} -match glob -result {fail {*not tied: its diffusion at (0.66, 3.00) um lies 0.51 um from a contact, more than 0.50 um*}}

test ring-gaps-wide-left {of two contact gaps the wider one, on the left, is reported} -body {
    judged check_ring_gaps_wide_left
} -match glob -result {fail {*its diffusion at (-1.40, 3.00) um lies 0.55 um from a contact*}}

test ring-gaps-wide-right {of two contact gaps the wider one, on the right, is reported} -body {
    judged check_ring_gaps_wide_right
} -match glob -result {fail {*its diffusion at (1.40, 3.00) um lies 0.55 um from a contact*}}

# rings of the plan

test planned-lost-sides {a planned ring with two adjacent sides and their corner gone fails} {
    judged check_ring_lost_sides
} {fail {check_ring_lost_sides: planned p+ ring around 1 sg13_hv_nmos is not closed around its devices
check_ring_lost_sides: fail (0 rows, 0 rings, 1 device)}}

test planned-two-sides-unplanned {the same two sides in a cell without a ring plan still pass} {
    judged check_tie_two_sides
} {pass {check_tie_two_sides: pass (0 rows, 0 rings, 1 device)}}

test planned-absent {a planned ring with no tie diffusion at all fails} {
    judged check_ring_absent
} {fail {check_ring_absent: planned p+ ring around 1 sg13_hv_nmos is missing, and the layout holds no p+ tie diffusion
check_ring_absent: fail (0 rows, 0 rings, 1 device)}}

test planned-gap {a planned ring with a gap fails on its plan as well} -body {
    judged check_ring_gap
} -match glob -result {fail {*planned p+ ring around 1 sg13_hv_nmos is not closed around its devices*}}

test planned-row {a planned ring around all five devices of its plan passes} {
    judged check_ring_row
} {pass {check_ring_row: pass (1 row, 1 ring, 5 devices)}}

test planned-row-one-out {a planned ring around four of its five devices fails} {
    judged check_ring_row_one_out
} {fail {check_ring_row_one_out: planned p+ ring around 5 sg13_hv_nmos encloses only 4 of them (ring from (-2.60, -3.60) to (8.30, 3.60) um)
check_ring_row_one_out: fail (1 row, 1 ring, 5 devices)}}

test planned-wrong-net {a p+ ring tied to another label fails} {
    judged check_ring_wrong_net
} {fail {check_ring_wrong_net: planned p+ ring around 1 sg13_hv_nmos is tied to VDD, not VSS (ring from (-2.60, -3.60) to (3.90, 3.60) um)
check_ring_wrong_net: fail (0 rows, 1 ring, 1 device)}}

test planned-two-labels {a p+ ring that reaches its own label and another fails} {
    judged check_ring_two_labels
} {fail {check_ring_two_labels: planned p+ ring around 1 sg13_hv_nmos is tied to S and VSS, not VSS alone (ring from (-2.60, -3.60) to (3.90, 3.60) um)
check_ring_two_labels: fail (0 rows, 1 ring, 1 device)}}

test planned-unlabelled {a planned ring that reaches no label fails on its plan as well} -body {
    judged check_ring_unlabelled
} -match glob -result {fail {*planned p+ ring around 1 sg13_hv_nmos is tied to no labelled net, not VSS*}}

test planned-two-wires {the ring's net labelled on two separate wires fails} {
    judged check_ring_two_wires
} {fail {check_ring_two_wires: VSS of the planned p+ ring around 1 sg13_hv_nmos is labelled on 2 unconnected nodes (at (0.00, 0.00) and (-2.60, -3.60) um), which Magic's netlist joins by name
check_ring_two_wires: fail (0 rows, 1 ring, 1 device)}}

test planned-n-closed {an n+ ring with NWell flush with its outer edge passes} {
    judged check_ring_n_closed
} {pass {check_ring_n_closed: pass (0 rows, 1 ring, 1 device)}}

test planned-n-well-short {an n+ ring 10 nm outside its NWell fails} {
    judged check_ring_n_well_short
} {fail {check_ring_n_well_short: planned n+ ring around 1 sg13_hv_pmos leaves nwell between (3.89, -3.60) and (3.90, 3.60) um
check_ring_n_well_short: fail (0 rows, 1 ring, 1 device)}}

test planned-n-outside-well {an n+ ring with one side outside NWell fails} {
    judged check_ring_n_outside_well
} {fail {check_ring_n_outside_well: planned n+ ring around 1 sg13_hv_pmos leaves nwell between (3.30, -3.60) and (3.90, 3.60) um
check_ring_n_outside_well: fail (0 rows, 1 ring, 1 device)}}

test planned-p-beside-well {a p+ ring that only abuts an NWell passes} {
    judged check_ring_p_beside_well
} {pass {check_ring_p_beside_well: pass (0 rows, 1 ring, 1 device)}}

test planned-p-in-well {a p+ ring 10 nm into an NWell fails} {
    judged check_ring_p_in_well
} {fail {check_ring_p_in_well: planned p+ ring around 1 sg13_hv_nmos lies in nwell between (3.80, -3.60) and (3.90, 3.60) um, and its plan names no well
check_ring_p_in_well: fail (0 rows, 1 ring, 1 device)}}

# tie rows of the plan

test tie-rows-clean {a PMOS row with an n+ tie row below and above in its well passes} {
    judged check_prow_clean
} {pass {check_prow_clean: pass (1 row, 0 rings, 2 tie rows, 6 devices)}}

test tie-rows-count {a planned row of another size finds no row} {
    judged check_prow_count
} {fail {check_prow_count: planned n+ tie rows of a row of 10 sg13_hv_pmos find no such row of devices
check_prow_count: fail (1 row, 0 rings, 2 tie rows, 6 devices)}}

test tie-rows-gap {a tie row cut in two is not continuous} {
    judged check_prow_gap
} {fail {check_prow_gap: n+ tie row below the row of 6 sg13_hv_pmos at y = 0.00 um is not continuous: it runs under x = 0.40 to 5.00 um of the row's 0.40 to 10.90 um
check_prow_gap: fail (1 row, 0 rings, 2 tie rows, 6 devices)}}

test tie-rows-flush {a tie row that ends exactly with the gates passes} {
    judged check_prow_flush
} {pass {check_prow_flush: pass (1 row, 0 rings, 2 tie rows, 6 devices)}}

test tie-rows-short {a tie row 10 nm short of the last gate fails} {
    judged check_prow_short
} {fail {check_prow_short: n+ tie row below the row of 6 sg13_hv_pmos at y = 0.00 um is not continuous: it runs under x = 0.40 to 10.89 um of the row's 0.40 to 10.90 um
check_prow_short: fail (1 row, 0 rings, 2 tie rows, 6 devices)}}

test tie-rows-no-above {a row without its upper tie row fails} {
    judged check_prow_no_above
} {fail {check_prow_no_above: n+ tie row above the row of 6 sg13_hv_pmos at y = 0.00 um is missing
check_prow_no_above: fail (1 row, 0 rings, 2 tie rows, 6 devices)}}

test tie-rows-wrong-net {tie rows labelled with another net fail} {
    judged check_prow_wrong_net
} {fail {check_prow_wrong_net: n+ tie row below the row of 6 sg13_hv_pmos at y = 0.00 um is tied to S, not NW
check_prow_wrong_net: n+ tie row above the row of 6 sg13_hv_pmos at y = 0.00 um is tied to S, not NW
check_prow_wrong_net: fail (1 row, 0 rings, 2 tie rows, 6 devices)}}

test tie-rows-well-flush {a tie row flush with the edge of its well passes} {
    judged check_prow_well_flush
} {pass {check_prow_well_flush: pass (1 row, 0 rings, 2 tie rows, 6 devices)}}

test tie-rows-well-short {a tie row 10 nm outside its well fails} {
    judged check_prow_well_short
} {fail {check_prow_well_short: n+ tie row below the row of 6 sg13_hv_pmos at y = 0.00 um leaves nwell between (0.00, -3.00) and (11.30, -2.99) um
check_prow_well_short: fail (1 row, 0 rings, 2 tie rows, 6 devices)}}

test tie-rows-other-well {a tie row in a well of its own fails} {
    judged check_prow_other_well
} {fail {check_prow_other_well: n+ tie row below the row of 6 sg13_hv_pmos at y = 0.00 um lies in another piece of nwell than the row's devices
check_prow_other_well: fail (1 row, 0 rings, 2 tie rows, 6 devices)}}

test tie-rows-reach-limit {tie diffusion exactly 0.5 um from a contact passes} {
    judged check_prow_reach_limit
} {pass {check_prow_reach_limit: pass (1 row, 0 rings, 2 tie rows, 6 devices)}}

test tie-rows-reach-over {tie diffusion 0.51 um from a contact fails} {
    judged check_prow_reach_over
} {fail {check_prow_reach_over: n+ tie row below the row of 6 sg13_hv_pmos at y = 0.00 um is not tied: its diffusion at (5.36, -3.00) um lies 0.51 um from a contact, more than 0.50 um
check_prow_reach_over: fail (1 row, 0 rings, 2 tie rows, 6 devices)}}

test tie-rows-well-joined {two tie rows joined only through their well, each labelled, pass} {
    judged check_prow_well_joined
} {pass {check_prow_well_joined: pass (1 row, 0 rings, 2 tie rows, 6 devices)}}

test tie-rows-p-clean {an NMOS row with a p+ tie row below and above, on VSS, passes} {
    judged check_nrow_clean
} {pass {check_nrow_clean: pass (1 row, 0 rings, 2 tie rows, 12 devices)}}

test tie-rows-p-gap {a p+ tie row cut in two is not continuous} {
    judged check_nrow_gap
} {fail {check_nrow_gap: p+ tie row above the row of 12 sg13_hv_nmos at y = 0.00 um is not continuous: it runs under x = 0.40 to 11.00 um of the row's 0.40 to 22.90 um
check_nrow_gap: fail (1 row, 0 rings, 2 tie rows, 12 devices)}}

test tie-rows-p-no-above {an NMOS row planned with an upper p+ tie row fails without it} {
    judged check_nrow_no_above
} {fail {check_nrow_no_above: p+ tie row above the row of 12 sg13_hv_nmos at y = 0.00 um is missing
check_nrow_no_above: fail (1 row, 0 rings, 2 tie rows, 12 devices)}}

test tie-rows-p-beside-well {a p+ tie row that only abuts an NWell passes} {
    judged check_nrow_beside_well
} {pass {check_nrow_beside_well: pass (1 row, 0 rings, 2 tie rows, 12 devices)}}

test tie-rows-p-in-well {a p+ tie row 10 nm into an NWell fails} {
    judged check_nrow_in_well
} {fail {check_nrow_in_well: p+ tie row above the row of 12 sg13_hv_nmos at y = 0.00 um lies in nwell between (0.00, 3.59) and (23.30, 3.60) um, and its plan names no well
check_nrow_in_well: fail (1 row, 0 rings, 2 tie rows, 12 devices)}}

test tie-rows-p-wrong-net {p+ tie rows labelled with another net fail} {
    judged check_nrow_wrong_net
} {fail {check_nrow_wrong_net: p+ tie row below the row of 12 sg13_hv_nmos at y = 0.00 um is tied to VDD, not VSS
check_nrow_wrong_net: p+ tie row above the row of 12 sg13_hv_nmos at y = 0.00 um is tied to VDD, not VSS
check_nrow_wrong_net: fail (1 row, 0 rings, 2 tie rows, 12 devices)}}

test covered-whole {rects that meet cover the whole stretch} {
    rebar::check::Covered {{0 0 100 10} {100 0 200 10}} 0 200
} {0 200}

test covered-longer-right {of two stretches the longer one, on the right, is given} {
    list [rebar::check::Covered {{0 0 50 10} {60 0 200 10}} 0 200] [rebar::check::Covered {{60 0 200 10} {0 0 50 10}} 0 200]
} {{60 200} {60 200}}

test covered-longer-left {of two stretches the longer one, on the left, is given} {
    list [rebar::check::Covered {{0 0 150 10} {160 0 200 10}} 0 200] [rebar::check::Covered {{160 0 200 10} {0 0 150 10}} 0 200]
} {{0 150} {0 150}}

test covered-none {rects beside the stretch cover none of it} {
    rebar::check::Covered {{300 0 400 10}} 0 200
} {0 0}

set near_piece {{{0 -100 200 -80}} {}}
set far_piece {{{0 -300 200 -280}} {}}
test nearest-first {the nearer piece below wins when it comes first} {
    lindex [rebar::check::Nearest [list $near_piece $far_piece] below 0 0 200 100] 0
} {{0 -100 200 -80}}

test nearest-second {the nearer piece below wins when it comes second} {
    lindex [rebar::check::Nearest [list $far_piece $near_piece] below 0 0 200 100] 0
} {{0 -100 200 -80}}

test nearest-side {a piece below is no tie row above} {
    rebar::check::Nearest [list $near_piece] above 0 0 200 100
} {}

# two closed rings, one around two of the wanted devices and one around the third
set encloser_grids [list \
    [rebar::check::Holes {{0 0 1000 10} {0 990 1000 1000} {0 10 10 990} {990 10 1000 990}}] \
    [rebar::check::Holes {{2000 0 3000 10} {2000 990 3000 1000} {2000 10 2010 990} {2990 10 3000 990}}]]
set encloser_devices [list [device 100 100] [device 200 200] [device 2100 100] [device 5000 100]]

test encloser-first {the ring around more of the wanted devices wins when it comes first} {
    rebar::check::Encloser $encloser_grids $encloser_devices {m 3}
} {0 2}

test encloser-second {the ring around more of the wanted devices wins when it comes second} {
    rebar::check::Encloser [lreverse $encloser_grids] $encloser_devices {m 3}
} {1 2}

test encloser-model {devices of another model do not count} {
    rebar::check::Encloser $encloser_grids $encloser_devices {other 3}
} {-1 0}

test uncovered-flush {a cover flush with the rect leaves nothing} {
    rebar::check::Uncovered {{0 0 100 10}} {{0 0 100 10}}
} {}

test uncovered-short {a cover 1 short leaves a sliver} {
    rebar::check::Uncovered {{0 0 100 10}} {{0 0 99 10}}
} {{99 0 100 10}}

test overlaps-abutting {rects that share an edge do not overlap} {
    rebar::check::Overlaps {{0 0 100 10}} {{100 0 200 10}}
} {}

test overlaps-one {rects 1 into each other overlap by 1} {
    rebar::check::Overlaps {{0 0 100 10}} {{99 0 200 10}}
} {{99 0 100 10}}

# plans

test plan-ring-n {an n ring's plan holds an n+ ring on VNW in nwell} {
    rebar::check::planned_rings ring_m [list [file join $root cells ring.cells]]
} {{kind n+ net VNW well nwell devices {sg13_hv_pmos 1}}}

test plan-ring-row {a ring around a pair holds all six of its fingers} {
    rebar::check::planned_rings ring_l [list [file join $root cells ring.cells]]
} {{kind p+ net VSS well {} devices {sg13_hv_nmos 6}}}

test plan-no-ring {a mirror's plan holds no ring} {
    rebar::check::planned_rings mirror_ic_s [glob [file join $root cells *.cells]]
} {}

test plan-tie-rows-pmos {a PMOS pair plans an n+ tie row pair on NW in nwell} {
    rebar::check::planned_tie_rows pair_p_l [list [file join $root cells sink_devices.cells]]
} {{kind n+ net NW well nwell model sg13_hv_pmos count 6}}

test plan-tie-rows-nmos {a w20 NMOS array plans a p+ tie row pair round each of its three rows} {
    rebar::check::planned_tie_rows mirror_cc_w20_s [list [file join $root cells sink_devices.cells]]
} [lrepeat 3 {kind p+ net VSS well {} model sg13_hv_nmos count 5}]

test plan-tie-rows-short {a w10 NMOS mirror plans no tie row for the check} {
    rebar::check::planned_tie_rows mirror_cc_s [list [file join $root cells rebar.cells]]
} {}

test plan-tie-rows-switch {the sink's switch row plans a p+ tie row pair on VSS in no well} {
    rebar::check::planned_tie_rows sink4_switch_n [list [file join $root sink4 sink4.cells]]
} {{kind p+ net VSS well {} model sg13_hv_nmos count 12}}

test plan-tie-rows-cascode {the sink's cascode row plans a p+ tie row pair on VSS} {
    rebar::check::planned_tie_rows sink4_cascodes [list [file join $root sink4 sink4.cells]]
} {{kind p+ net VSS well {} model sg13_hv_nmos count 26}}

foreach {name tie_row} {
    p-in-well {kind p+ net VSS well nwell model sg13_hv_nmos count 12}
    n-no-well {kind n+ net NW well {} model sg13_hv_pmos count 6}
} {
    test plan-tie-row-$name "a tie row whose well does not suit its kind fails" -setup {
        rename rebar::family::pair::tie_rows saved_tie_rows
        proc rebar::family::pair::tie_rows {plan} [list list $tie_row]
    } -body {
        rebar::check::planned_tie_rows pair_p_l [list [file join $root cells sink_devices.cells]]
    } -cleanup {
        rename rebar::family::pair::tie_rows {}
        rename saved_tie_rows rebar::family::pair::tie_rows
    } -returnCodes error -result "its plan holds a tie row the check cannot judge: \"$tie_row\""
}

test plan-strange-tie-row {a tie row the check cannot judge fails} -setup {
    rename rebar::family::pair::tie_rows saved_tie_rows
    proc rebar::family::pair::tie_rows {plan} {
        list {kind n+ net NW well nwell model sg13_hv_pmos count many}
    }
} -body {
    rebar::check::planned_tie_rows pair_p_l [list [file join $root cells sink_devices.cells]]
} -cleanup {
    rename rebar::family::pair::tie_rows {}
    rename saved_tie_rows rebar::family::pair::tie_rows
} -returnCodes error -result {its plan holds a tie row the check cannot judge: "kind n+ net NW well nwell model sg13_hv_pmos count many"}

test plan-no-table {no size table fails} -body {
    rebar::check::planned_rings ring_s {}
} -returnCodes error -result {no size table is given, so its plan is unknown}

test plan-missing-table {a size table that is not there fails} -body {
    rebar::check::planned_rings ring_s [list [file join $cases not_there.cells]]
} -returnCodes error -match glob -result {its size table cannot be read: couldn't open *not_there.cells*}

test plan-garbled-table {a garbled size table fails} -body {
    rebar::check::planned_rings pair_s [list [file join $cases garbled.cells]]
} -returnCodes error -match glob -result {its size table cannot be read: *garbled.cells: a line needs a cell name, a family and parameters*}

test plan-not-found {a layout in no size table fails} -body {
    judged check_ring_closed [file join $root cells ring.cells]
} -match glob -result {fail {check_ring_closed: cannot be checked: check_ring_closed is in no size table (*ring.cells)}}

test plan-unreadable {a closed, tied ring fails when its plan cannot be read} -body {
    judged check_ring_closed [file join $cases check_bad_plan.cells]
} -match glob -result {fail {check_ring_closed: cannot be checked: its plan cannot be read: an inner box of 5 x 14 um is too small*}}

test plan-strange-ring {a ring of a kind the check does not know fails} -setup {
    rename rebar::family::ring::rings saved_rings
    proc rebar::family::ring::rings {plan} {
        list {kind x+ net VSS well {} devices {m 1}}
    }
} -body {
    rebar::check::planned_rings ring_s [list [file join $root cells ring.cells]]
} -cleanup {
    rename rebar::family::ring::rings {}
    rename saved_rings rebar::family::ring::rings
} -returnCodes error -result {its plan holds a ring the check cannot judge: "kind x+ net VSS well {} devices {m 1}"}

test holes-corner {sides that meet only at corners enclose nothing} {
    dict size [dict get [rebar::check::Holes {{0 0 100 10} {100 10 110 100} {10 100 100 110} {0 10 10 100}}] holes]
} 0

test holes-closed {four sides that share edges enclose the middle} {
    set grid [rebar::check::Holes {{0 0 110 10} {100 10 110 100} {0 100 110 110} {0 10 10 100}}]
    list [rebar::check::Inside $grid 50 50] [rebar::check::Inside $grid 200 50] [rebar::check::Inside $grid 5 50]
} {1 0 0}

test reach-strip {a strip contacted at one end reaches its far end} {
    rebar::check::Reach {{0 0 1000 60} {0 0 100 60}} {{0 0 100 60}} 100
} {900.0 1000 30.0}

test reach-middle {a contact mid-strip leaves the far corner of the longer side farthest} {
    rebar::check::Reach {{0 0 1000 60}} {{400 20 500 40}} 100
} {520.0 1000 0}

test reach-none {diffusion with no contact has no reach} {
    rebar::check::Reach {{0 0 1000 60}} {} 100
} {}

# rings planned round instances

test around-closed {a closed ring round its planned instance, tied to VSS, passes} {
    judged check_around_closed
} {pass {check_around_closed: pass (0 rows, 1 ring, 1 device)}}

test around-short {a ring 10 nm short of closing round its instance fails} {
    judged check_around_short
} {fail {check_around_short: planned p+ ring around xb is not closed around xb
check_around_short: fail (0 rows, 0 rings, 1 device)}}

test around-absent {a planned ring with none drawn round its instance fails} {
    judged check_around_absent
} {fail {check_around_absent: planned p+ ring around xb is missing
check_around_absent: fail (0 rows, 0 rings, 1 device)}}

test around-two-nets {a ring tied to VSS and to a second net fails} {
    judged check_around_two_nets
} {fail {check_around_two_nets: planned p+ ring around xb is tied to VDD and VSS, not VSS alone (ring from (-2.60, -3.60) to (3.90, 3.60) um)
check_around_two_nets: fail (0 rows, 1 ring, 1 device)}}

test around-outside {an instance of the plan left outside its ring fails} -body {
    judged check_around_outside
} -match glob -result {fail {check_around_outside: planned p+ ring around xb and xc leaves xc outside (ring from (-2.60, -3.60) to (3.90, 3.60) um)*}}

test around-extra {a ring round an instance that its plan does not name fails} -body {
    judged check_around_extra
} -match glob -result {fail {check_around_extra: planned p+ ring around xb encloses xc as well (ring from (-2.60, -3.60) to (3.90, 3.60) um)*}}

test around-in-well {a p+ ring 0.1 um into an NWell fails} {
    judged check_around_in_well
} {fail {check_around_in_well: planned p+ ring around xb lies in nwell between (3.80, -3.60) and (3.90, 3.60) um, and its plan names no well
check_around_in_well: fail (0 rows, 1 ring, 1 device)}}

test around-no-instance {a plan naming an instance the cell lacks fails} {
    judged check_around_closed [file join $cases check_floorplan_other.cells]
} {fail {check_around_closed: planned p+ ring around xz: the cell has no instance xz
check_around_closed: fail (0 rows, 1 ring, 1 device)}}

test around-garbled-plan {a floorplan ring of no known tie fails} {
    judged check_around_closed [file join $cases check_floorplan_garbled.cells]
} {fail {check_around_closed: cannot be checked: its plan cannot be read: a floorplan ring ties p or n, not "q"}}

foreach {name parameters message} {
    no-rings {} {a floorplan needs "rings"}
    empty {rings {}} {a floorplan holds at least one ring}
    not-a-dict {rings {{tie p net}}} {a floorplan ring is a dictionary of tie, net and around, not "tie p net"}
    no-around {rings {{tie p net VSS}}} {a floorplan ring needs "around"}
    empty-around {rings {{tie p net VSS around {}}}} {a floorplan ring goes round instance names, not ""}
    odd-name {rings {{tie p net VSS around {xa x.b}}}} {a floorplan ring goes round instance names, not "xa x.b"}
    twice {rings {{tie p net VSS around xa} {tie p net VSS around {xb xa}}}} {xa is enclosed by two floorplan rings}
} {
    test floorplan-$name "a garbled floorplan fails" -body {
        rebar::plan floorplan $parameters
    } -returnCodes error -result $message
}

test floorplan-sink4 {the sink's plan holds eight rings, each on VSS outside NWell} {
    lmap ring [rebar::check::planned_rings sink4 [list [file join $root sink4 layout.cells]]] {
        list [dict get $ring kind] [dict get $ring net] [dict get $ring well] [dict get $ring around]
    }
} {{p+ VSS {} xarray} {p+ VSS {} xa1} {p+ VSS {} xa2} {p+ VSS {} xa3} {p+ VSS {} xa4} {p+ VSS {} xar} {p+ VSS {} xbias} {p+ VSS {} {xrset xrdiv}}}

# closed rings a, b and c, side by side, and instance boxes in them
proc square {x0 y0 x1 y1} {
    list [list $x0 $y0 $x1 [expr {$y0 + 10}]] [list $x0 [expr {$y1 - 10}] $x1 $y1] \
        [list $x0 [expr {$y0 + 10}] [expr {$x0 + 10}] [expr {$y1 - 10}]] \
        [list [expr {$x1 - 10}] [expr {$y0 + 10}] $x1 [expr {$y1 - 10}]]
}
set around_rings [dict create a [square 0 0 1000 1000] b [square 2000 0 4000 1000] c [square 5000 0 7000 1000]]

# the ring that Surrounder picks, with the planned and other instances inside it
proc surround {names boxes wanted} {
    set closed [lmap name $names {list [dict get $::around_rings $name] {}}]
    set grids [lmap piece $closed {rebar::check::Holes [lindex $piece 0]}]
    lassign [rebar::check::Surrounder $closed $grids $boxes $wanted] index inside extra
    list [lindex $names $index] $inside $extra
}

set around_boxes {xb {100 100 900 900} xc {2100 100 2900 900} xd {3100 100 3900 900}}

test surrounder-more {the ring round more planned instances wins in either order} {
    list [surround {a b} $around_boxes {xb xc xd}] [surround {b a} $around_boxes {xb xc xd}]
} {{b {xc xd} {}} {b {xc xd} {}}}

test surrounder-fewer-others {of rings round as many planned instances, the one round fewer others wins in either order} {
    set boxes {xb {100 100 900 900} xc {2100 100 2900 900} xd {3100 100 3900 900} xe {5100 100 5900 900}}
    list [surround {b c} $boxes {xc xe}] [surround {c b} $boxes {xc xe}]
} {{c xe {}} {c xe {}}}

test surrounder-none {rings round no planned instance give none} {
    surround {a c} $around_boxes {xc}
} {{} {} {}}

test placed-transform {a use's box is moved and turned by its transform} {
    rebar::check::Placed {0 0 100 60} {0 -1 500 1 0 200} {0 0 0 0 0 0}
} {440 200 500 300}

test placed-array {an arrayed use's box covers every element} {
    list [rebar::check::Placed {0 0 100 60} {1 0 0 0 1 0} {0 4 100 0 0 60}] \
        [rebar::check::Placed {0 0 100 60} {1 0 0 0 1 0} {0 3 -100 0 0 60}]
} {{0 0 500 60} {-300 0 100 60}}

test read-boxes {a layout's instances come back with their boxes in nm} {
    dict get [rebar::check::read_mag [file join $cases check_around_extra.mag]] boxes
} {xb {0 -1500 1300 1600} xc {1800 -1500 3100 1600}}

# A strip 40 um long, contacted every um but for one wider gap, is taken
# in windows of 20 um.
proc strip {gap_at gap} {
    set contacts {}
    for {set x 0} {$x <= 40000} {incr x 1000} {
        if {$x > $gap_at && $x < $gap_at + $gap} {
            continue
        }
        lappend contacts [list $x 0 [expr {$x + 100}] 600]
    }
    list {{0 0 40100 600}} $contacts
}

test farthest-as-reach {the windowed reach of a long strip is the whole strip's} {
    lassign [strip 12000 3000] rects contacts
    list [rebar::check::Farthest $rects $contacts 100] [rebar::check::Reach $rects $contacts 100]
} {{1450.0 13550.0 0.0} {1450.0 13550.0 0.0}}

test farthest-wider-gap-first {of two gaps the wider, in the first window, is reported} {
    lassign [strip 5000 3000] rects contacts
    lassign [strip 30000 2000] - more
    set contacts [lmap contact $contacts {expr {$contact in $more ? $contact : [continue]}}]
    rebar::check::Farthest $rects $contacts 100
} {1450.0 6550.0 0.0}

test farthest-wider-gap-second {of two gaps the wider, in the second window, is reported} {
    lassign [strip 5000 2000] rects contacts
    lassign [strip 30000 3000] - more
    set contacts [lmap contact $contacts {expr {$contact in $more ? $contact : [continue]}}]
    rebar::check::Farthest $rects $contacts 100
} {1450.0 31550.0 0.0}

test farthest-past-halo {a gap past the halo is measured over the whole strip} {
    lassign [strip 15000 8000] rects contacts
    list [rebar::check::Farthest $rects $contacts 100] [rebar::check::Reach $rects $contacts 100]
} {{3950.0 19050.0 0.0} {3950.0 19050.0 0.0}}

# layouts that can't be judged

test missing-layout {a layout that is not there fails} -body {
    judged check_not_there
} -match glob -result {fail {check_not_there: cannot be checked: no layout at *check_not_there.mag}}

test garbled-layout {a garbled rect line fails} -body {
    judged check_garbled
} -match glob -result {fail {check_garbled: cannot be checked: *line 6 cannot be read: "rect 0 0 1OO 100"}}

test garbled-subcell {a garbled subcell fails} -body {
    judged check_garbled_subcell
} -match glob -result {fail {check_garbled_subcell: cannot be checked: *check_garbled.mag line 6 cannot be read: "rect 0 0 1OO 100"}}

test truncated-layout {a layout that stops early fails} -body {
    judged check_truncated
} -match glob -result {fail {*cannot be checked: *stops before << end >>}}

test wrong-kit {a layout of another kit fails} -body {
    judged check_nokit
} -match glob -result {fail {*cannot be checked: *is drawn for "nokit", not ihp-sg13g2}}

test empty-layout {an empty cell fails} {
    judged check_empty
} {fail {check_empty: cannot be checked: it holds no paint}}

test no-device {a cell with no device fails} -body {
    judged check_no_device
} -match glob -result {fail {check_no_device: holds no device, so nothing can be judged*}}

test lost-subcell {a subcell that is found nowhere fails} -body {
    judged check_lost_subcell
} -match glob -result {fail {*cannot be checked: subcell check_absent_leaf of check_lost_subcell is found in none of *}}

test time-out {Magic past its time fails} -setup {
    set saved $rebar::check::seconds
    set rebar::check::seconds 0.05
} -body {
    judged check_row_clean
} -cleanup {
    set rebar::check::seconds $saved
} -result {fail {check_row_clean: cannot be checked: Magic took more than 0.05 s}}

# extraction records

test ext-dummy-by-equiv {nodes joined by equiv make a shorted dummy} {
    lmap device [ext check_equiv] {dict get $device dummy}
} {1 0 1 0}

test ext-short-device {a device record with a terminal cut short fails} -body {
    ext check_short_device
} -returnCodes error -match glob -result {check_short_device.ext line 5 is not a device record Magic writes}

test ext-unknown-line {a line of no known kind fails} -body {
    ext check_unknown_line
} -returnCodes error -match glob -result {check_unknown_line.ext line 4 cannot be read: "noise 1 2 3"}

test ext-unknown-class {a device class the check cannot judge fails} -body {
    ext check_resistor_class
} -returnCodes error -match glob -result {check_resistor_class.ext line 5 holds a resistor device, which the check cannot judge}

test ext-no-scale {an extraction without its scale line fails} -body {
    ext check_no_scale
} -returnCodes error -result {check_no_scale.ext has no scale line}

test ext-nodes {a name on two node records comes back with two points} {
    lsort -stride 2 [dict map {name points} [dict get [rebar::check::read_ext [file join $cases check_nodes.ext]] nodes] {
        set points
    }]
} {GND {{-2600.0 -3600.0}} SRC {{0.0 0.0}} VSS {{0.0 0.0} {-2600.0 -3600.0}} a_80_n120# {{400.0 -600.0}}}

test ext-short-node {a node record cut short fails} -body {
    ext check_short_node
} -returnCodes error -result {check_short_node.ext line 6 cannot be read: "node "VSS" 1 147.782"}

test ext-missing {a missing extraction fails} -body {
    ext check_not_there
} -returnCodes error -match glob -result {Magic wrote no extraction *check_not_there.ext}

# the command

test command-mixed {one failing cell makes the run fail} {
    command {} [list -table $table [file join $cases check_row_clean.mag] [file join $cases check_row_no_left.mag]]
} [list 1 [join {
    {check_row_clean: pass (1 row, 0 rings, 5 devices)}
    {check_row_no_left: row of 4 sg13_hv_nmos at y = 0.00 um has no dummy at its left end (device at x = 2.40 um)}
    {check_row_no_left: fail (1 row, 0 rings, 4 devices)}
    {layout check: 2 cells, 1 failed}
} \n]]

test command-pass {a clean cell exits 0} {
    lindex [command {} [list -table $table [file join $cases check_row_clean.mag]]] 0
} 0

test command-nothing {no layout given fails} {
    command {} [list -table $table]
} {1 {layout check: no layout given}}

test command-no-table {no size table given fails} {
    command {} [list [file join $cases check_row_clean.mag]]
} {1 {layout check: no size table given}}

test command-table-no-file {-table without a file fails} {
    command {} [list [file join $cases check_row_clean.mag] -table]
} {1 {layout check: -table needs a file}}

test command-no-magic {a missing Magic fails} -body {
    command {env PATH=/nonexistent} [list -table $table [file join $cases check_row_clean.mag]]
} -match glob -result {1 {check_row_clean: cannot be checked: magic is not on PATH*layout check: 1 cell, 1 failed}}

test command-no-kit {an unset PDK_ROOT fails} -body {
    command {env -u PDK_ROOT} [list -table $table [file join $cases check_row_clean.mag]]
} -match glob -result {1 {check_row_clean: cannot be checked: PDK_ROOT is not set*}}

cleanupTests
