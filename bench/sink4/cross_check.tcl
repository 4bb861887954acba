# tclsh bench/sink4/cross_check.tcl [signoff folder], from the project's root;
# the folder is build/signoff/sink4 unless given

namespace eval cross {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable runs [file join $root build cross_check]
    variable tolerance 0.1
    variable target 2e-3
    variable corners {{tt 27 3.3} {ss -40 2.7} {ff 125 3.6}}
    variable passives {tt typ ss wcs ff bcs}
}

source [file join $cross::root bench sink4 probe.tcl]

# design ratio

# RSET is 8 units in parallel and RDIV 24 in series, tapped 4 units up
# (k = 4/24). Of the VREF pin current, IREF feeds the mirror and IDIV the
# divider, with IDIV/IREF = RSET / ((1 - k) RDIV).
proc cross::design_ratio {{mirror 16} {set_units 8} {divider_units 24} {tap_units 4}} {
    set rset [expr {1.0 / $set_units}]
    set rdiv [expr {double($divider_units)}]
    set k [expr {double($tap_units) / $divider_units}]
    set divided [expr {$rset / ((1.0 - $k) * $rdiv)}]
    expr {$mirror / (1.0 + $divided)}
}

proc cross::ratio_error {mean reference ratio} {
    if {$reference <= 0} {
        error "VREF pin current of $reference A at the crossing"
    }
    expr {100.0 * ($mean / ($ratio * $reference) - 1.0)}
}

# interpolation

# rows of {vref mean reference}; returns {vref reference} where the mean
# current passes target
proc cross::crossing {rows target} {
    if {[llength $rows] < 2} {
        error "the sweep has [llength $rows] points"
    }
    set previous {}
    foreach row $rows {
        lassign $row vref mean reference
        if {$previous ne ""} {
            lassign $previous vref0 mean0 reference0
            if {$mean <= $mean0} {
                error "the mean current does not rise with VREF between $vref0 V and $vref V"
            }
            if {$mean0 <= $target && $target <= $mean} {
                set fraction [expr {($target - $mean0) / ($mean - $mean0)}]
                return [list \
                    [expr {$vref0 + $fraction * ($vref - $vref0)}] \
                    [expr {$reference0 + $fraction * ($reference - $reference0)}]]
            }
        }
        set previous $row
    }
    set low [lindex $rows 0 1]
    set high [lindex $rows end 1]
    error [format "%.4f mA lies outside the sweep's %.4f mA to %.4f mA" \
        [expr {$target * 1e3}] [expr {$low * 1e3}] [expr {$high * 1e3}]]
}

# reading

# ngspice wrdata columns: VREF, then i(vout1) to i(vout4) and i(vref), each
# negative while the sink draws current from its pins
proc cross::read_sweep {path} {
    set lines [split [string trim [probe::slurp $path sweep]] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set wanted {v-sweep i(vout1) i(vout2) i(vout3) i(vout4) i(vref)}
    if {[string tolower $names] ne $wanted} {
        error "$path: columns $names, not $wanted"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != 6} {
            error "$path: unparsed line '$line'"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "$path: unparsed line '$line'"
            }
        }
        lassign $values vref current1 current2 current3 current4 pin
        set mean [expr {-($current1 + $current2 + $current3 + $current4) / 4.0}]
        lappend rows [list $vref $mean [expr {-$pin}]]
    }
    return $rows
}

# ratio_error figures of the extracted netlist, by point ("tt temp=27 vdd=3.3")
proc cross::read_figures {path} {
    set lines [split [string trim [probe::slurp $path report]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header '[lindex $lines 0]'"
    }
    set figures {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[lindex $fields 0] ne "ratio_error"} {
            continue
        }
        if {[llength $fields] != 5} {
            error "$path: unparsed line '$line'"
        }
        lassign $fields row where value unit netlist
        if {$netlist ne "layout"} {
            continue
        }
        parse_point $where
        if {![string is double -strict $value] || $unit ne "%"} {
            error "$path: garbled ratio_error figure '$value $unit' at $where"
        }
        if {[dict exists $figures $where]} {
            error "$path: two ratio_error figures at $where"
        }
        dict set figures $where $value
    }
    if {![dict size $figures]} {
        error "$path: no ratio_error figure of the extracted netlist"
    }
    return $figures
}

proc cross::worst {figures} {
    set worst {}
    dict for {where value} $figures {
        if {$worst eq "" || abs($value) > abs([dict get $figures $worst])} {
            set worst $where
        }
    }
    return $worst
}

proc cross::parse_point {point} {
    if {![regexp {^(\S+) temp=(\S+) vdd=(\S+)$} $point -> process temp vdd]
            || ![string is double -strict $temp] || ![string is double -strict $vdd]} {
        error "unparsed point '$point'"
    }
    list $process $temp $vdd
}

# a point is named as the report names it, which may write -40 as -40.0
proc cross::find_point {figures process temp vdd} {
    foreach where [dict keys $figures] {
        lassign [parse_point $where] other_process other_temp other_vdd
        if {$other_process eq $process && $other_temp == $temp && $other_vdd == $vdd} {
            return $where
        }
    }
    error "no ratio_error figure at $process temp=$temp vdd=$vdd in the report"
}

# the three corners' own points and the worst one, each once
proc cross::points {figures} {
    variable corners
    set points [lmap corner $corners {find_point $figures {*}$corner}]
    set worst [worst $figures]
    if {$worst ni $points} {
        lappend points $worst
    }
    return $points
}

proc cross::folder_name {point} {
    string map {" " _ = _} $point
}

# deck

# model sections and conditions of a point, as signoff's run decks give them
proc cross::header {point} {
    variable passives
    lassign [parse_point $point] process temp vdd
    if {![dict exists $passives $process]} {
        error "no model sections for process $process at $point"
    }
    set passive [dict get $passives $process]
    probe::corner_header $process $passive $passive $temp $vdd
}

# every line of the header must stand in the run deck signoff wrote for the point
proc cross::same_conditions {header deck} {
    set lines [lmap line [split [probe::slurp $deck "run deck"] \n] {string trim $line}]
    foreach line $header {
        if {$line ni $lines} {
            error "$deck lacks '$line', so the cross-check would not run at its conditions"
        }
    }
}

# the cells a run simulated are the netlist behind a comment line or two
proc cross::same_netlist {netlist cells} {
    set texts [lmap path [list $netlist $cells] what {netlist "run's cells"} {
        regsub {^(\*[^\n]*\n)*} [probe::slurp $path $what] {}
    }]
    if {[lindex $texts 0] ne [lindex $texts 1]} {
        error "$cells is not $netlist, so the figures come from another extraction"
    }
}

# one DC sweep in its own folder; returns the rows of read_sweep
proc cross::sweep {folder header netlist flat} {
    variable root
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $folder .spiceinit]

    set guesses [probe::slurp [file join $root bench sink4 state.inc] "starting guesses"]
    # the extracted netlist is flat, so xdut.xa1.tail there is xdut.xa1_tail
    if {$flat} {
        set guesses [probe::flat_nodes $guesses xdut]
    }
    set channel [open [file join $folder state.inc] w]
    puts -nonewline $channel $guesses
    close $channel

    set lines [split [probe::slurp [file join $root bench sink4 cross_check.sp] deck] \n]
    set head [concat $header [list ".include [file normalize $netlist]"]]
    set channel [open [file join $folder cross_check.sp] w]
    puts $channel [join [linsert $lines 1 {*}$head] \n]
    close $channel

    set here [pwd]
    cd $folder
    set status [catch {
        exec env PDK=ihp-sg13g2 ROOT=$root ngspice -b cross_check.sp >& run.log
    } message]
    cd $here
    set log [file join $folder run.log]
    if {$status} {
        set tail [lrange [split [string trim [probe::slurp $log log]] \n] end-4 end]
        error "ngspice failed in $folder: [join $tail { / }]"
    }
    set printed [regexp -inline -line {^sweep_points = (\d+)$} [probe::slurp $log log]]
    set rows [read_sweep [file join $folder sweep.txt]]
    if {![llength $printed] || [lindex $printed 1] != [llength $rows]} {
        error "$folder: the sweep file does not hold the points ngspice reported"
    }
    return $rows
}

# figure of one netlist at one point: {vref ratio_error}
proc cross::measure {folder header netlist flat} {
    variable target
    lassign [crossing [sweep $folder $header $netlist $flat] $target] vref reference
    list $vref [ratio_error $target $reference [design_ratio]]
}

# difference of the two figures in points, or an error naming the point
proc cross::compare {point ours theirs} {
    variable tolerance
    set difference [expr {$ours - $theirs}]
    if {abs($difference) > $tolerance} {
        error [format "%s: extracted %.4f %%, compliance %.4f %%, %.4f point apart, more than %s" \
            $point $ours $theirs $difference $tolerance]
    }
    return $difference
}

# check

proc cross::main {signoff {schematic ""}} {
    variable root
    variable runs
    variable tolerance
    if {$schematic eq ""} {
        set schematic [file join $root build spice sink4.spice]
    }
    set netlist [file join $signoff netlists sink4.spice]
    foreach {path what} [list $netlist "extracted netlist" $schematic "schematic netlist"] {
        set text [probe::slurp $path $what]
        if {![regexp -nocase -line {^\.subckt\s+sink4\s+VDD\s+VSS\s+VREF\s+EN\s+OUT1\s+OUT2\s+OUT3\s+OUT4\s*$} $text]} {
            error "$path: no subckt sink4 with ports VDD VSS VREF EN OUT1 OUT2 OUT3 OUT4"
        }
    }
    set figures [read_figures [file join $signoff spec values.csv]]
    set points [points $figures]
    set worst [worst $figures]

    puts [format "ratio cross-check of %s, N = %.4f, tolerance %s point" $signoff [design_ratio] $tolerance]
    puts [format "%-24s %8s %10s %11s %11s %10s" point "VREF (V)" extracted compliance difference schematic]
    set failed {}
    foreach point $points {
        set name [folder_name $point]
        set header [header $point]
        set run [file join $signoff spec compliance $name]
        same_conditions $header [file join $run run.sp]
        same_netlist $netlist [file join $run cells.spice]
        set folder [file join $runs $name]
        lassign [measure [file join $folder extracted] $header $netlist 1] vref ours
        lassign [measure [file join $folder schematic] $header $schematic 0] -> wiring
        set theirs [dict get $figures $point]
        set label [expr {$point eq $worst ? "$point *" : $point}]
        puts [format "%-24s %8.4f %9.4f%% %10.4f%% %11.4f %9.4f%%" \
            $label $vref $ours $theirs [expr {$ours - $theirs}] $wiring]
        if {[catch {compare $point $ours $theirs} message]} {
            lappend failed $message
        }
    }
    puts "* worst ratio_error of the report"
    if {[llength $failed]} {
        error [join $failed \n]
    }
    puts "cross-check: pass"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    probe::main cross-check cross::main $argv
}
