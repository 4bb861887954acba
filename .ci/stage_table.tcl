# tclsh .ci/stage_table.tcl FOLDER: the stage table of build/stages, written
# by .ci/stage, with the estimate for two cores

namespace eval stages {
    variable limit_minutes 60.0
    variable target_minutes 45.0
}

proc stages::slurp {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# {name wall cpu status} a stage, in the order they ran
proc stages::read_times {path} {
    set stages {}
    foreach line [split [string trim [slurp $path]] \n] {
        if {[llength $line] != 4} {
            error "$path: unparsed line '$line'"
        }
        lassign $line name wall cpu status
        if {![string is double -strict $wall] || ![string is double -strict $cpu] || ![string is integer -strict $status]} {
            error "$path: unparsed line '$line'"
        }
        lappend stages [list $name $wall $cpu $status]
    }
    if {![llength $stages]} {
        error "$path holds no stage"
    }
    return $stages
}

# {check wall} of every check line that signoff printed with its time
proc stages::checks {text} {
    set checks {}
    foreach line [split $text \n] {
        if {[regexp {^(PASS|FAIL|OPEN|ERROR)\s+(\w+)\s.*, (\d+(?:\.\d+)?) s$} $line -> -> check wall]} {
            lappend checks [list $check $wall]
        }
    }
    return $checks
}

# A signoff stage runs its spec simulations side by side, so only the CPU
# time the other checks leave counts over two cores; those checks (LVS, DRC,
# extraction, the fault copies) count whole. Any other stage counts whole.
proc stages::estimate {name wall cpu checks} {
    if {![string match signoff_* $name]} {
        return $wall
    }
    if {![llength $checks]} {
        error "stage $name printed no check with its time"
    }
    set serial 0.0
    foreach check $checks {
        lassign $check check_name check_wall
        if {$check_name ne "spec"} {
            set serial [expr {$serial + $check_wall}]
        }
    }
    expr {$serial + max(0.0, $cpu - $serial) / 2.0}
}

# the 2-core estimate against the specification's CI limit and the target for
# a run alone, printed only, because the run's limits are counts and not seconds
proc stages::budget {seconds} {
    variable limit_minutes
    variable target_minutes
    set minutes [expr {$seconds / 60.0}]
    set lines {}
    foreach {limit against} [list $limit_minutes "the specification's %.0f min" $target_minutes "the %.0f min target for a run alone"] {
        set margin [expr {$limit - $minutes}]
        set words [expr {$margin > 0 ? "to spare" : "over"}]
        lappend lines [format "2-core estimate %.1f min against $against (%.1f min %s)" $minutes $limit [expr {abs($margin)}] $words]
    }
    return $lines
}

proc stages::table {folder} {
    set lines {}
    set totals {0.0 0.0 0.0}
    foreach stage [read_times [file join $folder times]] {
        lassign $stage name wall cpu status
        set checks {}
        if {[string match signoff_* $name]} {
            set checks [checks [slurp [file join $folder $name.out]]]
        }
        set two [estimate $name $wall $cpu $checks]
        lappend lines [format "%-22s wall %8.1f  cpu %8.1f  2-core %8.1f  exit %d" $name $wall $cpu $two $status]
        foreach check $checks {
            lappend lines [format "    %-18s %8.1f s wall" {*}$check]
        }
        lassign $totals total_wall total_cpu total_two
        set totals [list [expr {$total_wall + $wall}] [expr {$total_cpu + $cpu}] [expr {$total_two + $two}]]
    }
    lassign $totals total_wall total_cpu total_two
    lappend lines [format "%-22s wall %8.1f  cpu %8.1f  2-core %8.1f s (%.1f min)" total $total_wall $total_cpu $total_two \
        [expr {$total_two / 60.0}]]
    lappend lines {*}[budget $total_two]
    join $lines \n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {stages::table [lindex $argv 0]} table]} {
        puts "stage table: $table"
        exit 1
    }
    puts $table
}
