# tclsh study/crossings.tcl ?-jobs 3? ?-corners {...}? ?-benches {...}? ?-report PATH?
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]
source [file join $study::root bench sink4 probe.tcl]

namespace eval crossings {
    variable config signoff/sink4_crossings.toml
    variable limit_files {signoff/sink4.limits.toml signoff/sink4.toml}
    variable defaults [dict create \
        jobs 3 \
        benches {compliance supply drift loop enable} \
        corners {sf_wcs_hot sf_wcs_cold sf_bcs_hot sf_bcs_cold fs_wcs_hot fs_wcs_cold fs_bcs_hot fs_bcs_cold ss_cold_high ff_hot_low} \
        report [file join $study::root study results crossings.txt]]
}

# main reports these through study::fail, and any other error is a fault of the script
proc crossings::fail {message} {
    throw CROSSINGS $message
}

proc crossings::slurp {path} {
    if {![file isfile $path] || [catch {probe::slurp $path file} text]} {
        fail "cannot read $path"
    }
    return $text
}

# string is double accepts nan and inf, and -inf would meet every max row, so both are refused
proc crossings::number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# the [[spec]] tables of a TOML file, one dict each
proc crossings::spec_rows {path} {
    set rows {}
    set row {}
    set inside 0
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend rows $row
            }
            set inside [expr {$line eq {[[spec]]}}]
            set row {}
        } elseif {!$inside || $line eq "" || [string match #* $line]} {
            continue
        } elseif {[regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            if {[regexp {^"(.*)"$} $value -> text]} {
                set value $text
            }
            dict set row $key $value
        } else {
            fail "$path line $number: \"$line\" is not key = value"
        }
    }
    if {$inside} {
        lappend rows $row
    }
    foreach row $rows {
        foreach key {name figure} {
            if {![dict exists $row $key]} {
                fail "$path: a \[\[spec\]\] row has no $key"
            }
        }
    }
    return $rows
}

# the sink's rows by name, a later file replacing an earlier one
proc crossings::limits {paths} {
    set limits {}
    foreach path $paths {
        foreach row [spec_rows $path] {
            dict set limits [dict get $row name] $row
        }
    }
    return $limits
}

# the study's rows of the chosen benches, each with the sink's limits
proc crossings::rows {config limit_files benches} {
    set limits [limits $limit_files]
    set rows {}
    foreach row [spec_rows $config] {
        set name [dict get $row name]
        if {[lindex [split [dict get $row figure] .] 0] ni $benches} {
            continue
        }
        if {![dict exists $limits $name]} {
            fail "$config: row $name is in neither [join $limit_files { nor }]"
        }
        set sink [dict get $limits $name]
        if {[dict get $sink figure] ne [dict get $row figure]} {
            fail "$config: row $name reads [dict get $row figure], the sink's row [dict get $sink figure]"
        }

        set keys {}
        set combinations 1
        if {[dict exists $row at]} {
            foreach {-> key values} [regexp -all -inline {(\w+)\s*=\s*\[([^\]]*)\]} [dict get $row at]] {
                lappend keys $key
                set combinations [expr {$combinations * [llength [split $values ,]]}]
            }
        }
        set entry [dict create name $name figure [dict get $row figure] keys [lsort $keys] \
            combinations $combinations min "" max "" \
            stretch [expr {[dict exists $sink stretch] && [dict get $sink stretch] eq "true"}]]
        foreach bound {min max} {
            if {[dict exists $sink $bound]} {
                if {![number [dict get $sink $bound]]} {
                    fail "row $name: $bound = [dict get $sink $bound] is not a number"
                }
                dict set entry $bound [dict get $sink $bound]
            }
        }
        if {[dict get $entry min] eq "" && [dict get $entry max] eq ""} {
            fail "row $name has no limit in [join $limit_files { or }]"
        }
        lappend rows $entry
    }
    return $rows
}

# one run's figures, name=value separated by commas, or else the whole summary as its fault
proc crossings::figures {summary} {
    set values {}
    foreach word [split $summary ,] {
        if {![regexp {^\s*(\w+)=(\S+)\s*$} $word -> name value]} {
            return [dict create fault $summary values {}]
        }
        dict set values [string tolower $name] [string map {.. " "} [regsub {\(.*} $value ""]]
    }
    return [dict create fault "" values $values]
}

# signoff prints one line for each run: BENCH CORNER [KEY=VALUE ...]: then
# its figures, or why it gave none
proc crossings::runs {log benches corners} {
    set runs {}
    foreach line [split $log \n] {
        if {![regexp {^(\w+) (\w+)((?: \w+=\S+)*): (.*)$} $line -> bench corner changes summary]
                || $bench ni $benches || $corner ni $corners} {
            continue
        }
        dict set runs [list $bench $corner [lsort [string trim $changes]]] [figures $summary]
    }
    return $runs
}

proc crossings::margin {row value} {
    set margins {}
    if {[dict get $row min] ne ""} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    if {[dict get $row max] ne ""} {
        lappend margins [expr {[dict get $row max] - $value}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

proc crossings::limit_text {row} {
    set low [dict get $row min]
    set high [dict get $row max]
    if {$low ne "" && $high ne ""} {
        return "$low to $high"
    } elseif {$low ne ""} {
        return ">= $low"
    }
    return "<= $high"
}

# worst figure of a row at one crossing as {value conditions reasons}, where
# any reason makes the crossing "no figure"
proc crossings::worst {row corner runs} {
    lassign [split [dict get $row figure] .] bench quantity
    set found 0
    set least ""
    set worst {}
    set lacking {}
    dict for {key run} $runs {
        lassign $key run_bench run_corner conditions
        if {$run_bench ne $bench || $run_corner ne $corner} {
            continue
        }
        set names [lsort [lmap condition $conditions {lindex [split $condition =] 0}]]
        if {$names ne [dict get $row keys]} {
            continue
        }
        incr found

        set values [dict get $run values]
        if {[dict get $run fault] ne ""} {
            lappend lacking "$conditions: [dict get $run fault]"
            continue
        }
        if {![dict exists $values $quantity]} {
            lappend lacking "$conditions: $quantity was not printed"
            continue
        }
        foreach value [dict get $values $quantity] {
            if {![number $value]} {
                lappend lacking "$conditions: $quantity = $value"
                continue
            }
            set this [margin $row $value]
            if {$least eq "" || $this < $least} {
                set least $this
                set worst [list $value $conditions]
            }
        }
    }

    set combinations [dict get $row combinations]
    if {$found < $combinations} {
        lappend lacking "[expr {$combinations - $found}] of $combinations runs are not in the log"
    }
    if {$least eq "" && [llength $lacking] == 0} {
        lappend lacking "no run gave a value of $quantity"
    }
    if {[llength $lacking]} {
        return [list "" "no figure" $lacking]
    }
    return [list {*}$worst {}]
}

proc crossings::status {row value} {
    if {$value eq ""} {
        return "no figure"
    } elseif {[margin $row $value] < 0} {
        return misses
    }
    return meets
}

# every run, with the figures of the study's rows
proc crossings::run_lines {runs rows corners benches} {
    set lines [list [format "%-13s %-11s %-20s %s" crossing bench conditions figures]]
    foreach corner $corners {
        foreach bench $benches {
            dict for {key run} $runs {
                lassign $key run_bench run_corner conditions
                if {$run_bench ne $bench || $run_corner ne $corner} {
                    continue
                }
                set text [dict get $run fault]
                if {$text eq ""} {
                    set words {}
                    foreach row $rows {
                        lassign [split [dict get $row figure] .] row_bench quantity
                        if {$row_bench eq $bench && [dict exists $run values $quantity]} {
                            lappend words "$quantity=[join [dict get $run values $quantity] ..]"
                        }
                    }
                    set text [join [lsort -unique $words] " "]
                }
                lappend lines [format "%-13s %-11s %-20s %s" $corner $bench [join $conditions " "] $text]
            }
        }
    }
    return $lines
}

# worst of each row at each crossing and the closing verdict, as {lines failed}
proc crossings::judge {runs rows corners} {
    set table [list [format "%-23s %-12s %-13s %10s  %-20s %s" row limit crossing worst run status]]
    set missing {}
    set binding_misses {}
    set stretch_misses {}
    foreach row $rows {
        set name [dict get $row name]
        foreach corner $corners {
            lassign [worst $row $corner $runs] value conditions reasons
            foreach reason $reasons {
                lappend missing "no figure: $name at $corner, $reason"
            }

            set status [status $row $value]
            if {$status eq "no figure"} {
                lappend binding_misses "$name at $corner: no figure"
            } elseif {$status eq "misses"} {
                if {[dict get $row stretch]} {
                    lappend stretch_misses "$name at $corner: $value"
                } else {
                    lappend binding_misses "$name at $corner: $value"
                }
            }
            if {[dict get $row stretch]} {
                append status " (stretch)"
            }
            lappend table [format "%-23s %-12s %-13s %10s  %-20s %s" $name [limit_text $row] $corner $value \
                [expr {$conditions eq "" ? "-" : [join $conditions " "]}] $status]
        }
    }

    set lines [concat $table [list ""] $missing]
    if {[llength $binding_misses]} {
        lappend lines "binding rows missed or without a figure: [join $binding_misses {; }]"
    } else {
        lappend lines "every crossing meets every binding row"
    }
    if {[llength $stretch_misses]} {
        lappend lines "stretch rows missed: [join $stretch_misses {; }]"
    } else {
        lappend lines "every crossing meets the stretch rows"
    }
    return [list $lines [expr {[llength $binding_misses] > 0}]]
}

# the exit status is 1 when a binding row misses or has no figure
proc crossings::main {arguments} {
    variable config
    variable limit_files
    variable defaults
    set options [study::arguments $defaults $arguments]
    set corners [dict get $options corners]
    set benches [dict get $options benches]
    cd $study::root
    set rows [rows $config $limit_files $benches]

    # one signoff sim for every bench, so the layout is extracted once
    set folder [file join $study::build crossings]
    file delete -force $folder
    file mkdir $folder
    set command [list signoff sim $config {*}$benches --corner [join $corners ,] -j [dict get $options jobs] \
        --out [file join $folder signoff]]
    set status [catch {exec /usr/bin/time -f "%U %S %e" -o [file join $folder time.txt] {*}$command \
        > [file join $folder sim.log] 2>@1} message]
    set log [slurp [file join $folder sim.log]]
    if {![regexp -line {^Not a sign-off\.} $log]} {
        fail "signoff sim stopped early ($message), see [file join $folder sim.log]"
    }
    lassign [slurp [file join $folder time.txt]] user system wall
    set cpu_minutes [expr {($user + $system) / 60.0}]

    set runs [runs $log $benches $corners]
    lassign [judge $runs $rows $corners] verdict failed

    set commit [string trim [exec git -C $study::root rev-parse --short HEAD]]
    if {[string trim [exec git -C $study::root status --porcelain --untracked-files=no]] ne ""} {
        append commit " with uncommitted changes"
    }
    set lines [list \
        "The benches [join $benches {, }] of the sink (bench/sink4/) at the corner crossings," \
        "on the netlist that signoff extracts from the layout, judged against the rows of [join $limit_files { and }]." \
        "Command: [join [concat tclsh study/crossings.tcl $arguments]], at commit $commit." \
        "It runs: [join $command]" \
        "Each run is one ngspice, one thread, in its own folder under [file join build study crossings signoff spec]." \
        [format "CPU time of the whole call, extraction included: %.1f min (user %.0f s, system %.0f s), wall %.1f min." \
            $cpu_minutes $user $system [expr {$wall / 60.0}]] \
        "Written by study/crossings.tcl." \
        ""]
    lappend lines {*}[run_lines $runs $rows $corners $benches] "" {*}$verdict
    study::report [dict get $options report] [join $lines \n]\n
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    try {
        exit [crossings::main $argv]
    } trap CROSSINGS message {
        study::fail $message
    }
}
