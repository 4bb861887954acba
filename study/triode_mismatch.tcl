set here [file dirname [file normalize [info script]]]
source [file join $here ngspice.tcl]
source [file join $here square_law.tcl]

set options [study::arguments {
    pairs 200 seed 11 vgs {1.35 1.60 2.08} minimum 200
    report build/study/triode_mismatch.txt
} $argv]
dict with options {}

set vds 0.2
set width 10
set length 2
set header "triode mismatch study, tt 27 C, sg13_hv_nmos W = $width um, L = $length um"

# sensitivity deck: one nominal finger, threshold moved by delvto
proc sensitivity_deck {points} {
    set deck "threshold sensitivity of one unit finger\n"
    append deck ".lib cornerMOShv.lib mos_tt_mismatch\n.temp 27\n"
    append deck "vg g 0 1.6\nvd d 0 0.2\nvm d dm 0\n"
    append deck "x1 dm g 0 0 sg13_hv_nmos w=10u l=2u mm_ok=0\n"
    append deck ".control\nset num_threads=1\n"
    foreach {label vg vd} $points {
        append deck "alter vg = $vg\nalter vd = $vd\n"
        foreach shift {0 1m -1m} {
            append deck "alter @n.x1.nsg13_hv_nmos\[delvto\] = $shift\nop\n"
            append deck "echo point $label $shift\n"
            append deck "print i(vm) @n.x1.nsg13_hv_nmos\[vth\]\n"
        }
    }
    append deck "alter @n.x1.nsg13_hv_nmos\[delvto\] = 0\n.endc\n.end\n"
}

proc sensitivities {name points} {
    set result {}
    set lines [study::run $name [sensitivity_deck $points]]
    foreach {label values} [study::points $lines] {
        lassign $label point shift
        dict set found $point $shift [study::value $values i(vm)]
        dict set found $point vth,$shift [study::value $values @n.x1.nsg13_hv_nmos\[vth\]]
    }
    foreach {label vg vd} $points {
        set current [dict get $found $label 0]
        set up [dict get $found $label 1m]
        set down [dict get $found $label -1m]
        if {$current <= 0} {study::fail "$label: no drain current"}
        set sensitivity [expr {($down - $up) / (2e-3 * $current)}]
        dict set result $label [list $vg [dict get $found $label vth,0] $current $sensitivity]
    }
    return $result
}

# square-law Vt by linear extrapolation at the gm peak, VD = 50 mV
set deck "extrapolated threshold of one unit finger\n"
append deck ".lib cornerMOShv.lib mos_tt_mismatch\n.temp 27\n"
append deck "vg g 0 1.6\nvd d 0 0.05\nvm d dm 0\n"
append deck "x1 dm g 0 0 sg13_hv_nmos w=10u l=2u mm_ok=0\n"
append deck ".control\nset num_threads=1\ndc vg 0.3 2.2 0.01\nwrdata elr.txt i(vm)\n.endc\n.end\n"
study::run threshold $deck
set sweep {}
set handle [open [file join $study::build threshold elr.txt]]
foreach line [split [read $handle] \n] {
    if {[llength $line] == 0} continue
    if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]]
            || ![string is double -strict [lindex $line 1]]} {
        study::fail "threshold: unparsed line: $line"
    }
    lappend sweep {*}$line
}
close $handle
if {[llength $sweep] < 100} {study::fail "threshold: short sweep"}
set peak 0
foreach {v0 i0} [lrange $sweep 0 end-2] {v1 i1} [lrange $sweep 2 end] {
    if {$v1 eq ""} break
    set gm [expr {($i1 - $i0) / ($v1 - $v0)}]
    if {$gm > $peak} {
        set peak $gm
        set vt [expr {($v0 + $v1) / 2.0 - ($i0 + $i1) / 2.0 / $gm - 0.025}]
    }
}
if {$peak <= 0} {study::fail "threshold: no gm peak"}

# step 1, triode at VD = 0.2 V, saturation with the drain on the gate
set grid {}
for {set step 0} {$step <= 12} {incr step} {
    set vg [format %.2f [expr {1.0 + 0.1 * $step}]]
    lappend grid $vg
    lappend triode_points t$vg $vg $vds
    lappend saturation_points s$vg $vg $vg
}
set triode [sensitivities sensitivity_triode $triode_points]
set first [sensitivities sensitivity_saturation_first $saturation_points]

# the saturated Vt is lower by DIBL, so its gate is lowered to the triode VG - Vt
set saturation_points {}
foreach vg $grid {
    set lowered [expr {$vg - ([lindex [dict get $triode t$vg] 1] - [lindex [dict get $first s$vg] 1])}]
    lappend saturation_points s$vg [format %.5f $lowered] [format %.5f $lowered]
}
set saturation [sensitivities sensitivity_saturation $saturation_points]

set text "[study::command triode_mismatch.tcl $argv]\n"
append text "$header, VD = $vds V in triode, drain on gate in saturation\n\n"
append text [format "Vt = %.4f V, extrapolated from the gm peak at VD = 50 mV; VG - Vt below uses it\n" $vt]
append text "Vt_psp is the model's own vth at VD = 0.2 V, shown for reference\n\n"
append text "threshold sensitivity (1/V), DC from delvto +-1 mV\n"
append text [format "%6s %7s %7s | %7s %7s | %7s %7s | %6s %6s\n" \
    VG Vt_psp VG-Vt tri_sim tri_eq sat_sim sat_eq k_sim k_eq]
set dibl 0
foreach vg $grid {
    lassign [dict get $triode t$vg] - vt_triode - s_triode
    lassign [dict get $saturation s$vg] vg_saturation vt_saturation - s_saturation
    set dibl [expr {max($dibl, abs(($vg - $vt_triode) - ($vg_saturation - $vt_saturation)))}]
    set vgt [expr {$vg - $vt}]
    if {$vgt <= $vds} continue
    append text [format "%6.2f %7.4f %7.4f | %7.4f %7.4f | %7.4f %7.4f | %6.3f %6.3f\n" \
        $vg $vt_triode $vgt $s_triode [squarelaw::triode_sensitivity $vgt $vds] \
        $s_saturation [squarelaw::saturation_sensitivity $vgt] \
        [expr {$s_saturation / $s_triode}] [squarelaw::factor $vgt $vds]]
}
append text [format "largest VG - Vt difference between the regimes after the DIBL correction: %.2g V\n\n" $dibl]

# step 2, Monte Carlo of unit finger pairs
proc interpolate {grid table vg column} {
    set last [llength $grid]
    for {set index 1} {$index < $last} {incr index} {
        set high [lindex $grid $index]
        if {$vg <= $high || $index == $last - 1} break
    }
    set low [lindex $grid [expr {$index - 1}]]
    set a [lindex [dict get $table [lindex $table [expr {2 * ($index - 1)}]]] $column]
    set b [lindex [dict get $table [lindex $table [expr {2 * $index}]]] $column]
    expr {$a + ($b - $a) * ($vg - $low) / ($high - $low)}
}

set deck "unit finger pairs, triode and saturation, $pairs pairs\n"
append deck ".lib cornerMOShv.lib mos_tt_mismatch\n.option seed=$seed\n.temp 27\n"
append deck "vg g 0 1.6\nvgs gs 0 1.6\nvd d 0 0.2\n"
append deck "vmn d dn 0\nxn dn g 0 0 sg13_hv_nmos w=10u l=2u mm_ok=0\n"
for {set pair 1} {$pair <= $pairs} {incr pair} {
    foreach side {a b} {
        append deck "vm$side$pair d d$side$pair 0\n"
        append deck "x$side$pair d$side$pair g 0 0 sg13_hv_nmos w=10u l=2u\n"
    }
}
append deck ".control\nset num_threads=1\n"
foreach vg $vgs {
    set lowered [expr {$vg - ([interpolate $grid $triode $vg 1] - [interpolate $grid $first $vg 1])}]
    append deck "alter vg = $vg\nalter vd = $vds\nop\necho point tri $vg\nprint all @n.xn.nsg13_hv_nmos\[vth\]\n"
    append deck "alter vg = $lowered\nalter vd = $lowered\nop\necho point sat $vg\nprint all @n.xn.nsg13_hv_nmos\[vth\]\n"
}
append deck ".endc\n.end\n"

set columns {}

foreach {label values} [study::points [study::run pairs $deck]] {
    lassign $label mode vg
    set column ${mode}_$vg
    lappend columns $column
    dict set nominal $column [study::value $values @n.xn.nsg13_hv_nmos\[vth\]]
    for {set pair 1} {$pair <= $pairs} {incr pair} {
        set a [study::value $values vma$pair#branch]
        set b [study::value $values vmb$pair#branch]
        lappend rows($pair) [expr {100.0 * ($a / $b - 1.0)}]
    }
}

set file [file join $study::build pairs samples.txt]
set lines {}
for {set pair 1} {$pair <= $pairs} {incr pair} {lappend lines $rows($pair)}
study::samples $file "current ratio of unit finger pairs, percent, one pair a row" $columns $lines

set ratios {}
foreach vg $vgs {lappend ratios --ratio sat_$vg/tri_$vg}
set stats [study::mcstats $file --min $minimum --seed $seed {*}$ratios]

append text "Monte Carlo, mos_tt_mismatch, seed $seed, $pairs pairs, Ia/Ib - 1 in percent\n"
append text [format "%6s %7s | %7s %7s | %7s %7s | %6s %14s | %6s %6s\n" \
    VG VG-Vt mean_tri sig_tri mean_sat sig_sat k_mc "95 % interval" k_eq k_kit]
foreach vg $vgs {
    set vgt [expr {$vg - $vt}]
    set kit [expr {[squarelaw::pair_sigma [squarelaw::saturation_sensitivity $vgt] $width $length]
                   / [squarelaw::pair_sigma [squarelaw::triode_sensitivity $vgt $vds] $width $length]}]
    set key sat_$vg:tri_$vg
    append text [format "%6.2f %7.4f | %7.4f %7.4f | %7.4f %7.4f | %6.3f %6.3f..%-6.3f | %6.3f %6.3f\n" \
        $vg $vgt \
        [dict get $stats tri_$vg.mean] [dict get $stats tri_$vg.sigma] \
        [dict get $stats sat_$vg.mean] [dict get $stats sat_$vg.sigma] \
        [dict get $stats $key.ratio] [dict get $stats $key.ratio_low] [dict get $stats $key.ratio_high] \
        [squarelaw::factor $vgt $vds] $kit]
}
append text "k_eq is 2(VG - Vt - VD/2)/(VG - Vt) from the threshold term alone; k_kit adds the\n"
append text "kit's current factor, dW and dL terms, which are equal in both regimes.\n"

study::report $report $text
