package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study first_op.tcl]

set cell {{* sink4, extracted by Magic} {.subckt sink4 VDD VSS} {X0 a b c d m} {R1 a b 1} {C2 a b 1f} {R3 b c 2} {X4 c d e f m} {.ends sink4}}

# shuffles
test shuffle-keeps-frame {comment, .subckt and .ends keep their places and every element stays} -body {
    set lines [shuffled $cell 1]
    list [lrange $lines 0 1] [lindex $lines end] [lsort [lrange $lines 2 end-1]] [expr {$lines ne $cell}]
} -result [list [lrange $cell 0 1] {.ends sink4} [lsort [lrange $cell 2 end-1]] 1]

test shuffle-seeded {a seed gives the same order every time, another seed another order} -body {
    list [expr {[shuffled $cell 1] eq [shuffled $cell 1]}] [expr {[shuffled $cell 1] ne [shuffled $cell 2]}]
} -result {1 1}

test shuffle-continuation {a continuation line fails, since a shuffle would tear it from its element} -body {
    shuffled [linsert $cell 3 {+ w=1u}] 1
} -returnCodes error -result {the netlist has continuation lines, which a shuffle would break}

test shuffle-no-cell {a netlist without .subckt and .ends fails} -body {
    shuffled [lrange $cell 2 end-1] 1
} -returnCodes error -result {the netlist has no .subckt ... .ends to shuffle}

# outcomes
test outcome-newton {a point that Newton steps alone converge} -body {
    outcome "Using KLU as Direct Linear Solver\nNo. of Data Rows : 1\nvg = 1.57\n" 0
} -result {newton 1.57 {}}

test outcome-gmin {a point reached through gmin stepping} -body {
    outcome "Warning: singular matrix:  check node xdut.pbias\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nvg = 1.9\n" 0
} -result {homotopy 1.9 {}}

test outcome-source {a point reached through source stepping after gmin stepping failed} -body {
    lindex [outcome "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\nvg = 1.6\n" 0] 0
} -result homotopy

test outcome-rails {a point outside the rails is lost, with the rail check's message} -body {
    outcome "No. of Data Rows : 1\nrails: pbias reaches 0.051 V above VDD, more than 50 mV, in the trim's first operating point\n" 1
} -result {lost - {rails: pbias reaches 0.051 V above VDD, more than 50 mV, in the trim's first operating point}}

test outcome-lost {a point that KLU loses is lost, with the rail check's message ahead of ngspice's error} -body {
    outcome "Error: Transient op failed, timestep too small\nrails: no net pbias of the sink after the trim's first operating point, which failed or lacks the net\n" 1
} -result {lost - {rails: no net pbias of the sink after the trim's first operating point, which failed or lacks the net}}

test outcome-crash {a run that stopped before the trim is lost, with ngspice's error} -body {
    outcome "Error: Could not find include file sink4.spice\n" 1
} -result {lost - {Error: Could not find include file sink4.spice}}

test outcome-error-line {an error line is lost even when ngspice exits cleanly and prints VG} -body {
    outcome "Note: Starting dynamic gmin stepping\nError: Transient op failed, timestep too small\nvg = 1.5\n" 0
} -result {lost 1.5 {Error: Transient op failed, timestep too small}}

test outcome-garbled {a VG that is no number is lost} -body {
    outcome "vg = \$&vg_volts\n" 0
} -result {lost {$&vg_volts} {no VG in the log}}

test outcome-status {a non-zero exit is lost even after a VG} -body {
    lindex [outcome "vg = 1.57\n" 1] 0
} -result lost

cleanupTests
