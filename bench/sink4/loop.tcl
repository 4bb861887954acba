# tclsh bench/sink4/loop.tcl ?-sweep full?, run by signoff from the project's root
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

# the full sweep serves study/loop_sweep.tcl as the reference for the windowed one
set scheme windowed
if {$argv eq "-sweep full"} {
    set scheme full
} elseif {[llength $argv]} {
    fail "usage: tclsh bench/sink4/loop.tcl ?-sweep full?"
}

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
    if {[catch {probe::inject $devices $schematic $name $gate $source} broken]} {
        fail $broken
    }
    lassign $broken devices sensed
    dict set injections $name [string tolower $sensed]
}

# the starting guesses name inner nets as the schematic does, and the cell
# written here is flat
if {[catch {probe::slurp [file join $root bench sink4 state.inc] "starting guesses"} guesses]} {
    fail $guesses
}

set deck [open [file join $folder loop.sp] w]
puts $deck [probe::bench_deck "sink4 loop gain, each loop broken by an injection at a gate" \
    $header $guesses $ports $devices $vout $cload $load_ohm]
# the trim reads each output current through vo1 to vo4
puts $deck ".include [file join $root bench sink4 trim.inc]
.control"
set previous ""
foreach name [dict keys $injections] {
    if {$previous ne ""} {
        puts $deck "alter v.xdut.vprobe_$previous ac = 0"
    }
    puts $deck [probe::ac_lines $name "v(xdut.[dict get $injections $name])" "v(xdut.probe_$name)" $scheme]
    set previous $name
}
puts $deck "echo \"trim_steps_done = \$trim_steps\"
.endc
.end"
close $deck

cd $folder
# trim.inc names its own includes under $ROOT
if {[catch {probe::run loop.sp loop.log [list ROOT=$root]} lines]} {
    fail $lines
}
foreach line [probe::trim_lines $lines] {
    puts $line
}

set channel_margins {}
set points 0
foreach name [dict keys $injections] {
    if {[catch {probe::sweep_margins $name $scheme} result]} {
        fail "loop $name: $result"
    }
    lassign $result pm fc gm count
    incr points $count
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
puts "points = $points"
