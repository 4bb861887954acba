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
test outcome-klu {a first try on KLU, without gmin stepping} -body {
    outcome "Using KLU as Direct Linear Solver\ntrim_solver = klu\ntrim_tries = 1\nvg = 1.57\n" 0
} -result {klu no 1.57 {}}

test outcome-default {a repeat on the default solver after gmin stepping} -body {
    outcome "Note: Starting dynamic gmin stepping\ntrim: the first operating point failed with KLU; repeating it with the default solver\ntrim_solver = default\nvg = 1.9\n" 0
} -result {default yes 1.9 {}}

test outcome-both {a run lost on both tries is failed, with the trim's message} -body {
    outcome "rails: pbias reaches 0.051 V above VDD\ntrim: the first operating point failed with KLU and again with the default solver\n" 1
} -result {failed no - {rails: pbias reaches 0.051 V above VDD}}

test outcome-crash {a run that printed no solver is failed, with ngspice's error} -body {
    outcome "Error: Could not find include file sink4.spice\n" 1
} -result {failed no - {error: could not find include file sink4.spice}}

test outcome-garbled {a solver name that is neither klu nor default is failed} -body {
    lindex [outcome "trim_solver = \$trim_solver\nvg = 1.5\n" 0] 0
} -result failed

test outcome-status {a non-zero exit is failed even after a solver line} -body {
    lindex [outcome "trim_solver = klu\n" 1] 0
} -result failed

cleanupTests
