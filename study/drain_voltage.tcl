set here [file dirname [file normalize [info script]]]
source [file join $here ngspice.tcl]

set options [study::arguments {
    drains {0.15 0.2 0.25 0.3}
    offset_mv 0.55
    report build/study/drain_voltage.txt
} $argv]
dict with options {}

# 16 units for 2 mA at this drain voltage, and one 60 um cascode above them
proc deck {corner temperature vdd drain} {
    set gate [expr {$vdd - 0.3}]
    return "drain voltage choice, $corner $temperature C, VD = $drain V
.lib cornerMOShv.lib mos_$corner
.temp $temperature
vg g 0 1.6
vd d 0 $drain
vm d dm 0
x1 dm g 0 0 sg13_hv_nmos w=10u l=2u m=16
vout out 0 0.35
vgc gc 0 $gate
xc out gc d 0 sg13_hv_nmos w=60u l=0.45u
.control
set num_threads=1
[study::gate_for_2ma 3.6]
echo point drain
print v(g) i(vm) i(vout) @n.x1.nsg13_hv_nmos\[gds\] @n.x1.nsg13_hv_nmos\[ids\]
.endc
.end
"
}

set text "[study::command drain_voltage.tcl $argv]\n"
append text "drain voltage VDREF against offset sensitivity and cascode headroom (output at 0.35 V)\n"
append text [format "offset sensitivity at tt 27 C; channel sigma from a %.2f mV amplifier offset;\n" $offset_mv]
append text "cascode width for 2.4 mA at ss 125 C 2.7 V, gate at 2.4 V, L = 0.45 um\n\n"
append text [format "%5s | %7s %7s %9s | %7s | %8s\n" VD VG_tt "%/mV" sigma_pct VG_ss W_casc]
foreach drain $drains {
    set tag [string map {. p} $drain]
    lassign [study::points [study::run drain_tt_$tag [deck tt 27 3.3 $drain]]] label typical
    lassign [study::points [study::run drain_ss_$tag [deck ss 125 2.7 $drain]]] label slow
    set gds_over_i [expr {[study::value $typical @n.x1.nsg13_hv_nmos\[gds\]] / [study::value $typical @n.x1.nsg13_hv_nmos\[ids\]]}]
    set cascode [expr {-[study::value $slow i(vout)]}]
    if {$cascode <= 0} {study::fail "VD = $drain: no cascode current"}
    append text [format "%5.2f | %7.4f %7.3f %9.3f | %7.4f | %8.1f\n" $drain \
        [study::value $typical v(g)] [expr {0.1 * $gds_over_i}] [expr {0.1 * $gds_over_i * $offset_mv}] \
        [study::value $slow v(g)] [expr {60.0 * 2.4e-3 / $cascode}]]
}
append text "W_casc scales the 60 um current at ss 125 C linearly; the VG columns are for 2 mA\n"
study::report $report $text
