namespace eval rebar::check {
    variable kit ihp-sg13g2

    # Farthest that ring diffusion may lie from a contact, in nm along the
    # diffusion. In a 0.6 um ring that lets contacts stand 0.7 um apart. A
    # ring of the ring leaves reaches 300 (the outer point of a corner), and
    # one 1 um edge leaf drawn without contacts would reach 750.
    variable reach 500
    variable step 100
    variable window 20000
    variable halo 2000
    variable wirings 0
    variable seconds 120
    variable n_well nwell
    variable gates {nmos pmos hvnmos hvpmos}

    variable ties {
        p+ {psubdiff ptapdiff hvpsubdiff hvptapdiff psubdiffcont ptapdiffcont hvpsubdiffcont hvptapdiffcont}
        n+ {nsubdiff ntapdiff hvnsubdiff hvntapdiff nsubdiffcont ntapdiffcont hvnsubdiffcont hvntapdiffcont}
    }
    variable tie_contacts {
        psubdiffcont ptapdiffcont hvpsubdiffcont hvptapdiffcont
        nsubdiffcont ntapdiffcont hvnsubdiffcont hvntapdiffcont
    }
    variable planes {
        metal1 {
            metal1 via1 polycont ndiffc pdiffc hvndiffc hvpdiffc ndiodecont pdiodecont
            schottkycont nemitterc hvnemitterc varcontact
            psubdiffcont ptapdiffcont hvpsubdiffcont hvptapdiffcont
            nsubdiffcont ntapdiffcont hvnsubdiffcont hvntapdiffcont
        }
        metal2 {metal2 via1 via2}
        metal3 {metal3 via2 via3}
        metal4 {metal4 via3 via4}
        metal5 {metal5 via4 via5}
        metal6 {metal6 via5 via6 mimcapcontact}
        metal7 {metal7 via6}
    }
}

# .mag reading

# strict: any line Magic would not write is an error, and so is a file that
# stops before << end >>; coordinates come back in nm
proc rebar::check::read_mag {path} {
    variable kit
    if {![file exists $path]} {
        error "no layout at $path"
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "$path cannot be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "magic"} {
        error "$path is not a Magic layout"
    }

    set scale 10
    set tech ""
    set section ""
    set ended 0
    set paint {}
    set labels {}
    set uses {}
    set boxes {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {$ended} {
            error "$path line $number follows << end >>"
        }
        if {[regexp {^tech (\S+)$} $line -> tech]} {
        } elseif {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            if {$denominator == 0 || (10 * $numerator) % $denominator} {
                error "$path line $number: magscale $numerator $denominator is not a whole number of nm"
            }
            set scale [expr {10 * $numerator / $denominator}]
        } elseif {[regexp {^timestamp -?\d+$} $line]} {
        } elseif {$line eq "<< end >>"} {
            set ended 1
        } elseif {[regexp {^<< ([\w.-]+) >>$} $line -> section]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            if {$section in {"" labels properties}} {
                error "$path line $number: a rect outside a paint section"
            }
            if {$x0 > $x1 || $y0 > $y1} {
                error "$path line $number: a rect with its corners swapped"
            }
            if {$section ne "checkpaint"} {
                dict lappend paint $section [lmap value [list $x0 $y0 $x1 $y1] {expr {$value * $scale}}]
            }
        } elseif {[regexp {^rlabel (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) -?\d+ (.+)$} $line -> layer x0 y0 x1 y1 name]
                || [regexp {^flabel (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+)(?: -?\d+){5} \S+ (\S+)$} $line -> layer x0 y0 x1 y1 name]} {
            lappend labels [list $name $layer {*}[lmap value [list $x0 $y0 $x1 $y1] {expr {$value * $scale}}]]
        } elseif {[regexp {^use (\S+) +(\S+)(?: (\S+))?$} $line -> cell use folder]} {
            lappend uses [list $cell $use $folder]
            set transform {1 0 0 0 1 0}
            set repeat {0 0 0 0 0 0}
        } elseif {[regexp {^transform((?: -?\d+){6})$} $line -> transform]} {
        } elseif {[regexp {^array((?: -?\d+){6})$} $line -> repeat]} {
        } elseif {[regexp {^box((?: -?\d+){4})$} $line -> box]} {
            if {![llength $uses]} {
                error "$path line $number: a box before any use"
            }
            dict set boxes [lindex $uses end 1] [lmap value [Placed $box $transform $repeat] {expr {$value * $scale}}]
        } elseif {[regexp {^port \d+ \w+$} $line]
                || [regexp {^string \S+ .*$} $line]} {
        } else {
            error "$path line $number cannot be read: \"$line\""
        }
    }
    if {!$ended} {
        error "$path stops before << end >>"
    }
    if {$tech ne $kit} {
        error "$path is drawn for \"$tech\", not $kit"
    }
    return [dict create paint $paint labels $labels uses $uses boxes $boxes]
}

# A use's box in its parent: the child's box, stretched over every
# element of an array, then transformed.
proc rebar::check::Placed {box transform repeat} {
    lassign $box x0 y0 x1 y1
    lassign $repeat xlo xhi xsep ylo yhi ysep
    set dx [expr {($xhi - $xlo) * $xsep}]
    set dy [expr {($yhi - $ylo) * $ysep}]
    set x0 [expr {$x0 + min(0, $dx)}]
    set x1 [expr {$x1 + max(0, $dx)}]
    set y0 [expr {$y0 + min(0, $dy)}]
    set y1 [expr {$y1 + max(0, $dy)}]
    lassign $transform a b c d e f
    set xs {}
    set ys {}
    foreach {x y} [list $x0 $y0 $x1 $y0 $x0 $y1 $x1 $y1] {
        lappend xs [expr {$a * $x + $b * $y + $c}]
        lappend ys [expr {$d * $x + $e * $y + $f}]
    }
    list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
}

# Every file of a layout's hierarchy, read strictly, as cell -> path. Magic
# itself shrugs at a garbled or missing subcell, so the tree is read here
# first. A use is looked up where Magic looks: the folder it names, then the
# parent's folder, then the search path.
proc rebar::check::read_tree {path paths} {
    set top [file rootname [file tail $path]]
    set files [dict create $top [file normalize $path]]
    set queue [list $top]
    while {[llength $queue]} {
        set queue [lassign $queue cell]
        set file [dict get $files $cell]
        set layout [read_mag $file]
        foreach use [dict get $layout uses] {
            lassign $use child name folder
            if {$folder eq "" && [dict exists $files $child]} {
                continue
            }
            set places {}
            if {$folder ne ""} {
                lappend places [file join [file dirname $file] $folder] $folder
            }
            lappend places [file dirname $file] {*}$paths
            set found ""
            foreach place $places {
                set candidate [file join $place $child.mag]
                if {[file exists $candidate]} {
                    set found [file normalize $candidate]
                    break
                }
            }
            if {$found eq ""} {
                error "subcell $child of $cell is found in none of [join $places {, }]"
            }
            if {[dict exists $files $child]} {
                if {[dict get $files $child] ne $found} {
                    error "subcell $child is both [dict get $files $child] and $found"
                }
                continue
            }
            dict set files $child $found
            lappend queue $child
        }
    }
    return $files
}

# .ext reading

# Devices as dicts: class model, x y (nm, lower left of the device), centre
# (of the point Magic gives) and dummy (gate, source and drain, or both
# resistor ends, on one node). Nodes map each name to the points (nm) of the
# node records that carry it, so a name on two records is a label that sits
# on two unconnected nodes.
proc rebar::check::read_ext {path} {
    variable kit
    if {![file isfile $path]} {
        error "Magic wrote no extraction $path"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    set scale ""
    set records {}
    set joins {}
    set named {}
    set number 0
    foreach line $lines {
        incr number
        if {![string is list $line] || [llength $line] == 0} {
            error "[file tail $path] line $number cannot be read: \"$line\""
        }
        set words $line
        switch -- [lindex $words 0] {
            scale {
                if {[llength $words] != 4 || ![string is double -strict [lindex $words 3]]} {
                    error "[file tail $path] line $number cannot be read: \"$line\""
                }
                set scale [expr {10.0 * [lindex $words 3]}]
            }
            tech {
                if {[lindex $words 1] ne $kit} {
                    error "[file tail $path] is extracted for \"[lindex $words 1]\", not $kit"
                }
            }
            equiv - merge {
                lappend joins [lrange $words 1 2]

                # Magic writes the other names of a node right after its record
                if {[lindex $words 0] eq "equiv" && [llength $named]
                        && [lindex $words 1] in [lindex $named end 0]} {
                    lset named end 0 [lsort -unique [concat [lindex $named end 0] [lrange $words 1 2]]]
                }
            }
            device {
                lappend records [list $number $words]
            }
            node - substrate {
                lassign $words - name - - x y
                if {[llength $words] < 7 || ![string is integer -strict $x] || ![string is integer -strict $y]} {
                    error "[file tail $path] line $number cannot be read: \"$line\""
                }
                lappend named [list [list $name] $x $y]
            }
            version - style - timestamp - resistclasses - parameters -
            attr - cap - subcap - resist - distance - killnode - port - use - abstract {
            }
            default {
                error "[file tail $path] line $number cannot be read: \"$line\""
            }
        }
    }
    if {$scale eq ""} {
        error "[file tail $path] has no scale line"
    }

    # nodes joined by equiv or merge lines are one
    set alias {}
    foreach pair $joins {
        lassign $pair first second
        set first [Root $alias $first]
        set second [Root $alias $second]
        if {$first ne $second} {
            dict set alias $second $first
        }
    }

    set devices {}
    foreach record $records {
        lassign $record number words
        set problem "[file tail $path] line $number is not a device record Magic writes"
        lassign $words - class model x0 y0 x1 y1
        if {$class ni {msubckt rsubckt csubckt dsubckt subckt veriloga}} {
            error "[file tail $path] line $number holds a $class device, which the check cannot judge"
        }
        if {![string is integer -strict $x0] || ![string is integer -strict $y0]
                || ![string is integer -strict $x1] || ![string is integer -strict $y1]} {
            error $problem
        }
        set rest [lrange $words 7 end]
        while {[llength $rest] && [regexp {^\w+=} [lindex $rest 0]]} {
            set rest [lrange $rest 1 end]
        }
        set terminals [lrange $rest 1 end]
        if {[llength $rest] < 4 || [llength $terminals] % 3} {
            error $problem
        }
        set nodes {}
        foreach {node length attributes} $terminals {
            if {![string is double -strict $length]} {
                error $problem
            }
            lappend nodes [Root $alias $node]
        }
        # a resistor's first node is its body's own
        set shorted [expr {$class eq "rsubckt" ? [lrange $nodes 1 end] : $nodes}]
        if {[llength $shorted] < 2} {
            error $problem
        }
        lappend devices [dict create class $class model $model \
            x [expr {$x0 * $scale}] y [expr {$y0 * $scale}] \
            centre [list [expr {($x0 + $x1) * $scale / 2}] [expr {($y0 + $y1) * $scale / 2}]] nodes $nodes \
            dummy [expr {[llength [lsort -unique $shorted]] == 1}]]
    }

    set nodes {}
    foreach record $named {
        lassign $record names x y
        foreach name $names {
            dict lappend nodes $name [list [expr {$x * $scale}] [expr {$y * $scale}]]
        }
    }
    return [dict create devices $devices nodes $nodes]
}

proc rebar::check::Root {alias name} {
    while {[dict exists $alias $name]} {
        set name [dict get $alias $name]
    }
    return $name
}

# geometry, in nm

# sharing an edge of some length, or overlapping; a corner alone is no touch
proc rebar::check::Touch {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
    set dy [expr {min($ay1, $by1) - max($ay0, $by0)}]
    expr {($dx > 0 && $dy >= 0) || ($dx >= 0 && $dy > 0)}
}

# Rects in groups that touch, as lists of indices. Each rect is compared
# with those that share a 5 um bin with it, since a flattened ring holds
# sides hundreds of um long.
proc rebar::check::Components {rects} {
    set parent [lsearch -all $rects *]
    set bins {}
    set i 0
    foreach rect $rects {
        foreach cell [Bins $rect 5000] {
            foreach j [Get $bins $cell {}] {
                if {[Touch $rect [lindex $rects $j]]} {
                    set a [Find $parent $i]
                    set b [Find $parent $j]
                    if {$a != $b} {
                        lset parent $b $a
                    }
                }
            }
            dict lappend bins $cell $i
        }
        incr i
    }
    set groups {}
    for {set i 0} {$i < [llength $rects]} {incr i} {
        dict lappend groups [Find $parent $i] $i
    }
    return [dict values $groups]
}

proc rebar::check::Find {parent i} {
    while {[lindex $parent $i] != $i} {
        set i [lindex $parent $i]
    }
    return $i
}

# Space that rects enclose, on the grid of their edges with a free border.
# Space is flooded to its eight neighbours, so two rects that meet only at
# a corner leave a ring open, as they do in silicon.
proc rebar::check::Holes {rects} {
    set xs {}
    set ys {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set columns [expr {[llength $xs] - 1}]
    set lines [expr {[llength $ys] - 1}]

    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        for {set i [lsearch -real -sorted $xs $x0]} {[lindex $xs $i] < $x1} {incr i} {
            for {set j [lsearch -real -sorted $ys $y0]} {[lindex $ys $j] < $y1} {incr j} {
                set filled($i,$j) 1
            }
        }
    }

    set seen(0,0) 1
    set stack {{0 0}}
    while {[llength $stack]} {
        lassign [lindex $stack end] i j
        set stack [lrange $stack 0 end-1]
        foreach {di dj} {-1 -1 -1 0 -1 1 0 -1 0 1 1 -1 1 0 1 1} {
            set a [expr {$i + $di}]
            set b [expr {$j + $dj}]
            if {$a < 0 || $b < 0 || $a >= $columns || $b >= $lines
                    || [info exists filled($a,$b)] || [info exists seen($a,$b)]} {
                continue
            }
            set seen($a,$b) 1
            lappend stack [list $a $b]
        }
    }

    set holes {}
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $lines} {incr j} {
            if {![info exists filled($i,$j)] && ![info exists seen($i,$j)]} {
                dict set holes $i,$j 1
            }
        }
    }
    return [dict create xs $xs ys $ys holes $holes]
}

proc rebar::check::Inside {grid x y} {
    set i [lsearch -real -sorted -bisect [dict get $grid xs] $x]
    set j [lsearch -real -sorted -bisect [dict get $grid ys] $y]
    dict exists [dict get $grid holes] $i,$j
}

# which of the four ways out of a point run into the rects
proc rebar::check::Sides {rects x y} {
    set sides {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        if {$y0 <= $y && $y <= $y1} {
            if {$x0 < $x} { dict set sides left 1 }
            if {$x1 > $x} { dict set sides right 1 }
        }
        if {$x0 <= $x && $x <= $x1} {
            if {$y0 < $y} { dict set sides down 1 }
            if {$y1 > $y} { dict set sides up 1 }
        }
    }
    return [dict keys $sides]
}

# Farthest point of the diffusion from a contact, on Manhattan paths inside
# the diffusion, as {distance x y}. Distances are found at the nodes of the
# grid of the drawn edges, split to at most step, and bounded between them.
proc rebar::check::Reach {rects contacts step {within {}}} {
    foreach axis {0 1} {
        set edges {}
        foreach rect [concat $rects $contacts] {
            lappend edges [lindex $rect $axis] [lindex $rect [expr {$axis + 2}]]
        }
        set edges [lsort -real -unique $edges]
        set fine [list [lindex $edges 0]]
        foreach low [lrange $edges 0 end-1] high [lrange $edges 1 end] {
            set parts [expr {int(ceil(($high - $low) / double($step)))}]
            for {set k 1} {$k < $parts} {incr k} {
                lappend fine [expr {$low + ($high - $low) * $k / double($parts)}]
            }
            lappend fine $high
        }
        set grid($axis) $fine
    }
    set xs $grid(0)
    set ys $grid(1)

    foreach {name list} [list diffusion $rects contact $contacts] {
        foreach rect $list {
            lassign $rect x0 y0 x1 y1
            for {set i [lsearch -real -sorted $xs $x0]} {[lindex $xs $i] < $x1} {incr i} {
                for {set j [lsearch -real -sorted $ys $y0]} {[lindex $ys $j] < $y1} {incr j} {
                    set ${name}($i,$j) 1
                }
            }
        }
    }

    set queue {}
    foreach cell [array names contact] {
        lassign [split $cell ,] i j
        foreach node [list "$i,$j" "[expr {$i + 1}],$j" "$i,[expr {$j + 1}]" "[expr {$i + 1}],[expr {$j + 1}]"] {
            if {![info exists distance($node)]} {
                set distance($node) 0.0
                lappend queue $node
            }
        }
    }
    if {![llength $queue]} {
        return {}
    }

    # shortest paths, relaxed until nothing improves
    set head 0
    while {$head < [llength $queue]} {
        set node [lindex $queue $head]
        incr head
        unset -nocomplain queued($node)
        lassign [split $node ,] i j
        foreach {a b} [Steps diffusion $i $j] {
            set length [expr {abs([lindex $xs $a] - [lindex $xs $i]) + abs([lindex $ys $b] - [lindex $ys $j])}]
            set next [expr {$distance($node) + $length}]
            if {![info exists distance($a,$b)] || $next < $distance($a,$b) - 1e-9} {
                set distance($a,$b) $next
                if {![info exists queued($a,$b)]} {
                    set queued($a,$b) 1
                    lappend queue $a,$b
                }
            }
        }
    }

    # Bound the distance along every step of the grid: through its two ends,
    # or straight across a diffusion cell from the step beside it, whichever
    # is less. Steps on a contact are at zero. The bound never falls below
    # the true distance, so the result can only err towards a failure.
    set queue {}
    foreach node [array names distance] {
        lassign [split $node ,] i j
        foreach {a b} [Steps diffusion $i $j] {
            if {$a < $i || $b < $j} {
                continue
            }
            set x0 [lindex $xs $i]
            set y0 [lindex $ys $j]
            set x1 [lindex $xs $a]
            set y1 [lindex $ys $b]
            if {$a > $i} {
                set key h,$i,$j
                set on_contact [expr {[info exists contact($i,$j)] || [info exists contact($i,[expr {$j - 1}])]}]
            } else {
                set key v,$i,$j
                set on_contact [expr {[info exists contact($i,$j)] || [info exists contact([expr {$i - 1}],$j)]}]
            }
            set near $distance($node)
            set far $distance($a,$b)
            set length [expr {abs($x1 - $x0) + abs($y1 - $y0)}]
            if {$on_contact} {
                set bound($key) [list 0.0 [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
            } elseif {$far - $near >= $length} {
                set bound($key) [list $far $x1 $y1]
            } elseif {$near - $far >= $length} {
                set bound($key) [list $near $x0 $y0]
            } else {
                set t [expr {($far + $length - $near) / 2.0 / $length}]
                set bound($key) [list [expr {$near + $t * $length}] \
                    [expr {$x0 + $t * ($x1 - $x0)}] [expr {$y0 + $t * ($y1 - $y0)}]]
            }
            lappend queue $key
        }
    }

    set head 0
    while {$head < [llength $queue]} {
        set key [lindex $queue $head]
        incr head
        unset -nocomplain queued($key)
        lassign [split $key ,] direction i j
        lassign $bound($key) value x y
        if {$direction eq "h"} {
            set beside [list [expr {$j + 1}] $i,$j [expr {$j - 1}] $i,[expr {$j - 1}]]
        } else {
            set beside [list [expr {$i + 1}] $i,$j [expr {$i - 1}] [expr {$i - 1}],$j]
        }
        foreach {other cell} $beside {
            if {![info exists diffusion($cell)]} {
                continue
            }
            if {$direction eq "h"} {
                set next h,$i,$other
                set across [expr {abs([lindex $ys $other] - [lindex $ys $j])}]
                set place [list $x [lindex $ys $other]]
            } else {
                set next v,$other,$j
                set across [expr {abs([lindex $xs $other] - [lindex $xs $i])}]
                set place [list [lindex $xs $other] $y]
            }
            if {[info exists bound($next)] && $value + $across < [lindex $bound($next) 0] - 1e-9} {
                set bound($next) [list [expr {$value + $across}] {*}$place]
                if {![info exists queued($next)]} {
                    set queued($next) 1
                    lappend queue $next
                }
            }
        }
    }

    set worst {-1 0 0}
    if {[llength $within]} {
        lassign $within left bottom right top
    }
    foreach key [array names bound] {
        lassign $bound($key) value x y
        if {[llength $within] && ($x < $left || $x > $right || $y < $bottom || $y > $top)} {
            continue
        }
        if {$value > [lindex $worst 0]} {
            set worst $bound($key)
        }
    }
    return $worst
}

# Reach of a large piece, such as a ring round a block, taken window by
# window. Each window is grown by a halo, so a distance up to the halo is
# the piece's own; a window past it, or without a contact, is taken again
# over the whole piece.
proc rebar::check::Farthest {rects contacts step} {
    variable window
    variable halo
    lassign [rebar::Bounds $rects] left bottom right top
    if {$right - $left <= $window && $top - $bottom <= $window} {
        return [Reach $rects $contacts $step]
    }
    foreach {name list} [list rects $rects contacts $contacts] {
        set binned($name) {}
        foreach rect $list {
            lassign $rect x0 y0 x1 y1
            for {set i [expr {int(floor(($x0 - $left - $halo) / double($window)))}]} \
                    {$i <= int(floor(($x1 - $left + $halo) / double($window)))} {incr i} {
                for {set j [expr {int(floor(($y0 - $bottom - $halo) / double($window)))}]} \
                        {$j <= int(floor(($y1 - $bottom + $halo) / double($window)))} {incr j} {
                    dict lappend binned($name) "$i $j" $rect
                }
            }
        }
    }
    set worst {-1 0 0}
    dict for {cell inside} $binned(rects) {
        lassign $cell i j
        set core [list [expr {$left + $i * $window}] [expr {$bottom + $j * $window}] \
            [expr {$left + ($i + 1) * $window}] [expr {$bottom + ($j + 1) * $window}]]
        lassign $core x0 y0 x1 y1
        set grown [list [expr {$x0 - $halo}] [expr {$y0 - $halo}] [expr {$x1 + $halo}] [expr {$y1 + $halo}]]
        if {![llength [Overlaps $inside [list $core]]]} {
            continue
        }
        set near [Overlaps [Get $binned(contacts) $cell {}] [list $grown]]
        set found [expr {[llength $near] ? [Reach [Overlaps $inside [list $grown]] $near $step $core] : {}}]
        if {![llength $found] || [lindex $found 0] > $halo} {
            return [Reach $rects $contacts $step]
        }
        if {[lindex $found 0] > [lindex $worst 0]} {
            set worst $found
        }
    }
    return $worst
}

# grid neighbours of node i,j joined by a step along the diffusion's edge or
# through it
proc rebar::check::Steps {name i j} {
    upvar 1 $name cells
    set steps {}
    if {[info exists cells($i,$j)] || [info exists cells($i,[expr {$j - 1}])]} {
        lappend steps [expr {$i + 1}] $j
    }
    if {[info exists cells([expr {$i - 1}],$j)] || [info exists cells([expr {$i - 1}],[expr {$j - 1}])]} {
        lappend steps [expr {$i - 1}] $j
    }
    if {[info exists cells($i,$j)] || [info exists cells([expr {$i - 1}],$j)]} {
        lappend steps $i [expr {$j + 1}]
    }
    if {[info exists cells($i,[expr {$j - 1}])] || [info exists cells([expr {$i - 1}],[expr {$j - 1}])]} {
        lappend steps $i [expr {$j - 1}]
    }
    return $steps
}

# The paint indexed by plane and 5 um bin, for Reached. A layout's paint
# is indexed once and the index is shared by all its rings and tie rows.
proc rebar::check::Wiring {paint} {
    variable planes
    set bin 5000

    set items {}
    set key {}
    dict for {type rects} $paint {
        foreach rect $rects {
            dict set key [list $type $rect] [llength $items]
            lappend items [list $type $rect]
        }
    }
    set index {}
    set on_planes {}
    dict for {plane types} $planes {
        foreach type $types {
            dict set on_planes $type [concat [Get $on_planes $type {}] $plane]
        }
    }
    set count 0
    foreach item $items {
        lassign $item type rect
        foreach plane [Get $on_planes $type {}] {
            foreach cell [Bins $rect $bin] {
                dict lappend index [list $plane {*}$cell] $count
            }
        }
        incr count
    }
    # one layout is judged at a time, so the last one's cache goes
    variable wirings
    array unset ::rebar::check::wiring$wirings
    set cache ::rebar::check::wiring[incr wirings]
    array set $cache {count 0}
    return [dict create items $items key $key index $index on_planes $on_planes bin $bin cache $cache]
}

# Names of the labels on metal that the start rects reach through
# contacts, metal and vias; start holds {type rect} items of the wiring's
# paint. Each connected piece is walked once and kept in the wiring's own
# cache, since every ring of a block reaches all of VSS.
proc rebar::check::Reached {wiring labels start} {
    upvar #0 [dict get $wiring cache] piece
    set pieces {}
    foreach item $start {
        if {![dict exists $wiring key $item]} {
            continue
        }
        set id [dict get $wiring key $item]
        if {![info exists piece($id)]} {
            set number [incr piece(count)]
            foreach other [Walk $wiring $id] {
                set piece($other) $number
            }
        }
        dict set pieces $piece($id) 1
    }

    dict with wiring {}
    set names {}
    foreach label $labels {
        lassign $label name layer x0 y0 x1 y1
        foreach plane [Get $on_planes $layer {}] {
            foreach cell [Bins [list $x0 $y0 $x1 $y1] $bin] {
                foreach other [Get $index [list $plane {*}$cell] {}] {
                    lassign [lindex $items $other 1] a b c d
                    if {[info exists piece($other)] && [dict exists $pieces $piece($other)]
                            && $x0 <= $c && $a <= $x1 && $y0 <= $d && $b <= $y1} {
                        lappend names $name
                    }
                }
            }
        }
    }
    return [lsort -unique $names]
}

# the items that one item reaches through contacts, metal and vias
proc rebar::check::Walk {wiring first} {
    dict with wiring {}
    set queue [list $first]
    set reached($first) 1
    for {set head 0} {$head < [llength $queue]} {incr head} {
        set id [lindex $queue $head]
        lassign [lindex $items $id] type rect
        foreach plane [Get $on_planes $type {}] {
            foreach cell [Bins $rect $bin] {
                foreach other [Get $index [list $plane {*}$cell] {}] {
                    if {![info exists reached($other)] && [Touch $rect [lindex $items $other 1]]} {
                        set reached($other) 1
                        lappend queue $other
                    }
                }
            }
        }
    }
    return $queue
}

proc rebar::check::Bins {rect size} {
    lassign $rect x0 y0 x1 y1
    set cells {}
    for {set i [expr {int(floor($x0 / double($size)))}]} {$i <= int(floor($x1 / double($size)))} {incr i} {
        for {set j [expr {int(floor($y0 / double($size)))}]} {$j <= int(floor($y1 / double($size)))} {incr j} {
            lappend cells [list $i $j]
        }
    }
    return $cells
}

proc rebar::check::Get {dictionary key default} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return $default
}

proc rebar::check::Um {nm} {
    format %.2f [expr {$nm / 1000.0}]
}

# rows of matched devices

# Devices of one model form a row where they line up along x (or along y,
# if that is where the nearest neighbours are) at the pitch of their
# nearest neighbours. A gap of more than two pitches ends a row, and a
# device with no neighbour in line is no row. Capacitors are laid out with
# dummies all round, so their columns are rows as well.
proc rebar::check::Rows {devices} {
    set groups {}
    foreach device $devices {
        dict lappend groups [list [dict get $device class] [dict get $device model]] $device
    }
    set rows {}
    dict for {kind members} $groups {
        set pitch(x) Inf
        set pitch(y) Inf
        foreach {axis across} {x y y x} {
            set lines {}
            foreach device $members {
                dict lappend lines [dict get $device $across] [dict get $device $axis]
            }
            dict for {line places} $lines {
                set places [lsort -real $places]
                foreach a [lrange $places 0 end-1] b [lrange $places 1 end] {
                    if {$b > $a} {
                        set pitch($axis) [expr {min($pitch($axis), $b - $a)}]
                    }
                }
            }
        }
        if {$pitch(x) == Inf && $pitch(y) == Inf} {
            continue
        }
        set axes [expr {$pitch(x) <= $pitch(y) ? "x" : "y"}]
        if {[lindex $kind 0] eq "csubckt"} {
            set axes [lmap axis {x y} {expr {$pitch($axis) == Inf ? [continue] : $axis}}]
        }

        foreach axis $axes {
            set across [expr {$axis eq "x" ? "y" : "x"}]
            set lines {}
            foreach device $members {
                dict lappend lines [dict get $device $across] $device
            }
            dict for {line row} $lines {
                set row [lmap pair [lsort -real -index 0 [lmap device $row {list [dict get $device $axis] $device}]] {
                    lindex $pair 1
                }]
                set piece [list [lindex $row 0]]
                foreach device [lrange $row 1 end] {
                    if {[dict get $device $axis] - [dict get [lindex $piece end] $axis] > 2 * $pitch($axis)} {
                        lappend rows [list $axis $line $piece]
                        set piece {}
                    }
                    lappend piece $device
                }
                lappend rows [list $axis $line $piece]
            }
        }
    }
    return [lmap row $rows {expr {[llength [lindex $row 2]] > 1 ? $row : [continue]}}]
}

# judging one flattened cell

# Findings, each a message, and counts of what was judged; planned holds
# the rings of the cell's plan and tie_rows its tie rows. A ring planned
# round instances is held to their boxes and to the labels of top, the
# cell's own unflattened layout.
proc rebar::check::judge {layout extraction {planned {}} {tie_rows {}} {top {}}} {
    variable ties
    variable tie_contacts
    variable reach
    variable step

    set devices [dict get $extraction devices]
    set paint [dict get $layout paint]
    set findings {}
    if {![dict size $paint]} {
        return [dict create findings {"holds no paint"} rows 0 rings 0 tie_rows 0 devices 0]
    }
    if {![llength $devices]} {
        return [dict create findings {"holds no device, so nothing can be judged"} rows 0 rings 0 tie_rows 0 devices 0]
    }
    set wiring [Wiring $paint]

    # rings
    set rings 0
    dict for {kind types} $ties {
        set rects {}
        set typed {}
        foreach type $types {
            foreach rect [Get $paint $type {}] {
                lappend rects $rect
                lappend typed [list $type $rect]
            }
        }
        set pieces [lmap members [Components $rects] {
            list [lmap i $members {lindex $rects $i}] [lmap i $members {lindex $typed $i}]
        }]
        set closed {}
        set grids {}
        foreach piece $pieces {
            set grid [Holes [lindex $piece 0]]
            if {[dict size [dict get $grid holes]]} {
                lappend closed $piece
                lappend grids $grid
            }
        }

        # A device that no closed piece encloses, but that tie diffusion of
        # this kind meets on three or four sides, sits in a ring with a gap.
        # The pieces are taken together, since two gaps leave two of them.
        # A cell whose rings are planned round its instances holds the
        # ties of many cells, which meet most devices on three sides from
        # afar, and its plan names every ring, so the search is left out.
        set open {}
        set by_instance [lmap ring $planned {expr {[dict exists $ring around] ? $ring : [continue]}}]
        foreach device [expr {[llength $by_instance] ? {} : $devices}] {
            lassign [dict get $device centre] x y
            set enclosed 0
            foreach grid $grids {
                if {[Inside $grid $x $y]} {
                    set enclosed 1
                    break
                }
            }
            if {$enclosed} {
                continue
            }
            set sides {}
            set around {}
            foreach piece $pieces {
                set hit [Sides [lindex $piece 0] $x $y]
                if {[llength $hit]} {
                    lappend around $piece
                    set sides [lsort -unique [concat $sides $hit]]
                }
            }
            if {[llength $sides] >= 3} {
                lappend findings [format "%s tie ring is not closed around the device at (%s, %s) um" \
                    $kind [Um [dict get $device x]] [Um [dict get $device y]]]
                set open $around
                break
            }
        }

        foreach piece [concat $closed [lmap piece $open {expr {$piece in $closed ? [continue] : $piece}}]] {
            lassign $piece ring items
            incr rings

            set box [rebar::Bounds $ring]
            set where [format "ring from (%s, %s) to (%s, %s) um" {*}[lmap value $box {Um $value}]]
            set contacts [lmap item $items {expr {[lindex $item 0] in $tie_contacts ? [lindex $item 1] : [continue]}}]
            set farthest [Farthest $ring $contacts $step]
            if {![llength $farthest]} {
                lappend findings "$kind tie ring is not tied: its diffusion has no contact ($where)"
                continue
            }
            lassign $farthest distance x y
            if {$distance > $reach} {
                lappend findings [format "%s tie ring is not tied: its diffusion at (%s, %s) um lies %s um from a contact, more than %s um" \
                    $kind [Um $x] [Um $y] [Um $distance] [Um $reach]]
            }
            set start [lmap item $items {expr {[lindex $item 0] in $tie_contacts ? $item : [continue]}}]
            set names [Reached $wiring [dict get $layout labels] $start]
            if {![llength $names]} {
                lappend findings "$kind tie ring is not tied: its contacts reach no labelled metal ($where)"
            }
        }

        foreach ring $planned {
            if {[dict get $ring kind] ne $kind} {
                continue
            }
            if {[dict exists $ring around]} {
                lappend findings {*}[Around $ring $pieces $closed $grids $layout $top $wiring [dict get $extraction nodes]]
            } else {
                lappend findings {*}[Planned $ring $pieces $closed $grids $devices $layout $wiring [dict get $extraction nodes]]
            }
        }
    }

    # end dummies
    set rows [Rows $devices]
    lappend findings {*}[TieRows $tie_rows $rows $layout $wiring [dict get $extraction nodes]]
    foreach row $rows {
        lassign $row axis line members
        set model [dict get [lindex $members 0] model]
        set across [expr {$axis eq "x" ? "y" : "x"}]
        set ends [expr {$axis eq "x" ? {left right} : {bottom top}}]
        foreach end $ends device [list [lindex $members 0] [lindex $members end]] {
            if {![dict get $device dummy]} {
                lappend findings [format "row of %d %s at %s = %s um has no dummy at its %s end (device at %s = %s um)" \
                    [llength $members] $model $across [Um $line] $end $axis [Um [dict get $device $axis]]]
            }
        }
    }
    return [dict create findings $findings rows [llength $rows] rings $rings \
        tie_rows [expr {2 * [llength $tie_rows]}] devices [llength $devices]]
}

# Tie rows of the plan against the rows of devices found. Each planned row
# takes the next row of its model and size, from the bottom up, and needs a
# tie row of its kind below it and one above it. A tie row is the nearest
# piece of tie diffusion on that side that reaches under the row. It must
# run the whole length of the row's gates in one piece, lie in its well,
# in the same piece of well as the row's devices, and reach its own net's
# label and no other within the contact reach of a ring. A p+ row names no
# well and must keep clear of NWell.
proc rebar::check::TieRows {planned rows layout wiring nodes} {
    variable ties
    variable tie_contacts
    variable n_well
    variable reach
    variable step
    set paint [dict get $layout paint]
    set findings {}
    set used {}
    foreach tie_row $planned {
        set kind [dict get $tie_row kind]
        set net [dict get $tie_row net]
        set model [dict get $tie_row model]
        set count [dict get $tie_row count]
        set name "planned $kind tie rows of a row of $count $model"

        # the next unused row of devices of that model and size
        set found ""
        set index 0
        foreach row [lsort -real -index 1 $rows] {
            lassign $row axis line members
            if {$axis eq "x" && $index ni $used && [llength $members] == $count
                    && [dict get [lindex $members 0] model] eq $model} {
                set found $members
                lappend used $index
                break
            }
            incr index
        }
        if {$found eq ""} {
            lappend findings "$name find no such row of devices"
            continue
        }
        lassign [RowBox $found $paint] left bottom right top
        set name "$kind tie row %s the row of $count $model at y = [Um $bottom] um"

        set rects {}
        set typed {}
        foreach type [dict get $ties $kind] {
            foreach rect [Get $paint $type {}] {
                lappend rects $rect
                lappend typed [list $type $rect]
            }
        }
        set pieces [lmap members [Components $rects] {
            list [lmap i $members {lindex $rects $i}] [lmap i $members {lindex $typed $i}]
        }]

        foreach side {below above} {
            set title [format $name $side]
            set piece [Nearest $pieces $side $left $bottom $right $top]
            if {$piece eq ""} {
                lappend findings "$title is missing"
                continue
            }
            lassign $piece part items
            set covered [Covered $part $left $right]
            if {[lindex $covered 0] > $left || [lindex $covered 1] < $right} {
                lappend findings [format "%s is not continuous: it runs under x = %s to %s um of the row's %s to %s um" \
                    $title {*}[lmap value $covered {Um $value}] [Um $left] [Um $right]]
            }

            # own net, within reach of its contacts
            set start [lmap item $items {expr {[lindex $item 0] in $tie_contacts ? $item : [continue]}}]
            set contacts [lmap item $start {lindex $item 1}]
            set farthest [Reach [lindex $piece 2] $contacts $step]
            if {![llength $farthest]} {
                lappend findings "$title has no contact"
            } elseif {[lindex $farthest 0] > $reach} {
                lassign $farthest distance x y
                lappend findings [format "%s is not tied: its diffusion at (%s, %s) um lies %s um from a contact, more than %s um" \
                    $title [Um $x] [Um $y] [Um $distance] [Um $reach]]
            }
            set names [Reached $wiring [dict get $layout labels] $start]
            if {$names ne [list $net]} {
                set reached [expr {[llength $names] ? [join $names " and "] : "no labelled net"}]
                set expected [expr {$net in $names ? "$net alone" : $net}]
                lappend findings "$title is tied to $reached, not $expected"
            }

            # own well, shared with the devices, or clear of NWell
            set well [dict get $tie_row well]
            if {$well eq ""} {
                set inside [Overlaps [lindex $piece 2] [Get $paint $n_well {}]]
                if {[llength $inside]} {
                    lappend findings [format "%s lies in %s between (%s, %s) and (%s, %s) um, and its plan names no well" \
                        $title $n_well {*}[lmap value [rebar::Bounds $inside] {Um $value}]]
                }
                continue
            }
            set outside [Uncovered [lindex $piece 2] [Get $paint $well {}]]
            if {[llength $outside]} {
                lappend findings [format "%s leaves %s between (%s, %s) and (%s, %s) um" \
                    $title $well {*}[lmap value [rebar::Bounds $outside] {Um $value}]]
            } elseif {![SameWell [Get $paint $well {}] [lindex $piece 2] $found]} {
                lappend findings "$title lies in another piece of $well than the row's devices"
            }
        }
        set points [Get $nodes $net {}]
        if {[llength $points] > 1} {
            set places [join [lmap point $points {format "(%s, %s)" [Um [lindex $point 0]] [Um [lindex $point 1]]}] " and "]
            lappend findings "$net of the [format $name around] is labelled on [llength $points] unconnected nodes (at $places um), which Magic's netlist joins by name"
        }
    }
    return $findings
}

# Box of the gates of a row of devices. Magic gives a device as the lower
# left point of its gate, so the gate is the paint of a gate type there.
proc rebar::check::RowBox {members paint} {
    variable gates
    set boxes {}
    foreach device $members {
        set x [dict get $device x]
        set y [dict get $device y]
        set box [list $x $y $x $y]
        foreach type $gates {
            foreach rect [Get $paint $type {}] {
                lassign $rect x0 y0 x1 y1
                if {$x0 <= $x && $x < $x1 && $y0 <= $y && $y < $y1} {
                    set box $rect
                }
            }
        }
        lappend boxes $box
    }
    return [rebar::Bounds $boxes]
}

# Of the pieces ({rects items} each), the one nearest to the row on the
# given side that has a rect wholly on that side and reaching under the
# row; returns {rects items side_rects}, or nothing.
proc rebar::check::Nearest {pieces side left bottom right top} {
    set best ""
    set distance Inf
    foreach piece $pieces {
        set part {}
        foreach rect [lindex $piece 0] {
            lassign $rect x0 y0 x1 y1
            if {$x1 <= $left || $x0 >= $right} {
                continue
            }
            if {($side eq "below" && $y1 <= $bottom) || ($side eq "above" && $y0 >= $top)} {
                lappend part $rect
            }
        }
        if {![llength $part]} {
            continue
        }
        lassign [rebar::Bounds $part] x0 y0 x1 y1
        set gap [expr {$side eq "below" ? $bottom - $y1 : $y0 - $top}]
        if {$gap < $distance} {
            set distance $gap
            set best [list $part [lindex $piece 1] [lindex $piece 0]]
        }
    }
    return $best
}

# the longest stretch of x between left and right that the rects cover
# without a break, as {from to}; {left left} when they cover none of it
proc rebar::check::Covered {rects left right} {
    set best [list $left $left]
    set from ""
    set to ""
    foreach span [lsort -real -index 0 [lmap rect $rects {list [lindex $rect 0] [lindex $rect 2]}]] {
        lassign $span x0 x1
        set x0 [expr {max($x0, $left)}]
        set x1 [expr {min($x1, $right)}]
        if {$x1 <= $x0} {
            continue
        }
        if {$from eq "" || $x0 > $to} {
            set from $x0
            set to $x1
        } else {
            set to [expr {max($to, $x1)}]
        }
        if {$to - $from > [lindex $best 1] - [lindex $best 0]} {
            set best [list $from $to]
        }
    }
    return $best
}

# does one connected piece of the well cover both the tie and the centre
# of every device of the row
proc rebar::check::SameWell {well tie members} {
    foreach piece [Components $well] {
        set rects [lmap i $piece {lindex $well $i}]
        if {![llength [Overlaps $tie $rects]]} {
            continue
        }
        set all 1
        foreach device $members {
            lassign [dict get $device centre] x y
            set inside 0
            foreach rect $rects {
                lassign $rect x0 y0 x1 y1
                if {$x0 <= $x && $x <= $x1 && $y0 <= $y && $y <= $y1} {
                    set inside 1
                    break
                }
            }
            if {!$inside} {
                set all 0
                break
            }
        }
        if {$all} {
            return 1
        }
    }
    return 0
}

# A found ring's tie to its planned net, reached from its contacts among
# labels, and its well.
proc rebar::check::Tied {ring name where items rects labels paint wiring nodes} {
    variable tie_contacts
    variable n_well
    set net [dict get $ring net]
    set findings {}

    # own net
    set start [lmap item $items {expr {[lindex $item 0] in $tie_contacts ? $item : [continue]}}]
    set names [Reached $wiring $labels $start]
    if {$names ne [list $net]} {
        set found [expr {[llength $names] ? [join $names " and "] : "no labelled net"}]
        set expected [expr {$net in $names ? "$net alone" : $net}]
        lappend findings "$name is tied to $found, not $expected ($where)"
    }
    set points [Get $nodes $net {}]
    if {[llength $points] > 1} {
        set places [join [lmap point $points {format "(%s, %s)" [Um [lindex $point 0]] [Um [lindex $point 1]]}] " and "]
        lappend findings "$net of the $name is labelled on [llength $points] unconnected nodes (at $places um), which Magic's netlist joins by name"
    }

    # own well
    set well [dict get $ring well]
    if {$well ne ""} {
        set bare [Uncovered $rects [Get $paint $well {}]]
        if {[llength $bare]} {
            lappend findings [format "%s leaves %s between (%s, %s) and (%s, %s) um" \
                $name $well {*}[lmap value [rebar::Bounds $bare] {Um $value}]]
        }
    } else {
        set shared [Overlaps $rects [Get $paint $n_well {}]]
        if {[llength $shared]} {
            lappend findings [format "%s lies in %s between (%s, %s) and (%s, %s) um, and its plan names no well" \
                $name $n_well {*}[lmap value [rebar::Bounds $shared] {Um $value}]]
        }
    }
    return $findings
}

# One ring of the plan against the closed rings of its kind. It must
# enclose the plan's devices, reach the label of its own net and no other,
# and lie in its own well (or clear of NWell, if the plan names no well).
proc rebar::check::Planned {ring pieces closed grids devices layout wiring nodes} {
    set kind [dict get $ring kind]
    set wanted [dict get $ring devices]
    set name "planned $kind ring around [Counted $wanted]"
    set paint [dict get $layout paint]

    lassign [Encloser $grids $devices $wanted] best enclosed
    if {$enclosed == 0} {
        if {![llength $pieces]} {
            return [list "$name is missing, and the layout holds no $kind tie diffusion"]
        }
        return [list "$name is not closed around its devices"]
    }
    lassign [lindex $closed $best] rects items
    set where [format "ring from (%s, %s) to (%s, %s) um" {*}[lmap value [rebar::Bounds $rects] {Um $value}]]
    set findings {}
    set total [tcl::mathop::+ {*}[dict values $wanted]]
    if {$enclosed < $total} {
        lappend findings "$name encloses only $enclosed of them ($where)"
    }

    concat $findings [Tied $ring $name $where $items $rects [dict get $layout labels] $paint $wiring $nodes]
}

# One ring of the plan, named by the instances it encloses, against the
# closed rings of its kind. It must enclose the boxes of those instances
# and of no other, reach the label of its own net and no other among the
# top cell's own labels, and lie in its own well or clear of NWell.
proc rebar::check::Around {ring pieces closed grids layout top wiring nodes} {
    set kind [dict get $ring kind]
    set wanted [dict get $ring around]
    set name "planned $kind ring around [join $wanted { and }]"
    set paint [dict get $layout paint]
    set boxes [Get $top boxes {}]

    set absent [lmap use $wanted {expr {[dict exists $boxes $use] ? [continue] : $use}}]
    if {[llength $absent]} {
        return [list "$name: the cell has no instance [join $absent { or }]"]
    }
    lassign [Surrounder $closed $grids $boxes $wanted] best inside extra
    if {$best < 0} {
        foreach piece $pieces {
            set outline [rebar::Bounds [lindex $piece 0]]
            foreach use $wanted {
                if {[Contains $outline [dict get $boxes $use]]} {
                    return [list "$name is not closed around $use"]
                }
            }
        }
        return [list "$name is missing"]
    }
    lassign [lindex $closed $best] rects items
    set where [format "ring from (%s, %s) to (%s, %s) um" {*}[lmap value [rebar::Bounds $rects] {Um $value}]]
    set findings {}
    set outside [lmap use $wanted {expr {$use in $inside ? [continue] : $use}}]
    if {[llength $outside]} {
        lappend findings "$name leaves [join $outside { and }] outside ($where)"
    }
    if {[llength $extra]} {
        lappend findings "$name encloses [join $extra { and }] as well ($where)"
    }

    concat $findings [Tied $ring $name $where $items $rects [Get $top labels {}] $paint $wiring $nodes]
}

# Of the closed rings ({rects items} each, with their grids), the one that
# encloses the most of the wanted instances' boxes, and of equals the one
# that encloses the fewest others; the first of equals wins. Returns
# {index wanted_inside others_inside}, or {-1 {} {}} if none encloses any.
proc rebar::check::Surrounder {closed grids boxes wanted} {
    set best {-1 {} {}}
    foreach piece $closed grid $grids index [lsearch -all $closed *] {
        set rects [lindex $piece 0]
        set outline [rebar::Bounds $rects]
        set inside {}
        set extra {}
        dict for {use box} $boxes {
            if {[Contains $outline $box] && ![llength [Overlaps $rects [list $box]]]} {
                lassign $box x0 y0 x1 y1
                if {[Inside $grid [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]} {
                    if {$use in $wanted} {
                        lappend inside $use
                    } else {
                        lappend extra $use
                    }
                }
            }
        }
        if {![llength $inside]} {
            continue
        }
        if {[lindex $best 0] < 0 || [llength $inside] > [llength [lindex $best 1]]
                || ([llength $inside] == [llength [lindex $best 1]] && [llength $extra] < [llength [lindex $best 2]])} {
            set best [list $index $inside $extra]
        }
    }
    return $best
}

# does the outer box hold the inner one
proc rebar::check::Contains {outer inner} {
    lassign $outer x0 y0 x1 y1
    lassign $inner a b c d
    expr {$x0 <= $a && $y0 <= $b && $c <= $x1 && $d <= $y1}
}

# Of the closed rings (as grids), the one that encloses the most of the
# wanted devices (model -> count), as {index count}; the first of equals
# wins, and none at all gives {-1 0}.
proc rebar::check::Encloser {grids devices wanted} {
    set best {-1 0}
    set index 0
    foreach grid $grids {
        set inside {}
        foreach device $devices {
            lassign [dict get $device centre] x y
            if {[dict exists $wanted [dict get $device model]] && [Inside $grid $x $y]} {
                dict incr inside [dict get $device model]
            }
        }
        set count 0
        dict for {model number} $wanted {
            incr count [expr {min($number, [Get $inside $model 0])}]
        }
        if {$count > [lindex $best 1]} {
            set best [list $index $count]
        }
        incr index
    }
    return $best
}

# "4 sg13_hv_nmos and 2 sg13_hv_pmos"
proc rebar::check::Counted {models} {
    join [lmap model [lsort [dict keys $models]] {string cat [dict get $models $model] " " $model}] " and "
}

# parts of rects that no cover rect covers
proc rebar::check::Uncovered {rects cover} {
    foreach hole $cover {
        set rest {}
        foreach rect $rects {
            lappend rest {*}[Subtract $rect $hole]
        }
        set rects $rest
    }
    return $rects
}

proc rebar::check::Subtract {rect hole} {
    lassign $rect x0 y0 x1 y1
    lassign $hole a b c d
    if {$c <= $x0 || $a >= $x1 || $d <= $y0 || $b >= $y1} {
        return [list $rect]
    }
    set parts {}
    if {$b > $y0} {
        lappend parts [list $x0 $y0 $x1 $b]
    }
    if {$d < $y1} {
        lappend parts [list $x0 $d $x1 $y1]
    }
    set low [expr {max($y0, $b)}]
    set high [expr {min($y1, $d)}]
    if {$a > $x0} {
        lappend parts [list $x0 $low $a $high]
    }
    if {$c < $x1} {
        lappend parts [list $c $low $x1 $high]
    }
    return $parts
}

# areas shared by rects of the two lists, edges and corners not counted
proc rebar::check::Overlaps {rects others} {
    set shared {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        foreach other $others {
            lassign $other a b c d
            set left [expr {max($x0, $a)}]
            set bottom [expr {max($y0, $b)}]
            set right [expr {min($x1, $c)}]
            set top [expr {min($y1, $d)}]
            if {$right > $left && $top > $bottom} {
                lappend shared [list $left $bottom $right $top]
            }
        }
    }
    return $shared
}

# plans

# The rings of a cell's plan, from its size-table entry, found by the
# layout's name. A family that draws rings says which through its own
# rings procedure; the other families hold none.
proc rebar::check::planned_rings {name tables} {
    variable ties
    if {![llength $tables]} {
        error "no size table is given, so its plan is unknown"
    }
    if {[catch {rebar::netlist::read_table $tables} entries]} {
        error "its size table cannot be read: $entries"
    }
    if {![dict exists $entries $name]} {
        error "$name is in no size table ([join $tables {, }])"
    }
    lassign [dict get $entries $name] family parameters
    if {[catch {
        set plan [rebar::plan $family $parameters]
        set command ::rebar::family::${family}::rings
        set rings [expr {[llength [info commands $command]] ? [$command $plan] : {}}]
    } problem]} {
        error "its plan cannot be read: $problem"
    }
    foreach ring $rings {
        if {[catch {
            set inside [expr {[dict exists $ring around] ? [llength [dict get $ring around]]
                : [dict size [dict get $ring devices]]}]
            expr {[dict exists $ties [dict get $ring kind]] && [dict get $ring net] ne ""
                && [dict exists $ring well] && $inside > 0}
        } valid] || !$valid} {
            error "its plan holds a ring the check cannot judge: \"$ring\""
        }
    }
    return $rings
}

# The tie rows of a cell's plan that the check holds to the layout, from
# the family's own tie_rows procedure. An n+ row names its well, and a p+
# row names none.
proc rebar::check::planned_tie_rows {name tables} {
    variable ties
    lassign [dict get [rebar::netlist::read_table $tables] $name] family parameters
    if {[catch {
        set plan [rebar::plan $family $parameters]
        set command ::rebar::family::${family}::tie_rows
        set tie_rows [expr {[llength [info commands $command]] ? [$command $plan] : {}}]
    } problem]} {
        error "its plan cannot be read: $problem"
    }
    foreach tie_row $tie_rows {
        if {[catch {
            set kind [dict get $tie_row kind]
            set well [dict get $tie_row well]
            expr {[dict exists $ties $kind] && [dict get $tie_row net] ne ""
                && ($kind eq "p+" ? $well eq "" : $well ne "") && [dict get $tie_row model] ne ""
                && [string is integer -strict [dict get $tie_row count]] && [dict get $tie_row count] > 0}
        } valid] || !$valid} {
            error "its plan holds a tie row the check cannot judge: \"$tie_row\""
        }
    }
    return $tie_rows
}

# Magic

# Flattens the cell in a scratch folder, saves the flat copy and extracts
# it; returns the paths of the flat .mag and its .ext.
proc rebar::check::flatten {path paths folder} {
    variable seconds
    global env
    foreach tool {magic timeout} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on PATH"
        }
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file isfile $rcfile]} {
        error "no Magic setup at $rcfile"
    }

    set script [file join $folder flatten.tcl]
    set channel [open $script w]
    puts $channel [list set top [file rootname [file normalize $path]]]
    puts $channel [list set paths $paths]
    puts $channel [list set folder $folder]
    puts $channel {
        drc off
        crashbackups stop
        foreach place $paths {
            addpath $place
        }
        if {[catch {
            cd $folder
            load $top -silent
            select top cell
            flatten rebar_check_flat
            load rebar_check_flat -silent
            save rebar_check_flat
            extract all
        } problem]} {
            puts stderr "flattening failed: $problem"
            exit 1
        }
        quit -noprompt
    }
    close $channel

    set log [file join $folder magic.log]
    if {[catch {exec timeout $seconds magic -dnull -noconsole -rcfile $rcfile $script >& $log} problem options]} {
        set code [lindex [dict get $options -errorcode] end]
        if {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS" && $code == 124} {
            error "Magic took more than $seconds s"
        }
        error "Magic failed: [Tail $log]"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach pattern {{couldn't be read} {^Error}} {
        if {[regexp -line -- "$pattern.*" $text message]} {
            error "Magic said \"$message\""
        }
    }
    return [list [file join $folder rebar_check_flat.mag] [file join $folder rebar_check_flat.ext]]
}

proc rebar::check::Tail {log} {
    if {[catch {open $log} channel]} {
        return "no log"
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return [join [lrange $lines end-3 end] " / "]
}

# one cell: {pass|fail lines}
proc rebar::check::cell {path paths tables} {
    global env
    set name [file rootname [file tail $path]]
    set scratch [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
    set folder [file join $scratch rebar_check_[pid]_[clock clicks]]
    file mkdir $folder
    set failed [catch {
        set files [read_tree $path $paths]
        set top [read_mag $path]
        if {![dict size [dict get $top paint]] && ![llength [dict get $top uses]]} {
            error "it holds no paint"
        }
        set rings [planned_rings $name $tables]
        set tie_rows [planned_tie_rows $name $tables]
        set folders [lsort -unique [lmap file [dict values $files] {file dirname $file}]]
        lassign [flatten $path $folders $folder] flat extraction
        set layout [read_mag $flat]
        set result [judge $layout [read_ext $extraction] $rings $tie_rows $top]
    } problem]
    file delete -force $folder
    if {$failed} {
        return [list fail [list "$name: cannot be checked: $problem"]]
    }

    set lines [lmap finding [dict get $result findings] {string cat "$name: " $finding}]
    set verdict [expr {[llength $lines] ? "fail" : "pass"}]
    set counts [list [dict get $result rows] row [dict get $result rings] ring]
    if {[dict get $result tie_rows]} {
        lappend counts [dict get $result tie_rows] "tie row"
    }
    lappend counts [dict get $result devices] device
    set counted [join [lmap {count word} $counts {string cat $count " " [Plural $count $word]}] ", "]
    lappend lines "$name: $verdict ($counted)"
    return [list $verdict $lines]
}

proc rebar::check::Plural {count word} {
    expr {$count == 1 ? $word : "${word}s"}
}

# tclsh check.tcl [-path FOLDER]... -table TABLE.cells... CELL.mag...
proc rebar::check::main {arguments} {
    set paths {}
    set tables {}
    set layouts {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {$word in {-path -table}} {
            if {![llength $arguments]} {
                puts "layout check: $word needs a [expr {$word eq "-path" ? "folder" : "file"}]"
                return 1
            }
            set arguments [lassign $arguments value]
            if {$word eq "-path"} {
                lappend paths [file normalize $value]
            } else {
                lappend tables $value
            }
        } else {
            lappend layouts $word
        }
    }
    if {![llength $layouts]} {
        puts "layout check: no layout given"
        return 1
    }
    if {![llength $tables]} {
        puts "layout check: no size table given"
        return 1
    }

    set failed 0
    foreach path $layouts {
        lassign [cell $path $paths $tables] verdict lines
        puts [join $lines \n]
        flush stdout
        if {$verdict ne "pass"} {
            incr failed
        }
    }
    puts "layout check: [llength $layouts] [Plural [llength $layouts] cell], $failed failed"
    return [expr {$failed > 0}]
}

# The package index sources this file into every interpreter that loads
# rebar, Magic's included, so the check runs only when it is the script.
# Loading the package sources it once more from inside a procedure, which
# the level test tells apart from the run itself.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]] && [info level] == 0} {
    lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
    package require rebar
    exit [rebar::check::main $::argv]
}
