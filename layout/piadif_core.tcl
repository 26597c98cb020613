# Piadif input core: both input pairs, the NMOS source resistors and the hysteresis latch

# Device sizes: finger width and length in um, fingers per device. The diode is XMDA and
# XMDB, the cross-coupled device XMXA and XMXB.
set nmos_pair {width 10 length 0.15 fingers 10}
set pmos_pair {width 10 length 0.15 fingers 20}
set diode {width 1.2 length 0.3 fingers 2}
set cross {width 1.58 length 0.3 fingers 2}
set resistor {width 2 length 12.35}

# Routing in um
set bus_pitch 0.8
set strap_pitch 0.8
set island_gap 0.6
set margin 0.8
set row_gap 0.8
set block_gap 2.0

# Deep n-well rules of the kit: the n-well ring reaches 0.4 um beyond the deep n-well and
# 1.03 um inside it, and any other n-well stays 4.5 um away
set deep_beyond 0.4
set deep_inside 1.03
set deep_spacing 4.5

# Nets in the order of their buses, nearest the devices first. The inputs run between the
# two drains of their pair, so each drain bus lies beside the input that moves it the same
# way (FN1 beside INN) and not beside the other drain.
set bus_order {SN1 SN2 SN SP VSS FN1 FP1 INN INP FN2 FP2 HA HB}

set top piadif_core
set parts piadif_core_parts

# Geometry helpers
proc um {value} {
    format %.3fum [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Load a cell, made new and empty if it does not exist yet
proc edit {name} {
    if {![cellname list exists $name]} {
        cellname create $name
    }
    load $name
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# Finger pitch of the generator, which stretches gates under 0.185 um when there are
# several fingers, and snaps to 5 nm
proc finger_pitch {length fingers} {
    set gate [expr {$fingers > 1 ? max($length, 0.185) : $length}]
    expr {2 * (ceil($gate / 2 / 0.005 - 1e-6) * 0.005 + 0.145)}
}

proc gate_contact {kind} {
    expr {$kind eq "pfet" ? 0.32 : 0.275}
}

# One generator cell for each island shape. Fingers alternate their gate contacts between
# the bottom and the top at every length, so that each gate finds a free strip to route on.
# A lone finger has one contact, on the given side, and the generator then centres the
# cell's box rather than the gate, so the gate's offset is kept for placing it.
proc island_cell {kind width length fingers side} {
    global drawn
    set contacts [dict get {-1 bottom 0 both 1 top} $side]
    set name [string map {. p} "piadif_core_${kind}_${width}_${length}_${fingers}_$contacts"]
    if {![info exists drawn($name)]} {
        set current [cellname list self]
        edit $name
        box values 0 0 0 0
        set options [dict create w $width l $length nf $fingers guard 0 min_allc 100 \
            topc [expr {$side >= 0}] botc [expr {$side <= 0}]]
        sky130::sky130_fd_pr__${kind}_01v8_draw \
            [dict merge [sky130::sky130_fd_pr__${kind}_01v8_defaults] $options]
        box values -100000 -100000 100000 100000
        select area $kind
        lassign [select bbox] x1 y1 x2 y2
        select clear
        set drawn($name) [expr {($y1 + $y2) * 0.0025}]
        load $current
    }
    return $name
}

proc resistor_cell {width length} {
    global drawn
    set name [string map {. p} "piadif_core_res_${width}_$length"]
    if {![info exists drawn($name)]} {
        set current [cellname list self]
        edit $name
        box values 0 0 0 0
        set options [dict create w $width l $length nx 1 guard 0]
        sky130::sky130_fd_pr__res_generic_po_draw \
            [dict merge [sky130::sky130_fd_pr__res_generic_po_defaults] $options]
        select top cell
        set drawn($name) [expr {[lindex [box values] 3] * 0.005}]
        load $current
    }
    return $name
}

# Input pair rows
# The first row runs A B B A A B ..., with a drain between equal fingers and a source between
# unequal ones, and the second row is the first turned by 180 degrees, so both devices share
# one centroid. A pair with separate sources breaks its diffusion at every source.
proc pair_islands {kind size order nets body shared} {
    set fingers [dict get $size fingers]
    set width [dict get $size width]
    set length [dict get $size length]
    set islands {}
    set dummy [dict create kind $kind width $width length $length gates $body strips [list $body $body]]
    lappend islands $dummy

    set gates {}
    set strips [list [dict get $nets [lindex $order 0] drain]]
    for {set i 0} {$i < $fingers} {incr i} {
        set device [lindex $order $i]
        lappend gates [dict get $nets $device gate]
        set next [lindex $order [expr {$i + 1}]]
        if {$next eq ""} {
            lappend strips [dict get $nets $device drain]
        } elseif {$next eq $device} {
            lappend strips [dict get $nets $device drain]
        } elseif {$shared} {
            lappend strips [dict get $nets $device source]
        } else {
            lappend strips [dict get $nets $device source]
            lappend islands [dict create kind $kind width $width length $length gates $gates strips $strips]
            set gates {}
            set strips [list [dict get $nets $next source]]
        }
    }
    lappend islands [dict create kind $kind width $width length $length gates $gates strips $strips]
    lappend islands $dummy
    return $islands
}

proc abba {count} {
    set order {}
    for {set i 0} {$i < $count} {incr i} {
        lappend order [expr {(($i + 1) / 2) % 2 ? "B" : "A"}]
    }
    return $order
}

# Latch rows
# Each latch row has an m1 comb on either side, one for HA and one for HB, and VSS on m3 over
# its middle. The generator puts the gate contacts of an island's fingers at the bottom and
# the top in turn, so we build the rows from units of two fingers whose left gate is on the
# bottom comb's net and whose right gate is on the top comb's: a cross-coupled finger with a
# diode (XMXA with XMDA, XMDB with XMXB), or two diodes, of which one then joins its own
# drain. Each drain strip runs straight to its own comb. Cross fingers beyond the diodes'
# count stand alone with one contact, on their comb's side.
# Each row holds half of every device, and the second row is the first turned by 180
# degrees, which also swaps its combs. With odd finger counts the finger over from each
# device sits in the middle of a row, HA's in the first and HB's in the second, so those
# centroids differ by about a finger pitch and a row pitch divided by the finger count.
proc latch_units {diode cross part} {
    set count {}
    foreach device [list $diode $cross] {
        set fingers [dict get $device fingers]
        lappend count [expr {$part eq "half" ? $fingers / 2 : $fingers % 2}]
    }
    lassign $count diodes crosses
    set mixed [expr {min($diodes, $crosses)}]
    if {[dict get $diode class] ne [dict get $cross class]} {
        set mixed 0
    }
    set units {}
    for {set i 0} {$i < $mixed} {incr i} {
        lappend units [lsort -command by_side [list $diode $cross]]
    }
    for {set i $mixed} {$i + 1 < $diodes} {incr i 2} {
        lappend units [list $diode $diode]
    }
    if {($diodes - $mixed) % 2} {
        lappend units [list $diode drain]
    }
    for {set i $mixed} {$i < $crosses} {incr i} {
        lappend units [list $cross drain]
    }
    return $units
}

# The finger whose gate is HA takes the top contact, on the right of a unit
proc by_side {a b} {
    expr {([dict get $a gate] eq "HA") - ([dict get $b gate] eq "HA")}
}

# Spread the units of each kind evenly along the list
proc spread {units} {
    foreach unit $units {
        incr total($unit)
    }
    set keyed {}
    foreach unit $units {
        incr seen($unit)
        lappend keyed [list $unit [expr {($seen($unit) - 0.5) / $total($unit)}]]
    }
    lmap pair [lsort -real -index 1 $keyed] {lindex $pair 0}
}

proc turn {units} {
    lmap unit [lreverse $units] {lreverse $unit}
}

# Merge two lists as A B B A A B B A
proc interleave {first second} {
    set merged {}
    for {set i 0} {$i < max([llength $first], [llength $second])} {incr i} {
        set pair [list [lindex $first $i] [lindex $second $i]]
        if {$i % 4 == 1 || $i % 4 == 2} {
            set pair [lreverse $pair]
        }
        foreach item $pair {
            if {$item ne ""} {
                lappend merged $item
            }
        }
    }
    return $merged
}

proc halves {items} {
    set middle [expr {[llength $items] / 2}]
    list [lrange $items 0 [expr {$middle - 1}]] [lrange $items $middle end]
}

# Lone fingers go to the ends of the rows, so the units of two fingers run on one diffusion
proc latch_rows {diode_a cross_a diode_b cross_b} {
    foreach name {a b} diode [list $diode_a $diode_b] cross [list $cross_a $cross_b] {
        set units [latch_units $diode $cross half]
        set pairs($name) [spread [lmap unit $units {expr {"drain" in $unit ? [continue] : $unit}}]]
        set lone($name) [lmap unit $units {expr {"drain" in $unit ? $unit : [continue]}}]
    }
    lassign [halves [interleave $pairs(a) $pairs(b)]] left right
    lassign [halves [interleave $lone(a) $lone(b)]] start end
    set first [concat $start $left [latch_units $diode_a $cross_a over] $right $end]
    set second [concat [turn $end] [turn $right] [turn [latch_units $diode_b $cross_b over]] [turn $left] [turn $start]]
    list [latch_islands $first] [latch_islands $second]
}

# Units of two fingers and one class run on one diffusion with VSS strips between them.
# A lone finger, listed with the word drain on its drain side, stands alone, as does the
# dummy at each end of the row.
proc latch_islands {units} {
    set islands {}
    set island {}
    foreach unit $units {
        set fingers [lsearch -all -inline -not -exact $unit drain]
        set class [dict get [lindex $fingers 0] class]
        set drain [dict get [lindex $fingers 0] drain]
        set gates [lmap finger $fingers {dict get $finger gate}]
        if {[llength $fingers] == 2 && $island ne "" && [dict get $island class] eq $class
                && [llength [dict get $island gates]] % 2 == 0} {
            dict lappend island gates {*}$gates
            dict lappend island strips $drain VSS
            continue
        }
        if {$island ne ""} {
            lappend islands $island
        }
        set island [dict merge $class [dict create class $class gates $gates]]
        if {[llength $fingers] == 2} {
            dict set island strips [list VSS $drain VSS]
        } elseif {[lindex $unit 0] eq "drain"} {
            dict set island strips [list $drain VSS]
        } else {
            dict set island strips [list VSS $drain]
        }
    }
    lappend islands $island
    set dummy [dict merge [dict get [lindex $islands 0] class] {gates VSS strips {VSS VSS}}]
    concat [list $dummy] $islands [list $dummy]
}

# Draw one row in its own cell, centred on y = 0. Strips of the nets in up go up on metal 2
# to buses above the row and the others go down, except the net over the row, which goes
# straight up to metal 3, and the nets of the combs, whose strips and gates run on metal 1.
# A gate that needs a bus leaves its contact on metal 1 to the next strip that routes the
# other way, so no gate crosses a stub.
proc draw_row {name row} {
    global island_gap bus_pitch bus_order strap_x drawn
    set islands [dict get $row islands]
    set up [dict get $row up]
    foreach key {over resistors tap comb} {
        set $key [expr {[dict exists $row $key] ? [dict get $row $key] : ""}]
    }
    edit $name
    set stubs {}
    set lines {}
    set x 0
    set height [tcl::mathfunc::max {*}[lmap island $islands {dict get $island width}]]
    set edge [tcl::mathfunc::max {*}[lmap island $islands {
        expr {[dict get $island width] / 2.0 + [gate_contact [dict get $island kind]] + 0.115}
    }]]
    set teeth [expr {$edge + 0.33}]
    set sides {}
    foreach {side net} $comb {
        dict set sides $net $side
    }

    # A p-well under deep n-well exists only around its diffusions, so each row gets
    # its own body taps, one at each end
    if {$tap ne ""} {
        tap_strip -0.7 $height
        lappend stubs [list $tap -0.7 [expr {0.16 - $height / 2.0}] -1]
    }
    foreach island $islands {
        set kind [dict get $island kind]
        set width [dict get $island width]
        set gates [dict get $island gates]
        set strips [dict get $island strips]
        set fingers [llength $gates]
        set pitch [finger_pitch [dict get $island length] $fingers]
        set contact [expr {$width / 2.0 + [gate_contact $kind]}]

        # A lone finger takes its contact on the side of its gate's comb or bus
        set single 0
        if {$fingers == 1} {
            set gate [lindex $gates 0]
            if {[dict exists $sides $gate]} {
                set single [dict get $sides $gate]
            } else {
                set single [expr {$gate in $up ? 1 : -1}]
            }
        }
        set cell [island_cell $kind $width [dict get $island length] $fingers $single]
        place $cell [expr {$x + $fingers * $pitch / 2.0}] [expr {-$drawn($cell)}]

        # Strips, and the net over the row straight up to metal 3
        set direction {}
        for {set k 0} {$k <= $fingers} {incr k} {
            set net [lindex $strips $k]
            set strip [expr {$x + $k * $pitch}]
            if {$net eq $over} {
                lappend direction 0
                via1 $strip 0
                via2 $strip 0
                continue
            }
            if {[dict exists $sides $net]} {
                set way [dict get $sides $net]
                lappend direction $way
                rect m1 [expr {$strip - 0.115}] [expr {$way * ($width / 2.0 - 0.05)}] \
                    [expr {$strip + 0.115}] [expr {$way * $teeth}]
                continue
            }
            set way [expr {$net in $up ? 1 : -1}]
            lappend direction $way
            set y [expr {$way * ($width / 2.0 - 0.16)}]
            via1 $strip $y
            lappend stubs [list $net $strip $y $way]
        }

        # Gates
        for {set k 0} {$k < $fingers} {incr k} {
            set net [lindex $gates $k]
            set finger [expr {$x + ($k + 0.5) * $pitch}]
            if {$fingers == 1} {
                set side $single
            } else {
                set side [expr {$k % 2 ? 1 : -1}]
            }
            set y [expr {$side * $contact}]
            if {[dict exists $sides $net] && [dict get $sides $net] == $side} {
                # A tooth to the comb, as wide as the drain beside it when that drain
                # runs to the same comb
                set x1 [expr {$finger - 0.145}]
                set x2 [expr {$finger + 0.145}]
                foreach neighbour [list $k [expr {$k + 1}]] {
                    if {[lindex $strips $neighbour] eq $net} {
                        set strip [expr {$x + $neighbour * $pitch}]
                        set x1 [expr {min($x1, $strip - 0.115)}]
                        set x2 [expr {max($x2, $strip + 0.115)}]
                    }
                }
                rect m1 $x1 [expr {$side * ($contact - 0.115)}] $x2 [expr {$side * $teeth}]
                continue
            }
            set own [lsearch -exact [lrange $strips $k [expr {$k + 1}]] $net]
            if {$own >= 0} {
                # A diode or a dummy joins its own strip, a dummy the outer one
                if {$net eq [lindex $strips [expr {$k + 1}]] && $k > 0} {
                    set own 1
                }
                set join [expr {$x + ($k + $own) * $pitch}]
                rect m1 $finger [expr {$y - 0.115}] $join [expr {$y + 0.115}]
                rect m1 [expr {$join - 0.115}] [expr {$side * ($width / 2.0 - 0.1)}] [expr {$join + 0.115}] $y
                continue
            }
            set strip [expr {[lindex $direction $k] != $side ? $k : $k + 1}]
            set target [expr {$x + $strip * $pitch}]
            rect m1 $finger [expr {$y - 0.115}] $target [expr {$y + 0.115}]
            lappend lines [list $net $target $y $side]
        }
        set x [expr {$x + $fingers * $pitch + $island_gap}]
    }
    set right [expr {$x - $island_gap + 0.3}]
    if {$tap ne ""} {
        set right [expr {$right + 0.4}]
        tap_strip $right $height
        lappend stubs [list $tap $right [expr {0.16 - $height / 2.0}] -1]
        set right [expr {$right + 0.3}]
    }

    # Source resistors beside the row, each given as its top and bottom net
    if {[llength $resistors]} {
        set pitch [expr {[dict get [lindex $resistors 0] width] + 0.5}]
        set x [expr {$right + 1.0 + $pitch / 2.0}]
        foreach part $resistors {
            set cell [resistor_cell [dict get $part width] [dict get $part length]]
            place $cell $x 0
            set end [expr {$drawn($cell) - 0.5}]
            set edge [expr {max($edge, $drawn($cell) + 0.1)}]
            via1 $x $end
            via1 $x [expr {-$end}]
            lappend stubs [list [dict get $part top] $x $end 1] [list [dict get $part bottom] $x [expr {-$end}] -1]
            set x [expr {$x + $pitch}]
        }
        set right [expr {$x - $pitch / 2.0 + 0.5}]
    }

    # Combs along the row, joined to their straps at the row's start
    set left [expr {$tap ne "" ? -0.95 : -0.3}]
    set buses {}
    foreach {side net} $comb {
        set y [expr {$side * $teeth}]
        rect m1 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
        via1 [expr {$left + 0.2}] $y
        via2 [expr {$left + 0.2}] $y
        rect m3 [expr {[dict get $strap_x $net] - 0.2}] [expr {$y - 0.2}] [expr {$left + 0.4}] [expr {$y + 0.2}]
        lappend buses [list $net $y]
        set extent($side) [expr {$teeth + 0.2}]
    }

    # Buses, in the order of bus_order
    if {$over ne ""} {
        rect m3 [expr {[dict get $strap_x $over] - 0.2}] -0.2 $right 0.2
        lappend buses [list $over 0]
    }
    foreach side {1 -1} {
        set nets {}
        foreach stub $stubs {
            if {[lindex $stub 3] == $side} {
                lappend nets [lindex $stub 0]
            }
        }
        foreach line $lines {
            if {[lindex $line 3] == $side} {
                lappend nets [lindex $line 0]
            }
        }
        set nets [lsort -command [list by_order $bus_order] -unique $nets]
        set level($side) [dict create]
        if {[dict exists $comb $side]} {
            if {[llength $nets]} {
                error "$name: $nets cannot reach the comb side $side"
            }
            continue
        }
        set i 0
        foreach net $nets {
            set y [expr {$side * ($edge + 0.35 + $i * $bus_pitch)}]
            dict set level($side) $net $y
            rect m3 [expr {[dict get $strap_x $net] - 0.2}] [expr {$y - 0.2}] $right [expr {$y + 0.2}]
            lappend buses [list $net $y]
            incr i
        }
        set extent($side) [expr {$edge + max(0.35 + ($i - 1) * $bus_pitch + 0.2, 0.2)}]
    }
    foreach stub $stubs {
        lassign $stub net x y side
        set bus [dict get $level($side) $net]
        rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $bus
        via2 $x $bus
    }
    foreach line $lines {
        lassign $line net x y side
        set bus [dict get $level($side) $net]
        rect m1 [expr {$x - 0.085}] $y [expr {$x + 0.085}] $bus
        via1 $x $bus
        via2 $x $bus
    }
    return [dict create buses $buses bottom [expr {-$extent(-1)}] top $extent(1) left $left right $right]
}

proc tap_strip {x height} {
    set half [expr {$height / 2.0}]
    rect psd [expr {$x - 0.205}] [expr {-$half}] [expr {$x + 0.205}] $half
    rect psc [expr {$x - 0.085}] [expr {0.12 - $half}] [expr {$x + 0.085}] [expr {$half - 0.12}]
    rect li [expr {$x - 0.085}] [expr {0.04 - $half}] [expr {$x + 0.085}] [expr {$half - 0.04}]
    rect mcon [expr {$x - 0.085}] [expr {0.12 - $half}] [expr {$x + 0.085}] [expr {$half - 0.12}]
    rect m1 [expr {$x - 0.13}] [expr {0.06 - $half}] [expr {$x + 0.13}] [expr {$half - 0.06}]
    via1 $x [expr {0.16 - $half}]
}

proc by_order {order a b} {
    expr {[lsearch $order $a] - [lsearch $order $b]}
}

# Tap ring on the centre line of a box, metal 1 over its contacts
proc ring {box tap contact} {
    lassign $box x1 y1 x2 y2
    foreach {a b c d} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2 $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
        rect $tap [expr {$a - 0.205}] [expr {$b - 0.205}] [expr {$c + 0.205}] [expr {$d + 0.205}]
        rect li [expr {$a - 0.145}] [expr {$b - 0.145}] [expr {$c + 0.145}] [expr {$d + 0.145}]
        rect m1 [expr {$a - 0.17}] [expr {$b - 0.17}] [expr {$c + 0.17}] [expr {$d + 0.17}]
    }
    foreach y [list $y1 $y2] {
        rect $contact [expr {$x1 + 0.5}] [expr {$y - 0.085}] [expr {$x2 - 0.5}] [expr {$y + 0.085}]
        rect mcon [expr {$x1 + 0.5}] [expr {$y - 0.085}] [expr {$x2 - 0.5}] [expr {$y + 0.085}]
    }
    foreach x [list $x1 $x2] {
        rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.5}] [expr {$x + 0.085}] [expr {$y2 - 0.5}]
        rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.5}] [expr {$x + 0.085}] [expr {$y2 - 0.5}]
    }
}

proc grow {box by} {
    lassign $box x1 y1 x2 y2
    list [expr {$x1 - $by}] [expr {$y1 - $by}] [expr {$x2 + $by}] [expr {$y2 + $by}]
}

# Stack rows upwards from y0 in the top cell; returns the rows' box and buses
proc stack {rows y0} {
    global parts row_gap
    set y $y0
    set buses {}
    set left 0
    set right 0
    foreach row $rows {
        lassign $row name plan
        set drawn [draw_row $name $plan]
        load $parts
        set centre [expr {$y - [dict get $drawn bottom]}]
        place $name 0 $centre
        foreach bus [dict get $drawn buses] {
            lappend buses [list [lindex $bus 0] [expr {$centre + [lindex $bus 1]}]]
        }
        set left [expr {min($left, [dict get $drawn left])}]
        set right [expr {max($right, [dict get $drawn right])}]
        set y [expr {$centre + [dict get $drawn top] + $row_gap}]
    }
    dict create box [list $left $y0 $right [expr {$y - $row_gap}]] buses $buses
}

# Via stacks from each bus of the ring's net down to the ring's left side
proc tie {ring buses net} {
    foreach bus $buses {
        lassign $bus name y
        if {$name eq $net} {
            via1 [lindex $ring 0] $y
            via2 [lindex $ring 0] $y
        }
    }
}

# Each block's straps stand left of its outer ring or well, in the order given
proc columns {edge nets} {
    global strap_x strap_pitch
    set x [expr {$edge - 1.0}]
    foreach net $nets {
        if {![dict exists $strap_x $net]} {
            dict set strap_x $net $x
        }
        set x [expr {$x - $strap_pitch}]
    }
}

# Devices
proc device {name class gate drain fingers} {
    dict create name $name class $class gate $gate drain $drain fingers $fingers
}

foreach {name size} [list diode $diode cross $cross] {
    set class($name) [dict create kind nfet width [dict get $size width] length [dict get $size length]]
}
lassign [latch_rows \
    [device XMDA $class(diode) HA HA [dict get $diode fingers]] \
    [device XMXA $class(cross) HB HA [dict get $cross fingers]] \
    [device XMDB $class(diode) HB HB [dict get $diode fingers]] \
    [device XMXB $class(cross) HA HB [dict get $cross fingers]]] latch_first latch_second

set order [abba [dict get $nmos_pair fingers]]
set nets {A {gate INP drain FN1 source SN1} B {gate INN drain FN2 source SN2}}
set nmos_first [pair_islands nfet $nmos_pair $order $nets SN 0]
set nmos_second [pair_islands nfet $nmos_pair [lreverse $order] $nets SN 0]

set order [abba [dict get $pmos_pair fingers]]
set nets {A {gate INP drain FP1 source SP} B {gate INN drain FP2 source SP}}
set pmos_first [pair_islands pfet $pmos_pair $order $nets SP 1]
set pmos_second [pair_islands pfet $pmos_pair [lreverse $order] $nets SP 1]

set resistors {}
foreach {top_net bottom_net} {SN SN SN SN1 SN SN2 SN SN} {
    lappend resistors [dict merge $resistor [dict create top $top_net bottom $bottom_net]]
}

set strap_x [dict create]
edit $parts

# Latch, on the substrate
columns [expr {-0.3 - $margin - 0.41}] {HA HB VSS}
set latch [stack [list \
    [list piadif_core_latch_0 [dict create islands $latch_first up HA over VSS comb {1 HA -1 HB}]] \
    [list piadif_core_latch_1 [dict create islands $latch_second up HB over VSS comb {1 HB -1 HA}]]] 0]
set latch_ring [grow [dict get $latch box] [expr {$margin + 0.205}]]
ring $latch_ring psd psc
tie $latch_ring [dict get $latch buses] VSS

# NMOS pair and resistors, in a p-well over deep n-well. The p-well's ring sits 0.6 um inside
# the n-well ring.
set inset [expr {$deep_inside + 0.6 + 0.205}]
columns [expr {-0.95 - $margin - 0.205 - $inset - $deep_beyond}] {INP INN FN1 FN2 SN SN1 SN2}
set base [expr {[lindex $latch_ring 3] + 0.205 + $block_gap + $deep_beyond + $inset + 0.205 + $margin}]
set nmos [stack [list \
    [list piadif_core_nmos_0 [dict create islands $nmos_first up {FN1 FN2} resistors $resistors tap SN]] \
    [list piadif_core_nmos_1 [dict create islands $nmos_second up {FN1 FN2} tap SN]]] $base]
set nmos_ring [grow [dict get $nmos box] [expr {$margin + 0.205}]]
ring $nmos_ring psd psc
tie $nmos_ring [dict get $nmos buses] SN
set deep [grow $nmos_ring $inset]
rect dnwell {*}$deep
lassign [grow $deep $deep_beyond] x1 y1 x2 y2
lassign [grow $deep -$deep_inside] u1 v1 u2 v2
rect nwell $x1 $y1 $x2 $v1
rect nwell $x1 $v2 $x2 $y2
rect nwell $x1 $y1 $u1 $y2
rect nwell $u2 $y1 $x2 $y2
set vdd_ring [grow $deep [expr {($deep_inside - $deep_beyond) / -2.0}]]
ring $vdd_ring nsd nsc

# PMOS pair, in its own n-well
columns [expr {-0.3 - $margin - 0.205 - 0.5}] {FP1 FP2 SP}
set base [expr {[lindex $deep 3] + $deep_spacing + 0.5 + 0.205 + $margin}]
set pmos [stack [list \
    [list piadif_core_pmos_0 [dict create islands $pmos_first up {FP1 FP2}]] \
    [list piadif_core_pmos_1 [dict create islands $pmos_second up {FP1 FP2}]]] $base]
set pmos_ring [grow [dict get $pmos box] [expr {$margin + 0.205}]]
ring $pmos_ring nsd nsc
tie $pmos_ring [dict get $pmos buses] SP
rect nwell {*}[grow $pmos_ring 0.5]

# Straps, one a net, across the buses of that net
foreach bus [concat [dict get $latch buses] [dict get $nmos buses] [dict get $pmos buses]] {
    lassign $bus net y
    if {![info exists low($net)] || $y < $low($net)} {
        set low($net) $y
    }
    if {![info exists high($net)] || $y > $high($net)} {
        set high($net) $y
    }
}
foreach net [array names low] {
    set x [dict get $strap_x $net]
    rect m2 [expr {$x - 0.15}] [expr {$low($net) - 0.2}] [expr {$x + 0.15}] [expr {$high($net) + 0.2}]
    foreach bus [concat [dict get $latch buses] [dict get $nmos buses] [dict get $pmos buses]] {
        if {[lindex $bus 0] eq $net} {
            via2 $x [lindex $bus 1]
        }
    }
}

# Port labels
foreach net {INP INN FN1 FN2 FP1 FP2 SN SP HA HB VSS} {
    set x [dict get $strap_x $net]
    box values [um [expr {$x - 0.15}]] [um $low($net)] [um [expr {$x + 0.15}]] [um [expr {$low($net) + 0.3}]]
    label $net c metal2
}
set x [lindex $vdd_ring 0]
box values [um [expr {$x - 0.17}]] [um [lindex $vdd_ring 1]] [um [expr {$x + 0.17}]] [um [expr {[lindex $vdd_ring 1] + 0.3}]]
label VDD c metal1

# Flatten and write
flatten $top
load $top
file mkdir build/gds
gds write build/gds/$top.gds
quit -noprompt
