set here [file dirname [file normalize [info script]]]
source [file join $here ngspice.tcl]
source [file join $here circuits.tcl]

set options [study::arguments {
    samples 200 seed 31 minimum 200
    pair {40u 5u} load {14u 28u}
    report build/study/amplifier.txt
    figures_file build/study/amplifier.figures
} $argv]
dict with options {}

# one amplifier a copy, each a follower lifted 1 V so that its output sits
# where a cascode gate would
proc testbench {title library temperature vdd copies pair load seed} {
    set deck "$title\n.lib cornerMOShv.lib $library\n"
    if {$seed ne ""} {append deck ".option seed=$seed\n"}
    append deck ".temp $temperature\n[amplifier $pair $load]"
    append deck "vdd vdd 0 $vdd\nvcm inp 0 0.2\nibias pbias 0 4u\n"
    append deck "xdiode pbias pbias vdd vdd sg13_hv_pmos w=8u l=4u\n"
    for {set copy 1} {$copy <= $copies} {incr copy} {
        append deck "x$copy inp inm$copy out$copy pbias vdd 0 amplifier\n"
        append deck "vshift$copy out$copy inm$copy 1.0\n"
    }
    return $deck
}

# headroom of the tighter pair device, sf 125 C 2.7 V first
set text "[study::command amplifier.tcl $argv]\n"
append text "channel amplifier, PMOS pair W L = [join $pair { x }], NMOS load W L = [join $load { x }]\n"
append text "first stage 4 uA, second stage 10 uA, input common mode 0.2 V, output 1.2 V\n\n"
append text [format "%-6s %5s %5s | %9s %9s %9s | %9s %9s | %8s\n" \
    corner T VDD Vsd_pair Vdsat_pair margin Vsd_tail Vdsat_tail offset_mV]
set figures "[study::command amplifier.tcl $argv]\n"
set pairdevice @n.x1.xpm.nsg13_hv_pmos
set outputside @n.x1.xpp.nsg13_hv_pmos
set taildevice @n.x1.xtail.nsg13_hv_pmos
foreach {corner temperature vdd} {sf 125 2.7  sf -40 2.7  ss -40 2.7  ss 125 2.7  tt 27 3.3  ff 125 3.6  fs 125 2.7} {
    set deck [testbench "amplifier headroom, $corner $temperature C $vdd V" mos_$corner $temperature $vdd 1 $pair $load ""]
    append deck ".control\nset num_threads=1\nop\necho point headroom\n"
    append deck "print v(inm1) v(inp) v(x1.tail) v(x1.b) $pairdevice\[vds\] $pairdevice\[vdss\] $outputside\[vds\] $outputside\[vdss\] $taildevice\[vds\] $taildevice\[vdss\]\n.endc\n.end\n"
    lassign [study::points [study::run amplifier_${corner}_$temperature $deck]] label values
    # the model prints PMOS voltages with the sign of an NMOS
    set vsd [expr {abs([study::value $values $pairdevice\[vds\]])}]
    set vdsat [expr {abs([study::value $values $pairdevice\[vdss\]])}]
    set other [expr {abs([study::value $values $outputside\[vds\]]) - abs([study::value $values $outputside\[vdss\]])}]
    if {$other < $vsd - $vdsat} {
        set vsd [expr {abs([study::value $values $outputside\[vds\]])}]
        set vdsat [expr {abs([study::value $values $outputside\[vdss\]])}]
    }
    set tail [expr {abs([study::value $values $taildevice\[vds\]])}]
    set tailsat [expr {abs([study::value $values $taildevice\[vdss\]])}]
    set offset [expr {1e3 * ([study::value $values v(inm1)] - [study::value $values v(inp)])}]
    append text [format "%-6s %5s %5s | %9.3f %9.3f %9.3f | %9.3f %9.3f | %8.3f\n" \
        $corner $temperature $vdd $vsd $vdsat [expr {$vsd - $vdsat}] $tail $tailsat $offset]
    append figures "headroom.$corner.$temperature = [expr {$vsd - $vdsat}]\n"
}

# offset Monte Carlo at tt 27 C 3.3 V
set deck [testbench "amplifier offset, $samples copies" mos_tt_mismatch 27 3.3 $samples $pair $load $seed]
append deck ".control\nset num_threads=1\nop\necho point offset\nprint all\n.endc\n.end\n"
lassign [study::points [study::run amplifier_offset $deck]] label values
set common [study::value $values inp]
set file [file join $study::build amplifier_offset samples.txt]
set rows {}
for {set copy 1} {$copy <= $samples} {incr copy} {
    lappend rows [expr {1e3 * ([study::value $values inm$copy] - $common)}]
}
study::samples $file "input offset in mV, one amplifier a row" offset $rows
set stats [study::mcstats $file --min $minimum]
append text "\noffset Monte Carlo, mos_tt_mismatch, 27 C, 3.3 V, seed $seed, $samples amplifiers\n"
append text [format "mean %.3f mV, sigma %.3f mV\n" [dict get $stats offset.mean] [dict get $stats offset.sigma]]
append figures "offset.mean_mv = [dict get $stats offset.mean]\n"
append figures "offset.sigma_mv = [dict get $stats offset.sigma]\n"

study::report $report $text
study::write $figures_file $figures
