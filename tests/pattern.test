package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require rebar

proc count {row name} {
    llength [lsearch -all -exact $row $name]
}

test interdigitated-counts {each device keeps its units, plus two dummies} -body {
    set row [rebar::pattern::interdigitated {ref 1 out 16}]
    list [llength $row] [count $row ref] [count $row out] [count $row dummy]
} -result {19 1 16 2}

test interdigitated-ends {a dummy at each end and nowhere else} -body {
    set row [rebar::pattern::interdigitated {ref 1 out 8}]
    list [lindex $row 0] [lindex $row end] [count [lrange $row 1 end-1] dummy]
} -result {dummy dummy 0}

test interdigitated-middle {a lone reference sits mid-row} -body {
    rebar::pattern::interdigitated {ref 1 out 4}
} -result {dummy out out ref out out dummy}

test interdigitated-alternate {equal counts alternate} -body {
    rebar::pattern::interdigitated {a 3 b 3}
} -result {dummy a b a b a b dummy}

test interdigitated-order {the order of the list breaks ties} -body {
    list [rebar::pattern::interdigitated {a 2 b 2}] [rebar::pattern::interdigitated {b 2 a 2}]
} -result {{dummy a b a b dummy} {dummy b a b a dummy}}

test interdigitated-zero {a count of zero can't be built} -body {
    rebar::pattern::interdigitated {ref 0 out 4}
} -returnCodes error -result {count of ref must be a whole number of at least 1, got "0"}

test interdigitated-fraction {a fractional count can't be built} -body {
    rebar::pattern::interdigitated {ref 1 out 2.5}
} -returnCodes error -match glob -result {count of out must be a whole number*}

test interdigitated-widest {64 units fit one row} -body {
    llength [rebar::pattern::interdigitated {ref 1 out 63}]
} -result 66

test interdigitated-too-wide {65 units do not} -body {
    rebar::pattern::interdigitated {ref 1 out 64}
} -returnCodes error -result {65 units do not fit one row of at most 64}

test interdigitated-odd-list {a name without a count fails} -body {
    rebar::pattern::interdigitated {ref 1 out}
} -returnCodes error -match glob -result {units must be a list*}

test interdigitated-empty {no units fails} -body {
    rebar::pattern::interdigitated {}
} -returnCodes error -match glob -result {units must be a list*}

test interdigitated-reserved {dummy is no unit name} -body {
    rebar::pattern::interdigitated {dummy 1 out 2}
} -returnCodes error -match glob -result {unit name "dummy"*}

test interdigitated-twice {a name given twice fails} -body {
    rebar::pattern::interdigitated {out 1 out 2}
} -returnCodes error -result {unit name "out" is given twice}

test abba-small {two units each} -body {
    rebar::pattern::abba 2
} -result {dummy A B B A dummy}

test abba-centroid {both devices share a centroid} -body {
    set row [rebar::pattern::abba 8]
    foreach name {A B} {
        set sum 0
        foreach place [lsearch -all -exact $row $name] {
            incr sum $place
        }
        lappend centroids [expr {$sum / 8.0}]
    }
    set centroids
} -result {8.5 8.5}

test abba-odd {an odd count can't be built} -body {
    rebar::pattern::abba 3
} -returnCodes error -result {an ABBA pair needs an even count per device, got 3}

test abba-zero {a count of zero can't be built} -body {
    rebar::pattern::abba 0
} -returnCodes error -match glob -result {count of A must be*}

proc centroid_of {rows name} {
    set sum_row 0
    set sum_column 0
    set count 0
    set index 0
    foreach row $rows {
        foreach column [lsearch -all -exact $row $name] {
            incr sum_row $index
            incr sum_column $column
            incr count
        }
        incr index
    }
    list [expr {$sum_row / double($count)}] [expr {$sum_column / double($count)}]
}

test centroid-shared {every device has its centroid at the array centre} -body {
    set rows [rebar::pattern::centroid {ref 1 a 16 b 16 c 16 d 16} 5]
    lmap name {ref a b c d} {centroid_of $rows $name}
} -result {{2.0 7.0} {2.0 7.0} {2.0 7.0} {2.0 7.0} {2.0 7.0}}

test centroid-counts {each device keeps its units} -body {
    set rows [rebar::pattern::centroid {ref 1 a 6 b 6 c 6 d 6} 5]
    set flat [concat {*}$rows]
    lmap name {ref a b c d dummy} {count $flat $name}
} -result {1 6 6 6 6 10}

test centroid-ends {every row ends in a dummy on both sides} -body {
    lmap row [rebar::pattern::centroid {ref 1 a 4 b 4} 3] {
        list [lindex $row 0] [lindex $row end] [count [lrange $row 1 end-1] dummy]
    }
} -result {{dummy dummy 0} {dummy dummy 0} {dummy dummy 0}}

test centroid-centre {the odd device sits at the centre} -body {
    lindex [rebar::pattern::centroid {ref 1 a 4 b 4} 3] 1 2
} -result ref

test centroid-fill {units must fill equal rows} -body {
    rebar::pattern::centroid {ref 1 a 4 b 4} 2
} -returnCodes error -result {9 units do not fill 2 equal rows}

test centroid-two-odd {two odd counts have no common centre} -body {
    rebar::pattern::centroid {ref 1 a 3 b 5} 3
} -returnCodes error -result {only one device may have an odd count, but ref and a both do}

test centroid-odd-even-grid {an odd count needs an odd grid} -body {
    rebar::pattern::centroid {ref 1 a 4 b 5 c 2} 4
} -returnCodes error -match glob -result {only one device may have an odd count*}

test centroid-rows {a garbled row count fails} -body {
    rebar::pattern::centroid {a 2 b 2} two
} -returnCodes error -result {rows must be a whole number of at least 1, got "two"}

test centroid-widest {64 units a row fit} -body {
    llength [lindex [rebar::pattern::centroid {a 64 b 64} 2] 0]
} -result 66

test centroid-too-wide {65 units a row do not} -body {
    rebar::pattern::centroid {a 65 b 65} 2
} -returnCodes error -result {65 units do not fit one row of at most 64}

cleanupTests
