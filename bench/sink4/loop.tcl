# tclsh bench/sink4/loop.tcl, run by signoff from the project's root
source [file join [file dirname [file normalize [info script]]] probe.tcl]

proc fail {message} {
    puts stderr "loop: $message"
    exit 1
}

proc setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        fail "SIGNOFF_$name is not set"
    }
    return $::env(SIGNOFF_$name)
}

set load_ohm 100
set frequencies {10 1e9}
set per_decade 15

set root [pwd]
set folder [setting DIR]

# A channel row's run sets the load and probes the four channel loops; a
# reference row's run sets none, loads every output at 1 V and 10 pF and
# probes the reference loop alone. Loops are {name gate source}.
if {[info exists ::env(SIGNOFF_VOUT)] || [info exists ::env(SIGNOFF_CLOAD)]} {
    set vout [setting VOUT]
    set cload [setting CLOAD]
    set figure pm_channel_deg
    # Each channel loop is broken at its cascode's gates. The array's source
    # strap and the substrate carry a channel's current back to the
    # divider's low end and so to XR, which closes the loop a second time
    # through the amplifier's other input; a break after the amplifier sees
    # both paths, one at its sensing input only the first.
    set loops {
        a1 G1 D1
        a2 G2 D2
        a3 G3 D3
        a4 G4 D4
    }
} else {
    set vout 1.0
    set cload 10p
    set figure pm_reference_deg
    set loops {ar XR xar_tail}
}
set header [setting HEADER]
set netlist [setting NETLIST]

if {[catch {
    lassign [probe::subcircuits [probe::read_lines $netlist]] cells
    set devices [probe::flatten $cells sink4]
    set ports [dict get $cells sink4 ports]
    lassign [probe::subcircuits [probe::read_lines [file join $root build spice sink4.spice]]] schematic_cells
    set schematic [probe::flatten $schematic_cells sink4]
} problem]} {
    fail $problem
}

# break every loop with its own injection, each silent until its AC run
set injections {}
foreach {name gate source} $loops {
    set expected [probe::count $schematic [probe::fingers $schematic $gate $source]]
    if {$expected == 0} {
        fail "the schematic has no finger on $gate with its source on $source"
    }
    if {[catch {probe::break_loop $devices [probe::fingers $devices $gate $source] probe_$name $expected} broken]} {
        fail $broken
    }
    lassign $broken devices sensed
    lappend devices [list Vprobe_$name "" [list probe_$name $sensed] [list dc 0 ac 0]]
    dict set injections $name [string tolower $sensed]
}

# the starting guesses name inner nets as the schematic does, and the cell
# written here is flat
if {[catch {probe::slurp [file join $root bench sink4 state.inc] "starting guesses"} guesses]} {
    fail $guesses
}

set deck [open [file join $folder loop.sp] w]
puts $deck "sink4 loop gain, each loop broken by an injection at a gate
.include $header
.option klu
[probe::flat_nodes $guesses xdut]
[probe::write_cell sink4 $ports $devices]
vdd vdd 0 {vdd}
vref vref 0 1.2
ven en 0 {vdd}"
foreach output {1 2 3 4} {
    puts $deck "vo$output source$output 0 [expr {$vout + 2e-3 * $load_ohm}]"
    puts $deck "rload$output source$output out$output $load_ohm"
    puts $deck "cload$output out$output 0 $cload"
    # the trim reads each output current through vo1 to vo4
}
puts $deck "xdut vdd 0 vref en out1 out2 out3 out4 sink4
.include [file join $root bench sink4 trim.inc]
.control"
set previous ""
foreach name [dict keys $injections] {
    if {$previous ne ""} {
        puts $deck "alter v.xdut.vprobe_$previous ac = 0"
    }
    puts $deck "alter v.xdut.vprobe_$name ac = 1
ac dec $per_decade [join $frequencies]
let gain = -v(xdut.[dict get $injections $name]) / v(xdut.probe_$name)
let gain_db = db(gain)
let gain_phase = 180 / pi * cph(gain)
wrdata loop_$name.txt gain_db gain_phase"
    set previous $name
}
puts $deck "echo \"trim_steps_done = \$trim_steps\"
.endc
.end"
close $deck

cd $folder
# trim.inc names its own includes under $ROOT
set status [catch {exec env ROOT=$root ngspice -b loop.sp > loop.log 2>@1} message]
if {$status} {
    fail "ngspice failed ($message), see [file join $folder loop.log]"
}
set channel [open loop.log]
set log [read $channel]
close $channel
set lines [split $log \n]
set errors [probe::log_errors $lines]
if {[llength $errors]} {
    fail "ngspice: [lindex $errors 0]"
}
foreach line $lines {
    if {[regexp {^(vref_trim_v|trim_steps|trim_solver|trim_tries) = } $line]} {
        puts $line
    }
}

set channel_margins {}
foreach name [dict keys $injections] {
    if {[catch {
        set points [probe::read_loop loop_$name.txt]
        if {[llength $points] != $per_decade * 8 + 1} {
            error "[llength $points] points, not [expr {$per_decade * 8 + 1}]"
        }
        probe::margins $points
    } result]} {
        fail "loop $name: $result"
    }
    lassign $result pm fc gm
    puts [format "pm_%s_deg = %.2f" $name $pm]
    puts [format "fc_%s_hz = %.4g" $name $fc]
    puts [format "gm_%s_db = %.2f" $name $gm]
    if {$name eq "ar"} {
        set reference $pm
    } else {
        lappend channel_margins $name $pm
    }
}
if {$figure eq "pm_channel_deg"} {
    lassign [probe::worst $channel_margins] worst_name worst_pm
    puts [format "pm_channel_deg = %.2f" $worst_pm]
    puts "worst channel loop: $worst_name"
} else {
    puts [format "pm_reference_deg = %.2f" $reference]
}
puts "vout = $vout"
puts "cload_f = [string map {p e-12 n e-9} $cload]"
puts "runs = 1"
puts "points = [expr {[llength $loops] / 3 * ($per_decade * 8 + 1)}]"
