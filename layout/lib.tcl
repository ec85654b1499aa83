# Every length here is in Magic internal units of 5 nm, so 200 is 1 um.

namespace eval lay {
    variable wide_width 160
    # {subcircuit device ...}: shorted dummies, which netgen keeps
    variable dummies {}
    # ramp nodes, whose tracks stand apart from their neighbours to keep the
    # capacitance that sets the ramp amplitude close to the drawn capacitors
    variable quiet {intp intn}
    variable quiet_gap 200
    # static nets that run between the ramp nodes' tracks of a join, and the
    # space around those tracks
    variable shield {vss vdd}
    variable quiet_track_gap 400
}

proc lay::rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc lay::via {layer x y} {
    lay::rect $layer [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
}

# shapes of a saved cell, by layer
proc lay::read_mag {cell} {
    set shapes [dict create]
    set labels {}
    set layer ""
    # Magic writes a cell in lambda when every coordinate allows it
    set scale 2
    set file [open $cell.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set scale [expr {2 * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [lmap v [list $x1 $y1 $x2 $y2] {expr {$v * $scale}}]
        } elseif {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)} $line -> l x y text]} {
            lappend labels [list $text [expr {$x * $scale}] [expr {$y * $scale}]]
        }
    }
    close $file
    return [list $shapes $labels]
}

proc lay::bbox {shapes layers} {
    set box {}
    foreach layer $layers {
        if {![dict exists $shapes $layer]} continue
        foreach r [dict get $shapes $layer] {
            lassign $r x1 y1 x2 y2
            if {$box eq {}} {
                set box $r
            } else {
                lassign $box a b c d
                set box [list [expr {min($a,$x1)}] [expr {min($b,$y1)}] \
                             [expr {max($c,$x2)}] [expr {max($d,$y2)}]]
            }
        }
    }
    return $box
}

# rectangles grouped by column, left to right, as {xcenter ybottom ytop}
proc lay::columns {shapes layer} {
    set cols [dict create]
    if {[dict exists $shapes $layer]} {
        foreach r [dict get $shapes $layer] {
            lassign $r x1 y1 x2 y2
            set cx [expr {($x1 + $x2) / 2}]
            if {[dict exists $cols $cx]} {
                lassign [dict get $cols $cx] a b
                dict set cols $cx [list [expr {min($a,$y1)}] [expr {max($b,$y2)}]]
            } else {
                dict set cols $cx [list $y1 $y2]
            }
        }
    }
    set out {}
    foreach cx [lsort -integer [dict keys $cols]] {
        lappend out [list $cx {*}[dict get $cols $cx]]
    }
    return $out
}

# generator cells

proc lay::make_cell {gencell args} {
    variable made
    set key [list $gencell {*}$args]
    if {[info exists made($key)]} {return $made($key)}
    # The generators name a cell by a short hash of its parameters and draw a
    # colliding device into the cell already there, so every cell is renamed.
    set generated [magic::gencell_makecell sg13g2::$gencell {*}$args]
    set cell ${generated}_[array size made]
    cellname rename $generated $cell
    load $cell
    save $cell
    set made($key) $cell
    return $cell
}

# MOS device: {name model wfinger l nf strip_nets gate_nets}
# strip_nets gives the nets of the nf+1 diffusion strips from left to right,
# gate_nets one net per finger, or a single net when every gate is joined.
proc lay::mos_cell {dev} {
    lassign $dev name model wf l nf strips gates
    set joined [expr {[llength $gates] == 1 ? 1 : 0}]
    set cell [lay::make_cell $model w $wf l $l nf $nf guard 0 topc 1 botc 0 \
                  conn_gates $joined viasrc 0 viadrn 0 viagate 0 doports 0]
    lassign [lay::read_mag $cell] shapes labels
    set diffc [expr {$model eq "sg13_lv_pmos" ? "pdiffc" : "ndiffc"}]
    set core [lay::bbox $shapes {ndiff pdiff nmos pmos poly polycont ndiffc pdiffc metal1}]
    set terms {}
    set cols [lay::columns $shapes $diffc]
    if {[llength $cols] != [llength $strips]} {
        error "$name: [llength $cols] strips drawn, [llength $strips] nets given"
    }
    foreach col $cols net $strips {
        lassign $col cx y1 y2
        lappend terms [list down $net $cx $y1 metal1]
    }
    set pads [lay::columns $shapes polycont]
    if {$joined} {
        set pads [lrange $pads 0 0]
    } elseif {[llength $pads] != [llength $gates]} {
        error "$name: [llength $pads] gate contacts drawn, [llength $gates] nets given"
    }
    foreach pad $pads net $gates {
        lassign $pad cx y1 y2
        lappend terms [list up $net $cx $y2 metal1 $y1]
    }
    return [list $cell $core $terms]
}

# rppd segment: its two ends, R1 on top
proc lay::res_cell {w l top bottom} {
    set cell [lay::make_cell rppd w $w l $l bar 0 guard 0 doports 1]
    lassign [lay::read_mag $cell] shapes labels
    set core [lay::bbox $shapes {poly polycont ppolyres metal1 metal2}]
    set terms {}
    foreach label $labels {
        lassign $label text x y
        switch $text {
            R1 {lappend terms [list up $top $x $y metal2]}
            R2 {lappend terms [list down $bottom $x $y metal2]}
        }
    }
    return [list $cell $core $terms]
}

# A long resistor becomes straight segments in series, joined alternately at
# the bottom and the top by their own stubs and a track.
proc lay::res_chain {name w l segments a b} {
    set parts {}
    set step [expr {round($l / $segments / 0.005)}]
    set previous $a
    for {set k 0} {$k < $segments} {incr k} {
        set last [expr {$k == $segments - 1}]
        set next [expr {$last ? $b : "${name}_$k"}]
        set seg [format %.3f [expr {0.005 * ($last ? round($l / 0.005) - $step * ($segments - 1) : $step)}]]
        if {$k % 2 == 0} {
            lappend parts [lay::res_cell $w $seg $previous $next]
        } else {
            lappend parts [lay::res_cell $w $seg $next $previous]
        }
        set previous $next
    }
    return $parts
}

# cap_cmim with both plates brought down to metal2: the bottom plate through a
# metal5 tab below it, the top plate through TopMetal1, TopVia1 and a metal5
# pad above it. The vias step apart rather than stack.
proc lay::cap_cell {w l top bottom} {
    variable made
    set key [list cap_tabs $w $l]
    if {![info exists made($key)]} {
        set cap [lay::make_cell cap_cmim w $w l $l doports 0]
        lassign [lay::read_mag $cap] shapes labels
        lassign [lay::bbox $shapes metal5] x1 y1 x2 y2
        lassign [lay::bbox $shapes mimcapcontact] c1 c2 c3 c4
        set cell ${cap}_tabs
        cellname create $cell
        load $cell
        units internal
        box values 0 0 0 0
        getcell $cap child 0 0

        # bottom plate
        lay::rect metal5 -29 [expr {$y1 - 79}] 29 $y1
        lay::via via4 0 [expr {$y1 - 50}]
        lay::rect metal4 -29 [expr {$y1 - 179}] 29 [expr {$y1 - 21}]
        lay::via via3 0 [expr {$y1 - 150}]
        lay::rect metal3 -29 [expr {$y1 - 279}] 29 [expr {$y1 - 121}]
        lay::via via2 0 [expr {$y1 - 250}]
        lay::rect metal2 -29 [expr {$y1 - 279}] 29 [expr {$y1 - 221}]

        # top plate
        set pad [expr {$y2 + 122}]
        lay::rect metal6 -164 $c4 164 [expr {$pad + 126}]
        lay::rect metal5 -62 [expr {$pad - 62}] 62 [expr {$pad + 150}]
        lay::rect via5 -62 [expr {$pad - 62}] 62 [expr {$pad + 62}]
        lay::via via4 0 [expr {$pad + 121}]
        lay::rect metal4 -29 [expr {$pad + 92}] 29 [expr {$pad + 249}]
        lay::via via3 0 [expr {$pad + 220}]
        lay::rect metal3 -29 [expr {$pad + 191}] 29 [expr {$pad + 349}]
        lay::via via2 0 [expr {$pad + 320}]
        lay::rect metal2 -29 [expr {$pad + 291}] 29 [expr {$pad + 349}]
        save $cell
        set made($key) [list $cell [list $x1 [expr {$y1 - 279}] $x2 [expr {$pad + 349}]] \
                            [expr {$y1 - 250}] [expr {$pad + 320}]]
    }
    lassign $made($key) cell core ybottom ytop
    return [list $cell $core [list [list down $bottom 0 $ybottom metal2] [list up $top 0 $ytop metal2]]]
}

# segments of matched resistors taken in turn: a1 b1 a2 b2 ...
# transistor entry of a block's rows, sized from the block's table of total w, l and fingers
proc lay::device {size name model key strips gates} {
    lassign [dict get $size $key] w l ng
    set model [dict get {n sg13_lv_nmos p sg13_lv_pmos} $model]
    return [list $name $model [expr {$w / $ng}] $l $ng $strips $gates]
}

# strips of ng fingers alternating between two nets, outer ones on the first
proc lay::alternate {ng outer inner} {
    set strips [list $outer]
    for {set k 0} {$k < $ng} {incr k} {
        lappend strips [expr {$k % 2 ? $outer : $inner}]
    }
    return $strips
}

proc lay::interleave {chains} {
    set parts {}
    set longest [tcl::mathfunc::max {*}[lmap chain $chains {llength $chain}]]
    for {set k 0} {$k < $longest} {incr k} {
        foreach chain $chains {
            if {$k < [llength $chain]} {lappend parts [lindex $chain $k]}
        }
    }
    return $parts
}

# block drawing
#
# rows is a list of rows from the bottom up, each a list of groups
# {kind bulk items}: kind n or p holds MOS devices over a tap strip tied to
# bulk (p in its own nwell), kind r holds resistors {name w l segments a b},
# kind rr the same with the segments of its resistors interleaved, kind c
# holds capacitors {name w l top bottom} and kind t is a bare substrate tap.

proc lay::block {cell ports rows {wide {}}} {
    variable quiet
    variable quiet_gap
    set tapgap 150
    set devgap 100
    set resgap 60
    # metal5 plates wider than 10 um keep 0.6 um beside them over a run of more than 10 um (M5.f)
    set capgap 120
    set groupgap 300

    # cells and x placement
    set placed {}
    set groups {}
    set blocked {}
    set bodies {}
    set nrows [llength $rows]
    set width 0
    for {set r 0} {$r < $nrows} {incr r} {
        set x 0
        set rowitems {}
        foreach group [lindex $rows $r] {
            lassign $group kind bulk items
            set parts {}
            if {$kind eq "r"} {
                foreach item $items {
                    lappend parts {*}[lay::res_chain {*}$item]
                }
            } elseif {$kind eq "rr"} {
                set parts [lay::interleave [lmap item $items {lay::res_chain {*}$item}]]
            } elseif {$kind eq "c"} {
                foreach item $items {
                    lappend parts [lay::cap_cell {*}[lrange $item 1 end]]
                }
            } elseif {$kind eq "t"} {
                set parts {}
            } else {
                foreach item $items {
                    lappend parts [lay::mos_cell $item]
                }
            }
            set gx0 $x
            if {$kind in {n p t}} {
                set x [expr {$x + $tapgap}]
            }
            set dx1 $x
            set gap [expr {$kind in {r rr} ? $resgap : $kind eq "c" ? $capgap : $devgap}]
            foreach part $parts {
                lassign $part child core terms
                lassign $core c1 c2 c3 c4
                set ox [expr {$x - $c1}]
                lappend rowitems [list $child $ox $c2 $c4 $terms [llength $groups]]
                set x [expr {$x + $c3 - $c1 + $gap}]
                if {$kind eq "c"} {
                    foreach term $terms {lappend blocked [expr {$ox + [lindex $term 2]}]}
                }
                if {$kind in {r rr}} {
                    lappend bodies [list [expr {$ox + $c1}] [expr {$ox + $c3}] $r]
                }
            }
            if {$kind eq "t"} {set x [expr {$x + 400 + $gap}]}
            set dx2 [expr {$x - $gap}]
            lappend groups [list $r $kind $bulk $gx0 $dx1 $dx2]
            set x [expr {$dx2 + $groupgap}]
        }
        set width [expr {max($width, $x - $groupgap)}]
        lappend placed $rowitems
    }

    # stubs: up into the channel above, down into the channel below
    set segments [dict create]
    for {set r 0} {$r < $nrows} {incr r} {
        foreach item [lindex $placed $r] {
            lassign $item child ox bottom top terms
            foreach term $terms {
                lassign $term way net tx
                set key [expr {$way eq "up" ? 2 * ($r + 1) : 2 * $r + 1}]
                lay::add_stub segments $key $net [expr {$ox + $tx}]
            }
        }
    }
    foreach group $groups {
        lassign $group r kind bulk gx0
        if {$kind in {n p t}} {
            lay::add_stub segments [expr {2 * $r + 1}] $bulk [expr {$gx0 + 50}]
        }
    }

    # trunks on metal4
    set top_key [expr {2 * $nrows + 1}]
    set spans [dict create]
    set centre [dict create]
    dict for {key nets} $segments {
        dict for {net xs} $nets {
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] lo hi
                dict set spans $net [list [expr {min($lo,$key)}] [expr {max($hi,$key)}]]
            } else {
                dict set spans $net [list $key $key]
            }
            dict lappend centre $net {*}$xs
        }
    }
    # a port that nothing inside uses still gets its pin
    foreach net $ports {
        if {![dict exists $spans $net]} {
            dict set spans $net [list [expr {$top_key - 1}] $top_key]
            dict set centre $net [list [expr {$width / 2}]]
        }
    }
    set trunks [dict create]
    foreach net [lsort [dict keys $spans]] {
        lassign [dict get $spans $net] lo hi
        set is_port [expr {[lsearch -exact $ports $net] >= 0}]
        if {$lo == $hi && !$is_port} continue
        if {$is_port} {set hi $top_key}
        set w [lay::width $net $wide]
        set xs [dict get $centre $net]
        set step 42
        set target [expr {round(([tcl::mathop::+ {*}$xs] / double([llength $xs])) / $step) * $step}]
        set found ""
        for {set k 0} {$k < 2000 && $found eq ""} {incr k} {
            set avoid_bodies [expr {$k < 1000}]
            set tx [expr {$target + ($k % 2 ? 1 : -1) * ((($k % 1000) + 1) / 2) * $step}]
            if {$tx < $w / 2 + 30 || $tx > $width - $w / 2 - 30} continue
            set clear 1
            dict for {other span} $trunks {
                lassign $span ox olo ohi
                set ow [lay::width $other $wide]
                set gap [expr {max($w, $ow) > 78 ? 60 : 44}]
                if {$net in $quiet || $other in $quiet} {set gap $quiet_gap}
                if {abs($ox - $tx) < ($ow + $w) / 2 + $gap && $olo <= $hi && $lo <= $ohi} {
                    set clear 0
                    break
                }
            }
            # a wide trunk may land on a stub's via2, where Magic stacks the vias
            foreach sx $xs {
                if {$w <= 40 && abs($sx - $tx) < 60} {set clear 0; break}
            }
            # metal4 of the capacitor tabs
            foreach bx $blocked {
                if {abs($bx - $tx) < $w / 2 + 29 + 60} {set clear 0; break}
            }
            # trunks pass beside resistor bodies where they can, to keep their coupling off the resistors
            foreach body [expr {$avoid_bodies ? $bodies : {}}] {
                lassign $body bx1 bx2 br
                if {$lo <= 2 * $br + 1 && $hi >= 2 * $br + 2 &&
                    $tx + $w / 2 + 40 > $bx1 && $tx - $w / 2 - 40 < $bx2} {set clear 0; break}
            }
            if {$clear} {set found $tx}
        }
        if {$found eq ""} {error "$cell: no room for the trunk of $net"}
        dict set trunks $net [list $found $lo $hi]
    }

    # tracks on metal3, packed left to right
    set tracks [dict create]
    dict for {key nets} $segments {
        set spans_here {}
        dict for {net xs} $nets {
            set left [expr {[tcl::mathfunc::min {*}$xs] - 29}]
            set right [expr {[tcl::mathfunc::max {*}$xs] + 29}]
            if {[dict exists $trunks $net]} {
                set tx [lindex [dict get $trunks $net] 0]
                set reach [expr {max(29, [lay::width $net $wide] / 2 + 9)}]
                set left [expr {min($left, $tx - $reach)}]
                set right [expr {max($right, $tx + $reach)}]
            }
            if {$right - $left < 160} {set right [expr {$left + 160}]}
            lappend spans_here [list $left $right $net]
        }
        dict set tracks $key [lay::pack $spans_here $wide]
    }

    # y placement
    set y 0
    set rowbase {}
    set tracky [dict create]
    for {set key 1} {$key <= $top_key} {incr key} {
        set widths {}
        set quiet_slots {}
        if {[dict exists $tracks $key]} {
            set widths [lindex [dict get $tracks $key] 0]
            foreach span [lindex [dict get $tracks $key] 1] {
                lassign $span net left right slot
                if {$net in $quiet} {lappend quiet_slots $slot}
            }
        }
        set previous ""
        for {set t 0} {$t < [llength $widths]} {incr t} {
            set w [lindex $widths $t]
            if {$previous eq ""} {
                set ty [expr {$y + 120 + ($w - 40) / 2}]
            } else {
                set gap [expr {max($w, $previous) > 78 ? 60 : 44}]
                if {$t in $quiet_slots || $t - 1 in $quiet_slots} {set gap $quiet_gap}
                set ty [expr {$ty + $previous / 2 + $gap + $w / 2}]
            }
            dict set tracky $key $t $ty
            set previous $w
        }
        if {$previous ne ""} {set y [expr {$ty + ($previous - 40) / 2}]}
        if {$key % 2 == 1 && $key < $top_key} {
            # row (key - 1) / 2 sits above its down tracks
            set r [expr {($key - 1) / 2}]
            set yb [expr {$y + 280}]
            lappend rowbase $yb
            set rowtop [expr {$yb + 200}]
            foreach item [lindex $placed $r] {
                lassign $item child ox bottom top terms
                set oy [expr {$yb - $bottom}]
                set rowtop [expr {max($rowtop, $oy + $top + 70)}]
                foreach term $terms {
                    lassign $term way net tx ty layer
                    if {$way eq "up"} {
                        set rowtop [expr {max($rowtop, $oy + $ty + 30 + 49)}]
                    }
                }
            }
            set y [expr {$rowtop - 50}]
        }
    }
    set height [expr {$y + 120}]

    # drawing
    cellname create $cell
    load $cell
    units internal
    box values 0 0 0 0
    for {set r 0} {$r < $nrows} {incr r} {
        set yb [lindex $rowbase $r]
        foreach item [lindex $placed $r] {
            lassign $item child ox bottom top terms
            set oy [expr {$yb - $bottom}]
            box values $ox $oy $ox $oy
            getcell $child child 0 0
            foreach term $terms {
                lassign $term way net tx ty layer ty1
                set x [expr {$ox + $tx}]
                set key [expr {$way eq "up" ? 2 * ($r + 1) : 2 * $r + 1}]
                set ty [expr {$oy + $ty}]
                set track [lay::track_y $tracks $tracky $key $net]
                if {$layer eq "metal1" && $way eq "down"} {
                    set vy [expr {$yb - 70}]
                    lay::rect metal1 [expr {$x - 22}] [expr {$vy - 29}] [expr {$x + 22}] [expr {$ty + 20}]
                    lay::via via1 $x $vy
                    lay::rect metal2 [expr {$x - 20}] [expr {$track - 29}] [expr {$x + 20}] [expr {$vy + 29}]
                } elseif {$layer eq "metal1"} {
                    set vy [expr {$ty + 50}]
                    lay::rect metal1 [expr {$x - 22}] [expr {$oy + $ty1}] [expr {$x + 22}] [expr {$vy + 29}]
                    lay::via via1 $x $vy
                    lay::rect metal2 [expr {$x - 20}] [expr {$vy - 29}] [expr {$x + 20}] [expr {$track + 29}]
                } elseif {$way eq "up"} {
                    lay::rect metal2 [expr {$x - 20}] $ty [expr {$x + 20}] [expr {$track + 29}]
                } else {
                    lay::rect metal2 [expr {$x - 20}] [expr {$track - 29}] [expr {$x + 20}] $ty
                }
                lay::via via2 $x $track
            }
        }
    }

    # tap strips and wells
    set gi -1
    foreach group $groups {
        incr gi
        lassign $group r kind bulk gx0 dx1 dx2
        if {$kind ni {n p t}} continue
        set yb [lindex $rowbase $r]
        set t1 [expr {$yb - 219}]
        set t2 [expr {$yb - 159}]
        set vx [expr {$gx0 + 50}]
        set vy [expr {$yb - 189}]
        lay::rect metal1 [expr {$vx - 29}] $t1 $dx2 $t2
        if {$kind eq "p"} {
            set diff nsubdiff
            set cont nsubdiffcont
            set coretop $yb
            foreach item [lindex $placed $r] {
                lassign $item child ox bottom top terms owner
                if {$owner == $gi} {
                    set coretop [expr {max($coretop, $yb - $bottom + $top)}]
                }
            }
            lay::rect nwell [expr {$dx1 - 70}] [expr {$t1 - 50}] [expr {$dx2 + 70}] [expr {$coretop + 70}]
        } else {
            set diff psubdiff
            set cont psubdiffcont
        }
        lay::rect $diff $dx1 $t1 $dx2 $t2
        lay::rect $cont [expr {$dx1 + 14}] [expr {$t1 + 14}] [expr {$dx2 - 14}] [expr {$t2 - 14}]
        lay::via via1 $vx $vy
        set track [lay::track_y $tracks $tracky [expr {2 * $r + 1}] $bulk]
        lay::rect metal2 [expr {$vx - 20}] [expr {$track - 29}] [expr {$vx + 20}] [expr {$vy + 29}]
        lay::via via2 $vx $track
    }

    # tracks
    dict for {key entry} $tracks {
        foreach span [lindex $entry 1] {
            lassign $span net left right slot
            set ty [dict get $tracky $key $slot]
            set half [expr {[lay::width $net $wide] / 2}]
            lay::rect metal3 $left [expr {$ty - $half}] $right [expr {$ty + $half}]
        }
    }

    # inner nets keep their schematic names in the extraction, so that benches can probe them;
    # the joints of a long resistor are no schematic net and stay unnamed
    set joints {}
    foreach row $rows {
        foreach group $row {
            lassign $group kind bulk items
            if {$kind ni {r rr}} continue
            foreach item $items {
                lassign $item name w l segments
                for {set k 0} {$k < $segments - 1} {incr k} {lappend joints ${name}_$k}
            }
        }
    }
    set named $ports
    dict for {key entry} $tracks {
        foreach span [lindex $entry 1] {
            lassign $span net left right slot
            if {$net in $named || $net in $joints} continue
            set ty [dict get $tracky $key $slot]
            box values $left [expr {$ty - 20}] [expr {$left + 40}] [expr {$ty + 20}]
            label $net c metal3
            lappend named $net
        }
    }

    # trunks and ports
    set index 1
    dict for {net trunk} $trunks {
        lassign $trunk tx lo hi
        set half [expr {[lay::width $net $wide] / 2}]
        set inset [expr {$half > 20 ? $half - 10 : 20}]
        set ys {}
        for {set key $lo} {$key <= $hi} {incr key} {
            if {[catch {lay::track_y $tracks $tracky $key $net} ty]} continue
            lappend ys $ty
            lay::rect via3 [expr {$tx - $inset}] [expr {$ty - $inset}] [expr {$tx + $inset}] [expr {$ty + $inset}]
        }
        set reach [expr {max(29, $half)}]
        if {$ys eq ""} {lappend ys [expr {$height - 200}]}
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - $reach}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + $reach}]
        if {[lsearch -exact $ports $net] >= 0} {set y2 $height}
        lay::rect metal4 [expr {$tx - $half}] $y1 [expr {$tx + $half}] $y2
    }
    set edge {}
    foreach net $ports {
        lassign [dict get $trunks $net] tx
        set half [expr {[lay::width $net $wide] / 2}]
        box values [expr {$tx - $half}] [expr {$height - 40}] [expr {$tx + $half}] $height
        label $net c metal4
        port make $index
        incr index
        lappend edge $net $tx
    }
    variable blocks
    set blocks($cell) [list $width $height $edge]
    return [list $width $height]
}

# Blocks stand side by side in one or two rows, and each port trunk goes on in
# metal4 to a metal5 track of its net in the channel above the first row. The
# first row is aligned at the top, so that no block's stubs cross the height
# of a taller neighbour.
# placement lists {instance cell {port net ...} ?options?}, where the options
# are mirror (left to right) and row (0, or 1 for the row over the channel).
# A block of row 1 is turned upside down, so that its ports face the channel.
proc lay::join {cell ports placement {wide {}}} {
    variable blocks
    set gap 400

    # bounding boxes and port stubs, row by row
    units internal
    set rows {{} {}}
    set ends {0 0}
    foreach entry $placement {
        lassign $entry instance block netmap options
        set mirror 0
        set row 0
        if {[dict exists $options mirror]} {set mirror [dict get $options mirror]}
        if {[dict exists $options row]} {set row [dict get $options row]}
        load $block
        select top cell
        lassign [box values] x1 y1 x2 y2
        lassign [lrange $blocks($block) 1 2] height edge
        set x [lindex $ends $row]
        set stubs {}
        foreach {port px} $edge {
            lappend stubs [dict get $netmap $port] [expr {$mirror ? $x + $x2 - $px : $x - $x1 + $px}]
        }
        set rowlist [lindex $rows $row]
        lappend rowlist [list $instance $block $x $mirror $x1 $y1 $x2 $y2 $height $stubs]
        lset rows $row $rowlist
        lset ends $row [expr {$x + $x2 - $x1 + $gap}]
    }
    set top 0
    foreach item [lindex $rows 0] {
        set top [expr {max($top, [lindex $item 7])}]
    }

    # the second row slides along the first to the shortest ramp-node tracks
    # that leave no metal4 stub of one row on a stub of the other
    set shifts {0}
    if {[llength [lindex $rows 1]]} {
        set shifts {}
        for {set s [expr {-[lindex $ends 1]}]} {$s <= [lindex $ends 0]} {incr s 200} {
            lappend shifts $s
        }
    }
    set best {}
    foreach shift $shifts {
        set plan [lay::channel $ports $rows $shift $top $wide]
        if {$plan eq ""} continue
        set offsets [list [expr {max(0, -$shift)}] [expr {max(0, $shift)}]]
        set width 0
        foreach r {0 1} {
            if {[llength [lindex $rows $r]]} {
                set width [expr {max($width, [lindex $offsets $r] + [lindex $ends $r] - $gap)}]
            }
        }
        set cost [list [lindex $plan 0] $width]
        if {$best eq "" || [lindex $cost 0] < [lindex $best 0 0] ||
            ([lindex $cost 0] == [lindex $best 0 0] && $width < [lindex $best 0 1])} {
            set best [list $cost $offsets $plan]
        }
    }
    if {$best eq ""} {error "$cell: no placement of the second row clears the stubs"}
    lassign $best cost offsets plan
    lassign $plan length tracks stubs ceiling

    cellname create $cell
    load $cell
    units internal

    # blocks
    foreach r {0 1} {
        foreach item [lindex $rows $r] {
            lassign $item instance block x mirror x1 y1 x2 y2 height
            set bx [expr {$x + [lindex $offsets $r] - $x1}]
            set by [expr {$r ? $ceiling - $y1 : $top - $y2}]
            box values $bx $by $bx $by
            getcell $block child 0 0
            identify $instance
            if {$mirror} {sideways}
            if {$r} {upsidedown}
            select clear
        }
    }

    # tracks, stubs and ports
    dict for {net track} $tracks {
        lassign $track ty left right
        set half [expr {[lay::width $net $wide] / 2}]
        set reach [expr {max(29, $half)}]
        lay::rect metal5 $left [expr {$ty - $half}] $right [expr {$ty + $half}]
        set inset [expr {$half > 20 ? $half - 10 : 20}]
        foreach stub [dict get $stubs $net] {
            lassign $stub sx r sy
            if {$r} {
                lay::rect metal4 [expr {$sx - $half}] [expr {$ty - $reach}] [expr {$sx + $half}] [expr {$sy + 40}]
            } else {
                lay::rect metal4 [expr {$sx - $half}] [expr {$sy - 40}] [expr {$sx + $half}] [expr {$ty + $reach}]
            }
            lay::rect via4 [expr {$sx - $inset}] [expr {$ty - $inset}] [expr {$sx + $inset}] [expr {$ty + $inset}]
        }
    }
    set index 1
    foreach net $ports {
        if {![dict exists $tracks $net]} continue
        lassign [dict get $tracks $net] ty left
        box values $left [expr {$ty - 20}] [expr {$left + 40}] [expr {$ty + 20}]
        label $net c metal5
        port make $index
        incr index
    }
    select top cell
    lassign [box values] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# Tracks of a join for one shift of its second row: the total length of the
# ramp-node tracks, each net's track {y left right}, each net's stubs
# {x row yport} and the bottom of the second row; empty when stubs collide.
# The ramp nodes take tracks of their own with the shield nets between them,
# so that they couple to static nets rather than to each other.
proc lay::channel {ports rows shift top wide} {
    variable quiet
    variable shield
    variable quiet_track_gap
    set spacing 200
    set offsets [list [expr {max(0, -$shift)}] [expr {max(0, $shift)}]]
    set two [expr {[llength [lindex $rows 1]] > 0}]

    # stubs by net
    set stubs [dict create]
    foreach r {0 1} {
        foreach item [lindex $rows $r] {
            lassign $item instance block x mirror x1 y1 x2 y2 height list
            foreach {net sx} $list {
                # row 1 ports stand this far above the row's bottom
                set sy [expr {$r ? $y2 - $height : $top - $y2 + $height}]
                dict lappend stubs $net [list [expr {$sx + [lindex $offsets $r]}] $r $sy]
            }
        }
    }

    # spans, grouped by the rows they reach
    set spans [dict create]
    set groups [dict create lower {} mixed {} upper {}]
    dict for {net list} $stubs {
        if {[llength $list] < 2 && [lsearch -exact $ports $net] < 0} {
            dict unset stubs $net
            continue
        }
        set xs [lmap stub $list {lindex $stub 0}]
        set reach [expr {max(29, [lay::width $net $wide] / 2 + 9)}]
        set left [expr {[tcl::mathfunc::min {*}$xs] - $reach}]
        set right [expr {max([tcl::mathfunc::max {*}$xs] + $reach, $left + 160)}]
        dict set spans $net [list $left $right $net]
        if {$net in $quiet || $net in $shield} continue
        set reached [lsort -unique [lmap stub $list {lindex $stub 1}]]
        set group [dict get {0 lower 1 upper} [lindex $reached 0]]
        if {[llength $reached] > 1} {set group mixed}
        dict lappend groups $group [dict get $spans $net]
    }

    # levels from the bottom of the channel up, each {width nets}
    set middle {}
    foreach net [lmap net $quiet {expr {[dict exists $spans $net] ? $net : [continue]}}] {
        if {$middle ne ""} {
            foreach other $shield {
                if {[dict exists $spans $other]} {lappend middle [list [lay::width $other $wide] $other]}
            }
        }
        lappend middle [list [lay::width $net $wide] $net]
    }
    set packed [dict create]
    foreach group {lower mixed upper} {
        set levels {}
        lassign [lay::pack [dict get $groups $group] $wide] widths assigned
        foreach w $widths {lappend levels [list $w {}]}
        foreach span $assigned {
            lassign $span net left right slot
            set level [lindex $levels $slot]
            lset levels $slot 1 [linsert [lindex $level 1] end $net]
        }
        dict set packed $group $levels
    }
    set mixed [dict get $packed mixed]
    set half [expr {([llength $mixed] + 1) / 2}]
    if {$two} {
        set order [concat [dict get $packed lower] [lrange $mixed 0 [expr {$half - 1}]] $middle \
                       [lrange $mixed $half end] [dict get $packed upper]]
    } else {
        set order [concat $middle [dict get $packed lower]]
    }

    # track heights
    set tracks [dict create]
    set previous ""
    set was_quiet 0
    foreach level $order {
        lassign $level w nets
        set is_quiet [expr {[llength [lmap net $nets {expr {$net in $quiet ? 1 : [continue]}}]] > 0}]
        if {$previous eq ""} {
            set ty [expr {$top + 200 + $w / 2}]
        } else {
            set gap [expr {$is_quiet || $was_quiet ? $quiet_track_gap : $spacing}]
            set ty [expr {$ty + $previous / 2 + $gap + $w / 2}]
        }
        foreach net $nets {
            lassign [dict get $spans $net] left right
            dict set tracks $net [list $ty $left $right]
        }
        set previous $w
        set was_quiet $is_quiet
    }
    set ceiling [expr {$ty + $previous / 2 + ($two ? 200 : 100)}]

    # stubs of the two rows that would touch
    if {$two} {
        set below {}
        set above {}
        dict for {net list} $stubs {
            set ty [lindex [dict get $tracks $net] 0]
            set reach [expr {max(29, [lay::width $net $wide] / 2)}]
            foreach stub $list {
                lassign $stub sx r
                set entry [list $net $sx [lay::width $net $wide] [expr {$r ? $ty - $reach : $ty + $reach}]]
                if {$r} {lappend above $entry} else {lappend below $entry}
            }
        }
        foreach low $below {
            lassign $low net1 x1 w1 end1
            foreach high $above {
                lassign $high net2 x2 w2 end2
                if {abs($x1 - $x2) >= ($w1 + $w2) / 2 + 60} continue
                # stubs of one net meet on its track, where they must coincide
                if {$net1 eq $net2 ? $x1 != $x2 : $end1 + 60 > $end2} {return {}}
            }
        }
    }

    # port heights of the second row
    dict for {net list} $stubs {
        dict set stubs $net [lmap stub $list {
            lassign $stub sx r sy
            list $sx $r [expr {$r ? $ceiling + $sy : $sy}]
        }]
    }
    set length 0
    foreach net $quiet {
        if {[dict exists $tracks $net]} {
            lassign [dict get $tracks $net] ty left right
            set length [expr {$length + $right - $left}]
        }
    }
    return [list $length $tracks $stubs $ceiling]
}

# left-edge packing of {left right net} spans into tracks 60 apart; gives the track widths
# and each span as {net left right track}
proc lay::pack {spans wide} {
    set ends {}
    set widths {}
    set assigned {}
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span left right net
        set w [lay::width $net $wide]
        set slot -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + 60 <= $left} {set slot $t; break}
        }
        if {$slot < 0} {
            set slot [llength $ends]
            lappend ends $right
            lappend widths $w
        } else {
            lset ends $slot $right
            lset widths $slot [expr {max($w, [lindex $widths $slot])}]
        }
        lappend assigned [list $net $left $right $slot]
    }
    return [list $widths $assigned]
}

proc lay::width {net wide} {
    variable wide_width
    return [expr {[lsearch -exact $wide $net] >= 0 ? $wide_width : 40}]
}

proc lay::add_stub {name key net x} {
    upvar $name segments
    set xs {}
    if {[dict exists $segments $key $net]} {set xs [dict get $segments $key $net]}
    dict set segments $key $net [linsert $xs end $x]
}

proc lay::track_y {tracks tracky key net} {
    foreach span [lindex [dict get $tracks $key] 1] {
        lassign $span name left right slot
        if {$name eq $net} {return [dict get $tracky $key $slot]}
    }
    error "no track for $net in channel $key"
}
