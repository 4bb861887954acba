# tclsh bench/sink4/loop_second.tcl [signoff folder], from the project's root;
# the folder is build/signoff/sink4 unless given

namespace eval second {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable runs [file join $root build loop_second]
    variable tolerance 2.0
    variable points {{tt 27 3.3} {ff -40 3.6}}
    variable passives {tt typ ff bcs}
    variable vout 1.0
    variable cload 10p
    variable load_ohm 100
}

source [file join $second::root bench sink4 probe.tcl]

proc second::point_name {point} {
    lassign $point process temp vdd
    return "$process, $temp C, $vdd V"
}

# model sections and conditions of a point, as signoff's run decks give them
proc second::header {point} {
    variable passives
    lassign $point process temp vdd
    if {![dict exists $passives $process]} {
        error "no model sections for process $process"
    }
    set passive [dict get $passives $process]
    join [concat [list "* [point_name $point]"] [probe::corner_header $process $passive $passive $temp $vdd]] \n
}

# Channel 1 is broken twice: at its cascode's gates (a1), and at xa1's
# inverting input (a1_inm) with the non-inverting input held (a1_inp).
# Returns {devices gate drain reference}, the pieces each break sensed.
proc second::break_channel {devices schematic} {
    lassign [probe::inject $devices $schematic a1 G1 D1] devices gate
    lassign [probe::inject $devices $schematic a1_inm D1 xa1_tail] devices drain
    lassign [probe::hold $devices $schematic a1_inp XR xa1_tail] devices reference
    list $devices {*}[lmap piece [list $gate $drain $reference] {string tolower $piece}]
}

# The cascode break needs xa1's non-inverting input on XR, so the hold is
# shorted for its run (1 fH, 1e-24 F) and restored for the input break.
proc second::control {gate drain reference} {
    set inductor l.xdut.lhold_a1_inp
    set capacitor c.xdut.chold_a1_inp
    join [list \
        "alter $inductor = 1e-15" \
        "alter $capacitor = 1e-24" \
        [probe::ac_lines a1 "v(xdut.$gate)" "v(xdut.probe_a1)"] \
        "alter v.xdut.vprobe_a1 ac = 0" \
        "alter $inductor = $probe::hold_henry" \
        "alter $capacitor = $probe::hold_farad" \
        [probe::ac_lines a1_inm "(v(xdut.$drain) - v(xdut.$reference))" \
            "(v(xdut.probe_a1_inm) - v(xdut.hold_a1_inp))"]] \n
}

# both readings of one point in its own folder: {vref cascode input}, each
# reading {pm fc gm}
proc second::measure {point devices ports pieces guesses} {
    variable root
    variable runs
    variable vout
    variable cload
    variable load_ohm
    lassign $point process temp vdd
    set folder [file join $runs ${process}_${temp}_$vdd]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $folder .spiceinit]
    set channel [open [file join $folder header.spice] w]
    puts $channel [header $point]
    close $channel

    set deck [open [file join $folder loop.sp] w]
    puts $deck [probe::bench_deck "sink4 channel 1 loop gain, broken at its cascode and at its amplifier's inputs" \
        [file join $folder header.spice] $guesses $ports $devices $vout $cload $load_ohm]
    puts $deck ".control
set num_threads=1
.endc
.include [file join $root bench sink4 trim.inc]
.control
[control {*}$pieces]
.endc
.end"
    close $deck

    set here [pwd]
    cd $folder
    set status [catch {
        set lines [probe::run loop.sp loop.log [list PDK=ihp-sg13g2 ROOT=$root]]
        set vref ""
        foreach line $lines {
            regexp {^vref_trim_v = (\S+)$} $line -> vref
        }
        if {![string is double -strict $vref]} {
            error "no trimmed VREF in [file join $folder loop.log]"
        }
        set readings [list $vref]
        foreach {name what} {a1 "cascode break" a1_inm "input break"} {
            if {[catch {probe::sweep_margins $name} result]} {
                error "$what: $result"
            }
            lappend readings [lrange $result 0 2]
        }
        set readings
    } result]
    cd $here
    if {$status} {
        error $result
    }
    return $result
}

# difference of the two margins, or an error naming the point
proc second::compare {point cascode input} {
    variable tolerance
    set difference [expr {$input - $cascode}]
    if {abs($difference) > $tolerance} {
        error [format "%s: cascode break %.2f deg, input break %.2f deg, %.2f deg apart, more than %s" \
            [point_name $point] $cascode $input $difference $tolerance]
    }
    return $difference
}

proc second::main {signoff} {
    variable root
    variable points
    variable tolerance
    set netlist [file join $signoff netlists sink4.spice]
    lassign [probe::subcircuits [probe::read_lines $netlist]] cells
    set devices [probe::flatten $cells sink4]
    set ports [dict get $cells sink4 ports]
    lassign [probe::subcircuits [probe::read_lines [file join $root build spice sink4.spice]]] schematic_cells
    set schematic [probe::flatten $schematic_cells sink4]
    lassign [break_channel $devices $schematic] devices gate drain reference
    set guesses [probe::slurp [file join $root bench sink4 state.inc] "starting guesses"]

    puts "channel 1 loop of $netlist, broken at the cascode and at the inputs, limit $tolerance deg"
    puts "input break: gates on $drain and $reference, returned v($drain) - v($reference)"
    puts [format "%-18s %8s %9s %10s %9s %10s %10s" point "VREF (V)" "cascode" "fc (Hz)" "input" "fc (Hz)" "difference"]
    set failed {}
    foreach point $points {
        if {[catch {
            lassign [measure $point $devices $ports [list $gate $drain $reference] $guesses] vref cascode input
            lassign $cascode cascode_pm cascode_fc
            lassign $input input_pm input_fc
            puts [format "%-18s %8.4f %7.2f deg %10.4g %5.2f deg %10.4g %6.2f deg" [point_name $point] $vref \
                $cascode_pm $cascode_fc $input_pm $input_fc [expr {$input_pm - $cascode_pm}]]
            compare $point $cascode_pm $input_pm
        } message]} {
            if {![string match "[point_name $point]:*" $message]} {
                set message "[point_name $point]: $message"
            }
            lappend failed $message
        }
    }
    if {[llength $failed]} {
        error [join $failed \n]
    }
    puts "loop-second: pass"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    probe::main loop-second second::main $argv
}
