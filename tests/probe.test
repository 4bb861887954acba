package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench sink4 probe.tcl]

proc case_path {name} {
    file join $::root tests cases $name.spice
}

# kit decks need the kit's .spiceinit beside them for its OSDI models
proc ngspice_in {run text {kit 0}} {
    set folder [file join $::root build tests probe $run]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel $text
    close $channel
    if {$kit} {
        file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    }
    set here [pwd]
    cd $folder
    set status [catch {exec env PDK=ihp-sg13g2 ngspice -b deck.sp 2>@1} log]
    cd $here
    if {$status} {
        error "ngspice failed: $log"
    }
    return [list $folder $log]
}

# the fixture's follower loop broken at the sensing fingers, as the sink's
# loop bench breaks its loops, and swept in the bench's scheme unless
# another is given; returns {pm fc gm points}
proc probe_fixture {case {schematic probe_amp} {gate OUT} {source tail} {scheme windowed}} {
    lassign [probe::subcircuits [probe::read_lines [case_path $schematic]]] reference
    set expected [probe::count [probe::flatten $reference fixture] \
        [probe::fingers [probe::flatten $reference fixture] $gate $source]]
    lassign [probe::subcircuits [probe::read_lines [case_path $case]]] cells outside
    set devices [probe::flatten $cells fixture]
    lassign [probe::break_loop $devices [probe::fingers $devices $gate $source] probe_fix $expected] devices sensed
    lappend devices [list Vprobe_fix "" [list probe_fix $sensed] {dc 0 ac 0}]
    set text "probe fixture\n[join [lmap words $outside {join $words}] \n]\n"
    append text [probe::write_cell fixture [dict get $cells fixture ports] $devices]
    append text "vdd vdd 0 3\nvin in 0 1\nxdut vdd 0 in out fixture\n.control\n"
    set outside_nodes {vdd vdd vss 0 in in out out}
    set sensed [string tolower $sensed]
    set node [expr {[dict exists $outside_nodes $sensed] ? [dict get $outside_nodes $sensed] : "xdut.$sensed"}]
    append text [probe::ac_lines fix "v($node)" "v(xdut.probe_fix)" $scheme]
    append text "\n.endc\n.end\n"
    lassign [ngspice_in $case.$gate.$scheme $text] folder
    in_folder $folder {probe::sweep_margins fix $scheme}
}

proc in_folder {folder script} {
    set here [pwd]
    cd $folder
    set status [catch {uplevel 1 $script} result]
    cd $here
    if {$status} {
        error $result
    }
    return $result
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
    lindex [second_order [expr {($peak - $final) / ($final - $start)}]] 0
}

# phase margin and crossover of the second-order loop whose closed-loop
# step overshoots by overshoot and peaks peak_time after the step
proc second_order {overshoot {peak_time ""}} {
    if {!($overshoot > 0 && $overshoot < 1)} {
        error "a step overshoot of $overshoot is no second-order response"
    }
    set zeta [expr {-log($overshoot) / sqrt(acos(-1) ** 2 + log($overshoot) ** 2)}]
    set shape [expr {sqrt(sqrt(1 + 4 * $zeta ** 4) - 2 * $zeta ** 2)}]
    set pm [expr {180 / acos(-1) * atan(2 * $zeta / $shape)}]
    if {$peak_time eq ""} {
        return [list $pm]
    }
    set natural [expr {acos(-1) / ($peak_time * sqrt(1 - $zeta ** 2))}]
    list $pm [expr {$natural * $shape / (2 * acos(-1))}]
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
} -returnCodes error -result {found 1 fingers for probe_fix, and the schematic has 2}

test probe-no-crossing {a loop gain that never reaches 0 dB fails} -body {
    probe_fixture probe_amp_weak
} -returnCodes error -result {the loop gain crosses 0 dB 0 times}

test margins-wrong-sense {a loop gain that starts near 180 degrees is positive feedback} -body {
    probe::margins {{10 40 175} {100 20 120} {1000 -5 60}}
} -returnCodes error -result {the loop gain starts at 175.0 degrees, so the feedback is positive}

test margins-two-crossings {a loop gain that crosses 0 dB twice fails} -body {
    probe::margins {{10 20 -10} {100 -5 -60} {1000 3 -90} {10000 -10 -120}}
} -returnCodes error -result {the loop gain crosses 0 dB 3 times}

# shares 20/25, 5/8 and 3/13 of their steps in log frequency and in phase
test all-crossings {every crossing is given in rising frequency, with its phase} -body {
    lmap crossing [probe::all_crossings {{10 20 -10} {100 -5 -60} {1000 3 -90} {10000 -10 -120}}] {
        lmap value $crossing {format %.4g $value}
    }
} -result {{63.1 -50} {421.7 -78.75} {1701 -96.92}}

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

# log scan and flat names
test log-errors-found {an error and a lost operating point are reported} -body {
    probe::log_errors {{No. of Data Rows : 1} {Error: Transient op failed, timestep too small} {op simulation(s) aborted}}
} -result {{Error: Transient op failed, timestep too small} {op simulation(s) aborted}}

test log-errors-anywhere {an error is reported wherever it stands in the log, the first lines included} -body {
    probe::log_errors {{Error: Transient op failed, timestep too small} {op simulation(s) aborted}
        {vref_trim_v = 1.2} {trim_steps = 2}
        {doAnalyses: AC:  Timestep too small}}
} -result {{Error: Transient op failed, timestep too small} {op simulation(s) aborted} {doAnalyses: AC:  Timestep too small}}

test log-errors-warnings {singular-matrix warnings alone are no error} -body {
    probe::log_errors {{Warning: singular matrix:  check node n.xdut.x370.nsg13_hv_pmos#SI} {Note: Starting dynamic gmin stepping}}
} -result {}

test flat-nodes {inner nets of the instance take the flat names, other names keep theirs} -body {
    probe::flat_nodes ".nodeset v(xdut.xa1.tail)=1.55 v(xdut.pbias)=2\n+ v(xdut.xa1.xb.q)=1 v(xxdut.xa1.t)=2 v(XDUT.xar.zero)=0.7" xdut
} -result ".nodeset v(xdut.xa1_tail)=1.55 v(xdut.pbias)=2\n+ v(xdut.xa1_xb_q)=1 v(xxdut.xa1.t)=2 v(XDUT.xar_zero)=0.7"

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

# extracted amplifier

# sink4_amp as signoff extracts it with "rc"; extraction output is never
# committed, so signoff runs here when the netlist is missing or older
# than the layout
proc extracted_amp {} {
    set layout [file join $::root build amp mag sink4_amp.mag]
    set netlist [file join $::root build signoff sink4_amp netlists sink4_amp.spice]
    if {![file exists $layout]} {
        error "no layout at $layout, which make builds"
    }
    if {![file exists $netlist] || [file mtime $netlist] < [file mtime $layout]} {
        set here [pwd]
        cd $::root
        set status [catch {exec env PDK=ihp-sg13g2 signoff run signoff/sink4_amp.toml --only pex 2>@1} log]
        cd $here
        if {$status} {
            error "signoff pex of sink4_amp failed: [join [lrange [split $log \n] end-3 end] { / }]"
        }
    }
    if {![file exists $netlist]} {
        error "no extracted netlist at $netlist after signoff pex"
    }
    return $netlist
}

proc extracted_devices {netlist} {
    lassign [probe::subcircuits [probe::read_lines $netlist]] cells
    probe::flatten $cells sink4_amp
}

# unity-gain follower at 1.2 V, where every device of the amplifier is
# saturated, with pbias from a diode-connected tail finger fed 4 uA as the
# sink's bias mirror feeds it
proc amp_bench {input} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    join [list ".lib $models/cornerMOShv.lib mos_tt" ".lib $models/cornerCAP.lib cap_typ" \
        ".lib $models/cornerRES.lib res_typ" ".temp 27" \
        "vdd vdd 0 3.3" "vin inp 0 $input" "xamp inp out out pbias vdd 0 sink4_amp" \
        "xdiode pbias pbias vdd vdd sg13_hv_pmos w=20u l=5u" "ibias pbias 0 4u" \
        "cload out 0 1p"] \n
}

# {pm fc gm} of the loop broken at the inverting input's fingers; the
# follower ties inm to out outside the extracted cell, so the gates sit on
# pieces of the cell's own port inm and are found by that name
proc probe_extracted {netlist} {
    lassign [probe::subcircuits [probe::read_lines [file join $::root build spice sink4.spice]]] reference
    set schematic [probe::flatten $reference sink4_amp]
    set expected [probe::count $schematic [probe::fingers $schematic inm tail]]
    if {$expected == 0} {
        error "the schematic has no input finger on inm with its source on tail"
    }
    lassign [probe::subcircuits [probe::read_lines $netlist]] cells
    set devices [probe::flatten $cells sink4_amp]
    lassign [probe::break_loop $devices [probe::fingers $devices inm tail] probe $expected] devices sensed
    lappend devices [list Vprobe "" [list probe $sensed] {dc 0 ac 1}]
    set ports {inp inp inm out out out pbias pbias vdd vdd vss 0}
    set sensed [string tolower $sensed]
    set node [expr {[dict exists $ports $sensed] ? [dict get $ports $sensed] : "xamp.$sensed"}]
    set text "probe of the extracted sink4_amp\n[amp_bench 1.2]\n"
    append text [probe::write_cell sink4_amp [dict get $cells sink4_amp ports] $devices]
    append text ".control\nset num_threads=1\nac dec 15 10 1g\n"
    append text "let gain = -v($node) / v(xamp.probe)\n"
    append text "let gain_db = db(gain)\nlet gain_phase = 180 / pi * cph(gain)\n"
    append text "wrdata loop.txt gain_db gain_phase\n.endc\n.end\n"
    lassign [ngspice_in extracted.loop $text 1] folder
    probe::margins [probe::read_loop [file join $folder loop.txt]]
}

# one AC run serves every case that reads the unedited extraction
proc extracted_loop {} {
    if {![info exists ::extracted_loop]} {
        set ::extracted_loop [probe_extracted [extracted_amp]]
    }
    return $::extracted_loop
}

# the amplifier's devices by role, found by the base names of their nets
proc amp_roles {devices} {
    set roles {input_a {} input_b {} diode {} mirror {} second {} source {} miller {}}
    foreach device $devices {
        lassign $device name model nets
        lassign [lmap net $nets {probe::base $net}] drain gate source
        switch -- [string tolower $model]/$drain/$gate/$source {
            sg13_hv_pmos/a/inm/tail {dict lappend roles input_a $name}
            sg13_hv_pmos/b/inp/tail {dict lappend roles input_b $name}
            sg13_hv_nmos/a/a/vss {dict lappend roles diode $name}
            sg13_hv_nmos/b/a/vss {dict lappend roles mirror $name}
            sg13_hv_nmos/out/b/vss {dict lappend roles second $name}
            sg13_hv_pmos/out/pbias/vdd {dict lappend roles source $name}
            cap_cmim/b/out/ - cap_cmim/out/b/ {dict lappend roles miller $name}
        }
    }
    dict for {role names} $roles {
        if {![llength $names]} {
            error "the extraction has no $role device"
        }
    }
    return $roles
}

# extracted wiring capacitance from the nets in from to the nets in to, or
# to every other net when to is empty
proc wiring {devices from {to ""}} {
    set total 0.0
    foreach device $devices {
        lassign $device name model nets parameters
        if {![string match -nocase c* $name] || $model ne ""} continue
        lassign [lmap net $nets {probe::base $net}] one other
        foreach {near far} [list $one $other $other $one] {
            if {$near in $from && $far ni $from && ($to eq "" || $far in $to)} {
                set value [lindex $parameters 0]
                if {![string is double -strict $value]} {
                    error "capacitor $name has the value \"$value\""
                }
                set total [expr {$total + $value}]
            }
        }
    }
    return $total
}

# operating point of the unedited extraction: {role {quantity sum}}
proc amp_operating_point {netlist roles} {
    set prints {}
    set paths {}
    dict for {role names} $roles {
        foreach name $names {
            if {$role eq "miller"} {
                set path c.xamp.[string tolower $name].c1
                set quantities {capacitance}
            } else {
                set model [expr {$role in {input_a input_b source} ? "sg13_hv_pmos" : "sg13_hv_nmos"}]
                set path n.xamp.[string tolower $name].n$model
                set quantities {gm gds cgg cdg cjd}
            }
            foreach quantity $quantities {
                lappend prints "print @$path\[$quantity\]"
                lappend paths [list $role $path $quantity]
            }
        }
    }
    set text "operating point of the extracted sink4_amp\n[amp_bench 1.2]\n.include $netlist\n"
    append text ".control\nset num_threads=1\nop\n[join $prints \n]\n.endc\n.end\n"
    lassign [ngspice_in extracted.op $text 1] folder log
    set sums {}
    foreach entry $paths {
        lassign $entry role path quantity
        set pattern "^@[string map {. \\. [ \\[ ] \\]} $path\[$quantity\]] = (\\S+)$"
        if {![regexp -line -- $pattern $log -> value] || ![string is double -strict $value]} {
            error "no $quantity of $path in the operating point"
        }
        if {![dict exists $sums $role $quantity]} {
            dict set sums $role $quantity 0.0
        }
        dict set sums $role $quantity [expr {[dict get $sums $role $quantity] + $value}]
    }
    return $sums
}

# {pm fc} of the two-stage Miller amplifier by hand from its operating
# point: dominant pole p1, output pole p2, the Miller path's right-half-plane
# zero z, and the mirror pole p3 at node a, which carries half the signal.
# The 28 um load fingers run close to their own transit frequency (gm/cgg
# near 1.7 MHz), so the drain charge that follows the gate (cdg) puts
# right-half-plane zeros in the mirror and the input pair. Without them the
# hand value reads about 7 degrees high.
proc hand_extracted {netlist} {
    set devices [extracted_devices $netlist]
    set op [amp_operating_point $netlist [amp_roles $devices]]
    set gm1 [dict get $op input_a gm]
    set gm2 [dict get $op second gm]
    set g1 [expr {[dict get $op input_b gds] + [dict get $op mirror gds]}]
    set g2 [expr {[dict get $op second gds] + [dict get $op source gds]}]

    # node capacitances: gates, junctions and extracted wiring
    set ca [expr {[dict get $op diode cgg] + [dict get $op mirror cgg] + [dict get $op diode cjd] \
        + [dict get $op input_a cjd] + [wiring $devices a]}]
    set c1 [expr {[dict get $op second cgg] + [dict get $op mirror cjd] + [dict get $op input_b cjd] \
        + [wiring $devices b] - [wiring $devices b {out inm}]}]
    set c2 [expr {1e-12 + [dict get $op second cjd] + [dict get $op source cjd] \
        + [wiring $devices {out inm}] - [wiring $devices {out inm} b]}]
    set cc [expr {[dict get $op miller capacitance] + [wiring $devices b {out inm}]}]

    # poles and zeros in rad/s
    set p1 [expr {$g1 * $g2 / ($gm2 * $cc)}]
    set p2 [expr {$gm2 * $cc / ($c1 * $c2 + $cc * ($c1 + $c2))}]
    set z [expr {$gm2 / ($cc + [dict get $op second cdg])}]
    set z1 [expr {$gm1 / [dict get $op input_a cdg]}]
    set p3 [expr {[dict get $op diode gm] / $ca}]
    set zm [expr {[dict get $op mirror gm] / [dict get $op mirror cdg]}]
    set dc [expr {$gm1 / $g1 * $gm2 / $g2}]

    # (1 + M) / 2 with M = (1 - s/zm) / (1 + s/p3) is the mirror's share
    set low 1.0
    set high 1e11
    for {set step 0} {$step < 200} {incr step} {
        set w [expr {sqrt($low * $high)}]
        set x [expr {$w / $zm}]
        set y [expr {$w / $p3}]
        set mirror [expr {hypot(2 + $y ** 2 - $x * $y, $x + $y) / (2 * (1 + $y ** 2))}]
        set gain [expr {$dc * $mirror * sqrt((1 + ($w / $z) ** 2) * (1 + ($w / $z1) ** 2) \
            / ((1 + ($w / $p1) ** 2) * (1 + ($w / $p2) ** 2)))}]
        if {$gain > 1} {set low $w} else {set high $w}
    }
    set phase [expr {atan2(-($x + $y), 2 + $y ** 2 - $x * $y) - atan($w / $p1) - atan($w / $p2) \
        - atan($w / $z) - atan($w / $z1)}]
    list [expr {180 + 180 / acos(-1) * $phase}] [expr {$w / (2 * acos(-1))}]
}

# a 10 mV step of the closed follower; {pm fc} read from its overshoot and
# peak time as a second-order loop
proc extracted_step {netlist} {
    set text "step of the extracted sink4_amp\n[amp_bench {pwl(0 1.2 1u 1.2 1.001u 1.21)}]\n"
    append text ".include $netlist\n.control\nset num_threads=1\ntran 2n 6u 0 2n\n"
    append text "meas tran peak max v(out) from=1u to=6u\n"
    append text "meas tran start find v(out) at=0.9u\nmeas tran final find v(out) at=6u\n.endc\n.end\n"
    lassign [ngspice_in extracted.step $text 1] folder log
    foreach name {peak start final} {
        if {![regexp "\\m$name\\s*=\\s*(\\S+)" $log -> $name] || ![string is double -strict [set $name]]} {
            error "no $name in the step run"
        }
    }
    if {![regexp {\mpeak\s*=\s*\S+\s+at=\s*(\S+)} $log -> peak_time]} {
        error "no time of the peak in the step run"
    }
    second_order [expr {($peak - $final) / ($final - $start)}] [expr {$peak_time - 1.0005e-6}]
}

# A crossover off by a factor of 2 lies far outside 15 % and moves this
# loop's margin by 18 degrees or more, and a loop sensed with the wrong sign
# fails in probe::margins. The hand model leaves out the tail node, the
# input gates' capacitance that the probe feeds from out and the wiring's
# resistance, and at tt it reads 2 degrees above the probe, so 5 degrees
# and 15 % leave it room without letting either error through.
proc agrees {what pm fc other_pm other_fc} {
    if {abs($pm - $other_pm) < 5 && max($fc, $other_fc) / min($fc, $other_fc) < 1.15} {
        return ok
    }
    format "probe %.1f deg at %.3g Hz, %s %.1f deg at %.3g Hz" $pm $fc $what $other_pm $other_fc
}

test probe-extracted-fingers {both fingers of each input device are found on the extraction's pieces} -body {
    set devices [extracted_devices [extracted_amp]]
    set found {}
    foreach {gate drain} {inm a inp b} {
        set indices [probe::fingers $devices $gate tail]
        set on_pieces 0
        foreach index $indices {
            lassign [lindex $devices $index 2] drain_net gate_net source_net
            if {[probe::base $drain_net] ne $drain} {
                error "finger [lindex $devices $index 0] on $gate drains into $drain_net"
            }
            if {[string match *__* $gate_net] || [string match *__* $source_net]} {
                set on_pieces 1
            }
        }
        lappend found [probe::count $devices $indices] $on_pieces
    }
    set found
} -result {2 1 2 1}

test probe-extracted-finger-lost {the extraction with one sensing finger's gate moved off inm fails} -body {
    set netlist [extracted_amp]
    set devices [extracted_devices $netlist]
    set lost [lindex $devices [lindex [probe::fingers $devices inm tail] end] 0]
    set channel [open $netlist]
    set lines [split [read $channel] \n]
    close $channel
    set edited 0
    set lines [lmap line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq $lost} {
            incr edited
            set line [join [lreplace $words 2 2 stray] " "]
        }
        set line
    }]
    if {$edited != 1} {
        error "finger $lost is on $edited lines"
    }
    set copy [file join $::root build tests probe finger_lost.spice]
    file mkdir [file dirname $copy]
    set channel [open $copy w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    probe_extracted $copy
} -returnCodes error -result {found 1 fingers for probe, and the schematic has 2}

test probe-extracted-hand {the probe on the extracted amplifier agrees with the hand value} -body {
    lassign [extracted_loop] pm fc
    agrees hand $pm $fc {*}[hand_extracted [extracted_amp]]
} -result ok

test probe-extracted-step {the probe on the extracted amplifier agrees with its step response} -body {
    lassign [extracted_loop] pm fc
    agrees step $pm $fc {*}[extracted_step [extracted_amp]]
} -result ok

test wiring-sums {wiring counts a net's pieces either way round, and not a cap within the net} -body {
    set devices {{Cw1 "" {a__1 vss} {1e-15}} {Cw2 "" {vss a} {2e-15}} {Cw3 "" {b__2 a} {4e-15}} {Cw4 "" {a a__3} {8e-15}}}
    lmap total [list [wiring $devices a] [wiring $devices a b] [wiring $devices {a b} vss]] {
        format %.0f [expr {$total * 1e15}]
    }
} -result {7 4 3}

test wiring-garbled {a wiring capacitor whose value is no number fails} -body {
    wiring {{Cw1 "" {a vss} {1f}}} a
} -returnCodes error -result {capacitor Cw1 has the value "1f"}

test amp-roles-missing {an extraction without one of the amplifier's devices fails} -body {
    amp_roles {{X1 sg13_hv_pmos {a inm__1 tail vdd} {}} {X2 sg13_hv_pmos {b inp tail__2 vdd} {}}}
} -returnCodes error -result {the extraction has no diode device}

test second-order-flat {a step with no overshoot is no second-order response} -body {
    second_order 0.0
} -returnCodes error -result {a step overshoot of 0.0 is no second-order response}

test agrees-limits {margins 5 degrees apart, or crossovers 15 % apart, do not agree} -body {
    list [agrees hand 45 1e6 49.9 1.149e6] [agrees hand 45 1.149e6 40.1 1e6] \
        [agrees hand 45 1e6 50.1 1e6] [agrees hand 50.1 1e6 45 1e6] \
        [agrees hand 45 1e6 45 1.151e6] [agrees hand 45 1.151e6 45 1e6] [agrees hand 45 2e6 45 1e6]
} -result {ok ok {probe 45.0 deg at 1e+06 Hz, hand 50.1 deg at 1e+06 Hz} {probe 50.1 deg at 1e+06 Hz, hand 45.0 deg at 1e+06 Hz} {probe 45.0 deg at 1e+06 Hz, hand 45.0 deg at 1.15e+06 Hz} {probe 45.0 deg at 1.15e+06 Hz, hand 45.0 deg at 1e+06 Hz} {probe 45.0 deg at 2e+06 Hz, hand 45.0 deg at 1e+06 Hz}}

# windowed sweep against the full one

# A loop of one transconductor and unity buffers with a pole at each of
# poles (Hz), scaled so that it crosses 0 dB at fc, or held at gain when
# fc is empty; returns {pm fc gm points} in scheme.
proc linear_loop {run poles fc {scheme windowed} {gain ""}} {
    if {$gain eq ""} {
        set gain 1.0
        foreach pole $poles {
            set gain [expr {$gain * sqrt(1 + ($fc / $pole) ** 2)}]
        }
    }
    set lines [list "linear loop" ".subckt linear gnd" "vprobe_lin probe ret dc 0 ac 0" \
        "g1 node0 gnd probe gnd [expr {$gain / 1e3}]"]
    set index 0
    foreach pole $poles {
        set next [expr {$index + 1}]
        set capacitor [expr {1 / (2 * acos(-1) * 1e3 * $pole)}]
        if {$index == 0} {
            lappend lines "r0 node0 gnd 1k" "c0 node0 gnd $capacitor"
        } else {
            lappend lines "e$index buffer$index gnd node[expr {$index - 1}] gnd 1" \
                "r$index buffer$index node$index 1k" "c$index node$index gnd $capacitor"
        }
        set index $next
    }
    lappend lines "eret ret gnd node[expr {$index - 1}] gnd 1" ".ends" "xdut 0 linear" ".control" \
        [probe::ac_lines lin "v(xdut.ret)" "v(xdut.probe)" $scheme] ".endc" ".end"
    lassign [ngspice_in linear.$run.$scheme [join $lines \n]] folder
    in_folder $folder {probe::sweep_margins lin $scheme}
}

proc hand_linear {poles fc} {
    set phase 0.0
    foreach pole $poles {
        set phase [expr {$phase + 180 / acos(-1) * atan($fc / $pole)}]
    }
    expr {180 - $phase}
}

# the windowed sweep's {pm gm} against the full sweep's, each to 0.2
proc sweeps_agree {windowed full} {
    lassign $windowed pm - gm
    lassign $full full_pm - full_gm
    if {abs($pm - $full_pm) > 0.2 || abs($gm - $full_gm) > 0.2} {
        return [format "windowed %.3f deg %.3f dB, full %.3f deg %.3f dB" $pm $gm $full_pm $full_gm]
    }
    return ok
}

test sweep-fixture {the windowed sweep of the extracted fixture agrees with the full sweep} -body {
    set windowed [probe_fixture probe_amp_rc]
    set full [probe_fixture probe_amp_rc probe_amp OUT tail full]
    list [sweeps_agree $windowed $full] [lindex $windowed 3] [lindex $full 3]
} -result {ok 41 121}

test sweep-decade-edge {a crossover on a decade's edge is read as the full sweep reads it} -body {
    set poles {10 2e6 2e7}
    set windowed [linear_loop edge $poles 1e6]
    set full [linear_loop edge $poles 1e6 full]
    list [sweeps_agree $windowed $full] [format %.3g [lindex $windowed 1]] \
        [expr {abs([lindex $windowed 0] - [hand_linear $poles 1e6]) < 0.2}]
} -result {ok 1e+06 1}

test sweep-band-low {a crossover in the band's first coarse step moves the window up to the band} -body {
    set poles {1 300 3000}
    list [sweeps_agree [linear_loop low $poles 12] [linear_loop low $poles 12 full]] \
        [format %.3g [lindex [probe::window [probe::read_loop [file join $root build tests probe linear.low.windowed loop_lin_coarse.txt]]] 0]]
} -result {ok 0}

test sweep-band-high {a crossover in the band's last coarse step moves the window down to the band} -body {
    set poles {1e3 2e9}
    set windowed [linear_loop high $poles 8e8]
    list [sweeps_agree $windowed [linear_loop high $poles 8e8 full]] [lindex $windowed 3]
} -result {ok 41}

test sweep-far-phase {a -180 degree crossing decades above the crossover stretches the window} -body {
    set poles {1 1e5 1e6}
    set windowed [linear_loop far $poles 1e3]
    list [sweeps_agree $windowed [linear_loop far $poles 1e3 full]] [lindex $windowed 3]
} -result {ok 76}

test sweep-no-crossing {a loop gain below 0 dB over the whole band fails} -body {
    linear_loop weak {1e3 1e6} "" windowed 0.5
} -returnCodes error -result {the loop gain crosses 0 dB 0 times}

test sweep-always-above {a loop gain above 0 dB over the whole band fails} -body {
    linear_loop strong {1e3 1e12} "" windowed 1e8
} -returnCodes error -result {the loop gain crosses 0 dB 0 times}

test sweep-scheme-unknown {an unknown sweep scheme fails} -body {
    probe::ac_lines a1 v(a) v(b) dense
} -returnCodes error -result {no sweep scheme dense}

# coarse points a third of a decade apart from 10 Hz to 1 GHz, with the gain
# crossing 0 dB after point gain_step and the phase falling to -180 degrees
# after point phase_step
proc coarse_points {gain_step phase_step} {
    set points {}
    for {set index 0} {$index < 25} {incr index} {
        set f [expr {10 * 10 ** ($index / 3.0)}]
        set db [expr {$index <= $gain_step ? 10.0 : -10.0}]
        set phase [expr {$phase_step ne "" && $index > $phase_step ? -200.0 : -100.0}]
        lappend points [list $f $db $phase]
    }
    return $points
}

test window-gain-alone {a decade about the crossing step, without a -180 degree crossing} -body {
    probe::window [coarse_points 10 ""]
} -result {9 12 0}

test window-phase-order {the window stretches to the phase crossing above or below the gain crossing} -body {
    list [probe::window [coarse_points 10 15]] [probe::window [coarse_points 10 4]] \
        [probe::window [coarse_points 10 10]]
} -result {{9 17 1} {3 12 1} {9 12 1}}

test window-band-ends {a window is moved inside the band at either end} -body {
    list [probe::window [coarse_points 0 ""]] [probe::window [coarse_points 23 ""]] \
        [probe::window [coarse_points 0 23]]
} -result {{0 3 0} {21 24 0} {0 24 1}}

test window-no-crossing {coarse points that never cross 0 dB fail} -body {
    probe::window [coarse_points 30 ""]
} -returnCodes error -result {the coarse sweep never crosses 0 dB}

# a fine sweep file of count points from low to high with the given phase
proc fine_file {name low high count phase} {
    set path [file join $::root build tests probe fine $name.txt]
    file mkdir [file dirname $path]
    set channel [open $path w]
    for {set index 0} {$index < $count} {incr index} {
        set f [expr {$low * ($high / $low) ** ($index / double($count - 1))}]
        puts $channel [format "%.8e %.8e %.8e %.8e" $f [expr {5.0 - $index}] $f $phase]
    }
    close $channel
    return $path
}

test window-points-turn {the fine phase is moved by whole turns onto the coarse phase} -body {
    set coarse [coarse_points 10 ""]
    set path [fine_file turn [lindex $coarse 9 0] [lindex $coarse 12 0] 16 260.0]
    format %.1f [lindex [probe::window_points $coarse 9 12 $path] 0 2]
} -result -100.0

test window-points-count {a fine sweep with a point too few fails} -body {
    set coarse [coarse_points 10 ""]
    probe::window_points $coarse 9 12 [fine_file short [lindex $coarse 9 0] [lindex $coarse 12 0] 15 -100.0]
} -returnCodes error -match glob -result {*short.txt: 15 points, not 16}

# the ends may lie 0.1 % from the coarse points, no further
test window-points-ends {ends 0.09 % off pass, ends 0.11 % off fail, low or high} -body {
    set coarse [coarse_points 10 ""]
    set low [lindex $coarse 9 0]
    set high [lindex $coarse 12 0]
    list [llength [probe::window_points $coarse 9 12 [fine_file near $low [expr {$high * 1.0009}] 16 -100.0]]] \
        [catch {probe::window_points $coarse 9 12 [fine_file far_high $low [expr {$high * 1.0011}] 16 -100.0]}] \
        [catch {probe::window_points $coarse 9 12 [fine_file far_low [expr {$low * 0.9989}] $high 16 -100.0]}]
} -result {16 1 1}

test window-points-span {a fine sweep over another decade fails} -body {
    set coarse [coarse_points 10 ""]
    probe::window_points $coarse 9 12 [fine_file other [lindex $coarse 10 0] [lindex $coarse 13 0] 16 -100.0]
} -returnCodes error -match glob -result {*other.txt runs from * Hz to * Hz, not from * Hz to * Hz}

test window-points-missing {a missing fine sweep fails} -body {
    probe::window_points [coarse_points 10 ""] 9 12 [file join $root build tests probe fine none.txt]
} -returnCodes error -match glob -result {no loop gain data at *}

cleanupTests
