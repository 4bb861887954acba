set here [file dirname [file normalize [info script]]]
source [file join $here ngspice.tcl]

set options [study::arguments {
    length 0.45u margin 1.2 step 5
    report build/study/cascode.txt
} $argv]
dict with options {}

# cascode source on the held drain (0.2 V), output at 0.35 V, gate at VDD - 0.3 V
proc deck {corner temperature vdd width length} {
    set gate [expr {$vdd - 0.3}]
    return "cascode at 0.35 V, $corner $temperature C $vdd V, W = $width um
.lib cornerMOShv.lib mos_$corner
.temp $temperature
vout out 0 0.35
vs s 0 0.2
vgc gc 0 $gate
xc out gc s 0 sg13_hv_nmos w=${width}u l=$length
.control
set num_threads=1
op
echo point cascode
print i(vout)
.endc
.end
"
}

proc current {corner temperature vdd width length} {
    set lines [study::run cascode_${corner}_${temperature}_$width [deck $corner $temperature $vdd $width $length]]
    lassign [study::points $lines] label values
    set current [expr {-[study::value $values i(vout)]}]
    if {$current <= 0} {study::fail "cascode $corner $temperature: no current"}
    return $current
}

# width for 2 mA times the margin at ss 125 C 2.7 V, rounded up to the step
set target [expr {2e-3 * $margin}]
set probe [current ss 125 2.7 60 $length]
set width [expr {int(ceil(60.0 * $target / $probe / $step)) * $step}]
while {[current ss 125 2.7 $width $length] < $target} {incr width $step}

set text "[study::command cascode.tcl $argv]\n"
append text "cascode sg13_hv_nmos L = $length, source at 0.2 V, drain at 0.35 V, gate at VDD - 0.3 V\n"
append text [format "target %.2f mA (2 mA with %.0f %% margin) at ss 125 C 2.7 V\n\n" \
    [expr {$target * 1e3}] [expr {($margin - 1) * 100}]]
append text [format "%-6s %5s %5s | %8s %8s\n" corner T VDD "W = 60" "W = $width"]
foreach {corner temperature vdd} {ss 125 2.7  tt 125 2.7  ff 125 2.7  ss -40 2.7  tt 27 3.3} {
    append text [format "%-6s %5s %5s | %8.3f %8.3f\n" $corner $temperature $vdd \
        [expr {1e3 * [current $corner $temperature $vdd 60 $length]}] \
        [expr {1e3 * [current $corner $temperature $vdd $width $length]}]]
}
append text "currents in mA\n"
study::report $report $text
