namespace eval rebar::family {}

# What a tiled cell holds, worked out once from its size-table entry so that
# the layout and the LVS netlist can't disagree on it. Every family's plan
# has ports (in order) and devices ({name model terminals size} each); the
# rest is the family's own and is read by its tiler.
proc rebar::plan {family parameters} {
    set families [lmap name [namespace children ::rebar::family] {namespace tail $name}]
    if {$family ni $families} {
        error "unknown family \"$family\"; the library has [join [lsort $families] {, }]"
    }
    if {[catch {dict size $parameters}]} {
        error "parameters of a $family must be a dictionary, got \"$parameters\""
    }
    set plan [::rebar::family::${family}::plan $parameters]
    dict set plan family $family
    return $plan
}

# parameters hold exactly the keys named
proc rebar::Keys {family parameters keys} {
    foreach key [dict keys $parameters] {
        if {$key ni $keys} {
            error "a $family takes [join $keys {, }], not \"$key\""
        }
    }
    foreach key $keys {
        if {![dict exists $parameters $key]} {
            error "a $family needs \"$key\""
        }
    }
}

proc rebar::Number {value} {
    return [string trimright [string trimright [format %.4f $value] 0] .]
}

# source and bulk of a row: NMOS rows sit on VSS, PMOS rows in their own
# well with a common source S
proc rebar::RowSupplies {finger} {
    if {[dict get $finger model] eq "sg13_hv_pmos"} {
        return {S NW}
    }
    return {VSS VSS}
}

# source net of every unit name of a row plan
proc rebar::UnitSources {plan} {
    set common [lindex [RowSupplies [leaf::finger [dict get $plan finger]]] 0]
    set given [Get $plan sources {}]
    set sources {}
    foreach unit [dict keys [dict get $plan drains]] {
        dict set sources $unit [Get $given $unit $common]
    }
    return $sources
}

# One device per place in a row of fingers, dummies shorted to the bulk.
# Sources default to the row's common source.
proc rebar::FingerDevices {row drains gates finger {sources {}}} {
    set size "w=[Number [dict get $finger w]]u l=[Number [dict get $finger l]]u ng=1 m=1"
    set model [dict get $finger model]
    lassign [RowSupplies $finger] source bulk
    set devices {}
    set index 0
    foreach unit $row {
        if {$unit eq "dummy"} {
            set terminals [list $bulk $bulk $bulk $bulk]
        } else {
            set terminals [list [dict get $drains $unit] [dict get $gates $unit] \
                [Get $sources $unit $source] $bulk]
        }
        lappend devices [list U$index $model $terminals $size]
        incr index
    }
    return $devices
}

# drain nets in the order their units are named, then gate nets, then source and bulk
proc rebar::RowPorts {drains gates finger} {
    set ports {}
    foreach net [concat [dict values $drains] [lsort [dict values $gates]] [RowSupplies $finger]] {
        if {$net ni $ports} {
            lappend ports $net
        }
    }
    return $ports
}

namespace eval rebar::family::mirror {}
proc rebar::family::mirror::plan {parameters} {
    rebar::Keys mirror $parameters {arrange finger units}
    set finger [rebar::leaf::finger [dict get $parameters finger]]
    set arrange [dict get $parameters arrange]
    if {$arrange ne "interdigitated"} {
        error "a mirror is arranged interdigitated, not \"$arrange\""
    }
    set units [dict get $parameters units]
    set row [rebar::pattern::interdigitated $units]
    foreach {name count} $units {
        dict set drains $name D[string toupper $name]
        dict set gates $name G
    }
    return [dict create finger [dict get $parameters finger] rows [list $row] \
        drains $drains gates $gates ports [rebar::RowPorts $drains $gates $finger] \
        devices [rebar::FingerDevices $row $drains $gates $finger]]
}

namespace eval rebar::family::pair {}
proc rebar::family::pair::plan {parameters} {
    rebar::Keys pair $parameters {count finger}
    set finger [rebar::leaf::finger [dict get $parameters finger]]
    set row [rebar::pattern::abba [dict get $parameters count]]
    set drains {A DA B DB}
    set gates {A GA B GB}
    return [dict create finger [dict get $parameters finger] rows [list $row] \
        drains $drains gates $gates ports [rebar::RowPorts $drains $gates $finger] \
        devices [rebar::FingerDevices $row $drains $gates $finger]]
}

namespace eval rebar::family::mirror_cc {}
proc rebar::family::mirror_cc::plan {parameters} {
    rebar::Keys mirror_cc $parameters {finger rows units}
    set finger [rebar::leaf::finger [dict get $parameters finger]]
    set units [dict get $parameters units]
    set rows [rebar::pattern::centroid $units [dict get $parameters rows]]
    foreach {name count} $units {
        dict set drains $name D[string toupper $name]
        dict set gates $name G
    }
    return [dict create finger [dict get $parameters finger] rows $rows \
        drains $drains gates $gates ports [rebar::RowPorts $drains $gates $finger] \
        devices [rebar::FingerDevices [concat {*}$rows] $drains $gates $finger]]
}

# A row of separate devices, each with its own drain, gate and source and
# all on one bulk, interdigitated so that every device sees the same wiring.
# An entry may give the current of each device in mA, which sizes its drain
# and source tracks.
namespace eval rebar::family::cascode {}
proc rebar::family::cascode::plan {parameters} {
    set keys {finger units}
    if {[dict exists $parameters current]} {
        lappend keys current
    }
    rebar::Keys cascode $parameters $keys
    set finger [rebar::leaf::finger [dict get $parameters finger]]
    set units [dict get $parameters units]
    set row [rebar::pattern::interdigitated $units]
    set ports {}
    foreach {name count} $units {
        set tag [string toupper $name]
        dict set drains $name D$tag
        dict set gates $name G$tag
        dict set sources $name S$tag
        lappend ports D$tag G$tag S$tag
    }
    lappend ports [lindex [rebar::RowSupplies $finger] 1]
    set plan [dict create finger [dict get $parameters finger] rows [list $row] \
        drains $drains gates $gates sources $sources ports $ports \
        devices [rebar::FingerDevices $row $drains $gates $finger $sources]]
    if {[dict exists $parameters current]} {
        set current [dict get $parameters current]
        if {![string is double -strict $current] || $current <= 0} {
            error "a cascode's current is a number of mA above zero, not \"$current\""
        }
        dict set plan current $current
    }
    return $plan
}

# The tie rows that the layout check holds a row plan to, one below and one
# above each row on the bulk net: every row whose tie leaf lies in a well,
# and every row on the substrate that its own tie bus alone leaves too far
# from a tie, whose tie row above is the next row's bus or the tiler's
# upper tie row.
proc rebar::TieRows {plan} {
    set finger [leaf::drawn [dict get $plan finger]]
    set tie [leaf::tie [dict get $finger tie]]
    if {[dict exists $tie well]} {
        set kind n+
        set well [dict get $tie well]
    } else {
        set layout [RowTracks $plan]
        if {[dict get $layout over_tie] eq "" && [dict get $layout closing_tie] eq ""} {
            return {}
        }
        set kind p+
        set well {}
    }
    set tie_rows {}
    foreach row [dict get $plan rows] {
        lappend tie_rows [dict create kind $kind net [lindex [RowSupplies $finger] 1] \
            well $well model [dict get $finger model] count [llength $row]]
    }
    return $tie_rows
}

foreach family {mirror pair mirror_cc cascode} {
    proc rebar::family::${family}::tie_rows {plan} {
        rebar::TieRows $plan
    }
}
