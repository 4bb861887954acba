set here [file dirname [file normalize [info script]]]
source [file join $here ngspice.tcl]
source [file join $here circuits.tcl]

set options [study::arguments {
    resistor 365u
    report build/study/bias.txt
} $argv]
dict with options {}

proc deck {corner resistor temperature vdd length} {
    set deck "bias and quiescent current, $corner $temperature C $vdd V
.lib cornerMOShv.lib mos_$corner
.lib cornerRES.lib res_$resistor
.temp $temperature
[bias $length][amplifier {40u 5u} {14u 28u}]
vdd vdd 0 $vdd
xbias pbias vdd 0 bias
vcm inp 0 0.2
"
    for {set copy 1} {$copy <= 5} {incr copy} {
        append deck "x$copy inp inm$copy out$copy pbias vdd 0 amplifier\n"
        append deck "vshift$copy out$copy inm$copy 1.0\n"
    }
    # VREF: RSET into XR held at VDREF by an ideal stand-in for AR and the
    # reference finger, divider of 1.2 Mohm with its tap at 1/6
    append deck "vref vref 0 1.2
xrset vref xr 0 rppd w=1u l=30.85u
exr xr 0 vdref 0 1
xtop vref vdref 0 rppd w=0.5u l=1923u
xbottom vdref 0 0 rppd w=0.5u l=384.6u
.control
set num_threads=1
op
let trim = 1.2 * 125u / (i(exr))
set vtrim = \$&trim
alter vref = \$vtrim
op
echo point quiescent
print v(vref) v(vdref) i(vdd) i(vref) i(exr) v(xbias.b) @n.xbias.xm4.nsg13_hv_pmos\[ids\] @n.xbias.xs1.nsg13_hv_pmos\[ids\]
.endc
.end
"
}


set resistors {tt typ ss wcs ff bcs sf typ fs typ}
set text "[study::command bias.tcl $argv]\n"
append text "threshold-referenced bias, rppd 0.5 um x $resistor, five amplifiers from its mirror,\n"
append text "VREF trimmed for IREF = 125 uA, divider 1.2 Mohm at 1/6\n\n"
append text [format "%-6s %4s %5s %5s | %8s %8s | %8s %8s %8s\n" \
    corner res T VDD I_bias start_up I_VDD I_VREF total]
set checks {ff 125 3.6  ff -40 3.6  ff 27 3.6  tt 27 3.3  tt 125 3.6  tt -40 3.6  ss -40 2.7  ss 125 3.6  sf 125 3.6  fs 125 3.6  ss -40 3.6  ff 125 2.7}
foreach {corner temperature vdd} $checks {
    set res [dict get $resistors $corner]
    set lines [study::run bias_${corner}_${temperature}_$vdd [deck $corner $res $temperature $vdd $resistor]]
    lassign [study::points $lines] label values
    set core [study::value $values @n.xbias.xm4.nsg13_hv_pmos\[ids\]]
    set start [study::value $values @n.xbias.xs1.nsg13_hv_pmos\[ids\]]
    set supply [expr {-[study::value $values i(vdd)]}]
    set reference [expr {-[study::value $values i(vref)]}]
    if {$core < 1e-6} {study::fail "bias $corner $temperature $vdd: did not start ($core A)"}
    set total [expr {$supply + $reference}]
    dict set found $corner.$temperature.$vdd $core
    append text [format "%-6s %4s %5s %5s | %8.3f %8.3f | %8.2f %8.2f %8.2f\n" \
        $corner $res $temperature $vdd [expr {$core * 1e6}] [expr {$start * 1e6}] \
        [expr {$supply * 1e6}] [expr {$reference * 1e6}] [expr {$total * 1e6}]]
}
append text "currents in uA; I_bias is one branch of the core, total is VDD and VREF together\n"
append text [format "bias current at ff 125 C 3.6 V over tt 27 C 3.3 V: %.3f\n" \
    [expr {[dict get $found ff.125.3.6] / [dict get $found tt.27.3.3]}]]
study::report $report $text
