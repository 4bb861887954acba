package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root study crossings.tcl]

proc crossing_row {min max {keys {}} {combinations 1} {stretch 0}} {
    dict create name quiescent figure supply.iq_ua keys $keys combinations $combinations \
        min $min max $max stretch $stretch
}

# status of a row when one run at tt prints value
proc crossing_verdict {row value} {
    set runs [crossings::runs "supply tt: iq_ua=$value, line_pct=0.01" supply tt]
    crossings::status $row [lindex [crossings::worst $row tt $runs] 0]
}

# the worst of a row over the printed lines, without the reasons
proc crossing_worst {row lines} {
    lrange [crossings::worst $row tt [crossings::runs [join $lines \n] {supply loop} tt]] 0 1
}

proc crossing_case {name} {
    file join $::cases $name
}

# the script run on its own with signoff standing in, printing a saved log
proc crossing_script {log args} {
    set folder [file join $::root build tests crossings]
    file delete -force $folder
    file mkdir [file join $folder bin]
    file copy [crossing_case crossings_signoff.sh] [file join $folder bin signoff]
    set status 0
    try {
        exec env PATH=[file join $folder bin]:$::env(PATH) STUDY_BUILD=[file join $folder study] \
            CROSSINGS_LOG=[crossing_case $log] tclsh [file join $::root study crossings.tcl] \
            -benches supply -corners sf_wcs_hot -report [file join $folder report.txt] {*}$args 2>@1
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    } on ok output {
    }
    list $status $output
}

# limits
test crossings-max-past {0.01 over a max misses} -body {
    crossing_verdict [crossing_row "" 300] 300.01
} -result misses

test crossings-max-inside {0.01 under a max meets} -body {
    crossing_verdict [crossing_row "" 300] 299.99
} -result meets

test crossings-min-past {0.01 under a min misses} -body {
    crossing_verdict [crossing_row 50 ""] 49.99
} -result misses

test crossings-min-inside {0.01 over a min meets} -body {
    crossing_verdict [crossing_row 50 ""] 50.01
} -result meets

test crossings-both-past {0.01 past either end of a window misses} -body {
    set row [crossing_row -1.0 1.0]
    list [crossing_verdict $row -1.01] [crossing_verdict $row 1.01]
} -result {misses misses}

test crossings-both-inside {0.01 inside either end of a window meets} -body {
    set row [crossing_row -1.0 1.0]
    list [crossing_verdict $row -0.99] [crossing_verdict $row 0.99]
} -result {meets meets}

test crossings-limit-text {limits as the report prints them} -body {
    lmap {min max} {-1.0 1.0 50 "" "" 300} {crossings::limit_text [crossing_row $min $max]}
} -result {{-1.0 to 1.0} {>= 50} {<= 300}}

# worst of several runs
test crossings-worst-max {the highest value of a max row, in both orders} -body {
    set row [crossing_row "" 300 vout 2]
    list [crossing_worst $row {"supply tt vout=1: iq_ua=250" "supply tt vout=2: iq_ua=280"}] \
        [crossing_worst $row {"supply tt vout=1: iq_ua=280" "supply tt vout=2: iq_ua=250"}]
} -result {{280 vout=2} {280 vout=1}}

test crossings-worst-min {the lowest value of a min row, in both orders} -body {
    set row [dict replace [crossing_row 50 "" vout 2] figure loop.pm_channel_deg]
    list [crossing_worst $row {"loop tt vout=1: pm_channel_deg=60.3" "loop tt vout=2: pm_channel_deg=66.1"}] \
        [crossing_worst $row {"loop tt vout=1: pm_channel_deg=66.1" "loop tt vout=2: pm_channel_deg=60.3"}]
} -result {{60.3 vout=1} {60.3 vout=2}}

test crossings-worst-window {the value nearest either end of a window, in both orders} -body {
    set row [crossing_row -1.0 1.0 vout 2]
    list [crossing_worst $row {"supply tt vout=1: iq_ua=-0.95" "supply tt vout=2: iq_ua=0.9"}] \
        [crossing_worst $row {"supply tt vout=1: iq_ua=0.9" "supply tt vout=2: iq_ua=-0.95"}]
} -result {{-0.95 vout=1} {-0.95 vout=2}}

test crossings-worst-range {a range printed as low..high is judged at both ends} -body {
    crossing_worst [crossing_row 50 ""] {"supply tt: iq_ua=66.53..49.99(min)"}
} -result {49.99 {}}

test crossings-other-conditions {runs with other conditions than the row's are left out} -body {
    crossing_worst [crossing_row "" 300] {"supply tt: iq_ua=250" "supply tt vout=1: iq_ua=310"}
} -result {250 {}}

# runs without a figure
test crossings-no-figure {a run that does not print the row's figure fails the crossing} -body {
    set row [crossing_row "" 300 vout 2]
    set runs [crossings::runs "supply tt vout=1: iq_ua=250\nsupply tt vout=2: runs=1, points=40" supply tt]
    lassign [crossings::worst $row tt $runs] value conditions reasons
    list $value $conditions $reasons [crossings::status $row $value]
} -result {{} {no figure} {{vout=2: iq_ua was not printed}} {no figure}}

test crossings-run-absent {a run missing from the log fails the crossing} -body {
    set row [crossing_row "" 300 vout 2]
    lindex [crossings::worst $row tt [crossings::runs "supply tt vout=1: iq_ua=250" supply tt]] 2
} -result {{1 of 2 runs are not in the log}}

test crossings-no-run {a crossing with no run at all fails} -body {
    lrange [crossings::worst [crossing_row "" 300] tt {}] 1 2
} -result {{no figure} {{1 of 1 runs are not in the log}}}

test crossings-not-number {nan, inf and words are no figure} -body {
    lmap value {nan -inf Inf 25x} {crossing_verdict [crossing_row "" 300] $value}
} -result {{no figure} {no figure} {no figure} {no figure}}

test crossings-empty-value {a figure with an empty value fails} -body {
    crossing_verdict [crossing_row "" 300] ".."
} -result {no figure}

test crossings-stretch-no-figure {a stretch row without a figure fails as a binding row does} -body {
    set row [crossing_row "" 5 {} 1 1]
    lassign [crossings::judge {} [list $row] tt] lines failed
    list $failed [lrange $lines end-2 end]
} -result {1 {{no figure: quiescent at tt, 1 of 1 runs are not in the log} {binding rows missed or without a figure: quiescent at tt: no figure} {every crossing meets the stretch rows}}}

test crossings-judge-miss {a binding miss fails and a stretch miss does not} -body {
    set rows [list [crossing_row "" 300] [dict replace [crossing_row "" 5 {} 1 1] name settling figure supply.line_pct]]
    set runs [crossings::runs "supply tt: iq_ua=300.01, line_pct=5.01" supply tt]
    lassign [crossings::judge $runs $rows tt] lines failed
    list $failed [lindex $lines 1] [lindex $lines 2] [lrange $lines end-1 end]
} -result {1 {quiescent               <= 300       tt                300.01  -                    misses} {settling                <= 5         tt                  5.01  -                    misses (stretch)} {{binding rows missed or without a figure: quiescent at tt: 300.01} {stretch rows missed: settling at tt: 5.01}}}

test crossings-judge-meets {every row met passes} -body {
    set runs [crossings::runs "supply tt: iq_ua=299.99" supply tt]
    lassign [crossings::judge $runs [list [crossing_row "" 300]] tt] lines failed
    list $failed [lrange $lines end-1 end]
} -result {0 {{every crossing meets every binding row} {every crossing meets the stretch rows}}}

# summary lines
test crossings-figures {figures by lower-case name, a range split at ..} -body {
    crossings::figures "IQ_uA=204.82, line_pct=0.0029(max), pm_deg=60.1..66.2"
} -result {fault {} values {iq_ua 204.82 line_pct 0.0029 pm_deg {60.1 66.2}}}

test crossings-garbled {a garbled summary is a fault and gives no figure} -body {
    list [crossings::figures "final_error_pct=0.0018, settle_us=2.07 (ngspice warning)"] \
        [crossings::figures "error_pct=0.3 ratio_error_pct=0.2"]
} -result {{fault {final_error_pct=0.0018, settle_us=2.07 (ngspice warning)} values {}} {fault {error_pct=0.3 ratio_error_pct=0.2} values {}}}

test crossings-figure-less {a reason instead of figures is a fault} -body {
    crossings::figures "ngspice exited with code 1"
} -result {fault {ngspice exited with code 1} values {}}

test crossings-garbled-crossing {a garbled line fails its crossing with the line as the reason} -body {
    set runs [crossings::runs "supply tt: iq_ua=250, line_pct=0.01 (warning)" supply tt]
    lrange [crossings::worst [crossing_row "" 300] tt $runs] 1 2
} -result {{no figure} {{: iq_ua=250, line_pct=0.01 (warning)}}}

test crossings-runs {run lines by bench, corner and sorted conditions, other lines left out} -body {
    crossings::runs [join {
        "loop ss vout=1.0 cload=10p: pm_channel_deg=61.2"
        "loop ff: pm_reference_deg=80.1"
        "drift ss: ratio_drift_pct=0.02"
        "row quiescent, measured: 258.771 (no limit) at ss; 4 values"
        "Not a sign-off."
    } \n] loop ss
} -result {{loop ss {cload=10p vout=1.0}} {fault {} values {pm_channel_deg 61.2}}}

# toml rows
test crossings-spec-rows {only the [[spec]] tables, strings unquoted, inline tables kept whole} -body {
    lmap row [crossings::spec_rows [crossing_case crossings_sink.toml]] {
        list [dict get $row name] [dict get $row figure] \
            [expr {[dict exists $row at] ? [dict get $row at] : "-"}] \
            [expr {[dict exists $row max] ? [dict get $row max] : "-"}]
    }
} -result {{ratio_error compliance.ratio_error_pct {{temp = [-40, 27, 125], vdd = [2.7, 3.3, 3.6]}} 1.0} {phase_margin_channel loop.pm_channel_deg {{vout = [0.35, 1.0, 3.3], cload = ["10p", "1n"]}} -} {quiescent supply.iq_ua - 300} {settling enable.settle_us - 5} {unlimited supply.line_pct - -}}

test crossings-spec-garbled {a line of a [[spec]] table that is not key = value fails} -body {
    crossings::spec_rows [crossing_case crossings_garbled.toml]
} -returnCodes error -match glob -result {*crossings_garbled.toml line 4: "max 300" is not key = value}

test crossings-rows {the study's rows with the sink's limits, conditions and stretch} -body {
    crossings::rows [crossing_case crossings_study.toml] [list [crossing_case crossings_sink.toml]] \
        {supply loop enable}
} -result {{name phase_margin_channel figure loop.pm_channel_deg keys {cload vout} combinations 6 min 50 max {} stretch 0} {name quiescent figure supply.iq_ua keys {} combinations 1 min {} max 300 stretch 0} {name settling figure enable.settle_us keys {} combinations 1 min {} max 5 stretch 1}}

test crossings-rows-benches {rows of benches not run are left out} -body {
    lmap row [crossings::rows [crossing_case crossings_study.toml] [list [crossing_case crossings_sink.toml]] supply] {
        dict get $row name
    }
} -result quiescent

test crossings-no-limit {a row with no limit in either file fails} -body {
    crossings::rows [crossing_case crossings_no_limit.toml] [list [crossing_case crossings_sink.toml]] supply
} -returnCodes error -match glob -result {row unlimited has no limit in *crossings_sink.toml}

test crossings-unknown-row {a row in neither limits file fails} -body {
    crossings::rows [crossing_case crossings_unknown_row.toml] [list [crossing_case crossings_sink.toml]] supply
} -returnCodes error -match glob -result {*crossings_unknown_row.toml: row offset is in neither *}

test crossings-other-figure {a row that reads another figure than the sink's fails} -body {
    crossings::rows [crossing_case crossings_other_figure.toml] [list [crossing_case crossings_sink.toml]] supply
} -returnCodes error -match glob -result {*row quiescent reads supply.iq_total_ua, the sink's row supply.iq_ua}

test crossings-limits-missing {a missing limits file fails} -body {
    crossings::rows [crossing_case crossings_study.toml] \
        [list [crossing_case crossings_sink.toml] [crossing_case crossings_no_such.toml]] supply
} -returnCodes error -match glob -result {cannot read *crossings_no_such.toml}

# the script on its own
test crossings-script-pass {the script exits 0 when every row is met} -body {
    lassign [crossing_script crossings_pass.txt] status output
    list $status [regexp -line {^quiescent +<= 300 +sf_wcs_hot +204.82  - +meets$} $output] \
        [regexp -line {^every crossing meets every binding row$} $output]
} -result {0 1 1}

test crossings-script-miss {the script exits 1 on a binding miss} -body {
    lassign [crossing_script crossings_miss.txt] status output
    list $status [regexp -line {^binding rows missed or without a figure: quiescent at sf_wcs_hot: 300.01$} $output]
} -result {1 1}

test crossings-script-stopped {a signoff log without its closing line fails} -body {
    crossing_script crossings_stopped.txt
} -match glob -result {1 {study: signoff sim stopped early *}}

cleanupTests
