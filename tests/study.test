package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root study square_law.tcl]

source [file join $root study ngspice.tcl]

proc mcstats {args} {
    global root
    exec [study::python] [file join $root study mcstats.py] {*}$args 2>@1
}

proc figure {output name} {
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> key value] && $key eq $name} {return $value}
    }
    error "no $name in output"
}

proc near {a b {tolerance 1e-6}} {
    expr {abs($a - $b) <= $tolerance}
}

# statistics
test study-mean-sigma {hand-computed mean and sigma of 1 2 3 4 6} -body {
    set output [mcstats [file join $cases study_list.txt] --min 5]
    list [near [figure $output x.mean] 3.2] [near [figure $output x.sigma] 1.9235384] [figure $output x.n]
} -result {1 1 5}

test study-worst-positive {worst end is mean + 3 sigma for a positive mean} -body {
    figure [mcstats [file join $cases study_worst.txt] --min 3] up.worst
} -result 5

test study-worst-negative {worst end is mean - 3 sigma for a negative mean} -body {
    figure [mcstats [file join $cases study_worst.txt] --min 3] down.worst
} -result -5

test study-limit-inside {worst of 5 within a limit of 5.01} -body {
    set output [mcstats [file join $cases study_worst.txt] --min 3 --limit 5.01]
    list [figure $output up.within] [figure $output down.within]
} -result {yes yes}

test study-limit-past {worst of 5 just past a limit of 4.99} -body {
    set output [mcstats [file join $cases study_worst.txt] --min 3 --limit 4.99]
    list [figure $output up.within] [figure $output down.within]
} -result {no no}

test study-extra {independent sigma added in quadrature} -body {
    set output [mcstats [file join $cases study_worst.txt] --min 3 --extra up=1]
    list [near [figure $output up.sigma_total] 1.4142136] [near [figure $output up.worst] 6.2426407]
} -result {1 1}

test study-ratio {sigma ratio of a column twice another is 2 with a closed interval} -body {
    set output [mcstats [file join $cases study_ratio.txt] --min 4 --ratio a/b]
    list [figure $output a:b.ratio] [figure $output a:b.ratio_low] [figure $output a:b.ratio_high]
} -result {2.0000 2.0000 2.0000}

test study-ratio-order {ratio the other way round} -body {
    figure [mcstats [file join $cases study_ratio.txt] --min 4 --ratio b/a] b:a.ratio
} -result 0.5000

test study-min-met {exactly the fewest samples passes} -body {
    figure [mcstats [file join $cases study_list.txt] --min 5] x.n
} -result 5

# inputs that must fail
test study-min-short {one sample short of the minimum fails} -body {
    mcstats [file join $cases study_list.txt] --min 6
} -returnCodes error -match glob -result {*5 samples, at least 6 needed*}

test study-missing {a missing file fails} -body {
    mcstats [file join $cases study_no_such_file.txt]
} -returnCodes error -match glob -result {*cannot read*}

test study-garbled {an unparsed number fails} -body {
    mcstats [file join $cases study_garbled.txt] --min 2
} -returnCodes error -match glob -result {*not a number*}

test study-nan {a NaN fails} -body {
    mcstats [file join $cases study_nan.txt] --min 2
} -returnCodes error -match glob -result {*not finite*}

test study-short-row {a row with a missing field fails} -body {
    mcstats [file join $cases study_short_row.txt] --min 2
} -returnCodes error -match glob -result {*1 fields, header has 2*}

test study-header-only {a file with no samples fails} -body {
    mcstats [file join $cases study_header_only.txt]
} -returnCodes error -match glob -result {*no samples*}

test study-ratio-unknown {a ratio of an unknown column fails} -body {
    mcstats [file join $cases study_ratio.txt] --min 4 --ratio a/c
} -returnCodes error -match glob -result {*no such column*}

test study-extra-garbled {an unreadable extra sigma fails} -body {
    mcstats [file join $cases study_worst.txt] --min 3 --extra up=abc
} -returnCodes error -match glob -result {*COLUMN=SIGMA*}

# equations 12 to 14 at VG - Vt = 1 V, VD = 0.2 V, dVt = 10 mV
test study-factor {saturated over triode sensitivity} -body {
    list [near [squarelaw::factor 1.0 0.2] 1.8] \
        [near [squarelaw::triode_sensitivity 1.0 0.2] 1.1111111] \
        [near [squarelaw::saturation_sensitivity 1.0] 2.0]
} -result {1 1 1}

test study-equations {equations 12 to 14 by hand} -body {
    list [near [squarelaw::saturation_ratio 1.0 0.01] 1.0201] \
        [near [squarelaw::saturation_ratio_linear 1.0 0.01] 1.02] \
        [near [squarelaw::triode_ratio 1.0 0.01 0.2] 1.0111111] \
        [near [squarelaw::triode_ratio_linear 1.0 0.01] 1.01]
} -result {1 1 1 1}

test study-pair-sigma {pair sigma of 10 um x 2 um fingers at unit sensitivity} -body {
    near [squarelaw::pair_sigma 1.0 10 2] 0.0034756 1e-7
} -result 1

cleanupTests
