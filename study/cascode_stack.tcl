set here [file dirname [file normalize [info script]]]
source [file join $here ngspice.tcl]
source [file join $study::root bench sink4 probe.tcl]

set options [study::arguments {
    netlist build/spice/sink4.spice
    candidates all
    loops subset
    ratio yes
    corners no
    detail all
    step {}
    report build/study/cascode_stack.txt
} $argv]
dict with options {}

# candidates: fingers of the lower device (gate on the amplifier), fingers
# of the upper device (gate at VDD), L in um; no upper device is today's
# single cascode
set all {
    base        {6 0 0.45}
    stack_vdd   {12 12 0.45}
    stack_6_12  {6 12 0.45}
    stack_6_16  {6 16 0.45}
    stack_6_24  {6 24 0.45}
    stack_6_28  {6 28 0.45}
    stack_7_14  {7 14 0.45}
    stack_7_21  {7 21 0.45}
    stack_8_12  {8 12 0.45}
    stack_8_16  {8 16 0.45}
    stack_10_10 {10 10 0.45}
}
if {$candidates eq "all"} {set candidates [dict keys $all]}
if {$detail eq "all"} {set detail $candidates}

proc cascodes {lower upper length} {
    set size "w=10u l=${length}u ng=1"
    set text ".subckt sink4_cascodes DA GA SA DB GB SB DC GC SC DD GD SD VSS TOP\n"
    foreach channel {A B C D} {
        set d D$channel
        set g G$channel
        set s S$channel
        if {$upper == 0} {
            append text "XL$channel $d $g $s VSS sg13_hv_nmos $size m=$lower\n"
        } else {
            append text "XL$channel M$channel $g $s VSS sg13_hv_nmos $size m=$lower\n"
            append text "XU$channel $d TOP M$channel VSS sg13_hv_nmos $size m=$upper\n"
        }
    }
    append text ".ends\n"
}

# the netlist with its cascodes replaced and VDD taken to their TOP port
proc variant {netlist name subckt} {
    set path [file join $::study::build cascode_stack $name cells.spice]
    study::write $path [study::replace_cascodes $netlist $subckt]
    return $path
}

# The loop bench counts the fingers it breaks against build/spice/sink4.spice
# under the folder it runs in, so each candidate gets a root of its own with
# its netlist there and the project's benches linked in.
proc candidate_root {name cells} {
    set root [file join $::study::build cascode_stack $name root]
    file delete -force $root
    file mkdir [file join $root build spice]
    file copy $cells [file join $root build spice sink4.spice]
    file link -symbolic [file join $root bench] [file join $::study::root bench]
    return $root
}

set sections {tt {tt typ typ} ss {ss wcs wcs} ff {ff bcs bcs}}

# a sink4 bench at one point, its printed figures as a dict
proc bench {deck cells corner temperature vdd} {
    global sections
    lassign [dict get $sections $corner] mos res cap
    set handle [open [file join $::study::root bench sink4 $deck.sp]]
    set lines [split [read $handle] \n]
    close $handle
    set head [list [lindex $lines 0] \
        ".lib cornerMOShv.lib mos_$mos" ".lib cornerMOSlv.lib mos_$mos" ".lib cornerRES.lib res_$res" \
        ".lib cornerCAP.lib cap_$cap" ".temp $temperature" ".param vdd=$vdd" ".include $cells" \
        ".control" "set num_threads=1" ".endc"]
    if {$deck eq "compliance"} {
        set last [lsearch -exact -all $lines .endc]
        set lines [linsert $lines [lindex $last end] "setplot \$down" "let gate_low = v(xdut.g1)\[13\]" \
            {echo "gate_low_v = $&gate_low"}]
    }
    set name [file tail [file dirname $cells]]/${deck}_${corner}_${temperature}_$vdd
    set printed [study::run cascode_stack/$name [join [concat $head [lrange $lines 1 end]] \n]\n]
    set values {}
    foreach line $printed {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> key value]} {dict set values $key $value}
    }
    return $values
}

# loop runs

namespace eval pool {
    variable limit 4
    variable queue {}
    variable running 0
    variable results {}
}

proc pool::add {key folder root environment} {
    variable queue
    lappend queue [list $key $folder $root $environment]
}

proc pool::start {} {
    variable queue
    variable running
    variable limit
    while {$running < $limit && [llength $queue]} {
        set queue [lassign $queue job]
        lassign $job key folder root environment
        set here [pwd]
        cd $root
        set pipe [open "|[list env {*}$environment tclsh [file join $::study::root bench sink4 loop.tcl] -sweep full] 2>@1" r]
        cd $here
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list pool::read $pipe $key $folder ""]
        incr running
    }
}

proc pool::read {pipe key folder text} {
    variable running
    variable results
    append text [::read $pipe]
    if {![eof $pipe]} {
        fileevent $pipe readable [list pool::read $pipe $key $folder $text]
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe}]
    dict set results $key [list $status $text $folder]
    incr running -1
    start
}

proc pool::run {} {
    variable running
    variable queue
    variable results
    set results {}
    start
    while {$running > 0 || [llength $queue]} {
        vwait pool::running
    }
    return $results
}

# the loop bench's deck in folder up to its AC control, with one more
# element in the sink's cell
proc loop_deck_with {folder element} {
    set handle [open [file join $folder loop.sp]]
    set deck [read $handle]
    close $handle
    set start [string first "\n.control\nalter v.xdut.vprobe_" $deck]
    if {$start < 0} {study::fail "$folder: no loop control in loop.sp"}
    string map [list "\n.ends\n" "\n$element\n.ends\n"] [string range $deck 0 $start]
}

# writes deck as NAME.sp in a fresh folder run beside the kit's .spiceinit,
# runs ngspice there and returns the folder
proc run_deck {run name deck} {
    file delete -force $run
    file mkdir $run
    file copy [file join $::study::pdk_root ihp-sg13g2 libs.tech ngspice .spiceinit] $run
    study::write [file join $run $name.sp] $deck
    set here [pwd]
    cd $run
    set status [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    cd $here
    if {$status} {study::fail "$run: ngspice failed ($message)"}
    return $run
}

# every 0 dB crossing of a loop's full sweep as {hz margin}
proc all_crossings {path} {
    lmap crossing [probe::all_crossings [probe::read_loop $path]] {
        lassign $crossing f phase
        list $f [expr {180 + $phase}]
    }
}

# the highest gain in dB from 10 MHz up
proc peak_after {path} {
    set peak ""
    foreach point [probe::read_loop $path] {
        lassign $point f db
        if {$f >= 1e7 && ($peak eq "" || $db > $peak)} {set peak $db}
    }
    return $peak
}

# the loop grid: {corner temp vdd vout cload}, or with vout and cload
# empty for the reference loop
proc grid {which} {
    if {$which eq "subset"} {
        set corners {{tt 27 3.3} {ss 125 2.7} {ff -40 3.6}}
    } else {
        set corners {}
        foreach corner {tt ss ff} {
            foreach temperature {-40 27 125} {
                foreach vdd {2.7 3.3 3.6} {lappend corners [list $corner $temperature $vdd]}
            }
        }
    }
    set points {}
    foreach corner $corners {
        foreach vout {0.35 1.0 3.3} {
            foreach cload {10p 1n} {lappend points [list {*}$corner $vout $cload]}
        }
        lappend points [list {*}$corner {} {}]
    }
    return $points
}

proc queue_loops {name cells root points} {
    global sections
    foreach point $points {
        lassign $point corner temperature vdd vout cload
        set label [join [lsearch -all -inline -not -exact $point {}] _]
        set folder [file join $::study::build cascode_stack $name loop $label]
        file delete -force $folder
        file mkdir $folder
        file copy [file join $::study::pdk_root ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
        set header [probe::corner_header {*}[dict get $sections $corner] $temperature $vdd]
        study::write [file join $folder header.spice] [join [concat $header .control "set num_threads=1" .endc] \n]\n
        set environment [list PDK_ROOT=$::study::pdk_root PDK=ihp-sg13g2 SIGNOFF_DIR=$folder \
            SIGNOFF_HEADER=[file join $folder header.spice] SIGNOFF_NETLIST=$cells]
        if {$vout ne ""} {lappend environment SIGNOFF_VOUT=$vout SIGNOFF_CLOAD=$cload}
        pool::add [list $name $point] $folder $root $environment
    }
}

# {loop {crossings peak}} of every loop a run wrote
proc run_crossings {folder} {
    set loops {}
    foreach path [lsort [glob -nocomplain -directory $folder loop_*.txt]] {
        regexp {loop_(\w+)\.txt$} $path -> loop
        dict set loops $loop [list [all_crossings $path] [peak_after $path]]
    }
    return $loops
}

# Middlebrook's reading at the bench's own break. The bench's voltage
# injection reads T + (1 + T) Zs/Zl, and Zs/Zl (amplifier output against
# the gates it drives) is a capacitive divider at high frequency. A current
# injection into the same node reads T + (1 + T) Zl/Zs, and the two together
# give T. The trim and the rest of the bench's deck are kept.
proc second_reading {folder loop} {
    set deck [loop_deck_with $folder "Iinject_$loop 0 probe_$loop dc 0 ac 0"]
    regexp {a(\d)} $loop -> channel
    append deck ".control
alter v.xdut.vprobe_$loop ac = 1
ac dec 15 10 1e9
let voltage_ratio = -v(xdut.g$channel) / v(xdut.probe_$loop)
let gain_db = db(voltage_ratio)
let gain_phase = 180 / pi * cph(voltage_ratio)
wrdata second_voltage.txt gain_db gain_phase
set voltage_plot = \$curplot
alter v.xdut.vprobe_$loop ac = 0
alter i.xdut.iinject_$loop ac = 1
ac dec 15 10 1e9
let driver = v.xdut.vprobe_$loop#branch
let current_ratio = driver / (1 - driver)
let gain_db = db(current_ratio)
let gain_phase = 180 / pi * cph(current_ratio)
wrdata second_current.txt gain_db gain_phase
let voltage_ratio = {\$voltage_plot}.voltage_ratio
let loop_gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
let gain_db = db(loop_gain)
let gain_phase = 180 / pi * cph(loop_gain)
wrdata second_loop.txt gain_db gain_phase
.endc
.end
"
    set run [run_deck [file join $folder second] second $deck]
    set figures {}
    foreach kind {voltage current loop} {
        dict set figures $kind [all_crossings [file join $run second_$kind.txt]]
    }
    return $figures
}

# A 20 uA step into channel 1's drain with every loop closed, after the
# bench's own trim. G1 answers with the closed loop's step, whose overshoot
# read as a second-order loop gives a margin, and a loop that rang at a
# second crossing would leave a residue above a 10 ns moving average.
proc step_reading {folder} {
    set deck [loop_deck_with $folder "Istep 0 D1 dc 0 pulse(0 20u 1u 1n 1n 10u 20u)"]
    append deck {.control
tran 0.2n 6u 0 0.2n
wrdata step.txt v(xdut.g1)
.endc
.end
}
    set run [run_deck [file join $folder step] step $deck]

    set times {}
    set gates {}
    foreach line [split [string trim [probe::slurp [file join $run step.txt] "step data"]] \n] {
        lassign $line t g
        lappend times $t
        lappend gates $g
    }
    set before [lindex $gates [expr {[lsearch -sorted -real -bisect $times 0.99e-6]}]]
    set final [lindex $gates end]

    # a uniform grid of 0.1 ns from 1 us
    set grid {}
    set index 0
    set count [llength $times]
    for {set t 1e-6} {$t < 6e-6} {set t [expr {$t + 1e-10}]} {
        while {$index < $count - 2 && [lindex $times [expr {$index + 1}]] < $t} {incr index}
        lassign [lrange $times $index [expr {$index + 1}]] t0 t1
        lassign [lrange $gates $index [expr {$index + 1}]] g0 g1
        lappend grid [expr {$g0 + ($g1 - $g0) * ($t - $t0) / ($t1 - $t0)}]
    }
    set lowest [tcl::mathfunc::min {*}$grid]
    set overshoot [expr {($final - $lowest) / ($before - $final)}]
    set residue 0
    set width 100
    set sum [tcl::mathop::+ {*}[lrange $grid 0 [expr {$width - 1}]]]
    for {set i $width} {$i < [llength $grid]} {incr i} {
        set sum [expr {$sum + [lindex $grid $i] - [lindex $grid [expr {$i - $width}]]}]
        set centre [lindex $grid [expr {$i - $width / 2}]]
        if {$i - $width / 2 >= 500} {
            set residue [expr {max($residue, abs($centre - $sum / $width))}]
        }
    }
    set log [expr {log(max($overshoot, 1e-6))}]
    set zeta [expr {-$log / sqrt(acos(-1) ** 2 + $log ** 2)}]
    set margin [expr {atan(2 * $zeta / sqrt(sqrt(1 + 4 * $zeta ** 4) - 2 * $zeta ** 2)) * 180 / acos(-1)}]
    list [expr {($before - $final) * 1e3}] [expr {100 * $overshoot}] $margin [expr {$residue * 1e6}]
}

set ::env(ROOT) $::study::root
set env(PDK_ROOT) $::study::pdk_root
set env(PDK) ihp-sg13g2
set commit [exec git -C $::study::root rev-parse --short HEAD]
set text "[study::command cascode_stack.tcl $argv]\n"
append text "commit $commit\n"
append text "Written by study/cascode_stack.tcl.\n"
append text "netlist $netlist, cascodes replaced. Ratios from bench/sink4/mc.sp without mismatch,\n"
append text "compliance from bench/sink4/compliance.sp, loops from bench/sink4/loop.tcl -sweep full\n"
append text "over the $loops grid, one ngspice thread a run; figures in %, degrees and Hz.\n\n"

# cells and roots
set cells_of {}
set root_of {}
foreach candidate $candidates {
    if {![dict exists $all $candidate]} {study::fail "unknown candidate $candidate"}
    set cells [variant $netlist $candidate [cascodes {*}[dict get $all $candidate]]]
    dict set cells_of $candidate $cells
    dict set root_of $candidate [candidate_root $candidate $cells]
}

# ratio and compliance
set ratio_points {{tt 27 3.3} {tt -40 3.6} {tt 125 2.7} {ss -40 2.7} {ss 125 3.6} {ff -40 3.6} {ff 125 2.7}}
if {$ratio} {
    append text [format "%-16s" candidate]
    foreach point $ratio_points {append text [format " %15s" [join $point /]]}
    append text [format " %23s %7s\n" "ss/125/2.7" "worst"]
    append text [format "%-16s" ""]
    foreach point $ratio_points {append text [format " %7s %7s" 1V 3.3V]}
    append text [format " %7s %7s %7s %7s\n" compl 0.35V gate step]
    foreach candidate $candidates {
        set cells [dict get $cells_of $candidate]
        append text [format "%-16s" $candidate]
        set worst 0
        foreach point $ratio_points {
            set values [bench mc $cells {*}$point]
            set low [study::value $values ratio_error_pct]
            set high [study::value $values ratio_error_high_pct]
            set worst [expr {max($worst, abs($high - $low))}]
            append text [format " %7.3f %7.3f" $low $high]
        }
        set values [bench compliance $cells ss 125 2.7]
        set low [bench mc $cells ss 125 2.7]
        append text [format " %7.3f %7.3f %7.3f %7.3f\n" [study::value $values error_pct] \
            [study::value $low ratio_error_low_pct] [study::value $values gate_low_v] $worst]
    }
    append text "compl: compliance; gate: G1 in V with the outputs at 0.35 V;\n"
    append text "step: largest |ratio at 3.3 V - ratio at 1 V| over the points\n\n"
}

# ratio over every corner point, and the supply bench
if {$corners} {
    set points {}
    foreach corner {tt ss ff} {
        foreach temperature {-40 27 125} {
            foreach vdd {2.7 3.3 3.6} {lappend points [list $corner $temperature $vdd]}
        }
    }
    append text [format "%-16s %-14s %8s %8s %8s\n" candidate point 1V 3.3V step]
    foreach candidate $candidates {
        set cells [dict get $cells_of $candidate]
        set worst 0
        set worst_point ""
        foreach point $points {
            set values [bench mc $cells {*}$point]
            set low [study::value $values ratio_error_pct]
            set high [study::value $values ratio_error_high_pct]
            set difference [expr {$high - $low}]
            if {abs($difference) > abs($worst)} {
                set worst $difference
                set worst_point [join $point /]
            }
            append text [format "%-16s %-14s %8.3f %8.3f %8.3f\n" $candidate [join $point /] $low $high $difference]
        }
        append text [format "%-16s %-14s %26.3f\n" $candidate "worst $worst_point" $worst]
    }
    append text "step: ratio at 3.3 V less ratio at 1 V, in %\n\n"

    append text [format "%-16s %-14s %8s %8s\n" candidate point "iq uA" "line %"]
    foreach candidate $candidates {
        foreach point {{tt 27 3.3} {ss -40 2.7} {ff 125 3.6}} {
            set values [bench supply [dict get $cells_of $candidate] {*}$point]
            append text [format "%-16s %-14s %8.2f %8.4f\n" $candidate [join $point /] \
                [study::value $values iq_ua] [study::value $values line_pct]]
        }
    }
    append text "from bench/sink4/supply.sp, VDD swept 2.7 V to 3.6 V with the outputs at 1 V\n\n"
}

# loops
set second_points {tt_27_3.3_0.35_10p tt_27_3.3_1.0_10p tt_27_3.3_3.3_10p tt_27_3.3_3.3_1n ff_-40_2.7_3.3_10p ss_125_2.7_0.35_1n}
if {$loops ne "none"} {
    foreach candidate $candidates {
        queue_loops $candidate [dict get $cells_of $candidate] [dict get $root_of $candidate] [grid $loops]
    }
    set results [pool::run]

    # readings by candidate: {point loop crossings peak}
    set readings {}
    set failures {}
    dict for {key result} $results {
        lassign $key name point
        lassign $result status output folder
        if {$status} {dict lappend failures $name $point}
        foreach {loop reading} [run_crossings $folder] {
            dict lappend readings $name [list $point $loop {*}$reading]
        }
    }

    append text [format "%-16s %5s %6s %8s %8s %9s %5s %8s  %s\n" candidate runs failed channel ref "multiple" none "peak dB" "least channel margin at"]
    foreach candidate $candidates {
        set channel ""
        set reference ""
        set multiple 0
        set none 0
        set highest ""
        set worst ""
        foreach reading [dict get $readings $candidate] {
            lassign $reading point loop crossings peak
            if {[llength $crossings] > 1} {incr multiple}
            if {![llength $crossings]} {
                incr none
                continue
            }
            set margin [lindex $crossings 0 1]
            if {$loop eq "ar"} {
                if {$reference eq "" || $margin < $reference} {set reference $margin}
                continue
            }
            if {$channel eq "" || $margin < $channel} {
                set channel $margin
                set worst [join $point /]
            }
            if {$highest eq "" || $peak > $highest} {set highest $peak}
        }
        append text [format "%-16s %5d %6d %8.2f %8.2f %9d %5d %8.2f  %s\n" $candidate \
            [llength [lsort -unique [lmap reading [dict get $readings $candidate] {lindex $reading 0}]]] \
            [expr {[dict exists $failures $candidate] ? [llength [dict get $failures $candidate]] : 0}] \
            $channel $reference $multiple $none $highest $worst]
    }
    append text "runs: loop bench runs; failed: runs that loop.tcl failed; channel, ref: least margin at the\n"
    append text "first 0 dB crossing in degrees; multiple, none: loops crossing 0 dB more than once, never;\n"
    append text "peak dB: highest channel loop gain from 10 MHz to 1 GHz\n"

    # where the loops cross more than once
    foreach candidate $detail {
        if {![dict exists $readings $candidate]} continue
        append text "\n$candidate, channel loops by load over the corners of the grid\n"
        append text [format "%-6s %-6s %6s %9s %5s %12s %12s %8s %8s\n" vout cload loops multiple none "second low" "second high" "peak dB" margin]
        foreach vout {0.35 1.0 3.3} {
            foreach cload {10p 1n} {
                set count 0
                set multiple 0
                set none 0
                set low ""
                set high ""
                set highest ""
                set least ""
                foreach reading [dict get $readings $candidate] {
                    lassign $reading point loop crossings peak
                    if {$loop eq "ar" || [lindex $point 3] ne $vout || [lindex $point 4] ne $cload} continue
                    incr count
                    if {$highest eq "" || $peak > $highest} {set highest $peak}
                    if {![llength $crossings]} {
                        incr none
                        continue
                    }
                    set margin [lindex $crossings 0 1]
                    if {$least eq "" || $margin < $least} {set least $margin}
                    if {[llength $crossings] < 2} continue
                    incr multiple
                    set f [lindex $crossings 1 0]
                    if {$low eq "" || $f < $low} {set low $f}
                    if {$high eq "" || $f > $high} {set high $f}
                }
                set range [lmap f [list $low $high] {
                    if {$f eq ""} {string cat -} else {format %.3g $f}
                }]
                set least [expr {$least eq "" ? "-" : [format %.2f $least]}]
                append text [format "%-6s %-6s %6d %9d %5d %12s %12s %8.2f %8s\n" $vout $cload $count $multiple \
                    $none {*}$range $highest $least]
            }
        }
        append text "second low, high: range of the second crossing in Hz; margin: least at the first crossing\n"

        append text "\n$candidate, channel 1 read by the bench (voltage injection) and by Middlebrook's two injections\n"
        append text [format "%-22s %9s %18s %11s %18s %9s\n" point crossings "bench first" "T at 1G" "Middlebrook first" crossings]
        foreach point $second_points {
            if {$point ni [lmap reading [dict get $readings $candidate] {join [lindex $reading 0] _}]} continue
            set folder [file join $::study::build cascode_stack $candidate loop $point]
            set figures [second_reading $folder a1]
            set bench [dict get $figures voltage]
            set true [dict get $figures loop]
            set last [lindex [probe::read_loop [file join $folder second second_voltage.txt]] end 1]
            set last_true [lindex [probe::read_loop [file join $folder second second_loop.txt]] end 1]
            set first [lmap reading [list $bench $true] {
                if {[llength $reading]} {format "%9.4g Hz %5.2f" {*}[lindex $reading 0]} else {string cat none}
            }]
            append text [format "%-22s %9d %18s %5.1f/%5.1f %18s %9d\n" $point [llength $bench] \
                [lindex $first 0] $last $last_true [lindex $first 1] [llength $true]]
        }
        append text "T at 1G: bench reading / Middlebrook's loop gain at 1 GHz in dB\n"
    }
}
# closed-loop steps
if {[llength $step]} {
    set point {tt 27 3.3 3.3 10p}
    foreach candidate $step {
        queue_loops $candidate [dict get $cells_of $candidate] [dict get $root_of $candidate] [list $point]
    }
    set results [pool::run]
    append text "\nchannel 1, 20 uA step into D1 at [join $point /], all loops closed\n"
    append text [format "%-16s %8s %10s %10s %10s %10s\n" candidate "G1 mV" "overshoot" "margin" "bench" "residue uV"]
    foreach candidate $step {
        set folder [file join $::study::build cascode_stack $candidate loop [join $point _]]
        set bench [lindex [all_crossings [file join $folder loop_a1.txt]] 0 1]
        lassign [step_reading $folder] change overshoot margin residue
        append text [format "%-16s %8.3f %9.2f%% %10.2f %10.2f %10.3f\n" $candidate $change $overshoot $margin $bench $residue]
    }
    append text "margin: second-order reading of the overshoot in degrees; bench: loop.tcl's margin of a1;\n"
    append text "residue: largest departure of G1 from its 10 ns moving average after 1.05 us\n"
}

study::report $report $text
