# tclsh study/enable_step.tcl ?-netlist PATH? ?-variants {NAME ...}? ?-corners {tt ss}?
#     ?-temperatures {-40 27 125}? ?-supplies {2.7 3.3 3.6}? ?-jobs 4? ?-reuse no? ?-report PATH?
# EN stepped high with VDD up, and VDD ramped from 0 V with EN tied to it, on
# the schematic sink and on variants of it, each after the benches' VREF trim.
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]
source [file join $study::root bench sink4 probe.tcl]
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) $study::pdk_root
}

namespace eval step {
    variable resistors {tt typ ss wcs ff bcs sf typ fs typ}
    variable en_at 20e-6
    variable en_window 25e-6
    variable ramp 10e-6
    variable ramp_window 30e-6
    variable waves {vo1#branch vo2#branch vo3#branch vo4#branch v(vdd) v(xdut.kick) v(xdut.core)
        v(xdut.pbias) v(xdut.vg)}
    variable running 0
    variable queue {}
    variable worst {}
    variable failures {}
}

# variants of the sink as string maps on the schematic netlist
source [file join $study::root study enable_variants.tcl]

proc step::netlist {text variant} {
    variable variants
    if {![dict exists $variants $variant]} {
        error "no variant $variant"
    }
    set changed $text
    foreach {old new} [dict get $variants $variant] {
        if {[string first $old $changed] < 0} {
            error "variant $variant: no \"$old\" in the netlist"
        }
        set changed [string map [list $old $new] $changed]
    }
    return $changed
}

# The first enable and the ramp start from an operating point at VDD = 0 V,
# EN low, which converges at once. uic stopped the ramp on its first step at
# 125 C (node d1, whose output is held at 1 V while its cascode is off), and
# an operating point with VDD up and EN low does not converge by Newton steps.
proc step::deck {netlist process res temperature vdd} {
    variable en_at
    variable en_window
    variable ramp
    variable ramp_window
    variable waves
    set en_stop [expr {$en_at + $en_window}]
    set ramp_stop [expr {$ramp + $ramp_window}]
    set ramp_step [expr {$ramp_stop / 4000}]
    return "sink4 EN step and VDD ramp, $process $temperature C $vdd V
[join [probe::corner_header $process $res $res $temperature $vdd] \n]
.include $netlist
.option klu reltol=1e-4
.param vref_trim=1.2 vdd_dc={vdd} en_dc={vdd} vdd_start={vdd} vdd_end=1u
.param t1=1u t2=1.01u t3=$en_at t4=[expr {$en_at + 10e-9}] e0={vdd} e1={vdd} e2=0 e3=0 e4={vdd}
vdd vdd 0 dc {vdd_dc} pwl(0 {vdd_start} {vdd_end} {vdd})
vref vref 0 dc {vref_trim}
ven en 0 dc {en_dc} pwl(0 {e0} {t1} {e1} {t2} {e2} {t3} {e3} {t4} {e4})
vo1 o1 0 1
vo2 o2 0 1
vo3 o3 0 1
vo4 o4 0 1
xdut vdd 0 vref en o1 o2 o3 o4 sink4
.include \$ROOT/bench/sink4/state.inc

.control
set num_threads=1
.endc
.include \$ROOT/bench/sink4/trim.inc

.control
option noinit
set wr_singlescale
set wr_vecnames
echo point trim
print vo1#branch vo2#branch vo3#branch vo4#branch vdd#branch vref#branch
print v(xdut.pbias) v(xdut.core) v(xdut.kick) v(xdut.vg)
echo \"vref = \$trim_vref\"
echo point end

tran 10n $en_stop 0 20n
wrdata en.txt [join $waves]

alterparam vref_trim = \$trim_vref
alterparam vdd_dc = 0
alterparam en_dc = 0
alterparam vdd_start = 0
alterparam e0 = 0
alterparam e1 = 0
reset
tran 10n $en_stop 0 20n
wrdata first.txt [join $waves]

alterparam vdd_end = $ramp
[join [lmap index {1 2 3 4} {format "alterparam t%d = %g\nalterparam e%d = %g" $index [expr {$index * $ramp / 4}] $index [expr {$index * $vdd / 4.0}]}] \n]
reset
tran $ramp_step $ramp_stop 0 $ramp_step
wrdata ramp.txt [join $waves]
.endc
.end
"
}

# columns of a wrdata file with one scale: a dict of lists by name
proc step::columns {path} {
    set handle [open $path]
    set names [regexp -all -inline {\S+} [gets $handle]]
    set columns {}
    foreach name $names {
        dict set columns $name {}
    }
    while {[gets $handle line] >= 0} {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} continue
        foreach name $names value $values {
            dict lappend columns $name $value
        }
    }
    close $handle
    return $columns
}

# figures of one transient with the trimmed state: peaks from first on,
# settling from start
proc step::figures {columns first start trim} {
    set time [dict get $columns time]
    set peak -1e9
    set worst 0.0
    set last $start
    foreach output {1 2 3 4} {
        set settled [dict get $trim i$output]
        foreach t $time current [dict get $columns vo$output#branch] {
            if {$t < $first} continue
            set error [expr {$current / $settled - 1}]
            set peak [expr {max($peak, $error)}]
            if {abs($error) > 0.01 && $t > $last} {
                set last $t
            }
        }
        set worst [expr {max($worst, abs([lindex [dict get $columns vo$output#branch] end] / $settled - 1))}]
    }
    set kick 0.0
    set core 0.0
    set drive 0.0
    set gate 0.0
    foreach t $time supply [dict get $columns v(vdd)] kick_volts [dict get $columns v(xdut.kick)] \
            core_volts [dict get $columns v(xdut.core)] pbias [dict get $columns v(xdut.pbias)] \
            vg [dict get $columns v(xdut.vg)] {
        if {$t < $first} continue
        set kick [expr {max($kick, $kick_volts)}]
        set core [expr {max($core, $core_volts)}]
        set drive [expr {max($drive, $supply - $pbias)}]
        set gate [expr {max($gate, $vg)}]
    }
    set settle [expr {$last >= [lindex $time end] ? "never" : ($last - $start) * 1e6}]
    dict create peak_pct [expr {100 * $peak}] settle_us $settle final_pct [expr {100 * $worst}] \
        kick $kick core $core drive $drive vg $gate
}

proc step::trim {lines} {
    set values [lindex [study::points $lines] 1]
    set trim {}
    foreach output {1 2 3 4} {
        dict set trim i$output [study::value $values vo$output#branch]
    }
    dict set trim iq_ua [expr {-1e6 * ([study::value $values vdd#branch] + [study::value $values vref#branch])}]
    dict set trim drive [expr {[dict get $::step::point vdd] - [study::value $values v(xdut.pbias)]}]
    dict set trim core [study::value $values v(xdut.core)]
    dict set trim vg [study::value $values v(xdut.vg)]
    dict set trim vref [study::value $values vref]
    return $trim
}

# one point's folder, deck and netlist; returns the folder
proc step::prepare {folder text process res temperature vdd} {
    file delete -force $folder
    file mkdir $folder
    file copy [file join $study::pdk_root ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    study::write [file join $folder sink4.spice] $text
    study::write [file join $folder deck.cir] [deck [file join $folder sink4.spice] $process $res $temperature $vdd]
}

proc step::start {folder} {
    variable running
    set command [list sh -c "cd '$folder' && exec env PDK=ihp-sg13g2 ROOT='$study::root' ngspice -b deck.cir > run.log 2>&1"]
    set channel [open |$command r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list step::finished $channel $folder]
    incr running
}

proc step::finished {channel folder} {
    variable running
    read $channel
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    catch {close $channel}
    incr running -1
    launch
}

proc step::launch {} {
    variable queue
    variable running
    variable jobs
    while {$running < $jobs && [llength $queue]} {
        start [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    if {$running == 0 && ![llength $queue]} {
        set ::step::done 1
    }
}

# worst figures of each variant, kept in step::worst
proc step::tally {variant process temperature vdd trim enable first power} {
    variable worst
    if {![dict exists $worst $variant]} {
        dict set worst $variant [dict create en_pk -1e9 fi_pk -1e9 pu_pk -1e9 en_us 0.0 fi_us 0.0 pu_us 0.0 \
            pu_kick 1e9 iq_ua 0.0 misses 0]
    }
    set row [dict get $worst $variant]
    set missed 0
    foreach name {en fi pu} figures [list $enable $first $power] {
        set peak [dict get $figures peak_pct]
        dict set row ${name}_pk [expr {max([dict get $row ${name}_pk], $peak)}]
        set settle [dict get $figures settle_us]
        if {$settle eq "never" || [dict get $row ${name}_us] eq "never"} {
            dict set row ${name}_us never
        } else {
            dict set row ${name}_us [expr {max([dict get $row ${name}_us], $settle)}]
        }
        if {$peak > 10 || $settle eq "never" || $settle > 5} {
            set missed 1
        }
    }
    dict set row pu_kick [expr {min([dict get $row pu_kick], [dict get $power kick])}]
    dict set row iq_ua [expr {max([dict get $row iq_ua], [dict get $trim iq_ua])}]
    dict incr row misses $missed
    dict set worst $variant $row
}

proc step::read_point {folder} {
    variable en_at
    variable ramp
    variable point
    set log [probe::slurp [file join $folder run.log] "ngspice log"]
    # The trim's first operating point is lost at some cold points of the
    # schematic, and the trim goes on from its second. Such a point is
    # counted, and any other error line voids the run.
    set lost 0
    set errors {}
    foreach line [probe::log_errors [split $log \n]] {
        if {[regexp {operating point could not be simulated|Transient op failed} $line]} {
            incr lost
        } else {
            lappend errors $line
        }
    }
    if {[llength $errors]} {
        error "[lindex $errors 0], see $folder/run.log"
    }
    foreach name {en.txt first.txt ramp.txt} {
        if {![file exists [file join $folder $name]]} {
            error "no $name, see $folder/run.log"
        }
    }
    set trim [trim [split $log \n]]
    dict set trim lost $lost
    set enable [columns [file join $folder en.txt]]
    set first [columns [file join $folder first.txt]]
    set power [columns [file join $folder ramp.txt]]
    set en_stop [expr {$en_at + $::step::en_window}]
    foreach columns [list $enable $first $power] stop [list $en_stop $en_stop [expr {$ramp + $::step::ramp_window}]] {
        if {[lindex [dict get $columns time] end] < 0.999 * $stop} {
            error "a transient stopped early, see $folder/run.log"
        }
    }
    list $trim [figures $enable $en_at $en_at $trim] [figures $first $en_at $en_at $trim] [figures $power 0 $ramp $trim]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set options [dict create \
        -netlist [file join $study::root build spice sink4.spice] \
        -variants baseline \
        -corners {tt ss ff sf fs} \
        -temperatures {-40 27 125} \
        -supplies {2.7 3.3 3.6} \
        -jobs 4 \
        -reuse no \
        -report [file join $study::root study results enable_step.txt]]
    foreach {key value} $argv {
        if {![dict exists $options $key]} {
            study::fail "unknown option $key"
        }
        dict set options $key $value
    }
    set step::jobs [dict get $options -jobs]
    set source_text [probe::slurp [file normalize [dict get $options -netlist]] netlist]
    set folder [file join $study::build enable_step]

    set points {}
    foreach variant [dict get $options -variants] {
        if {[catch {step::netlist $source_text $variant} text]} {
            study::fail $text
        }
        foreach process [dict get $options -corners] {
            foreach temperature [dict get $options -temperatures] {
                foreach vdd [dict get $options -supplies] {
                    set run [file join $folder $variant ${process}_${temperature}_$vdd]
                    if {![dict get $options -reuse]} {
                        step::prepare $run $text $process [dict get $step::resistors $process] $temperature $vdd
                        lappend step::queue $run
                    }
                    lappend points [list $variant $process $temperature $vdd $run]
                }
            }
        }
    }
    set start [clock seconds]
    if {[llength $step::queue]} {
        step::launch
        vwait ::step::done
    }

    set columns "%7s %6s %6s %4s %4s %4s %4s"
    set header [format "%-12s %-3s %4s %4s %6s %6s | $columns | $columns | $columns" variant cor T VDD iq_ua vref \
        en_pk% en_us en_fin kick core vsg vg fi_pk% fi_us fi_fin kick core vsg vg pu_pk% pu_us pu_fin kick core vsg vg]
    set lines [list "EN step and 10 us VDD ramp on the schematic sink ([dict get $options -netlist]) and its variants." \
        "Command: [lrange [study::command enable_step.tcl $argv] 3 end], at commit [string trim [exec git -C $study::root rev-parse --short HEAD]]." \
        "Each point is one ngspice on KLU, one thread, reltol 1e-4, outputs at 1 V, VREF trimmed to a mean of 2.000 mA" \
        "(bench/sink4/trim.inc). In the EN step (en), as in bench/sink4/enable.sp, the transient starts from the" \
        "trimmed operating point, EN falls in 10 ns at 1 us and rises again in 10 ns at 20 us. The first enable (fi) starts from" \
        "the operating point at VDD = 0 V with EN low, VDD rises in 1 us and EN rises at 20 us. In the ramp (pu) VDD" \
        "and EN rise together from 0 V to VDD in 10 us, from the operating point at 0 V. pk% is the largest channel" \
        "current over its trimmed value, less one, after EN rises or over the whole ramp. us is the time from EN" \
        "rising, or from the ramp's end, after which every channel stays within 1 %. fin is the largest error at the" \
        "end in %, 25 us after EN rises or 30 us after the ramp's end. kick, core and vg are the peaks of those nets" \
        "over the same spans and vsg the peak of VDD - pbias, in volts. The trimmed operating points' VDD - pbias," \
        "core and VG follow the table. iq_ua is VDD and VREF together at that point, and lost counts the trim's" \
        "operating points that ngspice lost before the trim went on." \
        "With -reuse yes the figures are read from the run folders of an earlier call. Written by study/enable_step.tcl." \
        "" $header]
    set settled {}
    foreach point $points {
        lassign $point variant process temperature vdd run
        set step::point [dict create vdd $vdd]
        if {[catch {step::read_point $run} result]} {
            lappend lines [format "%-12s %-3s %4s %4s  %s" $variant $process $temperature $vdd "failed: $result"]
            lappend step::failures "$variant $process $temperature $vdd: $result"
            continue
        }
        lassign $result trim enable first power
        step::tally $variant $process $temperature $vdd $trim $enable $first $power
        set row [format "%-12s %-3s %4s %4s %6.1f %6.4f |" $variant $process $temperature $vdd \
            [dict get $trim iq_ua] [dict get $trim vref]]
        foreach figures [list $enable $first $power] {
            set settle [dict get $figures settle_us]
            if {$settle ne "never"} {
                set settle [format %.2f [expr {max(0.0, $settle)}]]
            }
            append row [format " %7.1f %6s %6.2f %4.2f %4.2f %4.2f %4.2f |" [dict get $figures peak_pct] $settle \
                [dict get $figures final_pct] [dict get $figures kick] [dict get $figures core] \
                [dict get $figures drive] [dict get $figures vg]]
        }
        lappend lines [string trimright $row " |"]
        lappend settled [format "%-12s %-3s %4s %4s  vsg %.3f core %.3f vg %.3f lost %d" $variant $process \
            $temperature $vdd [dict get $trim drive] [dict get $trim core] [dict get $trim vg] [dict get $trim lost]]
    }
    lappend lines "" "worst of each variant over its points; misses count points with a peak over 10 % or a" \
        "settling time over 5 us in any of the three transients" \
        [format "%-18s %6s %6s %6s %6s %6s %6s %8s %6s %6s" variant en_pk% fi_pk% pu_pk% en_us fi_us pu_us \
            pu_kick iq_ua misses]
    foreach variant [dict get $options -variants] {
        if {![dict exists $step::worst $variant]} continue
        set worst [dict get $step::worst $variant]
        set row [format "%-18s" $variant]
        foreach key {en_pk fi_pk pu_pk} {
            append row [format " %6.1f" [dict get $worst $key]]
        }
        foreach key {en_us fi_us pu_us} {
            set value [dict get $worst $key]
            if {$value ne "never"} {
                set value [format %.2f $value]
            }
            append row [format " %6s" $value]
        }
        append row [format " %8.2f %6.1f %6d" [dict get $worst pu_kick] [dict get $worst iq_ua] [dict get $worst misses]]
        lappend lines $row
    }
    lappend lines "pu_kick is the lowest peak of kick over the ramp's points, iq_ua the highest quiescent current"
    lappend lines "" "trimmed operating points" {*}$settled
    lappend lines "" "[llength $points] points in [expr {[clock seconds] - $start}] s, [dict get $options -jobs] at once"
    study::write [dict get $options -report] [join $lines \n]\n
    puts [join $lines \n]
    if {[llength $step::failures]} {
        study::fail [join $step::failures "; "]
    }
}
