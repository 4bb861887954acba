namespace eval probe {
    variable hold_henry 1e6
    variable hold_farad 1
}

proc probe::slurp {path what} {
    if {![file readable $path]} {
        error "no $what at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# spice reading

# logical lines of a netlist: continuations joined, comments and blank lines dropped
proc probe::read_lines {path} {
    set text [slurp $path netlist]
    set lines {}
    foreach line [split $text \n] {
        set line [string trim [regsub {[;$].*$} $line {}]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "$path: a continuation line with nothing before it"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

# {name ports lines} of every subcircuit, and the lines outside them
proc probe::subcircuits {lines} {
    set cells {}
    set outside {}
    set open ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set card [string tolower [lindex $words 0]]
        if {$card eq ".subckt"} {
            if {$open ne ""} {
                error "subcircuit [lindex $words 1] starts inside $open"
            }
            set open [string tolower [lindex $words 1]]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string match *=* $word]} {
                    error "subcircuit $open has parameters, which the probe does not expand"
                }
                lappend ports $word
            }
            dict set cells $open [dict create ports $ports lines {}]
        } elseif {[string match .ends* $card]} {
            if {$open eq ""} {
                error "an .ends with no subcircuit open"
            }
            set open ""
        } elseif {$open ne ""} {
            if {[string index $card 0] eq "."} {
                error "subcircuit $open holds a $card card, which the probe does not expand"
            }
            dict with cells $open {lappend lines $words}
        } else {
            lappend outside $words
        }
    }
    if {$open ne ""} {
        error "subcircuit $open has no .ends"
    }
    return [list $cells $outside]
}

# {nodes model parameters} of an element line; model is the cell an X line
# instantiates or the model of an M line, and empty for the other kinds
proc probe::Terminals {words} {
    set kind [string tolower [string index [lindex $words 0] 0]]
    set plain [lmap word [lrange $words 1 end] {
        if {[string match *=* $word]} break
        set word
    }]
    switch -- $kind {
        x {
            if {[llength $plain] < 2} {
                error "instance [lindex $words 0] names no cell"
            }
            set nodes [lrange $plain 0 end-1]
            set model [lindex $plain end]
        }
        m {
            set nodes [lrange $plain 0 3]
            set model [lindex $plain 4]
        }
        r - c - l - v - i - d {
            set nodes [lrange $plain 0 1]
            set model ""
        }
        g - e {
            set nodes [lrange $plain 0 3]
            set model ""
        }
        default {error "element [lindex $words 0] is of a kind the probe does not read"}
    }
    set skip [expr {[llength $nodes] + ($model eq "" ? 1 : 2)}]
    return [list $nodes $model [lrange $words $skip end]]
}

# flat device list of cell top: {name model nets parameters} each, with the
# nets inside an instance named PATH_NET as signoff names extracted nets
proc probe::flatten {cells top} {
    set top [string tolower $top]
    if {![dict exists $cells $top]} {
        error "the netlist has no subcircuit $top"
    }
    set map {}
    foreach port [dict get $cells $top ports] {
        dict set map [string tolower $port] $port
    }
    return [Expand $cells $top $map ""]
}

proc probe::Expand {cells cell map prefix} {
    set devices {}
    foreach words [dict get $cells $cell lines] {
        lassign [Terminals $words] nodes model parameters
        set nets [lmap node $nodes {
            set key [string tolower $node]
            if {$key eq "0"} {
                set node
            } elseif {[dict exists $map $key]} {
                dict get $map $key
            } else {
                expr {$prefix eq "" ? $node : "${prefix}_$node"}
            }
        }]
        set name [lindex $words 0]
        set path [expr {$prefix eq "" ? $name : "${prefix}_$name"}]
        set inner [string tolower $model]
        set kind [string tolower [string index $name 0]]
        if {$kind eq "x" && [dict exists $cells $inner]} {
            set ports [dict get $cells $inner ports]
            if {[llength $ports] != [llength $nets]} {
                error "$path gives [llength $nets] nets to $model, which has [llength $ports] ports"
            }
            if {[llength $parameters]} {
                error "$path passes parameters to $model, which the probe does not expand"
            }
            set inner_map {}
            foreach port $ports net $nets {
                dict set inner_map [string tolower $port] $net
            }
            lappend devices {*}[Expand $cells $inner $inner_map $path]
        } else {
            set flat [expr {$prefix eq "" ? $name : "[string index $name 0]$path"}]
            lappend devices [list $flat $model $nets $parameters]
        }
    }
    return $devices
}

# a deck's inner node names as they read in a flat cell: xdut.xa1.tail
# becomes xdut.xa1_tail
proc probe::flat_nodes {text instance} {
    set pattern "(?:^|\[^\\w.\])${instance}\\.((?:x\\w*\\.)+)"
    set start 0
    while {[regexp -nocase -indices -start $start $pattern $text -> chain]} {
        lassign $chain first last
        set text [string replace $text $first $last [string map {. _} [string range $text $first $last]]]
        set start [expr {$last + 1}]
    }
    return $text
}

# lines of an ngspice log that void the run: errors, interruptions and lost
# operating points. Singular-matrix warnings of the first iterations are not
# among them.
proc probe::log_errors {lines} {
    set found {}
    foreach line $lines {
        if {[regexp -nocase {^\s*error|simulation interrupted|timestep too small|no convergence|simulation\(s\) aborted} $line]} {
            lappend found $line
        }
    }
    return $found
}

# finding and breaking

# the net an extracted piece belongs to: NET__3 and NET__a_n5_20t7 are
# pieces of NET, whose own name never holds "__"
proc probe::base {net} {
    string tolower [regsub {__.*$} $net {}]
}

proc probe::mos {device} {
    lassign $device name model
    expr {[string match -nocase m* $name] || [regexp -nocase {^sg13_(hv|lv)_[np]mos$} $model]}
}

proc probe::multiplier {device} {
    set m 1
    foreach parameter [lindex $device 3] {
        if {[regexp -nocase {^m=(\d+)$} $parameter -> value]} {
            set m $value
        }
    }
    return $m
}

# indices of the MOS fingers whose gate is a piece of gate and whose source is a piece of source
proc probe::fingers {devices gate source} {
    set found {}
    set index 0
    foreach device $devices {
        if {[mos $device]} {
            lassign [lindex $device 2] drain_net gate_net source_net
            if {[base $gate_net] eq [string tolower $gate] && [base $source_net] eq [string tolower $source]} {
                lappend found $index
            }
        }
        incr index
    }
    return $found
}

proc probe::count {devices indices} {
    set total 0
    foreach index $indices {
        incr total [multiplier [lindex $devices $index]]
    }
    return $total
}

# moves the gates of the fingers onto the node probe and returns
# {devices sensed}, sensed being the piece the first finger's gate was on
proc probe::break_loop {devices indices probe expected} {
    set found [count $devices $indices]
    if {$found != $expected} {
        error "found $found fingers for $probe, and the schematic has $expected"
    }
    set sensed [lindex $devices [lindex $indices 0] 2 1]
    foreach index $indices {
        lset devices $index 2 1 $probe
    }
    return [list $devices $sensed]
}

# break_loop with the count of fingers the schematic has on gate and source
proc probe::move_gates {devices schematic gate source node} {
    set expected [count $schematic [fingers $schematic $gate $source]]
    if {$expected == 0} {
        error "the schematic has no finger on $gate with its source on $source"
    }
    break_loop $devices [fingers $devices $gate $source] $node $expected
}

# breaks a loop through a silent injection Vprobe_NAME; returns {devices sensed}
proc probe::inject {devices schematic name gate source} {
    lassign [move_gates $devices $schematic $gate $source probe_$name] devices sensed
    lappend devices [list Vprobe_$name "" [list probe_$name $sensed] [list dc 0 ac 0]]
    list $devices $sensed
}

# Moves the fingers' gates onto hold_NAME, which sits at the operating point
# of the piece they were on but carries none of its signal, and returns
# {devices held}. A source cannot hold the node, because the net's operating
# point moves with every step of the trim. Through 1 MH to the piece and 1 F
# to ground, the node follows the piece at DC and keeps 2.5e-10 of its
# signal at 10 Hz (resonance at 0.16 mHz).
proc probe::hold {devices schematic name gate source} {
    variable hold_henry
    variable hold_farad
    lassign [move_gates $devices $schematic $gate $source hold_$name] devices held
    lappend devices [list Lhold_$name "" [list $held hold_$name] $hold_henry] \
        [list Chold_$name "" [list hold_$name 0] $hold_farad]
    list $devices $held
}

proc probe::write_cell {name ports devices} {
    set lines [list ".subckt $name [join $ports]"]
    foreach device $devices {
        lassign $device device_name model nets parameters
        lappend lines [join [concat $device_name $nets $model $parameters]]
    }
    lappend lines .ends
    return [join $lines \n]\n
}

# model sections and conditions of a corner point, line by line as signoff
# writes them in its run decks
proc probe::corner_header {process res cap temp vdd} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set diodes [expr {$process in {ss ff} ? $process : "tt"}]
    list \
        ".lib $models/cornerMOSlv.lib mos_$process" \
        ".lib $models/cornerMOShv.lib mos_$process" \
        ".lib $models/cornerRES.lib res_$res" \
        ".lib $models/cornerCAP.lib cap_$cap" \
        ".lib $models/cornerHBT.lib hbt_typ" \
        ".lib $models/cornerDIO.lib dio_$diodes" \
        ".include $models/sg13g2_bondpad.lib" \
        ".temp $temp" \
        ".param vdd=$vdd"
}

# bench

# a deck of the flat sink up to its instance: guesses, cell, supplies, and
# every output held at vout through load_ohm with cload at the pin
proc probe::bench_deck {title header guesses ports devices vout cload load_ohm} {
    set lines [list $title ".include $header" ".option klu reltol=1e-4" [flat_nodes $guesses xdut] \
        [write_cell sink4 $ports $devices] "vdd vdd 0 {vdd}" "vref vref 0 1.2" "ven en 0 {vdd}"]
    foreach output {1 2 3 4} {
        lappend lines "vo$output source$output 0 [expr {$vout + 2e-3 * $load_ohm}]" \
            "rload$output source$output out$output $load_ohm" \
            "cload$output out$output 0 $cload"
    }
    lappend lines "xdut vdd 0 vref en out1 out2 out3 out4 sink4"
    join $lines \n
}

# control lines of one loop's AC run, its injection switched on
proc probe::ac_lines {name returned forward frequencies per_decade} {
    join [list "alter v.xdut.vprobe_$name ac = 1" \
        "ac dec $per_decade [join $frequencies]" \
        "let gain = -$returned / $forward" \
        "let gain_db = db(gain)" \
        "let gain_phase = 180 / pi * cph(gain)" \
        "wrdata loop_$name.txt gain_db gain_phase"] \n
}

# runs ngspice on deck in the current folder and returns the lines of its
# log; a failed run or an error after the trim's repeat fails
proc probe::run {deck log {variables {}}} {
    if {[catch {exec env {*}$variables ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed ($message), see [file normalize $log]"
    }
    set lines [split [slurp $log "ngspice log"] \n]
    set errors [log_errors $lines]
    if {[llength $errors]} {
        error "ngspice: [lindex $errors 0]"
    }
    return $lines
}

# the trim's figures as the log prints them
proc probe::trim_lines {lines} {
    lsearch -all -inline -regexp $lines {^(vref_trim_v|trim_steps) = }
}

# {pm fc gm} of loop data that must hold exactly count points
proc probe::loop_margins {path count} {
    set points [read_loop $path]
    if {[llength $points] != $count} {
        error "[llength $points] points, not $count"
    }
    margins $points
}

# margins

# frequency, gain in dB and continuous phase in degrees of a loop gain, in
# rising frequency; returns {pm fc gm} with gm the attenuation in dB where
# the phase reaches -180 degrees, or at the last point if it never does
proc probe::margins {points} {
    if {[llength $points] < 2} {
        error "the loop gain has [llength $points] points"
    }
    foreach point $points {
        if {[llength $point] != 3} {
            error "a loop gain point is {$point}"
        }
        foreach value $point {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "a loop gain point is {$point}"
            }
        }
    }
    set first_phase [lindex $points 0 2]
    if {abs($first_phase) > 90} {
        error "the loop gain starts at [format %.1f $first_phase] degrees, so the feedback is positive"
    }
    set crossings {}
    set below {}
    foreach previous [lrange $points 0 end-1] next [lrange $points 1 end] {
        lassign $previous f0 g0 p0
        lassign $next f1 g1 p1
        if {($g0 >= 0) != ($g1 >= 0)} {
            set share [expr {double($g0) / ($g0 - $g1)}]
            set f [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
            lappend crossings [list $f [expr {$p0 + $share * ($p1 - $p0)}]]
        }
        if {$below eq "" && $p0 > -180 && $p1 <= -180} {
            set share [expr {($p0 + 180.0) / ($p0 - $p1)}]
            set below [expr {-($g0 + $share * ($g1 - $g0))}]
        }
    }
    if {[llength $crossings] != 1} {
        error "the loop gain crosses 0 dB [llength $crossings] times"
    }
    lassign [lindex $crossings 0] fc phase
    if {$below eq ""} {
        set below [expr {-[lindex $points end 1]}]
    }
    return [list [expr {180 + $phase}] $fc $below]
}

# the least of the margins given as name value pairs, and its name
proc probe::worst {margins} {
    set least ""
    foreach {name value} $margins {
        if {$least eq "" || $value < [lindex $least 1]} {
            set least [list $name $value]
        }
    }
    if {$least eq ""} {
        error "no margin to choose from"
    }
    return $least
}

# rows of numbers written by ngspice's wrdata: frequency, dB, frequency, phase
proc probe::read_loop {path} {
    set text [slurp $path "loop gain data"]
    set points {}
    foreach line [split [string trim $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4} {
            error "$path: a line of loop gain data is \"$line\""
        }
        lassign $words f db f_again phase
        lappend points [list $f $db $phase]
    }
    return $points
}

# a check run after signoff: main takes the signoff folder, build/signoff/sink4
# unless argv gives one, and any error ends the run with status 1
proc probe::main {label main argv} {
    if {![info exists ::env(PDK_ROOT)]} {
        puts stderr "$label: PDK_ROOT is not set"
        exit 1
    }
    set signoff [expr {[llength $argv] ? [lindex $argv 0] : "build/signoff/sink4"}]
    if {[catch {$main $signoff} message]} {
        puts stderr "$label: FAIL: $message"
        exit 1
    }
}
