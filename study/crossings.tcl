# tclsh study/crossings.tcl ?-jobs 3? ?-corners {...}? ?-benches {...}? ?-report PATH?
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]

set config signoff/sink4_crossings.toml
set limit_files {signoff/sink4.limits.toml signoff/sink4.toml}
set options [study::arguments [dict create \
    jobs 3 \
    benches {compliance supply drift loop enable} \
    corners {sf_wcs_hot sf_wcs_cold sf_bcs_hot sf_bcs_cold fs_wcs_hot fs_wcs_cold fs_bcs_hot fs_bcs_cold ss_cold_high ff_hot_low} \
    report [file join $study::root study results crossings.txt]] $argv]
set corners [dict get $options corners]
set benches [dict get $options benches]

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# the [[spec]] tables of a TOML file, one dict each
proc spec_rows {path} {
    set rows {}
    set row {}
    set inside 0
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend rows $row
            }
            set inside [expr {$line eq {[[spec]]}}]
            set row {}
        } elseif {$inside && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            if {[regexp {^"(.*)"$} $value -> text]} {
                set value $text
            }
            dict set row $key $value
        }
    }
    if {$inside} {
        lappend rows $row
    }
    return $rows
}

# the sink's rows, by name
set limits {}
foreach path $limit_files {
    foreach row [spec_rows [file join $study::root $path]] {
        dict set limits [dict get $row name] $row
    }
}

# the study's rows with the sink's limits
set rows {}
foreach row [spec_rows [file join $study::root $config]] {
    set name [dict get $row name]
    if {[lindex [split [dict get $row figure] .] 0] ni $benches} {
        continue
    }
    if {![dict exists $limits $name]} {
        study::fail "$config: row $name is in neither [join $limit_files { nor }]"
    }
    set sink [dict get $limits $name]
    if {[dict get $sink figure] ne [dict get $row figure]} {
        study::fail "$config: row $name reads [dict get $row figure], the sink's row [dict get $sink figure]"
    }
    set keys {}
    set combinations 1
    if {[dict exists $row at]} {
        foreach {-> key values} [regexp -all -inline {(\w+)\s*=\s*\[([^\]]*)\]} [dict get $row at]] {
            lappend keys $key
            set combinations [expr {$combinations * [llength [split $values ,]]}]
        }
    }
    set entry [dict create name $name figure [dict get $row figure] keys [lsort $keys] combinations $combinations \
        min "" max "" stretch [expr {[dict exists $sink stretch] && [dict get $sink stretch] eq "true"}]]
    foreach bound {min max} {
        if {[dict exists $sink $bound]} {
            dict set entry $bound [dict get $sink $bound]
        }
    }
    if {[dict get $entry min] eq "" && [dict get $entry max] eq ""} {
        study::fail "row $name has no limit in [join $limit_files { or }]"
    }
    lappend rows $entry
}

# one signoff sim for every bench, so the layout is extracted once
set folder [file join $study::build crossings]
file delete -force $folder
file mkdir $folder
set command [list signoff sim $config {*}$benches --corner [join $corners ,] -j [dict get $options jobs] \
    --out [file join $folder signoff]]
cd $study::root
set status [catch {exec /usr/bin/time -f "%U %S %e" -o [file join $folder time.txt] {*}$command \
    > [file join $folder sim.log] 2>@1} message]
set log [slurp [file join $folder sim.log]]
if {![regexp -line {^Not a sign-off\.} $log]} {
    study::fail "signoff sim stopped early ($message), see [file join $folder sim.log]"
}
lassign [slurp [file join $folder time.txt]] user system wall
set cpu_minutes [expr {($user + $system) / 60.0}]

# signoff prints one line for each run: BENCH CORNER [KEY=VALUE ...]: then
# its figures as name=value, or why it gave none
set runs {}
foreach line [split $log \n] {
    if {![regexp {^(\w+) (\w+)((?: \w+=\S+)*): (.*)$} $line -> bench corner changes summary]
            || $bench ni $benches || $corner ni $corners} {
        continue
    }
    set conditions [lsort [string trim $changes]]
    set values {}
    set fault ""
    foreach word [split $summary ,] {
        if {![regexp {^\s*(\w+)=(\S+)\s*$} $word -> name value]} {
            set fault $summary
            set values {}
            break
        }
        dict set values [string tolower $name] [string map {.. " "} [regsub {\(.*} $value ""]]
    }
    dict set runs [list $bench $corner $conditions] [dict create fault $fault values $values]
}

proc margin {row value} {
    set margins {}
    if {[dict get $row min] ne ""} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    if {[dict get $row max] ne ""} {
        lappend margins [expr {[dict get $row max] - $value}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

proc limit_text {row} {
    set low [dict get $row min]
    set high [dict get $row max]
    if {$low ne "" && $high ne ""} {
        return "$low to $high"
    } elseif {$low ne ""} {
        return ">= $low"
    }
    return "<= $high"
}

# worst figure of each row at each crossing, and every run that gave none
set worst {}
set missing {}
foreach row $rows {
    lassign [split [dict get $row figure] .] bench quantity
    foreach corner $corners {
        set found 0
        set best_margin ""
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
                if {![string is double -strict $value]} {
                    lappend lacking "$conditions: $quantity = $value"
                    continue
                }
                set this [margin $row $value]
                if {$best_margin eq "" || $this < $best_margin} {
                    set best_margin $this
                    dict set worst [dict get $row name] $corner [list $value $conditions]
                }
            }
        }
        if {$found < [dict get $row combinations]} {
            lappend lacking "[expr {[dict get $row combinations] - $found}] of [dict get $row combinations] runs are not in the log"
        }
        foreach reason $lacking {
            lappend missing [list [dict get $row name] $corner $reason]
        }
        if {[llength $lacking]} {
            dict set worst [dict get $row name] $corner [list "" "no figure"]
        }
    }
}

set commit [string trim [exec git -C $study::root rev-parse --short HEAD]]
if {[string trim [exec git -C $study::root status --porcelain --untracked-files=no]] ne ""} {
    append commit " with uncommitted changes"
}
set lines [list \
    "The benches [join $benches {, }] of the sink (bench/sink4/) at the corner crossings," \
    "on the netlist that signoff extracts from the layout, judged against the rows of [join $limit_files { and }]." \
    "Command: [join [concat tclsh study/crossings.tcl $argv]], at commit $commit." \
    "It runs: [join $command]" \
    "Each run is one ngspice, one thread, in its own folder under [file join build study crossings signoff spec]." \
    [format "CPU time of the whole call, extraction included: %.1f min (user %.0f s, system %.0f s), wall %.1f min." \
        $cpu_minutes $user $system [expr {$wall / 60.0}]] \
    "Written by study/crossings.tcl." \
    ""]

# every run
lappend lines [format "%-13s %-11s %-20s %s" crossing bench conditions figures]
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

# worst of each row
lappend lines "" [format "%-23s %-12s %-13s %10s  %-20s %s" row limit crossing worst run status]
set binding_misses {}
set stretch_misses {}
foreach row $rows {
    set name [dict get $row name]
    foreach corner $corners {
        lassign [dict get $worst $name $corner] value conditions
        if {$value eq ""} {
            set status "no figure"
            lappend binding_misses "$name at $corner: no figure"
        } elseif {[margin $row $value] < 0} {
            set status misses
            if {[dict get $row stretch]} {
                lappend stretch_misses "$name at $corner: $value"
            } else {
                lappend binding_misses "$name at $corner: $value"
            }
        } else {
            set status meets
        }
        if {[dict get $row stretch]} {
            append status " (stretch)"
        }
        lappend lines [format "%-23s %-12s %-13s %10s  %-20s %s" $name [limit_text $row] $corner $value \
            [expr {$conditions eq "" ? "-" : [join $conditions " "]}] $status]
    }
}

lappend lines ""
foreach item $missing {
    lassign $item name corner reason
    lappend lines "no figure: $name at $corner, $reason"
}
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
study::report [dict get $options report] [join $lines \n]\n
exit [expr {[llength $binding_misses] > 0}]
