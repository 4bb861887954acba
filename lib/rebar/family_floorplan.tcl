namespace eval rebar::family::floorplan {}

# A cell composed by a layout script of its own, such as the whole sink,
# planned only for the layout check: its guard rings, each named by the
# instances of the cell that it encloses. It holds no device of its own
# and is neither tiled nor netlisted from its entry.
proc rebar::family::floorplan::plan {parameters} {
    namespace upvar ::rebar::family::ring ties ties
    rebar::Keys floorplan $parameters rings
    set rings {}
    set enclosed {}
    foreach ring [dict get $parameters rings] {
        if {[catch {dict size $ring}]} {
            error "a floorplan ring is a dictionary of tie, net and around, not \"$ring\""
        }
        rebar::Keys "floorplan ring" $ring {tie net around}
        dict with ring {}
        if {![dict exists $ties $tie]} {
            error "a floorplan ring ties p or n, not \"$tie\""
        }
        if {![regexp {^\w+$} $net]} {
            error "a floorplan ring is tied to a net name, not \"$net\""
        }
        if {[catch {llength $around} count] || $count == 0
                || [llength [lmap use $around {expr {[regexp {^\w+$} $use] ? [continue] : $use}}]]} {
            error "a floorplan ring goes round instance names, not \"$around\""
        }
        foreach use $around {
            if {$use in $enclosed} {
                error "$use is enclosed by two floorplan rings"
            }
            lappend enclosed $use
        }
        lappend rings [dict create kind $tie+ net $net \
            well [dict get $ties $tie well] around $around]
    }
    if {![llength $rings]} {
        error "a floorplan holds at least one ring"
    }
    return [dict create ports {} devices {} rings $rings]
}

proc rebar::family::floorplan::rings {plan} {
    dict get $plan rings
}

proc rebar::family::floorplan::tile {name plan} {
    error "$name is a floorplan, which its own layout script draws"
}
