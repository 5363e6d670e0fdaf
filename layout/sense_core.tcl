# ---------------------------------------------------------------------------
# sense_core.tcl      Magic layout of the sense core
# ---------------------------------------------------------------------------

set core_width 18.4
set axis [expr {$core_width / 2.0}]

# ---------------------------------------------------------------------------
# device sizes (um), as in the cell files
# ---------------------------------------------------------------------------
set sizes {
    eq_short     16.0   0.13
    eq_pre        2.0   0.13
    eq_dummy      9.0   0.13
    inv_n         0.4   0.3
    inv_p         0.8   0.3
    trim_n        2.0   0.13
    trim_p        2.0   0.13
    cross_n       1.0   0.13
    cross_p       1.0   0.13
    set           1.0   0.3
    set_foot      2.0   0.13
    coupling      4.75  4.75
    latch_n       2.0   0.3
    latch_p       3.0   0.3
    latch_foot    4.0   0.13
    latch_head    8.0   0.13
}
set sizes [dict create {*}[concat {*}[lmap {name width length} $sizes {list $name [list $width $length]}]]]

# ---------------------------------------------------------------------------
# vertical lines, distance from the axis (um)
# ---------------------------------------------------------------------------
# BL runs on the left and BLB on the right, top to bottom, with the rails
# beside them on both sides.
set verticals {
    bl      metal4  -8.30  0.30
    blb     metal4   8.30  0.30
    vdd     metal4  -7.70  0.30
    vdd     metal4   7.70  0.30
    vss     metal4  -8.90  0.30
    vss     metal4   8.90  0.30
}

# Each pair net crosses between its channels on a link of its own side,
# true on the left. The output links pass over the row-end dummies.
set links {
    xt      -1.02   {pair_n pair_p}
    xc       1.02   {pair_n pair_p}
    yt      -5.10   {control_n inverter_sd control_p}
    yc       5.10   {control_n inverter_sd control_p}
}

# coupling capacitor centres and the islands of their top plates
set cap_x    3.175
set island_x 1.9


# ---------------------------------------------------------------------------
# floorplan, bottom to top
# ---------------------------------------------------------------------------
set stack {
    eq_sd  eq  latch_gate  latch_p  latch_sd  latch_n  set_sd  set_row
    control_n  switch_n  pair_n  inverter_n  inverter_sd  inverter_p
    pair_p  switch_p  control_p
}

# tracks: net, layer, offset from the channel base, half span or full;
# a "-" holds space and draws nothing
# The n side of the pair is the mirror image of the p side with true and
# complement swapped, so each pair net meets the same stubs, crossings
# and neighbours as its complement. Inputs and outputs never share a
# channel, and a vss or vdd track keeps the outputs from the control lines.
set channels {
    eq_sd {
        vblp      metal3  0.00  full
        vss       metal3  0.45  full
        bl        metal3  0.90  8.45
        blb       metal3  1.35  8.45
        vss       metal3  1.80  full
    }
    latch_gate {
        eq_b      metal3  0.00  full
        eq        metal3  0.45  full
        vss       metal3  0.90  full
        bl        metal3  1.35  8.45
        blb       metal3  1.80  8.45
        vss       metal3  2.25  full
        lat_en_b  metal3  2.70  full
    }
    latch_sd {
        vdd       metal3  0.00  full
        source    metal3  0.45  4.35
        vss       metal3  0.90  full
        bl        metal3  1.35  8.45
        blb       metal3  1.80  8.45
        vss       metal3  2.25  full
        sink      metal3  2.70  3.35
        vss       metal3  3.15  full
        set       metal3  3.60  full
    }
    set_sd {
        lat_en    metal3  0.00  full
        vss       metal3  0.45  full
        bl        metal3  0.90  8.45
        blb       metal3  1.35  8.45
        vss       metal3  1.80  full
        foot      metal3  2.25  4.80
        vss       metal3  2.70  full
    }
    control_n {
        yt        metal3  0.00  5.25
        yc        metal3  2.20  5.25
        vss       metal3  3.30  full
        sense     metal3  3.75  full
        trim      metal3  4.20  full
    }
    pair_n {
        vss       metal3  0.00  full
        xt        metal3  1.10  3.97
        xc        metal3  2.10  3.97
        vss       metal3  3.20  full
        -         -       3.75  -
    }
    inverter_sd {
        vss       metal3  0.00  full
        yt        metal3  1.10  5.25
        yc        metal3  3.30  5.25
        vdd       metal3  4.40  full
    }
    pair_p {
        vdd       metal3  0.55  full
        xt        metal3  1.65  3.97
        xc        metal3  2.65  3.97
        vdd       metal3  3.75  full
    }
    control_p {
        trim_b    metal3  0.00  full
        sense_b   metal3  0.45  full
        vdd       metal3  0.90  full
        yt        metal3  2.00  5.25
        yc        metal3  4.20  5.25
    }
}

# ---------------------------------------------------------------------------
# rows
# ---------------------------------------------------------------------------
# A unit is {centre size count inner gate outer flipped}: one of count
# equal units of a device, at its centre's distance from the axis, drawn
# again as its mirror on the right. A dummy has one net on all terminals.
proc pair {size centre_a nets_a centre_b nets_b} {
    return [list [list $centre_a $size 2 {*}$nets_a 0] [list $centre_b $size 2 {*}$nets_b 0]]
}

proc spread {size count centres nets {flipped 0}} {
    return [lmap centre $centres {list $centre $size $count {*}$nets $flipped}]
}

proc dummy {size count centre rail} {
    return [list [list $centre $size $count $rail $rail $rail 0]]
}

proc tap_at {centre} {
    return [list [list $centre tap 1 {} {} {} 0]]
}

# row: name, kind, gate side, rail side (taps and dummies), units. A chain
# row lists its units from the axis out; neighbouring contacts of one net
# are joined on metal1 and leave on one stub, to the side given for it.
set rows [dict create]
proc row {name kind gates rails args} {
    dict set ::rows $name [dict create kind $kind gates $gates rails $rails chain {} \
        units [concat {*}$args]]
}

proc chain {name sides} {
    dict set ::rows $name chain $sides
}

# The short keeps 8 um fingers: at ss_cold its leftover split rises
# steeply as the fingers narrow (4 um fingers add about 6 mV of offset).
row eq n up down \
    [spread eq_short 2 {0.51} {bl eq blb}] \
    [pair eq_pre 1.53 {blb eq vblp} 2.55 {vblp eq bl}] \
    [pair eq_dummy 3.57 {bl eq_b bl} 4.59 {blb eq_b blb}] \
    [dummy eq_dummy 2 6.21 vss] [tap_at 7.265]

row latch_p p down up \
    [pair latch_p 1.785 {bl blb source} 0.595 {source bl blb}] \
    [spread latch_head 4 {2.89 3.91} {source lat_en_b vdd}] \
    [dummy latch_head 4 4.93 vdd] [tap_at 5.985]

row latch_n n up down \
    [pair latch_n 1.785 {bl blb sink} 0.595 {sink bl blb}] \
    [spread latch_foot 2 {2.89} {sink lat_en vss}] \
    [spread set_foot 2 {4.9} {foot set vss} 1] \
    [dummy set_foot 2 5.92 vss] [tap_at 6.975]

row set_row n up down \
    [pair set 1.02 {foot yt bl} 3.06 {foot yc blb}] \
    [dummy set 2 4.25 vss] [tap_at 5.6]

row switch_n n down up \
    [spread cross_n 2 {0.51} {xc sense yt}] \
    [spread trim_n  2 {1.53} {yt trim xt}] \
    [spread cross_n 2 {2.55} {xt sense yc}] \
    [spread trim_n  2 {3.57} {yc trim xc}] \
    [dummy cross_n 2 4.59 vss] [tap_at 6.0]
chain switch_n {xt up xc up yt down yc down}

row inverter_n n down up \
    [pair inv_n 2.04 {vss xt yt} 3.825 {vss xc yc}] \
    [dummy inv_n 2 5.35 vss]

row inverter_p p up down \
    [pair inv_p 3.825 {yt xt vdd} 2.04 {vdd xc yc}] \
    [dummy inv_p 2 5.35 vdd]

row switch_p p up down \
    [spread cross_p 2 {0.51} {xt sense_b yc}] \
    [spread trim_p  2 {1.53} {yc trim_b xc}] \
    [spread cross_p 2 {2.55} {xc sense_b yt}] \
    [spread trim_p  2 {3.57} {yt trim_b xt}] \
    [dummy cross_p 2 4.59 vdd] [tap_at 6.0]
chain switch_p {xt down xc down yt up yc up}

# ---------------------------------------------------------------------------
# drawing helpers
# ---------------------------------------------------------------------------
set wire         0.2
set via          0.2
set via_end      0.145
set channel_gap  0.35
set tap_side     0.6
set edge_margin  0.4

proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid [expr {min($x1, $x2)}]]um [on_grid [expr {min($y1, $y2)}]]um \
        [on_grid [expr {max($x1, $x2)}]]um [on_grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y side} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2} {
    set half [expr {$::wire / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc unit_size {unit} {
    lassign $unit centre size count
    lassign [dict get $::sizes $size] width length
    return [list [expr {$width / $count}] $length]
}

# One generator cell for each size, gate side and contact style, with its
# box and label points relative to the middle of its diffusion. The gate
# contact is moved out, since the generator puts it too close to the
# drain and source vias of narrow devices. A bare cell has no vias and
# a short diffusion contact: chain switches use it, because the generator's
# full-height contacts and vias put about 0.24 fF between drain and source.
proc device_cell {kind width length gate_up style} {
    set key "$kind $width $length $gate_up $style"
    if {[dict exists $::cells $key]} {
        return [dict get $::cells $key]
    }
    set generator [dict get {n sg13g2::sg13_lv_nmos p sg13g2::sg13_lv_pmos} $kind]
    set options [dict get {
        full  {}
        bare  {viasrc 0 viadrn 0 diffcov 40}
        dummy {viasrc 0 viadrn 0 viagate 0 diffcov 40}
    } $style]
    set name [magic::gencell_makecell $generator w $width l $length nf 1 \
        topc $gate_up botc [expr {!$gate_up}] gate_to_polycont 0.42 {*}$options]
    pushstack $name
    box values 0 0 0 0
    select top cell
    lassign [box values] x1 y1 x2 y2
    foreach terminal {D S G} {
        findlabel $terminal
        set point($terminal) [lrange [box values] 0 1]
    }
    select clear
    popstack
    lassign $point(D) dx dy
    set cell [dict create name $name offset $dy \
        bottom [expr {$y1 - $dy}] top [expr {$y2 - $dy}] \
        pad [expr {abs($dx)}] gate [expr {[lindex $point(G) 1] - $dy}]]
    dict set ::cells $key $cell
    return $cell
}

proc is_dummy {unit} {
    lassign $unit centre size count inner gate outer
    return [expr {$inner eq $gate && $gate eq $outer}]
}

proc unit_cell {kind unit row} {
    lassign $unit centre size count inner gate outer flipped
    lassign [unit_size $unit] width length
    set gate_up [expr {([dict get $row gates] eq "up") != $flipped}]
    if {[is_dummy $unit] && [llength [dict get $row chain]] + [string match inverter* [dict get $row name]]} {
        set style dummy
    } elseif {[llength [dict get $row chain]]} {
        set style bare
    } else {
        set style full
    }
    return [device_cell $kind $width $length $gate_up $style]
}

# ---------------------------------------------------------------------------
# floorplan
# ---------------------------------------------------------------------------
proc row_extent {name} {
    set row [dict get $::rows $name]
    set bottom [expr {-$::tap_side / 2.0}]
    set top    [expr {$::tap_side / 2.0}]
    foreach unit [dict get $row units] {
        if {[lindex $unit 1] eq "tap"} {
            continue
        }
        set cell [unit_cell [dict get $row kind] $unit $row]
        set bottom [expr {min($bottom, [dict get $cell bottom])}]
        set top    [expr {max($top, [dict get $cell top])}]
    }
    return [list $bottom $top]
}

proc floorplan {} {
    set y $::edge_margin
    foreach name $::stack {
        if {[dict exists $::channels $name]} {
            set base [expr {$y + $::channel_gap}]
            set last 0
            foreach {net layer offset span} [dict get $::channels $name] {
                if {$net ne "-"} {
                    dict lappend ::track_y $name $net [on_grid [expr {$base + $offset}]]
                }
                set last [expr {max($last, $offset)}]
            }
            dict set ::channel_base $name $base
            set y [expr {$base + $last + $::channel_gap}]
        } else {
            dict set ::rows $name name $name
            lassign [row_extent $name] bottom top
            dict set ::row_y $name [on_grid [expr {$y - $bottom}]]
            dict set ::row_span $name [list $y [expr {$y - $bottom + $top}]]
            set y [expr {$y - $bottom + $top}]
        }
    }
    return [on_grid [expr {$y + $::edge_margin}]]
}

proc neighbour {name side} {
    set index [lsearch $::stack $name]
    return [lindex $::stack [expr {$side eq "up" ? $index + 1 : $index - 1}]]
}

# A net with two tracks in a channel (a rail on both edges) is reached on
# the one nearest to where the stub comes from.
proc track {channel net {side up}} {
    if {![dict exists $::track_y $channel $net]} {
        error "no $net track in channel $channel"
    }
    set ys [dict get $::track_y $channel $net]
    return [lindex $ys [expr {$side eq "up" ? 0 : "end"}]]
}

# ---------------------------------------------------------------------------
# devices
# ---------------------------------------------------------------------------
# A stub runs on metal2 from a contact to its net's track in the channel
# on that side, with a via2 on the track.
proc stub {x y net channel side} {
    set track_y [track $channel $net $side]
    set back [expr {$side eq "up" ? $y - $::via_end : $y + $::via_end}]
    set end  [expr {$side eq "up" ? $track_y + $::via_end : $track_y - $::via_end}]
    vwire metal2 $x $back $end
    square via2 $x $track_y $::via
}

proc via_spot {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    square via1 $x $y $::via
}

proc draw_tap {x y kind net channel side} {
    lassign [dict get {n {psd psc} p {nsd nsc}} $kind] diffusion contact
    square $diffusion $x $y $::tap_side
    square $contact   $x $y 0.16
    square metal1     $x $y 0.4
    square via1       $x $y 0.2
    square metal2     $x $y 0.3
    stub $x $y $net $channel $side
}

# The contacts of a chain row, from the axis out: {net x} for the left half.
proc chain_groups {row} {
    set groups {}
    foreach unit [dict get $row units] {
        lassign $unit centre size count inner gate outer
        if {$size eq "tap" || [is_dummy $unit]} {
            continue
        }
        set cell [unit_cell [dict get $row kind] $unit $row]
        set pad [dict get $cell pad]
        foreach {net x} [list $inner [expr {$centre - $pad}] $outer [expr {$centre + $pad}]] {
            set last [lindex $groups end]
            if {[llength $groups] && [lindex $last 0] eq $net && $x - [lindex $last end] < 0.6} {
                lset groups end [list {*}$last $x]
            } elseif {![llength $groups] && $x < 0.3} {
                lappend groups [list $net [expr {-$x}] $x]
            } else {
                lappend groups [list $net $x]
            }
        }
    }
    return $groups
}

proc draw_chain {name row y} {
    foreach group [chain_groups $row] {
        set net [lindex $group 0]
        set xs [lrange $group 1 end]
        set side [dict get $row chain $net]
        set first [lindex $xs 0]
        set last  [lindex $xs end]
        foreach sign [expr {$first < 0 ? {1} : {-1 1}}] {
            set x1 [expr {$::axis + $sign * $first}]
            set x2 [expr {$::axis + $sign * $last}]
            set centre [expr {($x1 + $x2) / 2.0}]
            rect metal1 [expr {min($x1, $x2) - 0.13}] [expr {$y - 0.13}] [expr {max($x1, $x2) + 0.13}] [expr {$y + 0.13}]
            via_spot $centre $y
            stub $centre $y $net [neighbour $name $side] $side
        }
    }
}

proc draw_row {name} {
    set row [dict get $::rows $name]
    set kind  [dict get $row kind]
    set y     [dict get $::row_y $name]
    set rails [dict get $row rails]
    set rail  [dict get {n vss p vdd} $kind]
    set chained [llength [dict get $row chain]]
    foreach unit [dict get $row units] {
        lassign $unit centre size count inner gate outer flipped
        foreach sign {-1 1} {
            set x [expr {$::axis + $sign * $centre}]
            if {$size eq "tap"} {
                draw_tap $x $y $kind $rail [neighbour $name $rails] $rails
                continue
            }
            set cell [unit_cell $kind $unit $row]
            set gate_side [expr {[dict get $cell gate] > 0 ? "up" : "down"}]
            set pad_side  [expr {$gate_side eq "up" ? "down" : "up"}]
            box values 0 0 0 0
            getcell [dict get $cell name] child 0 0 parent [on_grid $x]um [on_grid [expr {$y - [dict get $cell offset]}]]um

            set pad [dict get $cell pad]
            set gate_y [expr {$y + [dict get $cell gate]}]
            set inner_x [expr {$x - $sign * $pad}]
            set outer_x [expr {$x + $sign * $pad}]
            set away [expr {$gate_side eq "up" ? -1 : 1}]
            lassign [unit_size $unit] width

            if {[is_dummy $unit] && ($chained || [string match inverter* $name])} {
                # Bare dummy, strapped on metal1, so that an output link can
                # pass over or beside it. An inverter dummy's via sits outside.
                set far [expr {$y + $away * 0.13}]
                rect metal1 [expr {$x - $pad - 0.13}] $far [expr {$x + $pad + 0.13}] $gate_y
                set spot [expr {$chained ? $x : $x + $sign * ($pad + 0.4)}]
                rect metal1 $x [expr {$y - 0.18}] $spot [expr {$y + 0.18}]
                via_spot $spot $y
                stub $spot $y $inner [neighbour $name $rails] $rails
                continue
            }
            if {[is_dummy $unit]} {
                # dummy: all terminals strapped, one stub to the rail
                set far [expr {$y + $away * max($width / 2.0, 0.15)}]
                rect metal2 [expr {$x - $pad - 0.1}] $far [expr {$x + $pad + 0.1}] $gate_y
                stub $x $y $inner [neighbour $name $rails] $rails
                continue
            }

            stub $x $gate_y $gate [neighbour $name $gate_side] $gate_side
            if {$chained} {
                continue
            }

            # metal1 area on the diffusion contacts, away from the gate
            foreach pad_x [list $inner_x $outer_x] {
                rect metal1 [expr {$pad_x - 0.13}] [expr {$y - $away * 0.13}] \
                    [expr {$pad_x + 0.13}] [expr {$y + $away * 0.27}]
            }
            stub $inner_x $y $inner [neighbour $name $pad_side] $pad_side
            stub $outer_x $y $outer [neighbour $name $pad_side] $pad_side
        }
    }
    if {$chained} {
        draw_chain $name $row $y
    }
}

# ---------------------------------------------------------------------------
# coupling capacitors
# ---------------------------------------------------------------------------
# Bottom plate (metal5) on the bitline, reached by a tab to its trunk. The
# top plate (metal6) rises past the bottom plate to an island, joined on
# metal3 to its input's link just under the input tracks.
proc capacitor {sign bitline input island_y} {
    lassign [dict get $::sizes coupling] width length
    set half [expr {$width / 2.0 + 0.6}]
    set x [expr {$::axis + $sign * $::cap_x}]
    set y [expr {$island_y - 0.6 - $half}]
    set name [magic::gencell_makecell sg13g2::cap_cmim w $width l $length]
    box values 0 0 0 0
    getcell $name child 0 0 parent [on_grid $x]um [on_grid $y]um

    set trunk [expr {$::axis + $sign * abs([dict get $::vertical_x $bitline])}]
    set tab_y [expr {$y - $half + 0.6}]
    rect metal5 [expr {$x + $sign * ($half - 0.1)}] [expr {$tab_y - 0.4}] \
        [expr {$trunk + $sign * 0.15}] [expr {$tab_y + 0.4}]
    square via4 $trunk $tab_y $::via

    set link [expr {$::axis + [dict get $::link_x $input]}]
    set island [expr {$::axis + $sign * $::island_x}]
    rect metal6 [expr {$island - 0.82}] $y [expr {$island + 0.82}] [expr {$island_y + 0.82}]
    square via5   $island $island_y 0.62
    square metal5 $island $island_y 0.62
    square via4   $island $island_y $::via
    square metal4 $island $island_y 0.38
    square via3   $island $island_y $::via
    rect metal3 [expr {$link - $sign * 0.19}] [expr {$island_y - 0.19}] \
        [expr {$island + $sign * 0.19}] [expr {$island_y + 0.19}]
    square via2   $link $island_y $::via
    return [expr {$y - $half}]
}

# ---------------------------------------------------------------------------
# sense core
# ---------------------------------------------------------------------------
set cells [dict create]
set track_y [dict create]
set channel_base [dict create]
set row_y [dict create]
set row_span [dict create]
set vertical_x [dict create]
set link_x [dict create]

cellname create sense_core
load sense_core
box values 0 0 0 0
units microns

set core_height [floorplan]

foreach name $stack {
    if {[dict exists $rows $name]} {
        draw_row $name
    }
}

# tracks, in table order
foreach name $stack {
    if {![dict exists $channels $name]} {
        continue
    }
    foreach {net layer offset span} [dict get $channels $name] {
        if {$net eq "-"} {
            continue
        }
        set y [on_grid [expr {[dict get $channel_base $name] + $offset}]]
        if {$span eq "full"} {
            set left 0
            set right $core_width
        } else {
            set left  [expr {$axis - $span}]
            set right [expr {$axis + $span}]
        }
        rect $layer $left [expr {$y - $wire / 2.0}] $right [expr {$y + $wire / 2.0}]
    }
}

# links between the pair channels
foreach {net x channels_met} $links {
    dict set link_x $net $x
    set ys [lmap channel $channels_met {track $channel $net}]
    set low  [expr {[tcl::mathfunc::min {*}$ys] - $via_end}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + $via_end}]
    vwire metal2 [expr {$axis + $x}] $low $high
    foreach y $ys {
        square via2 [expr {$axis + $x}] $y $via
    }
}

# trunks and rails, with a via3 on every track of their net that reaches them
foreach {net layer x width} $verticals {
    dict set vertical_x $net $x
    set cx [expr {$axis + $x}]
    rect $layer [expr {$cx - $width / 2.0}] 0 [expr {$cx + $width / 2.0}] $core_height
    foreach name $stack {
        if {![dict exists $channels $name]} {
            continue
        }
        foreach {track_net layer offset span} [dict get $channels $name] {
            if {$track_net eq $net && ($span eq "full" || $span >= abs($x) + $via_end)} {
                square via3 $cx [on_grid [expr {[dict get $channel_base $name] + $offset}]] $via
            }
        }
    }
}

# coupling capacitors over the inverters, true on the left
set island_y [on_grid [dict get $channel_base pair_p]]
set cap_bottom [capacitor -1 bl xt $island_y]
capacitor 1 blb xc $island_y
if {$cap_bottom < [lindex [dict get $row_span switch_n] 1]} {
    error "coupling capacitors reach over the n switches"
}

# wells
foreach {first last} {inverter_p switch_p latch_p latch_p} {
    set bottom [expr {[lindex [dict get $row_span $first] 0] - 0.4}]
    set top    [expr {[lindex [dict get $row_span $last] 1] + 0.4}]
    if {$last eq "switch_p"} {
        set top $core_height
    }
    rect nwell 0 $bottom $core_width $top
}

# ---------------------------------------------------------------------------
# ports and probe labels
# ---------------------------------------------------------------------------
proc port_label {text layer x y {port 1}} {
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $text c $layer
    if {$port} {
        select area label
        port make
        select clear
    }
}

# ports in the schematic's order
set bitline_top [expr {$core_height - 0.3}]
foreach {net layer where} {
    bl       metal4  trunk       blb      metal4  trunk
    eq       metal3  latch_gate  eq_b     metal3  latch_gate
    vblp     metal3  eq_sd       trim     metal3  control_n
    trim_b   metal3  control_p   sense    metal3  control_n
    sense_b  metal3  control_p   set      metal3  latch_sd
    lat_en   metal3  set_sd      lat_en_b metal3  latch_gate
    vdd      metal3  control_p   vss      metal3  control_n
} {
    if {$where eq "trunk"} {
        port_label $net $layer [expr {$axis + [dict get $vertical_x $net]}] $bitline_top
    } else {
        port_label $net $layer 0.3 [track $where $net]
    }
}
foreach {text channel net} {
    xsa/xt       pair_p     xt      xsa/xc       pair_p     xc
    xsa/yt       control_p  yt      xsa/yc       control_p  yc
    xsa/foot     set_sd     foot    xlat/sink    latch_sd   sink
    xlat/source  latch_sd   source
} {
    port_label $text metal3 [expr {$axis - 0.3}] [track $channel $net] 0
}

box values 0 0 ${core_width}um ${core_height}um
units internal
property FIXED_BBOX [box values]
units microns
puts "sense_core: $core_width um x $core_height um"
puts "rows: $row_y"
puts "tracks: $track_y"

gds write sense_core.gds
quit -noprompt
