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
            dummy hvp_w10_l2_dummy tie ntap_row_3p4
        }
        hvn_w20_l4 {
            model sg13_hv_nmos w 20 l 4 pitch 540 bottom -90 top 2060
            source {33 63} drain {477 507} gate {255 285}
            dummy hvn_w20_l4_dummy tie ptap_row_5p4
        }
        hvp_w20_l5 {
            model sg13_hv_pmos w 20 l 5 pitch 640 bottom -90 top 2060
            source {33 63} drain {577 607} gate {305 335}
            dummy hvp_w20_l5_dummy tie ntap_row_6p4
        }
        hvn_w7_l28 {
            model sg13_hv_nmos w 7 l 28 pitch 2940 bottom -90 top 760
            source {33 63} drain {2877 2907} gate {1455 1485}
            dummy hvn_w7_l28_dummy tie ptap_row_29p4
        }
        hvn_w3p5_l14 {
            model sg13_hv_nmos w 3.5 l 14 pitch 1540 bottom -90 top 410
            source {33 63} drain {1477 1507} gate {755 785}
            dummy hvn_w3p5_l14_dummy tie ptap_row_15p4
        }
        hvn_w10_l0p45 {
            model sg13_hv_nmos w 10 l 0.45 pitch 217 bottom -90 top 1060
            source {33 63} drain {154 184} gate {93 123}
            dummy hvn_w10_l0p45_dummy tie ptap_row_2p17
        }
        hvp_w0p5_l100 {
            model sg13_hv_pmos w 0.5 l 100 pitch 10140 bottom -90 top 110
            source {33 63} drain {10077 10107} gate {5055 5085}
            dummy hvp_w0p5_l100_dummy tie ntap_row_101p4
        }
    }
    variable ties {
        ptap_row {width 340 height 60}
        ptap_row_5p4 {width 540 height 60 over ptap_over_5p4}
        ptap_row_29p4 {width 2940 height 60}
        ptap_row_15p4 {width 1540 height 60}
        ptap_row_2p17 {width 217 height 60 over ptap_over_2p17}
        ptap_over_2p17 {width 217 height 100 gap {136 202} head ptap_over_head end ptap_over_end}
        ptap_over_5p4 {width 540 height 100 gap {459 525} head ptap_over_head end ptap_over_end}
        ptap_over_head {width 40 height 100}
        ptap_over_end {width 40 height 100}
        ntap_row_3p4 {width 340 height 60 well nwell}
        ntap_row_6p4 {width 640 height 60 well nwell}
        ntap_row_101p4 {width 10140 height 60 well nwell}
    }
}

# the entry name of the leaf table kind (fingers, ties, resistors, capacitors)
proc rebar::leaf::Entry {kind name} {
    variable $kind
    set table [set $kind]
    if {![dict exists $table $name]} {
        set singular [string range $kind 0 end-1]
        error "no $singular leaf \"$name\"; the library has [join [dict keys $table] {, }]"
    }
    return [dict get $table $name]
}

proc rebar::leaf::finger {name} {
    Entry fingers $name
}

# a finger can be sized for a netlist before its leaf is drawn
proc rebar::leaf::drawn {name} {
    set finger [finger $name]
    if {![dict exists $finger pitch]} {
        error "finger \"$name\" has no leaf drawn yet"
    }
    return $finger
}

proc rebar::leaf::tie {name} {
    Entry ties $name
}

# the leaves are drawn for one kit only
proc rebar::leaf::require_kit {name} {
    variable kit
    if {$name ne $kit} {
        error "the leaves are drawn for $kit, not for \"$name\""
    }
}
