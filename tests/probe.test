package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench sink4 probe.tcl]

proc case_path {name} {
    file join $::root tests cases $name.spice
}

proc ngspice_in {run text} {
    set folder [file join $::root build tests probe $run]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel $text
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp 2>@1} log]
    cd $here
    if {$status} {
        error "ngspice failed: $log"
    }
    return [list $folder $log]
}

# the fixture's follower loop broken at the sensing fingers, as the sink's
# loop bench breaks its loops; returns {pm fc gm}
proc probe_fixture {case {schematic probe_amp} {gate OUT} {source tail}} {
    lassign [probe::subcircuits [probe::read_lines [case_path $schematic]]] reference
    set expected [probe::count [probe::flatten $reference fixture] \
        [probe::fingers [probe::flatten $reference fixture] $gate $source]]
    lassign [probe::subcircuits [probe::read_lines [case_path $case]]] cells outside
    set devices [probe::flatten $cells fixture]
    lassign [probe::break_loop $devices [probe::fingers $devices $gate $source] probe $expected] devices sensed
    lappend devices [list Vprobe "" [list probe $sensed] {dc 0 ac 1}]
    set text "probe fixture\n[join [lmap words $outside {join $words}] \n]\n"
    append text [probe::write_cell fixture [dict get $cells fixture ports] $devices]
    append text "vdd vdd 0 3\nvin in 0 1\nxf vdd 0 in out fixture\n.control\nac dec 15 10 1g\n"
    set outside_nodes {vdd vdd vss 0 in in out out}
    set sensed [string tolower $sensed]
    set node [expr {[dict exists $outside_nodes $sensed] ? [dict get $outside_nodes $sensed] : "xf.$sensed"}]
    append text "let gain = -v($node) / v(xf.probe)\n"
    append text "let gain_db = db(gain)\nlet gain_phase = 180 / pi * cph(gain)\n"
    append text "wrdata loop.txt gain_db gain_phase\n.endc\n.end\n"
    lassign [ngspice_in $case.$gate $text] folder
    probe::margins [probe::read_loop [file join $folder loop.txt]]
}

# hand calculation: each side 10 uA at W/L 20 and kp 100 uA/V2 gives
# gm = sqrt(2 kp W/L I) = 200 uS; T = gm/2 Rb gm2 R2 / ((1 + s/p1)(1 + s/p2))
proc hand_margin {} {
    set gm [expr {sqrt(2 * 100e-6 * 20 * 10e-6)}]
    set dc [expr {$gm / 2 * 100e3 * 1e-3 * 100e3}]
    set p1 [expr {1 / (2 * acos(-1) * 100e3 * 1.5915e-9)}]
    set p2 [expr {1 / (2 * acos(-1) * 100e3 * 0.79577e-12)}]
    set low 1.0
    set high 1e10
    for {set step 0} {$step < 200} {incr step} {
        set f [expr {sqrt($low * $high)}]
        set gain [expr {$dc / sqrt((1 + ($f / $p1) ** 2) * (1 + ($f / $p2) ** 2))}]
        if {$gain > 1} {set low $f} else {set high $f}
    }
    set degrees [expr {180 / acos(-1)}]
    list [expr {180 - $degrees * atan($f / $p1) - $degrees * atan($f / $p2)}] $f
}

# second simulation: overshoot of the closed loop's step response, read as
# the damping of a second-order loop and turned into its phase margin
proc step_margin {} {
    set text "probe fixture step\n.include [case_path probe_amp]\n"
    append text "vdd vdd 0 3\nvin in 0 pwl(0 1 1u 1 1.001u 1.01)\nxf vdd 0 in out fixture\n"
    append text ".control\ntran 2n 12u 0 2n\nmeas tran peak max v(out) from=1u to=12u\n"
    append text "meas tran start find v(out) at=0.9u\nmeas tran final find v(out) at=12u\n.endc\n.end\n"
    lassign [ngspice_in step $text] folder log
    foreach name {peak start final} {
        if {![regexp "\\m$name\\s*=\\s*(\\S+)" $log -> $name]} {
            error "no $name in the step run"
        }
    }
    set overshoot [expr {($peak - $final) / ($final - $start)}]
    set zeta [expr {-log($overshoot) / sqrt(acos(-1) ** 2 + log($overshoot) ** 2)}]
    expr {180 / acos(-1) * atan(2 * $zeta / sqrt(sqrt(1 + 4 * $zeta ** 4) - 2 * $zeta ** 2))}
}

test probe-hand {the probe on the RC fixture is within 2 degrees of the hand value} -body {
    lassign [hand_margin] hand fc
    lassign [probe_fixture probe_amp_rc] pm found
    list [format %.0f $hand] [expr {abs($pm - $hand) < 2}] [expr {abs($found / $fc - 1) < 0.05}]
} -result {66 1 1}

test probe-step {the probe is within 3 degrees of the step response's margin} -body {
    lassign [probe_fixture probe_amp_rc] pm
    set stepped [step_margin]
    expr {abs($pm - $stepped) < 3}
} -result 1

test probe-schematic {the fixture as drawn and as extracted give the same margin} -body {
    lassign [probe_fixture probe_amp] drawn
    lassign [probe_fixture probe_amp_rc] extracted
    expr {abs($drawn - $extracted) < 0.1}
} -result 1

test probe-pieces {pieces of a net belong to it, other names do not} -body {
    list [probe::base OUT__12] [probe::base xa1_tail__3] [probe::base OUTPUT] [probe::base xa1_tail] \
        [probe::base d2__a_n57740_44088t23] [probe::base xa1_tail__a_n64988_44250t3]
} -result {out xa1_tail output xa1_tail d2 xa1_tail}

test probe-fingers-rc {both sensing fingers are found on their pieces} -body {
    lassign [probe::subcircuits [probe::read_lines [case_path probe_amp_rc]]] cells
    set devices [probe::flatten $cells fixture]
    lmap index [probe::fingers $devices OUT tail] {lindex $devices $index 0}
} -result {m3 m7}

test probe-finger-lost {an extraction with one sensing finger fewer fails} -body {
    probe_fixture probe_amp_one_finger
} -returnCodes error -result {found 1 fingers for probe, and the schematic has 2}

test probe-no-crossing {a loop gain that never reaches 0 dB fails} -body {
    probe_fixture probe_amp_weak
} -returnCodes error -result {the loop gain crosses 0 dB 0 times}

test margins-wrong-sense {a loop gain that starts near 180 degrees is positive feedback} -body {
    probe::margins {{10 40 175} {100 20 120} {1000 -5 60}}
} -returnCodes error -result {the loop gain starts at 175.0 degrees, so the feedback is positive}

test margins-two-crossings {a loop gain that crosses 0 dB twice fails} -body {
    probe::margins {{10 20 -10} {100 -5 -60} {1000 3 -90} {10000 -10 -120}}
} -returnCodes error -result {the loop gain crosses 0 dB 3 times}

test margins-interpolated {the crossing is found between two points, in log frequency} -body {
    lassign [probe::margins {{100 10 -20} {1000 -10 -100} {10000 -30 -200}}] pm fc gm
    list [format %.1f $pm] [format %.0f $fc] [format %.1f $gm]
} -result {120.0 316 26.0}

test margins-just-under {a margin of 49.9 degrees reads 49.9} -body {
    format %.1f [lindex [probe::margins {{100 10 -90} {1000 -10 -170.2}}] 0]
} -result 49.9

test margins-garbled {a point that is no number fails} -body {
    probe::margins {{100 10 -20} {1000 nan -100}}
} -returnCodes error -result {a loop gain point is {1000 nan -100}}

test margins-empty {an empty loop gain fails} -body {
    probe::margins {}
} -returnCodes error -result {the loop gain has 0 points}

test worst-order {the least margin wins in either order} -body {
    list [probe::worst {a1 61.0 a2 55.5 a3 70 a4 58}] [probe::worst {a1 55.5 a2 61.0 a3 58 a4 70}]
} -result {{a2 55.5} {a1 55.5}}

test worst-none {no margin to choose from fails} -body {
    probe::worst {}
} -returnCodes error -result {no margin to choose from}

test read-loop-missing {missing loop data fails} -body {
    probe::read_loop [file join $root build tests probe none.txt]
} -returnCodes error -match glob -result {no loop gain data at *}

test read-loop-garbled {a short line of loop data fails} -body {
    set path [file join $root build tests probe garbled.txt]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "1.0e1 60.0 1.0e1 -0.5\n1.0e2 59.0"
    close $channel
    probe::read_loop $path
} -returnCodes error -match glob -result {*a line of loop gain data is "1.0e2 59.0"}

test flatten-schematic {the sink's schematic flattens with instance-named inner nets} -body {
    lassign [probe::subcircuits [probe::read_lines [file join $root build spice sink4.spice]]] cells
    set devices [probe::flatten $cells sink4]
    list [probe::count $devices [probe::fingers $devices D1 xa1_tail]] \
        [probe::count $devices [probe::fingers $devices XR xar_tail]] \
        [probe::count $devices [probe::fingers $devices XR xa1_tail]] \
        [probe::count $devices [probe::fingers $devices D1 xa2_tail]]
} -result {2 2 2 0}

test flatten-missing {a netlist without the cell fails} -body {
    lassign [probe::subcircuits [probe::read_lines [case_path probe_amp]]] cells
    probe::flatten $cells sink4
} -returnCodes error -result {the netlist has no subcircuit sink4}

test read-missing {a missing netlist fails} -body {
    probe::read_lines [file join $root tests cases none.spice]
} -returnCodes error -match glob -result {no netlist at *}

test subcircuit-open {a subcircuit with no .ends fails} -body {
    probe::subcircuits {{.subckt a x y} {r1 x y 1k}}
} -returnCodes error -result {subcircuit a has no .ends}

cleanupTests
