package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists ::env(PDK_ROOT)]} {set ::env(PDK_ROOT) /opt/pdk}

source [file join $root tests standin.tcl]

proc sink4_at_vdd {vdd case} {
    set log [sink4_bench supply supply.$case.$vdd [list [sink4_case $case]] $vdd]
    list [format %.4f [printed $log line_pct]] [format %.4f [printed $log points]]
}

proc figures {deck case names} {
    set log [sink4_bench $deck $deck.$case [list [sink4_case $case]]]
    lmap name $names {
        lmap value [printed $log $name] {format %.4f $value}
    }
}

# trim
test trim-from-above {2.4 mA at the first step is scaled down to 1.0 V} -body {
    figures compliance sink4_linear {vref_trim_v trim_steps trim_current_ma}
} -result {1.0000 2.0000 2.0000}

test trim-from-below {1.6 mA at the first step is scaled up to 1.5 V} -body {
    figures compliance sink4_low_gain {vref_trim_v trim_steps trim_current_ma}
} -result {1.5000 2.0000 2.0000}

test trim-secant {an offset in VREF takes a secant step after the first} -body {
    figures mc sink4_offset {vref_trim_v trim_steps trim_current_ma}
} -result {1.0000 3.0000 2.0000}

test trim-out-of-reach {a channel current that saturates at 1.5 mA voids the run} -body {
    figures supply sink4_saturating {vref_trim_v}
} -returnCodes error -match glob -result {ngspice failed:*trim: 2 mA would need VREF outside 0.6 V to 2.4 V, after 2 steps*}

test trim-klu {a sink that KLU solves is trimmed on KLU alone} -body {
    set log [sink4_bench mc mc.sink4_linear.solver [list [sink4_case sink4_linear]]]
    list [regexp {Using KLU} $log] [regexp {Using SPARSE} $log] [printed $log trim_steps]
} -result {1 0 2}

test trim-klu-lost {a node held only by capacitors loses KLU's first operating point, which voids the run} -body {
    figures mc sink4_floating {vref_trim_v}
} -returnCodes error -match glob -result {ngspice failed:*rails: no net pbias of the sink after the trim's first operating point, which failed or lacks the net*}

test trim-flat {a sink whose current does not follow VREF scales VREF down until it leaves 0.6 V to 2.4 V} -body {
    figures mc sink4_flat {ratio_error_pct}
} -returnCodes error -match glob -result {ngspice failed:*the secant from 1 V to 0.833333 V does not rise; a proportional step follows*2 mA would need VREF outside 0.6 V to 2.4 V*}

# figure arithmetic
test mc-mismatch-signs {OUT1 high and OUT3 low give each pair its own sign} -body {
    figures mc sink4_spread {mismatch_12_pct mismatch_23_pct mismatch_34_pct mismatch_41_pct}
} -result {0.9950 1.0050 -1.0050 -0.9950}

test mc-mismatch-reversed {OUT1 low and OUT3 high turn every sign} -body {
    figures mc sink4_spread_reversed {mismatch_12_pct mismatch_23_pct mismatch_34_pct mismatch_41_pct}
} -result {-1.0050 -0.9950 0.9950 1.0050}

test ratio-exact {pin currents in the design ratio read zero} -body {
    figures mc sink4_linear {ratio_n ratio_error_pct}
} -result {15.9006 0.0000}

test ratio-sense {a reference current 0.5 % low reads +0.5 %} -body {
    figures compliance sink4_reference_low {ratio_error_pct}
} -result {0.5000}

test mc-ends {channels rising 0.25 % a volt on average read +0.575 % at 3.3 V and -0.1625 % at 0.35 V, with 1 V untouched} -body {
    figures mc sink4_slope {ratio_error_pct ratio_error_high_pct ratio_error_low_pct points}
} -result {0.0000 0.5750 -0.1625 40.0000}

test mc-ends-sense {a reference current 0.5 % low adds about 0.5 % at both ends} -body {
    figures mc sink4_slope_reference_low {ratio_error_pct ratio_error_high_pct ratio_error_low_pct}
} -result {0.5000 1.0779 0.3367}

test compliance-worst {OUT3's 0.3 % a volt wins over OUT1's 0.1 %, at 0.35 V} -body {
    figures compliance sink4_droop {error_pct points sweep_check_pct}
} -result {0.7950 40.0000 0.0000}

test compliance-worst-reversed {the same with OUT1 and OUT3 swapped} -body {
    figures compliance sink4_droop_reversed {error_pct}
} -result {0.7950}

test compliance-worst-upward {OUT2's 0.3 % at 3.3 V wins over OUT1's 0.265 % at 0.35 V} -body {
    figures compliance sink4_rise {error_pct}
} -result {0.3000}

test compliance-flat {a flat channel reads zero} -body {
    figures compliance sink4_linear {error_pct}
} -result {0.0000}

test supply-worst {OUT4's 0.4 % a volt wins over OUT2's 0.2 %, at 2.7 V} -body {
    figures supply sink4_droop {line_pct}
} -result {0.2400}

test supply-worst-reversed {the same with OUT2 and OUT4 swapped} -body {
    figures supply sink4_droop_reversed {line_pct}
} -result {0.2400}

test supply-worst-upward {OUT3's 0.3 % at 3.6 V wins over OUT4's 0.24 % at 2.7 V} -body {
    figures supply sink4_rise {line_pct}
} -result {0.3000}

test supply-quiescent-low {a VDD pin current that falls with VDD is largest at 2.7 V} -body {
    figures supply sink4_rise {iq_ua}
} -result {255.8440}

test supply-quiescent {VDD and VREF pin currents together, largest at 3.6 V} -body {
    figures supply sink4_linear {iq_ua}
} -result {234.8720}

test drift-worst {0.01 % a kelvin on the reference reads 0.98 %, at 125 C} -body {
    figures drift sink4_warm_reference {ratio_drift_pct sweep_check_pct}
} -result {0.9800 0.0000}

test drift-worst-cold {a reference bending down on both sides reads 1.1189 %, at -40 C} -body {
    figures drift sink4_cold_reference {ratio_drift_pct}
} -result {1.1189}

test drift-flat {no temperature term reads zero} -body {
    figures drift sink4_linear {ratio_drift_pct}
} -result {0.0000}

# hand calculation at tt, 27 C: unit R = rsh l / (w + 12 nm) + 2 rzspec / w
# from the kit's rppd card, RSET = R / 8, RDIV = 24 R, k = 4 / 24, and
# VREF = (2 mA / N) / ((1 - k) / RSET + 1 / RDIV)
test trim-hand {the sink's trimmed VREF at tt is within 0.5 % of the hand value} -body {
    set unit [expr {260.0 * 126 / 0.512 + 2 * 35e-6 / 0.5e-6}]
    set n [expr {16.0 / (1 + (1.0 / 8) / ((1 - 4.0 / 24) * 24))}]
    set hand [expr {(2e-3 / $n) / ((1 - 4.0 / 24) / ($unit / 8) + 1 / (24 * $unit))}]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set log [sink4_bench mc hand [list \
        ".lib $models/cornerMOShv.lib mos_tt" ".lib $models/cornerRES.lib res_typ" \
        ".lib $models/cornerCAP.lib cap_typ" ".include [file join $::root build spice sink4.spice]"]]
    set trimmed [printed $log vref_trim_v]
    list [format %.4f $hand] [expr {abs($trimmed / $hand - 1) < 0.005}]
} -result {1.2023 1}

# rail check
test rails-high {pbias 51 mV above VDD stops the trim's first operating point} -body {
    figures mc sink4_rail_high {ratio_error_pct}
} -returnCodes error -match glob -result {ngspice failed:*rails: pbias reaches 0.051 V above VDD, more than 50 mV, in the trim's first operating point / ngspice-* done*}

test rails-low {VG 51 mV below VSS stops the trim's first operating point} -body {
    figures mc sink4_rail_low {ratio_error_pct}
} -returnCodes error -match glob -result {ngspice failed:*rails: vg reaches -0.051 V, below VSS by more than 50 mV, in the trim*}

test rails-near {pbias 49 mV above VDD and VG 49 mV below VSS pass} -body {
    figures compliance sink4_rail_near {error_pct}
} -result {0.0000}

test rails-sweep {pbias above VDD only beyond 2 V on OUT1 stops the upward sweep} -body {
    figures compliance sink4_rail_sweep {error_pct}
} -returnCodes error -match glob -result {ngspice failed:*rails: pbias reaches 0.051 V above VDD, more than 50 mV, in the upward sweep*}

test rails-ends {pbias above VDD only beyond 2 V on OUT1 stops the mc bench's upward output sweep} -body {
    figures mc sink4_rail_sweep {ratio_error_high_pct}
} -returnCodes error -match glob -result {ngspice failed:*rails: pbias reaches 0.051 V above VDD, more than 50 mV, in the upward output sweep*}

test rails-missing {a sink without the net core stops the run} -body {
    figures compliance sink4_no_core {error_pct}
} -returnCodes error -match glob -result {ngspice failed:*rails: no net core of the sink after the trim's first operating point, which failed or lacks the net*}

test supply-sweeps-2v7 {trimmed at 2.7 V, the upward sweep alone holds 3.3 V} -body {
    sink4_at_vdd 2.7 sink4_droop
} -result {0.2400 22.0000}

test supply-sweeps-off-grid {a trim VDD off the 50 mV grid gives 19 points and stops the run} -body {
    sink4_at_vdd 3.32 sink4_droop
} -returnCodes error -match glob -result {ngspice failed:*supply: the sweeps have the wrong number of points*}

test supply-sweeps-3v6 {trimmed at 3.6 V, the downward sweep alone holds 3.3 V} -body {
    sink4_at_vdd 3.6 sink4_droop_reversed
} -result {0.2400 22.0000}

# enable: EN rises at 20 us over 10 ns; a 1 us lag is within 1 % after
# ln(100) = 4.605 us, and the ramps leave 100 us for it to arrive
test enable-settle {a channel lagging EN by 1 us settles 4.6 us after EN rises} -body {
    lassign [figures enable sink4_slow {settle_us final_error_pct}] settle final
    list [expr {abs($settle - 4.610) < 0.03}] $final
} -result {1 0.0000}

test enable-dead {a channel that never arrives reads its whole current as the final error} -body {
    figures enable sink4_dead {en_step_final_pct ramp_final_pct final_error_pct}
} -result {99.9960 {99.9895 99.9400} 99.9960}

test enable-figures {every figure of the EN step and of both ramps is printed, once a step} -body {
    set log [sink4_bench enable enable.sink4_slow.figures [list [sink4_case sink4_slow]]]
    lmap name {settle_us overshoot_pct en_kick_peak_v en_core_peak_v en_step_final_pct ramp_final_pct
            ramp_settle_us ramp_kick_peak_v ramp_core_peak_v final_error_pct power_up_settle_us runs points} {
        llength [printed $log $name]
    }
} -result {1 1 1 1 1 2 2 2 2 1 1 1 1}

test enable-low-fails {a sink with no operating point while EN is low stops the run at the EN step} -body {
    figures enable sink4_en_low_fails {final_error_pct}
} -returnCodes error -match glob -result {ngspice failed:*enable: the transient of the EN step failed*}

# pbias sits at 15/16 of VDD on the net chain, and 1 uF keeps it at 0 V through
# a ramp, so the ramps end 0.003 * 3.09375 / (1 + 0.003 * 3.09375) = 0.9196 % low
test enable-ramps-from-zero {the ramps start pbias from 0 V, not from a starting guess} -body {
    figures enable sink4_held {ramp_final_pct}
} -result {{0.9196 0.9196}}

# a jump of 10.2 % on one channel and 9.8 % on another, in either order,
# reads the larger, just past the enable_overshoot row's 10 %
test enable-overshoot {the largest jump over the trimmed current of any channel is read} -body {
    list [figures enable sink4_overshoot {overshoot_pct}] [figures enable sink4_overshoot_reversed {overshoot_pct}] \
        [passes [figures enable sink4_overshoot {overshoot_pct}] 10]
} -result {10.2000 10.2000 0}

test enable-overshoot-none {channels that only rise to their trimmed current read no overshoot} -body {
    figures enable sink4_slow {overshoot_pct}
} -result 0.0000

# After the 10 us ramp a 1 us lag leaves 10 % and settles within 1 % in
# ln(10) = 2.30 us, a 1.8 us lag leaves 18 % and takes 1.8 ln(18) = 5.20 us,
# just past the power_up_settle row's 5 us. The 1 ms ramp leaves less than
# 1 % and reads 0.
test enable-ramp-settle {a 1 us lag settles 2.3 us after the 10 us ramp and at once after the 1 ms ramp} -body {
    lassign [figures enable sink4_slow {ramp_settle_us power_up_settle_us}] ramps worst
    list [expr {abs([lindex $ramps 0] - 2.303) < 0.03}] [lindex $ramps 1] [expr {$worst == [lindex $ramps 0]}]
} -result {1 0.0000 1}

test enable-ramp-settle-worst {the slowest channel sets the figure whichever channel it is} -body {
    set worst [lmap case {sink4_ramp_slow sink4_ramp_slow_reversed} {figures enable $case {power_up_settle_us}}]
    list [expr {abs([lindex $worst 0] - 5.203) < 0.03}] [expr {[lindex $worst 0] == [lindex $worst 1]}] \
        [passes [lindex $worst 0] 5]
} -result {1 1 0}

test enable-ramp-dead {a channel that never arrives reads the whole window after the ramp} -body {
    figures enable sink4_dead {ramp_settle_us power_up_settle_us}
} -result {{100.0000 100.0000} 100.0000}

# the stand-in holds kick at 13/16 and core at 14/16 of VDD
test enable-peaks {the kick and core peaks of the EN step and of each ramp are read from their nets} -body {
    figures enable sink4_slow {en_kick_peak_v en_core_peak_v ramp_kick_peak_v ramp_core_peak_v}
} -result {2.6812 2.8875 {2.6812 2.6812} {2.8875 2.8875}}

# broken inputs
test bench-misnamed {a netlist with no sink4 stops the bench} -body {
    figures compliance sink4_misnamed {error_pct}
} -returnCodes error -match glob -result {ngspice failed:*}

test bench-garbled {a netlist cut off in an expression stops the bench} -body {
    figures mc sink4_garbled {ratio_error_pct}
} -returnCodes error -match glob -result {ngspice failed:*}

cleanupTests
