# tclsh study/first_op.tcl ?-netlist PATH? ?-seeds {1 2 3}? ?-guesses PATH? ?-report PATH?
# The trim's first operating point (bench/sink4/first_op.inc) on the
# extracted sink and on copies with its element lines shuffled, at the 27
# corner, temperature and supply points of the specification.
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]
source [file join $study::root bench sink4 probe.tcl]
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) $study::pdk_root
}

set corners {
    tt tt  typ 3.3 27
    ss ss  wcs 2.7 -40
    ff ff  bcs 3.6 125
}
set temperatures {-40 27 125}
set supplies {2.7 3.3 3.6}

# element lines of the cell, shuffled under a fixed seed; comment, .subckt
# and .ends lines keep their places
proc shuffled {lines seed} {
    expr {srand($seed)}
    set first -1
    set last -1
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {[string match -nocase .subckt* $line]} {
            set first $index
        } elseif {[string match -nocase .ends* $line]} {
            set last $index
        }
    }
    if {$first < 0 || $last < $first} {
        error "the netlist has no .subckt ... .ends to shuffle"
    }
    set body [lrange $lines [expr {$first + 1}] [expr {$last - 1}]]
    if {[llength [lsearch -all -regexp $body {^\+}]]} {
        error "the netlist has continuation lines, which a shuffle would break"
    }
    set keyed [lmap line $body {list [expr {rand()}] $line}]
    set body [lmap pair [lsort -real -index 0 $keyed] {lindex $pair 1}]
    return [concat [lrange $lines 0 $first] $body [lrange $lines $last end]]
}

# one run: {outcome seconds vg message}
proc first_op {folder netlist process res vdd temperature guesses} {
    file mkdir $folder
    file copy -force [file join $study::pdk_root ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    study::write [file join $folder first_op.sp] "sink4 first operating point at $process, $vdd V, $temperature C
[join [probe::corner_header $process $res $res $temperature $vdd] \n]
.include $netlist
.option klu reltol=1e-4
vdd vdd 0 {vdd}
vref vref 0 1.2
ven en 0 {vdd}
vo1 o1 0 1
vo2 o2 0 1
vo3 o3 0 1
vo4 o4 0 1
xdut vdd 0 vref en o1 o2 o3 o4 sink4
$guesses
.control
set num_threads=1
set trim_vref = 1.2
.include \$ROOT/bench/sink4/first_op.inc
let vg_volts = v(xdut.vg)
echo \"vg = \$&vg_volts\"
.endc
.end
"
    set here [pwd]
    cd $folder
    set start [clock milliseconds]
    set status [catch {exec env PDK=ihp-sg13g2 ROOT=$study::root ngspice -b first_op.sp > first_op.log 2>@1}]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    cd $here
    lassign [outcome [probe::slurp [file join $folder first_op.log] "ngspice log"] $status] result vg message
    list $result $seconds $vg $message
}

# {outcome vg message} of a run's log. The outcome is newton when Newton steps
# alone converged, homotopy when ngspice got there through gmin or source
# stepping or its transient operating point, and lost when ngspice stopped,
# printed an error line or gave no VG. signoff voids a run on any error line.
proc outcome {log status} {
    set vg -
    regexp -line {^vg = (\S+)} $log -> vg
    set errors [probe::log_errors [split $log \n]]
    if {$status || [llength $errors] || ![string is double -strict $vg]} {
        set message [string trim [lindex $errors 0]]
        regexp -line {^rails: .*$} $log message
        if {$message eq "" && ![string is double -strict $vg]} {
            set message "no VG in the log"
        }
        return [list lost $vg $message]
    }
    if {[regexp -nocase {gmin stepping|source stepping|transient op started} $log]} {
        return [list homotopy $vg ""]
    }
    list newton $vg ""
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set options [dict create \
        -netlist [file join $study::root build signoff sink4 netlists sink4.spice] \
        -seeds {1 2 3} \
        -guesses [file join $study::root bench sink4 state.inc] \
        -report [file join $study::root study results first_op.txt]]
    foreach {key value} $argv {
        if {![dict exists $options $key]} {
            study::fail "unknown option $key"
        }
        dict set options $key $value
    }
    dict set options -netlist [file normalize [dict get $options -netlist]]
    dict set options -guesses [file normalize [dict get $options -guesses]]

    if {![file readable [dict get $options -netlist]]} {
        study::fail "no extracted netlist at [dict get $options -netlist]; run signoff run signoff/sink4.toml --only pex first"
    }
    set folder [file join $study::build first_op]
    file delete -force $folder
    file mkdir $folder
    set source_lines [split [string trimright [probe::slurp [dict get $options -netlist] netlist] \n] \n]
    set netlists [list extracted [dict get $options -netlist]]
    foreach seed [dict get $options -seeds] {
        set path [file join $folder shuffle_$seed.spice]
        study::write $path [join [shuffled $source_lines $seed] \n]\n
        lappend netlists shuffle_$seed $path
    }
    set guesses [probe::flat_nodes [probe::slurp [dict get $options -guesses] "starting guesses"] xdut]

    set rows {}
    set counts [dict create newton 0 homotopy 0 lost 0]
    foreach {name netlist} $netlists {
        foreach {corner process res vdd_unused temperature_unused} $corners {
            foreach temperature $temperatures {
                foreach vdd $supplies {
                    set run [file join $folder $name ${corner}_${temperature}_$vdd]
                    lassign [first_op $run $netlist $process $res $vdd $temperature $guesses] result seconds vg message
                    dict incr counts $result
                    lappend rows [list $name $corner $temperature $vdd $result [format %.1f $seconds] $vg $message]
                    puts [join [lrange [lindex $rows end] 0 6]]
                }
            }
        }
    }

    set commit [string trim [exec git -C $study::root rev-parse --short HEAD]]
    set lines [list \
        "The trim's first operating point (bench/sink4/first_op.inc, with the starting guesses of [file tail [dict get $options -guesses]])" \
        "on the extracted sink and on copies with its element lines shuffled under fixed seeds." \
        "Command: tclsh study/first_op.tcl -netlist [dict get $options -netlist] -seeds {[dict get $options -seeds]} -guesses [dict get $options -guesses], at commit $commit." \
        "The netlist is the sink as \"signoff run signoff/sink4.toml\" extracts the layout of that commit." \
        "Each run is one ngspice on KLU, one thread, VREF 1.2 V, outputs at 1 V, EN at VDD." \
        "A run is newton when Newton steps alone converged, homotopy when gmin or source stepping or the transient" \
        "operating point was needed, and lost when ngspice stopped, printed an error line or gave no VG." \
        "Written by study/first_op.tcl." \
        "" \
        [format "%-10s %-6s %6s %5s %-9s %8s %10s  %s" netlist corner temp vdd outcome seconds vg message]]
    foreach row $rows {
        lappend lines [format "%-10s %-6s %6s %5s %-9s %8s %10s  %s" {*}$row]
    }
    lappend lines "" "runs: [llength $rows], by Newton steps alone: [dict get $counts newton],\
        through a homotopy: [dict get $counts homotopy], lost: [dict get $counts lost]"
    study::write [dict get $options -report] [join $lines \n]\n
    puts [lindex $lines end]
}
