# tclsh study/no_vref.tcl ?-netlist PATH? ?-corners {tt 27 3.3}? ?-report PATH?
# The schematic sink powered up with VREF held at 0 V: VDD and EN ramp
# together from 0 V in 10 us, and the supply current, kick and the bias
# nets are read 100 us later.
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]
source [file join $study::root bench sink4 probe.tcl]

set options [study::arguments {
    netlist build/spice/sink4.spice
    corners {tt 27 3.3  ss -40 2.7  ff 125 3.6}
    report build/study/no_vref.txt
} $argv]
dict with options {}
set netlist [file normalize $netlist]

set resistors {tt typ ss wcs ff bcs}
set rows {}
foreach {process temperature vdd} $corners {
    set deck "sink4 with VREF at 0 V, $process $temperature C $vdd V
[join [probe::corner_header $process [dict get $resistors $process] [dict get $resistors $process] $temperature $vdd] \n]
.include $netlist
.option klu reltol=1e-4
vdd vdd 0 dc 0 pwl(0 0 10u {vdd})
vref vref 0 0
ven en 0 dc 0 pwl(0 0 10u {vdd})
vo1 o1 0 1
vo2 o2 0 1
vo3 o3 0 1
vo4 o4 0 1
xdut vdd 0 vref en o1 o2 o3 o4 sink4
.control
set num_threads=1
tran 25n 110u 0 25n uic
let last = length(time) - 1
let idd_ua = -1e6 * vdd#branch\[last\]
let kick_v = v(xdut.kick)\[last\]
let vsg_v = v(vdd)\[last\] - v(xdut.pbias)\[last\]
let vg_v = v(xdut.vg)\[last\]
echo point end
echo idd_ua = \$&idd_ua
echo kick_v = \$&kick_v
echo vsg_v = \$&vsg_v
echo vg_v = \$&vg_v
.endc
.end
"
    set values [lindex [study::points [study::run no_vref/${process}_${temperature}_$vdd $deck]] 1]
    lappend rows [format "%-4s %5s %5s %9.1f %8.3f %8.3f %8.3f" $process $temperature $vdd \
        [study::value $values idd_ua] [study::value $values kick_v] [study::value $values vsg_v] \
        [study::value $values vg_v]]
}

study::report $report [join [list \
    [study::command no_vref.tcl $argv] \
    "commit [string trim [exec git -C $study::root rev-parse --short HEAD]]" \
    "The schematic sink ($netlist) with VREF held at 0 V, VDD and EN ramped together from 0 V in 10 us," \
    "outputs at 1 V, read 100 us after the ramp. idd_ua is the VDD pin's current, vsg_v is VDD - pbias." \
    "Each point is one ngspice on KLU, one thread, reltol 1e-4, every node from 0 V (uic)." \
    "Written by study/no_vref.tcl." \
    "" \
    [format "%-4s %5s %5s %9s %8s %8s %8s" corner temp vdd idd_ua kick_v vsg_v vg_v] \
    {*}$rows] \n]\n
