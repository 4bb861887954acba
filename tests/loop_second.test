package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists ::env(PDK_ROOT)]} {set ::env(PDK_ROOT) /opt/pdk}

source [file join $root bench sink4 loop_second.tcl]
set second::runs [file join $root build tests loop_second runs]

proc case_netlist {name} {
    lassign [probe::subcircuits [probe::read_lines [file join $::root tests cases $name.spice]]] cells outside
    list [probe::flatten $cells fixture] [dict get $cells fixture ports] $outside
}

# the fixture's follower broken at the inverting input's fingers (gates on
# OUT), with the non-inverting input's fingers (gates on input) held when
# hold is set; returns {pm fc gm}
proc fixture_loop {case schematic input hold} {
    lassign [case_netlist $schematic] reference
    lassign [case_netlist $case] devices ports outside
    lassign [probe::inject $devices $reference inm OUT tail] devices sensed
    set returned "v([fixture_node $sensed])"
    set forward "v(xdut.probe_inm)"
    if {$hold} {
        lassign [probe::hold $devices $reference inp $input tail] devices held
        set returned "($returned - v([fixture_node $held]))"
        set forward "($forward - v(xdut.hold_inp))"
    }
    set text "probe fixture, second reading\n[join [lmap words $outside {join $words}] \n]\n"
    append text [probe::write_cell fixture $ports $devices]
    append text "vdd vdd 0 3\nvin in 0 1\nxdut vdd 0 in out fixture\n.control\n"
    append text [probe::ac_lines inm $returned $forward]
    append text "\n.endc\n.end\n"

    set folder [file join $::root build tests loop_second $case.$hold]
    file delete -force $folder
    file mkdir $folder
    set here [pwd]
    cd $folder
    set channel [open deck.sp w]
    puts $channel $text
    close $channel
    set status [catch {
        probe::run deck.sp run.log
        lrange [probe::sweep_margins inm] 0 2
    } result]
    cd $here
    if {$status} {
        error $result
    }
    return $result
}

proc fixture_node {piece} {
    set ports {vdd vdd vss 0 in in out out}
    set piece [string tolower $piece]
    expr {[dict exists $ports $piece] ? [dict get $ports $piece] : "xdut.$piece"}
}

# hand calculation as in probe.test, with the loop gain scaled by share:
# T = share gm/2 Rb gm2 R2 / ((1 + s/p1)(1 + s/p2)), gm = 200 uS
proc hand_margin {share} {
    set gm [expr {sqrt(2 * 100e-6 * 20 * 10e-6)}]
    set dc [expr {$share * $gm / 2 * 100e3 * 1e-3 * 100e3}]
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

# limit
test compare-over-high {an input break 2.01 degrees above the cascode break fails} -body {
    second::compare {tt 27 3.3} 63.52 65.53
} -returnCodes error -result {tt, 27 C, 3.3 V: cascode break 63.52 deg, input break 65.53 deg, 2.01 deg apart, more than 2.0}

test compare-over-low {an input break 2.01 degrees below the cascode break fails} -body {
    second::compare {ff -40 3.6} 60.52 58.51
} -returnCodes error -result {ff, -40 C, 3.6 V: cascode break 60.52 deg, input break 58.51 deg, -2.01 deg apart, more than 2.0}

test compare-inside {1.99 degrees either way passes} -body {
    list [format %.2f [second::compare {tt 27 3.3} 63.52 65.51]] \
        [format %.2f [second::compare {tt 27 3.3} 63.52 61.53]]
} -result {1.99 -1.99}

# fixture
test fixture-held {the held break on the fixture without a second route reads the hand value} -body {
    lassign [hand_margin 1.0] hand fc
    lassign [fixture_loop probe_amp_rc probe_amp IN 1] pm found
    list [format %.0f $hand] [expr {abs($pm - $hand) < 2}] [expr {abs($found / $fc - 1) < 0.05}]
} -result {66 1 1}

test fixture-second-route {with half the output back at ref, the held break reads the hand value of half the gain} -body {
    lassign [hand_margin 0.5] hand fc
    lassign [fixture_loop probe_amp_second probe_amp_second ref 1] pm found
    list [format %.0f $hand] [expr {abs($pm - $hand) < 2}] [expr {abs($found / $fc - 1) < 0.05}]
} -result {76 1 1}

test fixture-second-route-alone {the break of the inverting input alone reads the second route as positive feedback} -body {
    fixture_loop probe_amp_second probe_amp_second ref 0
} -returnCodes error -match glob -result {the loop gain starts at *180.0 degrees, so the feedback is positive}

# breaking the sink
test break-schematic {channel 1 is broken at G1 and D1 and held at XR, two and six fingers} -body {
    lassign [probe::subcircuits [probe::read_lines [file join $root build spice sink4.spice]]] cells
    set schematic [probe::flatten $cells sink4]
    lassign [second::break_channel $schematic $schematic] devices gate drain reference
    set moved {}
    foreach node {probe_a1 probe_a1_inm hold_a1_inp} {
        lappend moved [llength [lsearch -all -index 2 -regexp $devices "^\\S+ $node "]]
    }
    list $gate $drain $reference $moved [lsearch -inline -index 0 $devices Lhold_a1_inp]
} -result {g1 d1 xr {6 2 2} {Lhold_a1_inp {} {XR hold_a1_inp} 1e6}}

test hold-no-finger {holding a net with no finger in the schematic fails} -body {
    lassign [case_netlist probe_amp] devices
    probe::hold $devices $devices inp OUT a
} -returnCodes error -result {the schematic has no finger on OUT with its source on a}

test header-ff {the ff point loads the best-case passives and the ff diodes} -body {
    lrange [split [second::header {ff -40 3.6}] \n] 1 end
} -match glob -result {{.lib */cornerMOSlv.lib mos_ff} {.lib */cornerMOShv.lib mos_ff} {.lib */cornerRES.lib res_bcs} {.lib */cornerCAP.lib cap_bcs} {.lib */cornerHBT.lib hbt_typ} {.lib */cornerDIO.lib dio_ff} {.include */sg13g2_bondpad.lib} {.temp -40} {.param vdd=3.6}}

# failures
test missing-netlist {a signoff folder without the extracted netlist fails with a non-zero exit} -body {
    set folder [file join $root build tests loop_second empty]
    file delete -force $folder
    file mkdir $folder
    set status [catch {exec tclsh [file join $root bench sink4 loop_second.tcl] $folder 2>@1} message]
    list $status [regexp -line {^loop-second: FAIL: no netlist at \S+/empty/netlists/sink4.spice$} $message]
} -result {1 1}

test point-failures {a loop without a single crossing fails its point, and both points are named} -setup {
    rename second::measure measure_saved
    proc second::measure {point args} {
        if {[lindex $point 0] eq "tt"} {
            error "input break: the loop gain crosses 0 dB 2 times"
        }
        list 1.0853 {60.52 7.542e5 20} {63.00 7.5e5 20}
    }
    set folder [file join $root build tests loop_second schematic]
    file delete -force $folder
    file mkdir [file join $folder netlists]
    file copy [file join $root build spice sink4.spice] [file join $folder netlists sink4.spice]
} -body {
    second::main $folder
} -cleanup {
    rename second::measure {}
    rename measure_saved second::measure
} -returnCodes error -output * -match glob -result {tt, 27 C, 3.3 V: input break: the loop gain crosses 0 dB 2 times
ff, -40 C, 3.6 V: cascode break 60.52 deg, input break 63.00 deg, 2.48 deg apart, more than 2.0}

cleanupTests
