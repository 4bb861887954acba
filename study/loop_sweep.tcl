# tclsh study/loop_sweep.tcl ?-signoff FOLDER? ?-points {NAME ...}? ?-report PATH?
# The loop bench's windowed sweep against its full sweep, on the header and
# extracted netlist that signoff gave the bench's runs at the named points.
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]

namespace eval sweep {
    variable tolerance_deg 0.2
    variable tolerance_db 0.2
}

# {figure value} pairs of the margins a loop run printed
proc sweep::figures {text} {
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^((?:pm|gm)_\w+_(?:deg|db)) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "$name reads \"$value\""
            }
            dict set figures $name $value
        }
    }
    if {![llength $figures]} {
        error "the run printed no margin"
    }
    return $figures
}

# the largest difference of either kind and the figures that miss, with
# the windowed and the full figures of one run
proc sweep::compare {windowed full} {
    variable tolerance_deg
    variable tolerance_db
    set worst {deg 0.0 db 0.0}
    set misses {}
    if {[lsort [dict keys $windowed]] ne [lsort [dict keys $full]]} {
        error "the sweeps printed other figures: [lsort [dict keys $windowed]] and [lsort [dict keys $full]]"
    }
    dict for {name value} $full {
        set unit [expr {[string match *_deg $name] ? "deg" : "db"}]
        set difference [expr {[dict get $windowed $name] - $value}]
        if {abs($difference) > abs([dict get $worst $unit])} {
            dict set worst $unit $difference
        }
        # figures print to 0.01, so a difference of exactly the tolerance agrees
        if {abs($difference) > [set tolerance_$unit] + 1e-9} {
            lappend misses $name
        }
    }
    list [dict get $worst deg] [dict get $worst db] $misses
}

# {seconds text} of loop.tcl at one point in scheme; the seconds are user
# plus system time of the command and the ngspice it runs
proc sweep::run {point_folder folder scheme} {
    file delete -force $folder
    file mkdir $folder
    file copy [file join $study::pdk_root ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set environment [list SIGNOFF_DIR=$folder SIGNOFF_HEADER=[file join $point_folder header.spice] \
        SIGNOFF_NETLIST=[file join $point_folder cells.spice] PDK=ihp-sg13g2]
    set name [file tail $point_folder]
    if {[regexp {_cload_(\w+?)_.*_vout_([0-9.]+)$} $name -> cload vout]} {
        lappend environment SIGNOFF_VOUT=$vout SIGNOFF_CLOAD=$cload
    }
    set arguments [expr {$scheme eq "full" ? {-sweep full} : {}}]
    set times [file join $folder times.txt]
    set here [pwd]
    cd $study::root
    set status [catch {exec env {*}$environment /usr/bin/time -o $times -f "%U %S" \
        tclsh bench/sink4/loop.tcl {*}$arguments 2>@1} text]
    cd $here
    if {$status} {
        error "$name, $scheme sweep: $text"
    }
    lassign [probe::slurp $times "time of the run"] user system
    list [expr {$user + $system}] $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file join $study::root bench sink4 probe.tcl]
    set options [dict create \
        -signoff [file join $study::root build signoff sink4] \
        -points {tt_cload_10p_temp_27_vdd_3.3_vout_1.0 tt_temp_27_vdd_3.3 ff_cload_10p_temp_-40_vdd_2.7_vout_3.3 ff_temp_-40_vdd_2.7} \
        -report [file join $study::root study results loop_sweep.txt]]
    foreach {key value} $argv {
        if {![dict exists $options $key]} {
            study::fail "unknown option $key"
        }
        dict set options $key $value
    }
    set runs [file join $study::build loop_sweep]
    set rows {}
    set failed 0
    foreach point [dict get $options -points] {
        set point_folder [file normalize [file join [dict get $options -signoff] spec loop $point]]
        if {[catch {
            lassign [sweep::run $point_folder [file join $runs $point windowed] windowed] windowed_seconds windowed_text
            lassign [sweep::run $point_folder [file join $runs $point full] full] full_seconds full_text
            set windowed [sweep::figures $windowed_text]
            set full [sweep::figures $full_text]
            lassign [sweep::compare $windowed $full] deg db misses
        } problem]} {
            study::fail $problem
        }
        if {[llength $misses]} {
            set failed 1
        }
        lappend rows [list $point $full $windowed $deg $db $full_seconds $windowed_seconds $misses]
    }

    set commit [string trim [exec git -C $study::root rev-parse --short HEAD]]
    set lines [list \
        "The loop bench (bench/sink4/loop.tcl) with its windowed sweep and with the full sweep of 121 points (-sweep full)," \
        "on the headers and extracted netlist that signoff gave the bench's runs in [dict get $options -signoff]." \
        "Command: tclsh study/loop_sweep.tcl -signoff [dict get $options -signoff], at commit $commit." \
        "Seconds are user plus system time of one run of loop.tcl and its ngspice, one thread." \
        "Written by study/loop_sweep.tcl." \
        ""]
    lappend lines [format "%-40s %-10s %10s %10s %10s" point figure full windowed difference]
    foreach row $rows {
        lassign $row point full windowed
        dict for {name value} $full {
            lappend lines [format "%-40s %-10s %10.2f %10.2f %10.2f" $point $name $value [dict get $windowed $name] \
                [expr {[dict get $windowed $name] - $value}]]
        }
    }
    lappend lines "" [format "%-40s %10s %10s %12s %12s %s" point "full s" "windowed s" "largest deg" "largest dB" misses]
    foreach row $rows {
        lassign $row point - - deg db full_seconds windowed_seconds misses
        lappend lines [format "%-40s %10.2f %10.2f %12.3f %12.3f %s" $point $full_seconds $windowed_seconds $deg $db \
            [expr {[llength $misses] ? $misses : "none"}]]
    }
    lappend lines "" "tolerance: $sweep::tolerance_deg deg in phase margin, $sweep::tolerance_db dB in gain margin"
    study::write [dict get $options -report] [join $lines \n]\n
    puts [join $lines \n]
    exit $failed
}
