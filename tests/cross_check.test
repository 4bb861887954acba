package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists ::env(PDK_ROOT)]} {set ::env(PDK_ROOT) /opt/pdk}

source [file join $root bench sink4 cross_check.tcl]
set cross::runs [file join $root build tests cross runs]

proc cross_case {name} {
    file join $::root tests cases $name
}

# a signoff folder as a run leaves it, with the stand-in as the extracted
# netlist and a run deck for each point of the report
proc standin_signoff {name values} {
    set folder [file join $::root build tests cross $name]
    file delete -force $folder
    file mkdir [file join $folder netlists]
    file copy [cross_case cross_linear.spice] [file join $folder netlists sink4.spice]
    file mkdir [file join $folder spec]
    file copy [cross_case $values] [file join $folder spec values.csv]
    dict for {point value} [cross::read_figures [cross_case $values]] {
        set run [file join $folder spec compliance [cross::folder_name $point]]
        file mkdir $run
        set channel [open [file join $run run.sp] w]
        puts $channel [join [concat [list "* run at $point"] [cross::header $point]] \n]
        close $channel
        set channel [open [file join $run cells.spice] w]
        puts -nonewline $channel "* The cells of bench compliance\n[probe::slurp [cross_case cross_linear.spice] netlist]"
        close $channel
    }
    return $folder
}

# design ratio
test ratio-design {16 over 1 + IDIV/IREF with 8, 24 and 4 units} -body {
    format %.4f [cross::design_ratio]
} -result 15.9006

test ratio-error-sign {a reference current 0.5 % low reads +0.5 %} -body {
    set reference [expr {2e-3 / [cross::design_ratio] / 1.005}]
    format %.4f [cross::ratio_error 2e-3 $reference [cross::design_ratio]]
} -result 0.5000

# tolerance
test tolerance-over-high {0.11 point above the compliance figure fails} -body {
    cross::compare "tt temp=27 vdd=3.3" 0.4164 0.3064
} -returnCodes error -result {tt temp=27 vdd=3.3: extracted 0.4164 %, compliance 0.3064 %, 0.1100 point apart, more than 0.1}

test tolerance-over-low {0.11 point below the compliance figure fails} -body {
    cross::compare "ss temp=-40 vdd=2.7" 0.1964 0.3064
} -returnCodes error -result {ss temp=-40 vdd=2.7: extracted 0.1964 %, compliance 0.3064 %, -0.1100 point apart, more than 0.1}

test tolerance-inside {0.09 point either way passes} -body {
    list [format %.4f [cross::compare "ff temp=125 vdd=3.6" 0.3964 0.3064]] \
        [format %.4f [cross::compare "ff temp=125 vdd=3.6" 0.2164 0.3064]]
} -result {0.0900 -0.0900}

# report
test report-points {the corners' own points, then the worst by magnitude} -body {
    cross::points [cross::read_figures [cross_case cross_values.csv]]
} -result {{tt temp=27 vdd=3.3} {ss temp=-40 vdd=2.7} {ff temp=125 vdd=3.6} {ss temp=125 vdd=3.6}}

test report-points-reversed {the same with the two largest swapped} -body {
    cross::points [cross::read_figures [cross_case cross_values_reversed.csv]]
} -result {{tt temp=27 vdd=3.3} {ss temp=-40 vdd=2.7} {ff temp=125 vdd=3.6} {ff temp=-40 vdd=2.7}}

test report-worst-corner {a worst point that is a corner's own is run once} -body {
    cross::points {{tt temp=27 vdd=3.3} 0.3 {ss temp=-40.0 vdd=2.7} -0.5 {ff temp=125 vdd=3.6} 0.4}
} -result {{tt temp=27 vdd=3.3} {ss temp=-40.0 vdd=2.7} {ff temp=125 vdd=3.6}}

test report-missing {a report without the ss point fails, naming it} -body {
    cross::points [cross::read_figures [cross_case cross_values_missing.csv]]
} -returnCodes error -result {no ratio_error figure at ss temp=-40 vdd=2.7 in the report}

test report-garbled {a garbled figure fails, naming its point} -body {
    cross::read_figures [cross_case cross_values_garbled.csv]
} -returnCodes error -match glob -result {*garbled ratio_error figure '0.4x6 %' at ff temp=125 vdd=3.6}

test report-absent {no report fails} -body {
    cross::read_figures [cross_case cross_absent.csv]
} -returnCodes error -match glob -result {no report at *cross_absent.csv}

test netlist-missing {a signoff folder without the extracted netlist fails} -body {
    cross::main [cross_case cross_absent]
} -returnCodes error -match glob -result {no extracted netlist at *cross_absent/netlists/sink4.spice}

test conditions-differ {a run deck of another corner fails} -body {
    set folder [standin_signoff conditions cross_standin.csv]
    cross::same_conditions [cross::header "ss temp=-40 vdd=2.7"] \
        [file join $folder spec compliance tt_temp_27_vdd_3.3 run.sp]
} -returnCodes error -match glob -result {*run.sp lacks '.lib *cornerMOSlv.lib mos_ss'*}

test netlist-other {cells of a run that are not the extracted netlist fail} -body {
    set folder [standin_signoff other cross_standin.csv]
    set cells [file join $folder spec compliance ff_temp_125_vdd_3.6 cells.spice]
    set channel [open $cells a]
    puts $channel "rextra VDD VSS 1meg"
    close $channel
    cross::main $folder [cross_case cross_linear.spice]
} -returnCodes error -match glob -output * -result {*ff_temp_125_vdd_3.6/cells.spice is not *netlists/sink4.spice, so the figures come from another extraction}

# interpolation
test crossing-between {halfway between two points of the sweep} -body {
    cross::crossing {{1.0 1.8e-3 1.2e-4} {1.1 2.2e-3 1.4e-4} {1.2 2.6e-3 1.6e-4}} 2e-3
} -result {1.05 0.00013}

test crossing-outside {2 mA above the sweep fails} -body {
    cross::crossing {{1.0 1.6e-3 1.2e-4} {1.1 1.8e-3 1.4e-4}} 2e-3
} -returnCodes error -result {2.0000 mA lies outside the sweep's 1.6000 mA to 1.8000 mA}

test crossing-falling {a mean current that falls with VREF fails} -body {
    cross::crossing {{1.0 1.8e-3 1.2e-4} {1.1 1.7e-3 1.4e-4} {1.2 2.2e-3 1.6e-4}} 2e-3
} -returnCodes error -result {the mean current does not rise with VREF between 1.0 V and 1.1 V}

test guesses-flat {inner nets of the schematic are renamed for the flat netlist} -body {
    probe::flat_nodes ".nodeset v(xdut.pbias)=1 v(xdut.xa1.tail)=1.5\n+ v(xdut.xa2.xin.n)=0" xdut
} -result ".nodeset v(xdut.pbias)=1 v(xdut.xa1_tail)=1.5\n+ v(xdut.xa2_xin_n)=0"

# channel currents (1.6 + 1.7 + 1.8 + 1.9) / 4 mA a volt above 0.2 V reach
# 2 mA at VREF = 0.2 + 8/7 V, off the 12.5 mV grid, where the pin draws
# VREF / 10.6 kohm
test linear-hand {the stand-in's VREF and ratio error match the hand values} -body {
    set vref [expr {0.2 + 2e-3 / 1.75e-3}]
    set ratio [expr {16.0 / (1 + 0.125 / (20.0 / 24 * 24))}]
    set hand [expr {100 * (2e-3 / ($ratio * $vref / 10.6e3) - 1)}]
    set folder [file join $::root build tests cross linear]
    lassign [cross::measure $folder {".temp 27" ".param vdd=3.3"} [cross_case cross_linear.spice] 1] found_vref found
    list [format %.4f $vref] [format %.4f $found_vref] [format %.4f $hand] [format %.4f $found]
} -result {1.3429 1.3429 -0.7131 -0.7131}

# whole check on the stand-in
test standin-pass {figures within 0.04 point pass at four points} -body {
    cross::main [standin_signoff pass cross_standin.csv] [cross_case cross_linear.spice]
} -match glob -output {*tt temp=125 vdd=3.6 * -0.7131% *-0.7500% *0.0369 *cross-check: pass*}

test standin-far {0.1101 point off at ss and at ff, in opposite signs, fails naming both} -body {
    cross::main [standin_signoff far cross_standin_far.csv] [cross_case cross_linear.spice]
} -returnCodes error -match glob -output * -result {ss temp=-40 vdd=2.7: *0.1101 point apart*
ff temp=125 vdd=3.6: *-0.1101 point apart*}

cleanupTests
