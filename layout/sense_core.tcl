# ---------------------------------------------------------------------------
# sense_core.tcl      Magic layout of the sense core
# ---------------------------------------------------------------------------

set core_width 18.4
set axis [expr {$core_width / 2.0}]

# ---------------------------------------------------------------------------
# device sizes (um), as in the cell files
# ---------------------------------------------------------------------------
set sizes {
    eq_short     16.0  0.13     eq_pre        2.0  0.13
    eq_dummy      9.0  0.13     inv_n         0.4  0.3
    inv_p         0.8  0.3      trim_n        2.6  0.13
    trim_p        2.6  0.13     cross_n       1.0  0.13
    cross_p       1.0  0.13     set           2.0  0.3
    set_foot      2.0  0.13     coupling     4.75  4.75
    latch_n       2.0  0.3      latch_p       3.0  0.3
    latch_foot    4.0  0.13     latch_head    8.0  0.13
}

# ---------------------------------------------------------------------------
# floorplan
# ---------------------------------------------------------------------------
# Trunks and rails run the full height, at their distance from the axis.
# The rails keep a micron from the bitline trunks, since a trunk's
# sidewall coupling to them is most of its wire.
set verticals {
    bl   metal4  -7.90  0.30     blb  metal4   7.90  0.30
    vdd  metal4  -6.60  0.30     vdd  metal4   6.60  0.30
    vss  metal4  -9.05  0.30     vss  metal4   9.05  0.30
}

# Rows and channels, bottom to top
set stack {
    eq_sd  eq  bit_lo  latch_p  latch_sd  latch_n  set_sd  set_row  control_n  switch_n
    pair_n  inverter_n  inverter_sd  inverter_p  pair_p  switch_p  control_p
}

# Tracks: net, layer, offset from the channel base, and span, the two ends
# or full; "-" holds space. A rail track separates every pair or bitline
# track from every switching control line, and BL and BLB never lie side
# by side. A bitline track reaches as far past the axis as its
# complement's, and a y track only as far as its contacts and link.
set channels {
    eq_sd {eq_b  metal3 0.00 full           vss      metal3 0.80 full           eq       metal3 1.60 full}
    bit_lo {
        blb      metal3 0.00 {-5.40 8.05}   vblp     metal3 0.80 full           bl       metal3 1.60 {-8.05 5.40}
        vdd      metal3 2.40 full           lat_en_b metal3 3.20 full
    }
    latch_sd {
        vdd      metal3 0.00 full           source   metal3 0.80 3.80           bl       metal3 1.60 {-8.05 2.30}
        vss      metal3 2.40 full           blb      metal3 3.20 {-2.30 8.05}   sink     metal3 4.00 2.80
        vss      metal3 4.80 full           set      metal3 5.60 full
    }
    set_sd {
        lat_en   metal3 0.00 full           vss      metal3 0.80 full           bl       metal3 1.60 {-8.05 3.55}
        foot     metal3 2.40 4.35           blb      metal3 3.20 {-3.55 8.05}   vss      metal3 4.00 full
    }
    control_n {
        yt       metal3 0.00 {-5.25 3.25}   yc       metal3 2.20 {-3.25 5.25}   vss      metal3 3.30 full
        sense    metal3 4.30 full           trim     metal3 5.30 full
    }
    pair_n {
        vss      metal3 0.00 full           xt       metal3 1.10 2.20           xc       metal3 2.10 3.97
        vss      metal3 3.20 full           -        -      3.75 -
    }
    inverter_sd {
        vss      metal3 0.00 full           yt       metal3 1.10 {-5.25 4.35}   yc       metal3 3.30 {-4.35 5.25}
        vdd      metal3 4.40 full
    }
    pair_p {
        vdd      metal3 0.55 full           xt       metal3 1.65 3.97           xc       metal3 2.65 2.20
        vdd      metal3 3.75 full
    }
    control_p {
        trim_b   metal3 0.00 full           sense_b  metal3 1.00 full           vdd      metal3 2.00 full
        yt       metal3 3.10 {-5.25 3.25}   yc       metal3 5.30 {-3.25 5.25}
    }
}

# links of the pair nets between their channels, true on the left
set links {
    xt      metal2  -1.02   {pair_n pair_p}
    xc      metal2   1.02   {pair_n pair_p}
    yt      metal2  -5.10   {control_n inverter_sd control_p}
    yc      metal2   5.10   {control_n inverter_sd control_p}
}

# coupling capacitor centres and the islands of their top plates
set cap_x    3.60
set island_x 1.90

# ---------------------------------------------------------------------------
# rows
# ---------------------------------------------------------------------------
# A unit is {centre size count inner gate outer flipped}: one of count equal
# units of a device, at its distance from the axis, mirrored on the right.
# A flipped unit has its gate on the other side of the row.
proc pair {size centre_a nets_a centre_b nets_b} {
    return [list [list $centre_a $size 2 {*}$nets_a 0] [list $centre_b $size 2 {*}$nets_b 0]]
}

proc spread {size count centres nets {flipped 0}} {
    return [lmap centre $centres {list $centre $size $count {*}$nets $flipped}]
}

proc tap_at {centre} {return [list [list $centre tap 1 {} {} {} 0]]}

# name, kind, gate side, side of the rails for taps and dummies, nets whose
# contacts leave on the gate side, units
proc row {name kind gates rails with_gates args} {
    dict set ::rows $name [dict create kind $kind gates $gates rails $rails \
        with_gates $with_gates units [concat {*}$args]]
}

# The short keeps 8 um fingers: at ss_cold the split that it leaves rises
# steeply as the fingers narrow (4 um fingers add about 6 mV of offset).
row eq n down down {} \
    [spread eq_short 2 {0.85} {bl eq blb}]    [pair eq_pre 1.87 {blb eq vblp} 2.89 {vblp eq bl}] \
    [pair eq_dummy 3.91 {bl eq_b bl} 5.23 {blb eq_b blb}]    [spread eq_dummy 2 {6.55} {vss vss vss}] [tap_at 7.6]

# Each latch device's drain is innermost or outermost, so that the BL and
# BLB drains of the pair never sit side by side.
row latch_p p down up {} \
    [pair latch_p 0.595 {blb bl source} 1.785 {source blb bl}]    [spread latch_head 4 {2.89 3.91} {source lat_en_b vdd}] \
    [spread latch_head 4 {4.93} {vdd vdd vdd}]    [tap_at 5.985]

row latch_n n up down {} \
    [pair latch_n 0.595 {blb bl sink} 1.785 {sink blb bl}]    [spread latch_foot 2 {2.89} {sink lat_en vss}] \
    [spread set_foot 2 {3.91} {vss set foot} 1]    [spread set_foot 2 {4.93} {vss vss vss}] [tap_at 5.98]

row set_row n up down {} [pair set 1.02 {foot yt bl} 3.06 {foot yc blb}] [spread set 2 {4.25} {vss vss vss}] [tap_at 5.6]

# Trim switches of 1.3 um fingers: the common-centroid split of a 2.0 um
# switch left 1.0 um fingers, which conduct about a quarter less near
# threshold at ss_cold, and the trim no longer settled.
row switch_n n down up {yt yc} \
    [spread cross_n 2 {0.51} {xc sense yt}]    [spread trim_n 2 {1.53} {yt trim xt}] \
    [spread cross_n 2 {2.55} {xt sense yc}]    [spread trim_n 2 {3.57} {yc trim xc}] \
    [spread cross_n 2 {4.59} {vss vss vss}]    [tap_at 6.0]

row inverter_n n down up {} [pair inv_n 2.04 {vss xt yt} 3.825 {vss xc yc}] [spread inv_n 2 {5.35} {vss vss vss}]

row inverter_p p up down {} [pair inv_p 2.04 {vdd xc yc} 3.825 {yt xt vdd}] [spread inv_p 2 {5.35} {vdd vdd vdd}]

row switch_p p up down {yt yc} \
    [spread cross_p 2 {0.51} {xt sense_b yc}]  [spread trim_p 2 {1.53} {yc trim_b xc}] \
    [spread cross_p 2 {2.55} {xc sense_b yt}]  [spread trim_p 2 {3.57} {yt trim_b xt}] \
    [spread cross_p 2 {4.59} {vdd vdd vdd}]    [tap_at 6.0]

# ---------------------------------------------------------------------------
# drawing
# ---------------------------------------------------------------------------
set wire        0.2
set via         0.2
set via_end     0.145
set channel_gap 0.35
set tap_side    0.6
set edge_margin 0.4

proc on_grid {value} {return [expr {round($value * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid [expr {min($x1, $x2)}]]um [on_grid [expr {min($y1, $y2)}]]um \
        [on_grid [expr {max($x1, $x2)}]]um [on_grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y side} {
    rect $layer [expr {$x - $side / 2.0}] [expr {$y - $side / 2.0}] [expr {$x + $side / 2.0}] [expr {$y + $side / 2.0}]
}

proc vwire {layer x y1 y2} {rect $layer [expr {$x - $::wire / 2.0}] $y1 [expr {$x + $::wire / 2.0}] $y2}

proc via_spot {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    square via1 $x $y $::via
}

proc is_dummy {unit} {return [expr {[lindex $unit 3] eq [lindex $unit 4] && [lindex $unit 4] eq [lindex $unit 5]}]}

proc gate_up {row unit} {return [expr {([dict get $row gates] eq "up") != [lindex $unit 6]}]}

# One generator cell for each size, gate side and dummy style. Contacts
# carry no vias of the generator's, and the gate contact is moved out,
# since the generator puts it too close to the contacts of narrow devices.
proc unit_cell {kind unit gate_up} {
    lassign $unit centre size count
    lassign [dict get $::sizes $size] width length
    set width [expr {$width / $count}]
    set dummy [is_dummy $unit]
    set key "$kind $width $length $gate_up $dummy"
    if {[dict exists $::cells $key]} {return [dict get $::cells $key]}
    set name [magic::gencell_makecell [dict get {n sg13g2::sg13_lv_nmos p sg13g2::sg13_lv_pmos} $kind] \
        w $width l $length nf 1 topc $gate_up botc [expr {!$gate_up}] gate_to_polycont 0.42 \
        viasrc 0 viadrn 0 diffcov 40 {*}[expr {$dummy ? {viagate 0} : {}}]]
    pushstack $name
    box values 0 0 0 0
    select top cell
    lassign [box values] x1 y1 x2 y2
    foreach terminal {D G} {
        findlabel $terminal
        set point($terminal) [lrange [box values] 0 1]
    }
    select clear
    popstack
    lassign $point(D) dx dy
    set cell [dict create name $name offset $dy pad [expr {abs($dx)}] \
        bottom [expr {$y1 - $dy}] top [expr {$y2 - $dy}] gate [expr {[lindex $point(G) 1] - $dy}]]
    dict set ::cells $key $cell
    return $cell
}

proc floorplan {} {
    set y $::edge_margin
    foreach name $::stack {
        if {[dict exists $::channels $name]} {
            set base [expr {$y + $::channel_gap}]
            dict set ::channel_base $name $base
            foreach {net layer offset span} [dict get $::channels $name] {
                if {$net ne "-"} {dict lappend ::track_y $name/$net [on_grid [expr {$base + $offset}]]}
            }
            set y [expr {$base + $offset + $::channel_gap}]
            continue
        }
        set row [dict get $::rows $name]
        set bottom [expr {-$::tap_side / 2.0}]
        set top [expr {$::tap_side / 2.0}]
        foreach unit [dict get $row units] {
            if {[lindex $unit 1] eq "tap"} continue
            set cell [unit_cell [dict get $row kind] $unit [gate_up $row $unit]]
            set bottom [expr {min($bottom, [dict get $cell bottom])}]
            set top [expr {max($top, [dict get $cell top])}]
        }
        dict set ::row_y $name [on_grid [expr {$y - $bottom}]]
        dict set ::row_span $name [list $y [expr {$y - $bottom + $top}]]
        set y [expr {$y - $bottom + $top}]
    }
    return [on_grid [expr {$y + $::edge_margin}]]
}

# A net with two tracks in a channel is reached on the nearer one.
proc track {channel net {side up}} {
    if {![dict exists $::track_y $channel/$net]} {error "no $net track in channel $channel"}
    return [lindex [dict get $::track_y $channel/$net] [expr {$side eq "up" ? 0 : "end"}]]
}

# A stub runs on metal2 from a contact to its net's track in the channel on
# that side, with a via2 on the track.
proc stub {x y net name side} {
    set index [expr {[lsearch $::stack $name] + ($side eq "up" ? 1 : -1)}]
    set track_y [track [lindex $::stack $index] $net $side]
    set sign [expr {$side eq "up" ? 1 : -1}]
    vwire metal2 $x [expr {$y - $sign * $::via_end}] [expr {$track_y + $sign * $::via_end}]
    square via2 $x $track_y $::via
}

# Devices, then the contacts of the left half from the axis out, joined on
# metal1 where neighbours share a net and a side; the innermost group spans
# the axis. Each group leaves on one stub.
proc draw_row {name} {
    set row [dict get $::rows $name]
    set kind [dict get $row kind]
    set y [dict get $::row_y $name]
    set rails [dict get $row rails]
    set rail [dict get {n vss p vdd} $kind]
    set groups {}
    foreach unit [dict get $row units] {
        lassign $unit centre size count inner gate outer
        foreach sign {-1 1} {
            set x [expr {$::axis + $sign * $centre}]
            if {$size eq "tap"} {
                lassign [dict get {n {psd psc} p {nsd nsc}} $kind] diffusion contact
                foreach {layer side} [list $diffusion $::tap_side $contact 0.16 metal1 0.4 via1 $::via metal2 0.3] {
                    square $layer $x $y $side
                }
                stub $x $y $rail $name $rails
                continue
            }
            set cell [unit_cell $kind $unit [gate_up $row $unit]]
            box values 0 0 0 0
            getcell [dict get $cell name] child 0 0 parent [on_grid $x]um [on_grid [expr {$y - [dict get $cell offset]}]]um
            set pad [dict get $cell pad]
            set gate_y [expr {$y + [dict get $cell gate]}]
            set gate_side [expr {[dict get $cell gate] > 0 ? "up" : "down"}]
            # Dummies are strapped on metal1, so that a link can pass over
            # or beside them. An inverter dummy's via sits outside. The strap
            # reaches the via spot's edge: the contact strips of a 1.0 um
            # finger end below the row's centre less 0.13 um and left a notch.
            if {[is_dummy $unit]} {
                set away [expr {$gate_side eq "up" ? -1 : 1}]
                rect metal1 [expr {$x - $pad - 0.13}] [expr {$y + $away * 0.18}] [expr {$x + $pad + 0.13}] $gate_y
                set spot [expr {[string match inverter* $name] ? $x + $sign * ($pad + 0.4) : $x}]
                rect metal1 $x [expr {$y - 0.18}] $spot [expr {$y + 0.18}]
                via_spot $spot $y
                stub $spot $y $rail $name $rails
                continue
            }
            stub $x $gate_y $gate $name $gate_side
        }
        if {$size eq "tap" || [is_dummy $unit]} continue
        set pad [dict get [unit_cell $kind $unit [gate_up $row $unit]] pad]
        foreach {net x} [list $inner [expr {$centre - $pad}] $outer [expr {$centre + $pad}]] {
            set side [expr {($net in [dict get $row with_gates]) == [gate_up $row $unit] ? "up" : "down"}]
            if {![llength $groups]} {
                lappend groups [list $net $side [expr {-$x}] $x]
            } elseif {[lrange [lindex $groups end] 0 1] eq [list $net $side] && $x - [lindex $groups end end] < 0.6} {
                lset groups end [list {*}[lindex $groups end] $x]
            } else {
                lappend groups [list $net $side $x]
            }
        }
    }
    foreach group $groups {
        set xs [lassign $group net side]
        foreach sign [expr {[lindex $xs 0] < 0 ? {1} : {-1 1}}] {
            set left [expr {$::axis + $sign * [lindex $xs 0]}]
            set right [expr {$::axis + $sign * [lindex $xs end]}]
            rect metal1 [expr {min($left, $right) - 0.13}] [expr {$y - 0.13}] [expr {max($left, $right) + 0.13}] [expr {$y + 0.13}]
            via_spot [expr {($left + $right) / 2.0}] $y
            stub [expr {($left + $right) / 2.0}] $y $net $name $side
        }
    }
}

# Bottom plate (metal5) on the bitline, reached by a tab to its trunk. The
# top plate (metal6) rises past the bottom plate to an island, joined on
# metal3 to its input's link just under the input tracks.
proc capacitor {sign bitline input island_y} {
    lassign [dict get $::sizes coupling] width length
    set half [expr {$width / 2.0 + 0.6}]
    set x [expr {$::axis + $sign * $::cap_x}]
    set y [expr {$island_y - 0.6 - $half}]
    box values 0 0 0 0
    getcell [magic::gencell_makecell sg13g2::cap_cmim w $width l $length] child 0 0 parent [on_grid $x]um [on_grid $y]um

    set trunk [expr {$::axis + [dict get $::net_x $bitline]}]
    set tab_y [expr {$y - $half + 0.6}]
    rect metal5 [expr {$x + $sign * ($half - 0.1)}] [expr {$tab_y - 0.4}] [expr {$trunk + $sign * 0.15}] [expr {$tab_y + 0.4}]
    square via4 $trunk $tab_y $::via

    set link [expr {$::axis + [dict get $::net_x $input]}]
    set island [expr {$::axis + $sign * $::island_x}]
    rect metal6 [expr {$island - 0.82}] $y [expr {$island + 0.82}] [expr {$island_y + 0.82}]
    foreach {layer side} [list via5 0.62 metal5 0.62 via4 $::via metal4 0.38 via3 $::via] {
        square $layer $island $island_y $side
    }
    rect metal3 [expr {$link - $sign * 0.19}] [expr {$island_y - 0.19}] [expr {$island + $sign * 0.19}] [expr {$island_y + 0.19}]
    square via2 $link $island_y $::via
    return [expr {$y - $half}]
}

# ---------------------------------------------------------------------------
# sense core
# ---------------------------------------------------------------------------
set sizes [dict create {*}[concat {*}[lmap {name width length} $sizes {list $name [list $width $length]}]]]
foreach table {cells track_y channel_base row_y row_span vertical_x net_x} {set $table {}}

cellname create sense_core
load sense_core
box values 0 0 0 0
units microns

set core_height [floorplan]

foreach name $stack {
    if {[dict exists $rows $name]} {draw_row $name}
}

# trunks and rails
foreach {net layer x width} $verticals {
    dict lappend vertical_x $net $x
    if {![dict exists $net_x $net]} {dict set net_x $net $x}
    rect $layer [expr {$axis + $x - $width / 2.0}] 0 [expr {$axis + $x + $width / 2.0}] $core_height
}

# tracks, in table order, with a via3 wherever a trunk or rail of their net
# crosses them
foreach name $stack {
    if {![dict exists $channels $name]} continue
    foreach {net layer offset span} [dict get $channels $name] {
        if {$net eq "-"} continue
        set y [on_grid [expr {[dict get $channel_base $name] + $offset}]]
        lassign [expr {$span eq "full" ? "-$axis $axis" : ([llength $span] == 2 ? $span : "-$span $span")}] left right
        rect $layer [expr {$axis + $left}] [expr {$y - $wire / 2.0}] [expr {$axis + $right}] [expr {$y + $wire / 2.0}]
        foreach x [expr {[dict exists $vertical_x $net] ? [dict get $vertical_x $net] : {}}] {
            if {$x - $via_end >= $left && $x + $via_end <= $right} {
                square via3 [expr {$axis + $x}] $y $via
            }
        }
    }
}

# links between the pair channels
foreach {net layer x met} $links {
    dict set net_x $net $x
    set ys [lmap channel $met {track $channel $net}]
    vwire $layer [expr {$axis + $x}] [expr {[tcl::mathfunc::min {*}$ys] - $via_end}] [expr {[tcl::mathfunc::max {*}$ys] + $via_end}]
    foreach y $ys {
        square via2 [expr {$axis + $x}] $y $via
    }
}

# coupling capacitors over the inverters, true on the left
set island_y [on_grid [dict get $channel_base pair_p]]
set cap_bottom [capacitor -1 bl xt $island_y]
capacitor 1 blb xc $island_y
if {$cap_bottom < [lindex [dict get $row_span switch_n] 1]} {
    error "coupling capacitors reach over the n switches"
}

# wells: the p inverters and switches, and the latch PMOS
rect nwell 0 [expr {[lindex [dict get $row_span inverter_p] 0] - 0.4}] $core_width $core_height
rect nwell 0 [expr {[lindex [dict get $row_span latch_p] 0] - 0.4}] $core_width [expr {[lindex [dict get $row_span latch_p] 1] + 0.4}]

# ---------------------------------------------------------------------------
# ports, in the schematic's order, and probe labels
# ---------------------------------------------------------------------------
foreach {text layer where net} {
    bl           metal4  trunk       bl       blb          metal4  trunk       blb
    eq           metal3  eq_sd       eq       eq_b         metal3  eq_sd       eq_b
    vblp         metal3  bit_lo      vblp     trim         metal3  control_n   trim
    trim_b       metal3  control_p   trim_b   sense        metal3  control_n   sense
    sense_b      metal3  control_p   sense_b  set          metal3  latch_sd    set
    lat_en       metal3  set_sd      lat_en   lat_en_b     metal3  bit_lo      lat_en_b
    vdd          metal3  control_p   vdd      vss          metal3  control_n   vss
    xsa/xt       metal3  pair_p      xt       xsa/xc       metal3  pair_p      xc
    xsa/yt       metal3  control_p   yt       xsa/yc       metal3  control_p   yc
    xsa/foot     metal3  set_sd      foot     xlat/sink    metal3  latch_sd    sink
    xlat/source  metal3  latch_sd    source
} {
    if {$where eq "trunk"} {
        set x [expr {$axis + [dict get $net_x $net]}]
        set y [expr {$core_height - 0.3}]
    } else {
        set x [expr {[string match */* $text] ? $axis - 0.3 : 0.3}]
        set y [track $where $net]
    }
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $text c $layer
    if {![string match */* $text]} {
        select area label
        port make
        select clear
    }
}

box values 0 0 ${core_width}um ${core_height}um
units internal
property FIXED_BBOX [box values]
units microns
puts "sense_core: $core_width um x $core_height um"

gds write sense_core.gds
quit -noprompt
