package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

source [file join $root tests standin.tcl]

test bench-ratio {a string high or low by 0.51 % reads 0.51 %, an exact one 0} -body {
    rounded [standin_bench rppd_array rppd_ratio]
} -result {0.5100 0.5100 0.0000 0.5100 0.5100 0.0000 0.5100}

test bench-missing {a missing array stops the bench} -body {
    standin_bench rppd_array rppd_missing
} -returnCodes error -match glob -result {*unknown subckt*}

test bench-garbled {an open string gives no passing figure} -body {
    lmap value [standin_bench rppd_array rppd_garbled] {passes $value 0.5}
} -result {1 1 0 1 1 1 1}

cleanupTests
