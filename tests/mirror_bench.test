package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

source [file join $root tests standin.tcl]

test mirror-ic-ratio {outputs 0.51 % high and low read 0.51 %, an exact one 0} -body {
    rounded [standin_bench mirror_ic mirror_ratio]
} -result {0.5100 0.5100 0.0000}

test mirror-cc-ratio {each output against n times its own reference, in port order} -body {
    rounded [standin_bench mirror_cc mirror_ratio]
} -result {0.5100 0.4900 0.0000 0.3000 0.3000 0.5100 0.0000 0.0000 0.0000 0.0000 0.4900 0.5100 0.5100 0.0000 0.0000 0.3000 0.0000 0.0000 0.0000 0.0000}

test mirror-cc-signed {the signed figure keeps the sense of each error} -body {
    rounded [standin_bench mirror_cc mirror_ratio signed_pct]
} -result {0.5100 -0.4900 0.0000 0.3000 -0.3000 -0.5100 0.0000 0.0000 0.0000 0.0000 0.4900 -0.5100 -0.5100 0.0000 0.0000 0.3000 0.0000 0.0000 0.0000 0.0000}

test pair-ratio {A high and B high by 0.51 % both read about 0.51 %, PMOS pairs too} -body {
    rounded [standin_bench pair mirror_ratio]
} -result {0.5100 0.5074 0.0000 0.5100 0.5074 0.0000 0.5074 0.5100 0.0000}

test mirror-missing {a missing cell stops the bench} -body {
    standin_bench mirror_ic mirror_missing
} -returnCodes error -match glob -result {*unknown subckt*}

test mirror-open {an open reference gives no passing figure} -body {
    lmap value [standin_bench mirror_ic mirror_open] {passes $value 0.5}
} -result {0 0 1}

cleanupTests
