package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require rebar
source [file join $root sink4 wire.tcl]

set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

# bounds of boxes
test bounds-either-order {the box round two rects is the same in either order} -body {
    list [rebar::Bounds {{0 50 100 200} {-30 80 60 250}}] [rebar::Bounds {{-30 80 60 250} {0 50 100 200}}]
} -result {{-30 50 100 250} {-30 50 100 250}}

test bounds-one {the box round one rect is that rect} -body {
    rebar::Bounds {{5 6 7 8}}
} -result {5 6 7 8}

# spacing between nets
test clash-at-spacing {metal3 of two nets exactly 0.24 um apart passes} -setup {
    wire::reset
} -body {
    wire::claim a metal3 0 0 100 50
    list [wire::clash b metal3 124 0 200 50] [wire::clash b metal3 0 74 100 120]
} -result {{} {}}

test clash-inside-spacing {metal3 of two nets 0.23 um apart clashes, in x and in y} -setup {
    wire::reset
} -body {
    wire::claim a metal3 0 0 100 50
    list [wire::clash b metal3 123 0 200 50] [wire::clash b metal3 0 73 100 120]
} -result {a a}

test clash-either-order {the nearer shape clashes whichever net is drawn first} -setup {
    wire::reset
} -body {
    wire::claim b metal3 123 0 200 50
    set first [wire::clash a metal3 0 0 100 50]
    wire::reset
    wire::claim b metal3 124 0 200 50
    list $first [wire::clash a metal3 0 0 100 50]
} -cleanup {
    unset first
} -result {b {}}

test clash-same-net {shapes of one net may overlap} -setup {
    wire::reset
} -body {
    wire::claim a metal4 0 0 100 50
    wire::clash a metal4 50 0 200 50
} -result {}

test clash-other-layer {a net on another layer does not clash} -setup {
    wire::reset
} -body {
    wire::claim a metal3 0 0 100 50
    wire::clash b metal4 0 0 100 50
} -result {}

test clash-top-metal {TopMetal1 keeps 1.64 um} -setup {
    wire::reset
} -body {
    wire::claim a metal6 0 0 240 240
    list [wire::clash b metal6 404 0 644 240] [wire::clash b metal6 403 0 643 240]
} -result {{} a}

test claim-refused {a claim too near another net fails and says where} -setup {
    wire::reset
} -body {
    wire::claim a metal3 0 0 100 50
    wire::claim b metal3 110 0 200 50
} -returnCodes error -result {metal3 of b at (1.10 0.00 2.00 0.50) comes too near a}

# stubs from a label to a trunk
test stub-left {a stub from a Metal2 label runs left along the label's track} -body {
    wire::stub_shapes {metal2 1905 -240 1935 -190} 1000
} -result {{via2 1905 -240 1935 -190} {metal3 965 -240 1955 -190} {via3 985 -240 1015 -190}}

test stub-right {a stub from a Metal4 label runs right} -body {
    wire::stub_shapes {metal4 10060 3870 10090 3900} 10300
} -result {{via3 10060 3870 10090 3900} {metal3 10040 3870 10335 3900} {via3 10285 3870 10315 3900}}

test stub-layer {a label on Metal1 is reached by no stub} -body {
    wire::stub_shapes {metal1 0 0 30 50} 500
} -returnCodes error -result {a label on metal1 is reached by no stub}

test stub-garbled {a label without its box fails} -body {
    wire::stub_shapes {metal2 0 0} 500
} -returnCodes error -result {a label is a layer and four numbers, not "metal2 0 0"}

test stub-not-a-number {a label with a box that is no number fails} -body {
    wire::stub_shapes {metal2 a 0 30 50} 500
} -returnCodes error -result {a label is a layer and four numbers, not "metal2 a 0 30 50"}

# drops from a trunk onto a track
test drop-edges {a drop may reach both ends of the track} -body {
    wire::drop_shapes {metal2 2806 -290 2836 10} {0 -1640 5642 1860} 0 5642
} -result {{metal3 0 -290 5642 10}}

test drop-left-off {a drop 10 nm left of the track fails} -body {
    wire::drop_shapes {metal2 2806 -290 2836 10} {0 -1640 5642 1860} -1 400
} -returnCodes error -result {a drop from -0.01 to 4.00 um lies off the track, which runs from 0.00 to 56.42 um}

test drop-right-off {a drop 10 nm right of the track fails} -body {
    wire::drop_shapes {metal2 2806 -290 2836 10} {0 -1640 5642 1860} 5243 5643
} -returnCodes error -result {a drop from 52.43 to 56.43 um lies off the track, which runs from 0.00 to 56.42 um}

test drop-layer {a drop onto a strap's via2 label fails} -body {
    wire::drop_shapes {via2 3220 8910 3940 8960} {0 -540 8100 16160} 3220 3940
} -returnCodes error -result {a trunk drops onto a metal2 track, not onto via2}

test drop-garbled {a drop onto a label without its box fails} -body {
    wire::drop_shapes {metal2 2806 -290} {0 -1640 5642 1860} 0 400
} -returnCodes error -result {a label is a layer and four numbers, not "metal2 2806 -290"}

test place-unread {a cell is read before it is placed} -setup {
    wire::reset
} -body {
    wire::place sink4_lost xlost 0 0
} -returnCodes error -result {sink4_lost is placed before it is read}

# trunks
test trunk-span {a trunk spans every reach, in either order} -setup {
    wire::reset
} -body {
    wire::trunk up a 100
    wire::trunk down a 300
    wire::reach up 100 200
    wire::reach up 50 150
    wire::reach down 50 150
    wire::reach down 100 200
    wire::trunk_shapes
} -result {{a metal4 50 50 150 200} {a metal4 250 50 350 200}}

test trunk-unreached {a trunk that reaches nothing fails} -setup {
    wire::reset
} -body {
    wire::trunk lost b 100
    wire::trunk_shapes
} -returnCodes error -result {trunk lost of b reaches nothing}

test trunk-twice {a trunk name is given once} -setup {
    wire::reset
} -body {
    wire::trunk a a 100
    wire::trunk a a 300
} -returnCodes error -result {trunk a is given twice}

test trunk-unknown {a stub to a trunk that was never laid fails} -setup {
    wire::reset
} -body {
    wire::reach nowhere 0 100
} -returnCodes error -result {no trunk nowhere}

test run-nets {a run joins two trunks of one net only} -setup {
    wire::reset
} -body {
    wire::trunk left a 100
    wire::trunk right b 900
    wire::run left right 500
} -returnCodes error -result {trunks left and right carry different nets}

# a cmim array's top plate
test top-plate-stack {the top plate leaves on TopMetal2 and comes down to Metal4} -body {
    lsearch -all -inline -index 0 [wire::top_plate_shapes {metal6 4100 2640 4200 2740} 4150 -1000] metal7
} -result {{metal7 4030 -1120 4270 2810}}

test top-plate-off-trunk {a top plate label beside its trunk fails} -body {
    wire::top_plate_shapes {metal6 4100 2640 4200 2740} 4160 -1000
} -returnCodes error -result {the top plate's label lies at x = 41.5 um, off its trunk at 41.6 um}

test top-plate-layer {a top plate labelled on Metal4 fails} -body {
    wire::top_plate_shapes {metal4 4100 2640 4200 2740} 4150 -1000
} -returnCodes error -result {a top plate is labelled on metal6, not on metal4}

# takeoffs, tracks and taps
proc fake_cell {labels} {
    wire::reset
    dict set wire::cells fake [dict create box {0 0 1000 1000} labels $labels]
    dict set wire::places xfake {fake 1000 0}
}

test trunk-width {a wide trunk is centred on its x} -setup {
    wire::reset
} -body {
    wire::trunk wide a 1000 720
    wire::reach wide 0 500
    wire::trunk_shapes
} -result {{a metal4 640 0 1360 500}}

test trunk-no-width {a trunk of no width fails} -setup {
    wire::reset
} -body {
    wire::trunk flat a 1000 0
} -returnCodes error -result {trunk flat has no width "0"}

test takeoff-up-down {a takeoff runs from its label up, or down to the label's top} -setup {
    fake_cell {DA {via2 200 400 920 450}}
} -body {
    wire::takeoff xfake DA sense D1_sense up 100
    wire::reach sense 2000 2000
    wire::takeoff xfake DA force D1 down
    wire::reach force -1000 -1000
    wire::trunk_shapes
} -result {{D1_sense metal4 1510 400 1610 2000} {D1 metal4 1200 -1000 1920 450}}

test takeoff-both {a takeoff both ways covers its label} -setup {
    fake_cell {G {via2 500 300 600 350}}
} -body {
    wire::takeoff xfake G gate VG both
    wire::trunk_shapes
} -result {{VG metal4 1500 300 1600 350}}

test takeoff-layer {a port on Metal2 has no takeoff} -setup {
    fake_cell {DA {metal2 200 400 230 450}}
} -body {
    wire::takeoff xfake DA sense D1 up
} -returnCodes error -result {DA of xfake is on metal2, which has no Metal4 to leave on}

test takeoff-too-wide {a takeoff wider than its label fails, one just as wide passes} -setup {
    fake_cell {DA {metal4 200 400 300 450}}
} -body {
    wire::takeoff xfake DA fits D1 up 100
    wire::takeoff xfake DA over D1 up 101
} -returnCodes error -result {a takeoff 1.01 um wide is wider than DA of xfake}

test takeoff-direction {a takeoff sideways fails} -setup {
    fake_cell {DA {metal4 200 400 300 450}}
} -body {
    wire::takeoff xfake DA side D1 left
} -returnCodes error -result {a takeoff runs up, down or both, not "left"}

test track-span {a track spans its taps, in either order} -setup {
    wire::reset
} -body {
    set spans {}
    foreach order {{west east} {east west}} {
        wire::reset
        wire::trunk west a 1000
        wire::trunk east a 5000 300
        wire::track bus a 2000 200
        foreach name $order {
            wire::tap $name bus
        }
        lappend spans [wire::track_shapes] [wire::trunk_shapes]
    }
    set spans
} -cleanup {
    unset spans
} -result {{{a metal3 930 2000 5170 2200} {a via3 950 2000 1050 2200} {a via3 4850 2000 5150 2200}} {{a metal4 950 2000 1050 2200} {a metal4 4850 2000 5150 2200}} {{a metal3 930 2000 5170 2200} {a via3 4850 2000 5150 2200} {a via3 950 2000 1050 2200}} {{a metal4 950 2000 1050 2200} {a metal4 4850 2000 5150 2200}}}

test tap-nets {a trunk taps a track of its own net only} -setup {
    wire::reset
    wire::trunk sense a 1000
    wire::track bus b 2000 100
} -body {
    wire::tap sense bus
} -returnCodes error -result {trunk sense of a taps track bus of b}

test track-untapped {a track that no trunk taps fails} -setup {
    wire::reset
    wire::track lost a 2000 100
} -body {
    wire::track_shapes
} -returnCodes error -result {track lost of a is tapped by no trunk}

test track-twice {a track name is given once} -setup {
    wire::reset
    wire::track bus a 2000 100
} -body {
    wire::track bus a 3000 100
} -returnCodes error -result {track bus is given twice}

# labels read by Magic from a tiled cell of the sink
proc magic_script {folder body} {
    set script [file join $folder read.tcl]
    set channel [open $script w]
    puts $channel [list lappend auto_path [file join $::root lib]]
    puts $channel "package require rebar"
    puts $channel [list source [file join $::root sink4 wire.tcl]]
    puts $channel "drc off"
    puts $channel [list addpath $folder]
    puts $channel $body
    puts $channel "quit -noprompt"
    close $channel
    set output [exec magic -dnull -noconsole -rcfile $::magicrc $script 2>@1]
    lmap line [split $output \n] {expr {[string match RESULT* $line] ? [lrange $line 1 end] : [continue]}}
}

test read-labels {a tiled cell's port labels are read with their layer and box} -setup {
    set folder [file join $root build tests wire]
    file delete -force $folder
    file mkdir $folder
    exec env REBAR_TABLE=[file join $root sink4 sink4.cells] REBAR_OUT=$folder REBAR_CELLS=sink4_load \
        magic -dnull -noconsole -rcfile $magicrc [file join $root lib rebar build.tcl] >& [file join $folder build.log]
} -body {
    magic_script $folder {
        foreach {cell ports} {sink4_load {DA VSS} sink4_load {DA DX} sink4_lost {DA}} {
            wire::reset
            if {[catch {wire::read_cell $cell $ports} problem]} {
                puts "RESULT error $problem"
            } else {
                puts "RESULT [dict get $wire::cells $cell labels]"
            }
        }
    }
} -cleanup {
    unset folder
} -result {{DA {metal2 8805 810 8835 860} VSS {metal2 8805 -640 8835 -590}} {error sink4_load has no label DX} {error no layout of sink4_lost on the search path}}

# the amplifier script itself
test amp-unset {the amplifier script fails without its folders} -body {
    catch {exec env -u AMP_CELLS -u AMP_OUT magic -dnull -noconsole -rcfile $magicrc \
        [file join $root sink4 amp.tcl]} output
    lsearch -inline -glob [split $output \n] {sink4_amp layout failed*}
} -cleanup {
    unset output
} -result {sink4_amp layout failed: AMP_CELLS is not set}

test amp-missing-cell {the amplifier script fails when a tiled cell is missing} -setup {
    set folder [file join $root build tests wire_amp]
    file delete -force $folder
    file mkdir $folder
    exec env REBAR_TABLE=[file join $root sink4 sink4.cells] REBAR_OUT=$folder \
        REBAR_CELLS=[list sink4_input sink4_load sink4_amp_p sink4_amp_n] \
        magic -dnull -noconsole -rcfile $magicrc [file join $root lib rebar build.tcl] >& [file join $folder build.log]
} -body {
    catch {exec env AMP_CELLS=$folder AMP_OUT=$folder magic -dnull -noconsole -rcfile $magicrc \
        [file join $root sink4 amp.tcl]} output
    list [lsearch -inline -glob [split $output \n] {sink4_amp layout failed*}] \
        [file exists [file join $folder sink4_amp.mag]]
} -cleanup {
    unset folder output
} -result {{sink4_amp layout failed: no layout of sink4_miller on the search path} 0}

test amp-ref-missing-cell {the reference amplifier fails alone when its resistor is missing} -setup {
    set folder [file join $root build tests wire_amp_ref]
    file delete -force $folder
    file mkdir $folder
    exec env REBAR_TABLE=[file join $root sink4 sink4.cells] REBAR_OUT=$folder \
        REBAR_CELLS=[list sink4_input sink4_load sink4_amp_p sink4_amp_n sink4_miller \
            sink4_ar_p sink4_ar_n sink4_miller_ref] \
        magic -dnull -noconsole -rcfile $magicrc [file join $root lib rebar build.tcl] >& [file join $folder build.log]
} -body {
    catch {exec env AMP_CELLS=$folder AMP_OUT=$folder magic -dnull -noconsole -rcfile $magicrc \
        [file join $root sink4 amp.tcl]} output
    list [lsearch -inline -glob [split $output \n] {sink4_amp_ref layout failed*}] \
        [file exists [file join $folder sink4_amp.mag]] [file exists [file join $folder sink4_amp_ref.mag]]
} -cleanup {
    unset folder output
} -result {{sink4_amp_ref layout failed: no layout of sink4_rnull on the search path} 1 0}

test amp-builds {the amplifier script places the cells of both amplifiers and wires them} -setup {
    set folder [file join $root build tests wire_amp_whole]
    file delete -force $folder
    file mkdir $folder
    exec env REBAR_TABLE=[file join $root sink4 sink4.cells] REBAR_OUT=$folder \
        REBAR_CELLS=[list sink4_input sink4_load sink4_amp_p sink4_amp_n sink4_miller \
            sink4_ar_p sink4_ar_n sink4_miller_ref sink4_rnull] \
        magic -dnull -noconsole -rcfile $magicrc [file join $root lib rebar build.tcl] >& [file join $folder build.log]
} -body {
    exec env AMP_CELLS=$folder AMP_OUT=$folder magic -dnull -noconsole -rcfile $magicrc \
        [file join $root sink4 amp.tcl] >& [file join $folder amp.log]
    lmap cell {sink4_amp sink4_amp_ref} {
        set channel [open [file join $folder $cell.mag]]
        set text [read $channel]
        close $channel
        list [lsort [regexp -all -inline -line {^use \S+} $text]] \
            [lsort [lmap {- name} [regexp -all -inline -line {^rlabel metal4 .* (\S+)$} $text] {set name}]]
    }
} -cleanup {
    unset folder text channel
} -result {{{{use sink4_amp_n} {use sink4_amp_p} {use sink4_input} {use sink4_load} {use sink4_miller}} {inm inp out pbias vdd vss}} {{{use sink4_ar_n} {use sink4_ar_p} {use sink4_input} {use sink4_load} {use sink4_miller_ref} {use sink4_rnull}} {inm inp out pbias vdd vss}}}

# the bias block's script
test bias-unset {the bias script fails without its folders} -body {
    catch {exec env -u BIAS_CELLS -u BIAS_OUT magic -dnull -noconsole -rcfile $magicrc \
        [file join $root sink4 bias.tcl]} output
    lsearch -inline -glob [split $output \n] {sink4_bias layout failed*}
} -cleanup {
    unset output
} -result {sink4_bias layout failed: BIAS_CELLS is not set}

test bias-builds {the bias script places its four cells and labels its seven ports} -setup {
    set folder [file join $root build tests wire_bias]
    file delete -force $folder
    file mkdir $folder
    exec env REBAR_TABLE=[file join $root sink4 sink4.cells] REBAR_OUT=$folder \
        REBAR_CELLS=[list sink4_bias_n sink4_bias_p sink4_rbias sink4_weak] \
        magic -dnull -noconsole -rcfile $magicrc [file join $root lib rebar build.tcl] >& [file join $folder build.log]
} -body {
    exec env BIAS_CELLS=$folder BIAS_OUT=$folder magic -dnull -noconsole -rcfile $magicrc \
        [file join $root sink4 bias.tcl] >& [file join $folder bias.log]
    set channel [open [file join $folder sink4_bias.mag]]
    set text [read $channel]
    close $channel
    list [lsort [regexp -all -inline -line {^use \S+} $text]] \
        [lsort [lmap {- name} [regexp -all -inline -line {^rlabel metal4 .* (\S+)$} $text] {set name}]]
} -cleanup {
    unset folder text channel
} -result {{{use sink4_bias_n} {use sink4_bias_p} {use sink4_rbias} {use sink4_weak}} {core enb kick pbias sense vdd vss}}

# the whole sink's script
test layout-unset {the sink's layout script fails without its folders} -body {
    catch {exec env -u SINK4_PATH -u SINK4_OUT magic -dnull -noconsole -rcfile $magicrc \
        [file join $root sink4 layout.tcl]} output
    lsearch -inline -glob [split $output \n] {sink4 layout failed*}
} -cleanup {
    unset output
} -result {sink4 layout failed: SINK4_PATH is not set}

test layout-builds {the sink's top cell places its blocks and ring leaves, labels its eight ports and draws wiring and ring ties only} -setup {
    set folder [file join $root build tests wire_layout]
    file delete -force $folder
    file mkdir $folder
    set table [file join $root sink4 sink4.cells]
    exec env REBAR_TABLE=$table REBAR_OUT=$folder \
        magic -dnull -noconsole -rcfile $magicrc [file join $root lib rebar build.tcl] >& [file join $folder build.log]
    exec env AMP_CELLS=$folder AMP_OUT=$folder magic -dnull -noconsole -rcfile $magicrc \
        [file join $root sink4 amp.tcl] >& [file join $folder amp.log]
    exec env BIAS_CELLS=$folder BIAS_OUT=$folder magic -dnull -noconsole -rcfile $magicrc \
        [file join $root sink4 bias.tcl] >& [file join $folder bias.log]
} -body {
    exec env SINK4_PATH=$folder SINK4_OUT=$folder magic -dnull -noconsole -rcfile $magicrc \
        [file join $root sink4 layout.tcl] >& [file join $folder layout.log]
    set channel [open [file join $folder sink4.mag]]
    set text [read $channel]
    close $channel
    list [lsort -unique [lmap {- cell} [regexp -all -inline -line {^use (\S+)} $text] {set cell}]] \
        [lsort [lmap {- name} [regexp -all -inline -line {^rlabel metal4 .* (\S+)$} $text] {set name}]] \
        [lsort [lmap {- layer} [regexp -all -inline -line {^<< (\S+) >>$} $text] {
            expr {$layer in {checkpaint labels end} ? [continue] : $layer}
        }]]
} -cleanup {
    unset folder table text channel
} -result {{ring_p_corner ring_p_edge sink4_amp sink4_amp_ref sink4_array sink4_bias sink4_cascodes sink4_rdiv sink4_rset sink4_switch_n sink4_switch_p} {EN OUT1 OUT2 OUT3 OUT4 VDD VREF VSS} {metal1 metal2 metal3 metal4 via1 via2 via3}}

# ring ties

test tie-bottom {a tie below a ring laps onto its side and stacks up to the trunk} {
    wire::tie_shapes {-100 -100 1000 500} bottom 200 300
} {{metal1 200 -160 300 -85} {metal2 200 -160 300 -100} {metal3 200 -160 300 -100}}

test tie-top {a tie above a ring laps onto its side and stacks up to the trunk} {
    wire::tie_shapes {-100 -100 1000 500} top 200 300
} {{metal1 200 485 300 560} {metal2 200 500 300 560} {metal3 200 500 300 560}}

test tie-ring-ends {a trunk flush with the ring's ends is tied, one 0.01 um past fails} -body {
    list [llength [wire::tie_shapes {-100 -100 1000 500} bottom -100 1000]] \
        [catch {wire::tie_shapes {-100 -100 1000 500} bottom -101 0} problem] $problem
} -cleanup {
    unset problem
} -result {3 1 {a tie from -1.01 to 0.00 um lies off the ring, which runs from -1.00 to 10.00 um}}

test tie-side {a ring is tied on its top or bottom only} -body {
    wire::tie_shapes {-100 -100 1000 500} left 200 300
} -returnCodes error -result {a ring is tied on its top or bottom side, not "left"}

test tie-other-net {a trunk of another net does not tie a ring} -setup {
    wire::reset
    dict set wire::rings guard [dict create net VSS outer {-100 -100 1000 500}]
    wire::trunk power VDD 250
} -body {
    wire::tie guard power bottom
} -returnCodes error -result {trunk power of VDD ties a ring of VSS}

test tie-no-ring {a tie to a ring not drawn fails} -setup {
    wire::reset
    wire::trunk ground VSS 250
} -body {
    wire::tie guard ground bottom
} -returnCodes error -result {no ring guard}

unset magicrc
rename magic_script {}
rename fake_cell {}
cleanupTests
