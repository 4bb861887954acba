namespace eval rebar::pattern {
    namespace export interdigitated abba centroid
    variable most_units 64
}

# {name count ...} -> checked list of names and counts
proc rebar::pattern::Units {units {rows 1}} {
    variable most_units
    if {[catch {llength $units} size] || $size == 0 || $size % 2} {
        error "units must be a list of names and counts, got \"$units\""
    }
    set total 0
    set seen {}
    foreach {name count} $units {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name] || $name eq "dummy"} {
            error "unit name \"$name\" must be a word other than dummy"
        }
        if {$name in $seen} {
            error "unit name \"$name\" is given twice"
        }
        if {![string is integer -strict $count] || $count < 1} {
            error "count of $name must be a whole number of at least 1, got \"$count\""
        }
        lappend seen $name
        incr total $count
    }
    if {$rows == 1 && $total > $most_units} {
        error "$total units do not fit one row of at most $most_units"
    }
    return $total
}

# each unit at its ideal place (k + 1/2) N / count; at a tie the
# device named first goes first, so a lone unit lands mid-row
proc rebar::pattern::interdigitated {units} {
    set total [Units $units]
    set places {}
    set index 0
    foreach {name count} $units {
        for {set k 0} {$k < $count} {incr k} {
            set ideal [expr {($k + 0.5) * $total / double($count)}]
            lappend places [list $ideal $index $name]
        }
        incr index
    }
    set row dummy
    foreach place [lsort -real -index 0 [lsort -integer -index 1 $places]] {
        lappend row [lindex $place 2]
    }
    lappend row dummy
    return $row
}

# A B B A repeated, so both devices share one centroid
proc rebar::pattern::abba {count {first A} {second B}} {
    Units [list $first $count $second $count]
    if {$count % 2} {
        error "an ABBA pair needs an even count per device, got $count"
    }
    set row dummy
    for {set k 0} {$k < $count / 2} {incr k} {
        lappend row $first $second $second $first
    }
    lappend row dummy
    return $row
}

# Rows of a point-symmetric array: each place and its mirror through the
# centre hold the same device, so every device's centroid is the centre.
# The pairs are dealt out like an interdigitated row, and a device with an
# odd count takes the centre place (with one odd count the total is odd, so
# rows and columns are odd too).
proc rebar::pattern::centroid {units rows} {
    variable most_units
    if {![string is integer -strict $rows] || $rows < 1} {
        error "rows must be a whole number of at least 1, got \"$rows\""
    }
    set total [Units $units $rows]
    if {$total % $rows} {
        error "$total units do not fill $rows equal rows"
    }
    set columns [expr {$total / $rows}]
    if {$columns > $most_units} {
        error "$columns units do not fit one row of at most $most_units"
    }
    set pairs {}
    set centre {}
    foreach {name count} $units {
        if {$count % 2} {
            if {$centre ne ""} {
                error "only one device may have an odd count, but $centre and $name both do"
            }
            set centre $name
        }
        if {$count / 2} {
            lappend pairs $name [expr {$count / 2}]
        }
    }

    set order [expr {[llength $pairs] ? [lrange [interdigitated $pairs] 1 end-1] : {}}]
    set places [lrepeat $total {}]
    set index 0
    foreach name $order {
        lset places $index $name
        lset places [expr {$total - 1 - $index}] $name
        incr index
    }
    if {$centre ne ""} {
        lset places [expr {$total / 2}] $centre
    }

    set result {}
    for {set row 0} {$row < $rows} {incr row} {
        set first [expr {$row * $columns}]
        lappend result [list dummy {*}[lrange $places $first [expr {$first + $columns - 1}]] dummy]
    }
    return $result
}
