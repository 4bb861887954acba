set here [file dirname [file normalize [info script]]]
source [file join $here ngspice.tcl]
source [file join $here circuits.tcl]

set options [study::arguments {
    resistor 365u
    corners {tt 27 3.3  ss -40 2.7  ff 125 3.6  fs 125 2.7}
    ramps {10e-6 1e-3}
    hold 200e-6
    steps 2000
    report build/study/startup.txt
} $argv]
dict with options {}

# The amplifiers load pbias with their inputs tied and no feedback. The
# study's amplifier has no compensation, so as a follower it oscillates in
# any transient and would drag the bias with it.
proc deck {corner resistor temperature vdd length ramp stop steps startup} {
    set deck "bias start-up from a VDD ramp, $corner $temperature C $vdd V
.lib cornerMOShv.lib mos_$corner
.lib cornerRES.lib res_$resistor
.temp $temperature
[bias $length $startup][amplifier {40u 5u} {14u 28u}]
vdd vdd 0 dc $vdd pwl(0 0 $ramp $vdd)
xbias pbias vdd 0 bias
vcm inp 0 0.2
"
    for {set copy 1} {$copy <= 5} {incr copy} {
        append deck "x$copy inp inp out$copy pbias vdd 0 amplifier\n"
    }
    set step [expr {$stop / $steps}]
    append deck ".control
set num_threads=1
save v(vdd) @n.xbias.xm4.nsg13_hv_pmos\[ids\]
tran $step $stop 0 $step uic
wrdata wave.txt v(vdd) @n.xbias.xm4.nsg13_hv_pmos\[ids\]
op
echo point operating
print @n.xbias.xm4.nsg13_hv_pmos\[ids\]
.endc
.end
"
    return $deck
}

# time, VDD and branch current, one row a time point
proc wave {name} {
    set path [file join $study::build $name wave.txt]
    if {![file exists $path]} {study::fail "$name: no $path"}
    set handle [open $path]
    set rows {}
    foreach line [split [read $handle] \n] {
        if {[string trim $line] eq ""} continue
        lassign $line time vdd - current
        foreach value [list $time $vdd $current] {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                study::fail "$name: $value in $path is not a number"
            }
        }
        lappend rows [list $time $vdd $current]
    }
    close $handle
    if {[llength $rows] < 10} {study::fail "$name: [llength $rows] rows in $path"}
    return $rows
}

proc simulate {name deck} {
    lassign [study::points [study::run $name $deck]] label values
    set operating [study::value $values @n.xbias.xm4.nsg13_hv_pmos\[ids\]]
    if {$operating < 1e-6} {study::fail "$name: operating point at $operating A"}
    set rows [wave $name]

    # uic must leave the core at zero current, or the run shows nothing
    set first [lindex $rows 0 2]
    if {abs($first) > 1e-9} {study::fail "$name: $first A at the first time point"}
    return [list $operating $rows]
}

set resistors {tt typ ss wcs ff bcs sf typ fs typ}
set text "[study::command startup.tcl $argv]\n"
append text "bias start-up from 0 V, VDD ramped linearly from 0 V and held for [expr {$hold * 1e6}] us, uic with no .ic,\n"
append text "threshold-referenced bias with rppd 0.5 um x $resistor, five open-loop amplifiers on its mirror\n\n"
append text [format "%-6s %4s %5s %4s %7s | %8s %8s %7s | %9s %7s | %10s\n" \
    corner res T VDD ramp_us I_dc I_end end/dc settled_us VDD_50% no_startup]
set missed {}
set held 0
foreach {corner temperature vdd} $corners {
    set res [dict get $resistors $corner]
    foreach ramp $ramps {
        set stop [expr {$ramp + $hold}]
        set name startup_${corner}_${temperature}_${vdd}_$ramp
        lassign [simulate $name [deck $corner $res $temperature $vdd $resistor $ramp $stop $steps yes]] \
            operating rows
        set end [lindex $rows end 2]
        set ratio [expr {$end / $operating}]

        # settled is the time after which the branch stays within 1 %
        set settled {}
        set half {}
        foreach row $rows {
            lassign $row time supply current
            if {$half eq "" && $current >= 0.5 * $operating} {set half $supply}
            if {abs($current / $operating - 1.0) > 0.01} {set settled {}} elseif {$settled eq ""} {set settled $time}
        }
        if {$settled eq ""} {
            lappend missed "$corner $temperature C $vdd V, ramp $ramp s"
            set settled_text never
        } else {
            set settled_text [format %.1f [expr {$settled * 1e6}]]
        }
        if {$half eq ""} {set half_text none} else {set half_text [format %.2f $half]}

        lassign [simulate ${name}_control [deck $corner $res $temperature $vdd $resistor $ramp $stop $steps no]] \
            - control
        set control_end [lindex $control end 2]
        if {$control_end < 0.01 * $operating} {incr held}

        append text [format "%-6s %4s %5s %4s %7.0f | %8.4f %8.4f %7.4f | %9s %7s | %10.4f\n" \
            $corner $res $temperature $vdd [expr {$ramp * 1e6}] [expr {$operating * 1e6}] \
            [expr {$end * 1e6}] $ratio $settled_text $half_text [expr {$control_end * 1e6}]]
    }
}
append text "currents in uA, one branch of the core; I_dc is the DC operating point of the same deck,\n"
append text "settled is the time from the start of the ramp after which the branch stays within 1 % of I_dc,\n"
append text "VDD_50% is the supply when the branch first reaches half of I_dc, no_startup is the end\n"
append text "current of the same run with the start-up's pull-down xs3 removed\n"
append text "control runs held at zero: $held\n"
study::report $report $text

if {[llength $missed]} {study::fail "bias not within 1 % at the end: [join $missed {; }]"}
if {$held == 0} {study::fail "no control run stayed at zero current, so the ramp cannot show a start-up fault"}
