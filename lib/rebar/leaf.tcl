# Where the tiler meets each hand-drawn leaf, in Magic's lambda (0.01 um).
# tests/leaf.test reads the .mag files and holds these numbers to them.
namespace eval rebar::leaf {
    variable kit ihp-sg13g2
    variable fingers {
        hvn_w10_l2 {
            model sg13_hv_nmos w 10 l 2 pitch 340 bottom -90 top 1060
            source {33 63} drain {277 307} gate {155 185}
            dummy hvn_w10_l2_dummy tie ptap_row
        }
        hvp_w10_l2 {
            model sg13_hv_pmos w 10 l 2 pitch 340 bottom -90 top 1060
            source {33 63} drain {277 307} gate {155 185}
        }
        hvn_w20_l4 {model sg13_hv_nmos w 20 l 4}
        hvp_w20_l5 {model sg13_hv_pmos w 20 l 5}
        hvn_w7_l28 {model sg13_hv_nmos w 7 l 28}
    }
    variable ties {
        ptap_row {width 340 height 60}
    }
}

proc rebar::leaf::finger {name} {
    variable fingers
    if {![dict exists $fingers $name]} {
        error "no finger leaf \"$name\"; the library has [join [dict keys $fingers] {, }]"
    }
    return [dict get $fingers $name]
}

# the sink's fingers are sized for its netlist before their leaves are drawn
proc rebar::leaf::drawn {name} {
    set finger [finger $name]
    if {![dict exists $finger pitch]} {
        error "finger \"$name\" has no leaf drawn yet"
    }
    return $finger
}

proc rebar::leaf::tie {name} {
    variable ties
    if {![dict exists $ties $name]} {
        error "no tie leaf \"$name\""
    }
    return [dict get $ties $name]
}

# the leaves are drawn for one kit only
proc rebar::leaf::require_kit {name} {
    variable kit
    if {$name ne $kit} {
        error "the leaves are drawn for $kit, not for \"$name\""
    }
}
