# PMOS input pair, NMOS mirror load, NMOS second stage with PMOS source load.
# The bias diode in the testbench runs 4 uA, so the tail carries 4 uA and the
# second stage 10 uA.
proc amplifier {pair load} {
    lassign $pair pw pl
    lassign $load nw nl
    return ".subckt amplifier inp inm out pbias vdd vss
xtail tail pbias vdd vdd sg13_hv_pmos w=8u l=4u
xpm a inm tail vdd sg13_hv_pmos w=$pw l=$pl
xpp b inp tail vdd sg13_hv_pmos w=$pw l=$pl
xna a a vss vss sg13_hv_nmos w=$nw l=$nl
xnb b a vss vss sg13_hv_nmos w=$nw l=$nl
xsecond out b vss vss sg13_hv_nmos w=20u l=4u
xsource out pbias vdd vdd sg13_hv_pmos w=20u l=4u
.ends
"
}

# threshold-referenced bias: I = VGS(xm1) / R, falls when hot and fast.
# The start-up pulls the mirror gate down until xm1's drain rises; xs1 is a
# long, weak pull-up and its current stays on. With startup off, xs3 is
# left out and the core can stay at zero current.
proc bias {resistor {startup yes}} {
    set kick [expr {$startup ? "xs3 pbias s vss vss sg13_hv_nmos w=1u l=1u\n" : ""}]
    return ".subckt bias pbias vdd vss
xm1 b a vss vss sg13_hv_nmos w=10u l=4u
xm2 pbias b a vss sg13_hv_nmos w=10u l=4u
xr a vss vss rppd w=0.5u l=$resistor
xm3 b pbias vdd vdd sg13_hv_pmos w=8u l=4u
xm4 pbias pbias vdd vdd sg13_hv_pmos w=8u l=4u
xs1 s vss vdd vdd sg13_hv_pmos w=0.5u l=100u
xs2 s b vss vss sg13_hv_nmos w=2u l=1u
$kick.ends
"
}

