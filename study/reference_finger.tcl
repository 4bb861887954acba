set here [file dirname [file normalize [info script]]]
source [file join $here ngspice.tcl]

set options [study::arguments {
    samples 200 seed 41 minimum 100
    sizes {10x2 14x2.8 20x4}
    gate_figures build/study/gate_voltage.figures
    amplifier_figures build/study/amplifier.figures
    report build/study/reference_finger.txt
} $argv]
dict with options {}

proc figures {path} {
    if {![file exists $path]} {study::fail "no $path, run its study first"}
    set handle [open $path]
    set values {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> key value]} {dict set values $key $value}
    }
    close $handle
    return $values
}

set gate [figures $gate_figures]
set amplifier [figures $amplifier_figures]
set vg [study::value $gate vg.tt.27]
set gds_over_i [study::value $gate gds_over_i.tt.27]
set offset_sigma [study::value $amplifier offset.sigma_mv]
set offset_mean [study::value $amplifier offset.mean_mv]

# the channel amplifiers compare their drains with XR, so each offset moves
# its channel by gds/I; the ratio error is the mean of four channels
set per_channel [expr {0.1 * $gds_over_i * $offset_sigma}]
set averaged [expr {$per_channel / 2.0}]

set columns {}
set rows {}
foreach size $sizes {
    lassign [split $size x] width length
    set deck "reference finger against a 16-unit channel, $width um x $length um, $samples samples\n"
    append deck ".lib cornerMOShv.lib mos_tt_mismatch\n.option seed=$seed\n.temp 27\n"
    append deck "vg g 0 $vg\nvd d 0 0.2\n"
    for {set sample 1} {$sample <= $samples} {incr sample} {
        append deck "vr$sample d r$sample 0\n"
        append deck "xr$sample r$sample g 0 0 sg13_hv_nmos w=${width}u l=${length}u\n"
        append deck "vc$sample d c$sample 0\n"
        for {set unit 1} {$unit <= 16} {incr unit} {
            append deck "xc${sample}_$unit c$sample g 0 0 sg13_hv_nmos w=${width}u l=${length}u\n"
        }
    }
    append deck ".control\nset num_threads=1\nop\necho point ratio\nprint all\n.endc\n.end\n"
    lassign [study::points [study::run reference_finger_$size $deck]] label values
    set column ratio_$size
    lappend columns $column
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set reference [study::value $values vr$sample#branch]
        set channel [study::value $values vc$sample#branch]
        lappend row($sample) [expr {100.0 * ($channel / (16.0 * $reference) - 1.0)}]
    }
}

set file [file join $study::build reference_finger samples.txt]
set rows {}
for {set sample 1} {$sample <= $samples} {incr sample} {lappend rows $row($sample)}
study::samples $file "channel over 16 times reference, less one, percent, one sample a row" $columns $rows

set extra {}
foreach column $columns {lappend extra --extra $column=$averaged}
set stats [study::mcstats $file --min $minimum --limit 1.0 {*}$extra]

set text "[study::command reference_finger.tcl $argv]\n"
append text "one reference finger against a 16-unit channel, tt 27 C, mos_tt_mismatch, seed $seed, $samples samples\n"
append text [format "VG = %.4f V, VD = 0.2 V, gds/I = %.3f /V\n" $vg $gds_over_i]
append text [format "amplifier offset %.3f mV sigma (mean %.3f mV): %.3f %% a channel, %.3f %% on the four-channel mean\n\n" \
    $offset_sigma $offset_mean $per_channel $averaged]
append text [format "%-9s %8s | %8s %8s | %9s %8s %8s | %6s\n" \
    "W x L um" area_um2 mean sigma sigma_all worst room within]
foreach size $sizes column $columns {
    lassign [split $size x] width length
    set worst [dict get $stats $column.worst]
    append text [format "%-9s %8.1f | %8.4f %8.4f | %9.4f %8.4f %8.4f | %6s\n" \
        $size [expr {$width * $length}] \
        [dict get $stats $column.mean] [dict get $stats $column.sigma] \
        [dict get $stats $column.sigma_total] $worst [expr {1.0 - abs($worst)}] \
        [dict get $stats $column.within]]
}
append text "in percent; worst is the end of mean +- 3 sigma_all farther from zero, room is what the\n"
append text "1 % ratio limit leaves for wiring\n"
study::report $report $text
