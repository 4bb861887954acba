package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study loop_sweep.tcl]

test figures-read {margins are read, other lines are not} -body {
    sweep::figures "vref_trim_v = 1.21\npm_a1_deg = 63.61\nfc_a1_hz = 5.3e+05\ngm_a1_db = 22.19\npm_channel_deg = 63.61\npoints = 204"
} -result {pm_a1_deg 63.61 gm_a1_db 22.19 pm_channel_deg 63.61}

test figures-none {a run that printed no margin fails} -body {
    sweep::figures "loop: loop a1: the loop gain crosses 0 dB 0 times"
} -returnCodes error -result {the run printed no margin}

test figures-garbled {a margin that is no number fails} -body {
    sweep::figures "pm_a1_deg = nan?"
} -returnCodes error -result {pm_a1_deg reads "nan?"}

test compare-limits {0.2 degrees and 0.2 dB agree, 0.21 do not} -body {
    list [lindex [sweep::compare {pm_a1_deg 60.20 gm_a1_db 21.0} {pm_a1_deg 60.0 gm_a1_db 21.2}] 2] \
        [lindex [sweep::compare {pm_a1_deg 60.21 gm_a1_db 21.0} {pm_a1_deg 60.0 gm_a1_db 21.21}] 2]
} -result {{} {pm_a1_deg gm_a1_db}}

test compare-largest {the largest difference wins whichever figure holds it} -body {
    lmap pair [list [sweep::compare {pm_a1_deg 60.1 pm_a2_deg 59.95 gm_a1_db 21.0} {pm_a1_deg 60.0 pm_a2_deg 60.1 gm_a1_db 21.05}] \
        [sweep::compare {pm_a1_deg 59.95 pm_a2_deg 60.1 gm_a1_db 21.1} {pm_a1_deg 60.1 pm_a2_deg 60.0 gm_a1_db 21.05}]] {
        format "%.2f %.2f" {*}[lrange $pair 0 1]
    }
} -result {{-0.15 -0.05} {-0.15 0.05}}

test compare-other-figures {sweeps that printed other figures fail} -body {
    sweep::compare {pm_a1_deg 60.0} {pm_a2_deg 60.0}
} -returnCodes error -result {the sweeps printed other figures: pm_a1_deg and pm_a2_deg}

cleanupTests
