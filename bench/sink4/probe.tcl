namespace eval probe {
    variable hold_henry 1e6
    variable hold_farad 1
    variable band {10 1e9}
    variable coarse_per_decade 3
    variable fine_per_decade 15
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

# control lines of one loop's AC runs, its injection switched on. The full
# scheme sweeps the band at the fine density. The windowed scheme sweeps it
# coarsely, then once more at the fine density over a decade about the first
# 0 dB crossing, stretched to a decade about the first fall to -180 degrees
# where there is one, so that both margins are read from points within
# 0.01 % of the full sweep's. Every AC analysis solves its own operating point, worth about
# 26 points of the extracted sink, so one fine sweep serves both margins.
# ngspice rounds the fine sweep's ends to six digits and drops a point when
# the span rounds short, so the end is passed 0.01 % high.
proc probe::ac_lines {name returned forward {scheme windowed}} {
    variable band
    variable coarse_per_decade
    variable fine_per_decade
    set lines [list "alter v.xdut.vprobe_$name ac = 1"]
    if {$scheme eq "full"} {
        lappend lines "ac dec $fine_per_decade [join $band]" {*}[gain_lines $returned $forward] \
            "wrdata loop_$name.txt gain_db gain_phase"
        return [join $lines \n]
    }
    if {$scheme ne "windowed"} {
        error "no sweep scheme $scheme"
    }
    set offset [expr {($coarse_per_decade - 1) / 2}]
    lappend lines "ac dec $coarse_per_decade [join $band]" {*}[gain_lines $returned $forward] \
        "wrdata loop_${name}_coarse.txt gain_db gain_phase" \
        "set window_plot = \$curplot" \
        "setplot new" \
        "let window_count = length({\$window_plot}.gain_db)" \
        "let window_steps = vector(window_count - 1)" \
        "let window_side = {\$window_plot}.gain_db ge 0" \
        "let window_changed = window_side\[0,window_count - 2\] ne window_side\[1,window_count - 1\]" \
        "let window_gain = vecmin(window_steps + 1e9 * (1 - window_changed))" \
        "let window_side = {\$window_plot}.gain_phase gt -180" \
        "let window_changed = window_side\[0,window_count - 2\] * (1 - window_side\[1,window_count - 1\])" \
        "let window_phase = vecmin(window_steps + 1e9 * (1 - window_changed))" \
        "set window_low = 0" \
        "if window_gain < 1e9" \
        "  let window_first = window_gain - $offset" \
        "  let window_last = window_first + $coarse_per_decade" \
        "  if window_phase < 1e9" \
        "    if window_phase - $offset < window_first" \
        "      let window_first = window_phase - $offset" \
        "    end" \
        "    if window_phase - $offset + $coarse_per_decade > window_last" \
        "      let window_last = window_phase - $offset + $coarse_per_decade" \
        "    end" \
        "  end" \
        "  if window_first < 0" \
        "    let window_last = window_last - window_first" \
        "    let window_first = 0" \
        "  end" \
        "  if window_last > window_count - 1" \
        "    let window_first = window_first - (window_last - window_count + 1)" \
        "    let window_last = window_count - 1" \
        "  end" \
        "  if window_first < 0" \
        "    let window_first = 0" \
        "  end" \
        "  let window_low = real({\$window_plot}.frequency\[window_first\])" \
        "  let window_high = 1.0001 * real({\$window_plot}.frequency\[window_last\])" \
        "  set window_low = \"\$&window_low\"" \
        "  set window_high = \"\$&window_high\"" \
        "end" \
        "setplot \$window_plot" \
        "if \$window_low > 0" \
        "  ac dec $fine_per_decade \$window_low \$window_high" \
        {*}[lmap line [gain_lines $returned $forward] {string cat "  " $line}] \
        "  wrdata loop_${name}_fine.txt gain_db gain_phase" \
        "end"
    join $lines \n
}

proc probe::gain_lines {returned forward} {
    list "let gain = -$returned / $forward" \
        "let gain_db = db(gain)" \
        "let gain_phase = 180 / pi * cph(gain)"
}

# runs ngspice on deck in the current folder and returns the lines of its
# log; a failed run or any error in the log fails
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

# points a sweep of per_decade a decade holds from low to high
proc probe::sweep_count {low high per_decade} {
    expr {round($per_decade * log10(double($high) / $low)) + 1}
}

# {pm fc gm points} of loop NAME's data in the current folder, as
# probe::ac_lines wrote it in its scheme
proc probe::sweep_margins {name {scheme windowed}} {
    variable band
    variable coarse_per_decade
    variable fine_per_decade
    if {$scheme eq "full"} {
        set count [sweep_count {*}$band $fine_per_decade]
        return [list {*}[loop_margins loop_$name.txt $count] $count]
    }
    set coarse [read_loop loop_${name}_coarse.txt]
    set count [sweep_count {*}$band $coarse_per_decade]
    if {[llength $coarse] != $count} {
        error "coarse sweep: [llength $coarse] points, not $count"
    }
    lassign [margins $coarse] - - coarse_gm
    lassign [window $coarse] first last phase_found
    set fine [window_points $coarse $first $last loop_${name}_fine.txt]
    lassign [crossings $fine] fc phase
    if {$phase_found} {
        set gm [below $fine]
        if {$gm eq ""} {
            error "the fine sweep about the coarse sweep's -180 degree crossing never reaches -180 degrees"
        }
    } else {
        set gm $coarse_gm
    }
    list [expr {180 + $phase}] $fc $gm [expr {$count + [llength $fine]}]
}

# The coarse indices {first last phase_found} that the fine sweep spans: a
# decade about the first step where the gain crosses 0 dB, stretched to a
# decade about the first step where the phase falls to -180 degrees if there
# is one, and moved inside the band. This is the rule of probe::ac_lines.
proc probe::window {points} {
    variable coarse_per_decade
    set offset [expr {($coarse_per_decade - 1) / 2}]
    set gain_step ""
    set phase_step ""
    set index 0
    foreach previous [lrange $points 0 end-1] next [lrange $points 1 end] {
        lassign $previous - g0 p0
        lassign $next - g1 p1
        if {$gain_step eq "" && ($g0 >= 0) != ($g1 >= 0)} {
            set gain_step $index
        }
        if {$phase_step eq "" && $p0 > -180 && $p1 <= -180} {
            set phase_step $index
        }
        incr index
    }
    if {$gain_step eq ""} {
        error "the coarse sweep never crosses 0 dB"
    }
    set first [expr {$gain_step - $offset}]
    set last [expr {$first + $coarse_per_decade}]
    if {$phase_step ne ""} {
        set first [expr {min($first, $phase_step - $offset)}]
        set last [expr {max($last, $phase_step - $offset + $coarse_per_decade)}]
    }
    if {$first < 0} {
        set last [expr {$last - $first}]
        set first 0
    }
    set end [expr {[llength $points] - 1}]
    if {$last > $end} {
        set first [expr {max($first - ($last - $end), 0)}]
        set last $end
    }
    list $first $last [expr {$phase_step ne ""}]
}

# The fine sweep's points, which must run from coarse point first to coarse
# point last at the fine density, with their phase shifted by whole turns
# onto the coarse sweep's continuous phase at the first point.
proc probe::window_points {coarse first last path} {
    variable coarse_per_decade
    variable fine_per_decade
    set points [read_loop $path]
    set count [expr {($last - $first) * $fine_per_decade / $coarse_per_decade + 1}]
    if {[llength $points] != $count} {
        error "$path: [llength $points] points, not $count"
    }
    set low [lindex $coarse $first 0]
    set high [lindex $coarse $last 0]
    if {abs([lindex $points 0 0] / $low - 1) > 1e-3 || abs([lindex $points end 0] / $high - 1) > 1e-3} {
        error "$path runs from [lindex $points 0 0] Hz to [lindex $points end 0] Hz, not from $low Hz to $high Hz"
    }
    set turns [expr {round(([lindex $coarse $first 2] - [lindex $points 0 2]) / 360.0)}]
    lmap point $points {
        lassign $point f db phase
        list $f $db [expr {$phase + 360 * $turns}]
    }
}

# margins

# frequency, gain in dB and continuous phase in degrees of a loop gain, in
# rising frequency; returns {pm fc gm} with gm the attenuation in dB where
# the phase reaches -180 degrees, or at the last point if it never does
proc probe::margins {points} {
    check_points $points
    set first_phase [lindex $points 0 2]
    if {abs($first_phase) > 90} {
        error "the loop gain starts at [format %.1f $first_phase] degrees, so the feedback is positive"
    }
    lassign [crossings $points] fc phase
    set gm [below $points]
    if {$gm eq ""} {
        set gm [expr {-[lindex $points end 1]}]
    }
    return [list [expr {180 + $phase}] $fc $gm]
}

proc probe::check_points {points} {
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
}

# {fc phase} of every 0 dB crossing, interpolated in log frequency
proc probe::all_crossings {points} {
    check_points $points
    set crossings {}
    foreach previous [lrange $points 0 end-1] next [lrange $points 1 end] {
        lassign $previous f0 g0 p0
        lassign $next f1 g1 p1
        if {($g0 >= 0) != ($g1 >= 0)} {
            set share [expr {double($g0) / ($g0 - $g1)}]
            set f [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
            lappend crossings [list $f [expr {$p0 + $share * ($p1 - $p0)}]]
        }
    }
    return $crossings
}

# {fc phase} of the one 0 dB crossing
proc probe::crossings {points} {
    set crossings [all_crossings $points]
    if {[llength $crossings] != 1} {
        error "the loop gain crosses 0 dB [llength $crossings] times"
    }
    lindex $crossings 0
}

# the attenuation in dB where the phase first falls to -180 degrees, or ""
proc probe::below {points} {
    check_points $points
    foreach previous [lrange $points 0 end-1] next [lrange $points 1 end] {
        lassign $previous f0 g0 p0
        lassign $next f1 g1 p1
        if {$p0 > -180 && $p1 <= -180} {
            set share [expr {($p0 + 180.0) / ($p0 - $p1)}]
            return [expr {-($g0 + $share * ($g1 - $g0))}]
        }
    }
    return ""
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
