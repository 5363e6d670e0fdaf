# ---------------------------------------------------------------------------
# sense_core.tcl      Magic layout of the sense core
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# device sizes (um)
# ---------------------------------------------------------------------------
# Pairs are drawn as two units of half width each (ABBA), so their widths
# must be multiples of 0.01 um.
set sizes {
    eq_short     {16.0   0.13}
    eq_pre       { 2.0   0.13}
    eq_dummy     { 9.0   0.13}
    inv_n        { 0.4   0.3 }
    inv_p        { 0.8   0.3 }
    trim_n       { 2.0   0.13}
    trim_p       { 2.0   0.13}
    cross_n      { 1.0   0.13}
    cross_p      { 1.0   0.13}
    set          { 1.0   0.3 }
    set_foot     { 2.0   0.13}
    coupling     { 4.75  4.75}
    latch_n      { 2.0   0.3 }
    latch_p      { 3.0   0.3 }
    latch_foot   { 4.0   0.13}
    latch_head   { 8.0   0.13}
}

# ---------------------------------------------------------------------------
# floorplan (um)
# ---------------------------------------------------------------------------
set core_width     14.9
set finger_max     8.0
set device_gap     0.35
set split_gap      0.65
set source_jog     0.45
set track_pitch    0.5
set pair_space     0.5
set wire           0.26
set via            0.2
set row_margin     0.45
set edge_margin    0.5
set tap_side       0.6

# The generator's gate contact sits too close to the drain and source vias
# of narrow short devices (Metal1 and Metal2 space), so it is moved out.
set gate_to_contact 0.42

# inner nets, labelled in the top cell for probes
set inner_labels {
    xt      xsa/xt
    xc      xsa/xc
    yt      xsa/yt
    yc      xsa/yc
    foot    xsa/foot
    sink    xlat/sink
    source  xlat/source
}

set pair_nets {xt xc yt yc}

set ports {bl blb eq eq_b vblp trim trim_b sense sense_b set lat_en lat_en_b vdd vss}

# ---------------------------------------------------------------------------
# helpers
# ---------------------------------------------------------------------------
proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc square {layer x y side} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc size_of {name} {
    return [dict get $::sizes $name]
}

# Split a width into the fewest equal fingers of at most finger_max that
# stay on the 5 nm grid.
proc fingers {width} {
    set count [expr {int(ceil($width / $::finger_max - 1e-9))}]
    while {abs(round($width * 200.0) % $count) != 0} {
        incr count
    }
    return [lrepeat $count [expr {$width / $count}]]
}

# ---------------------------------------------------------------------------
# device generator cells
# ---------------------------------------------------------------------------
# One generator cell for each distinct size and gate side, with its box and
# the centres of its D, S and G contacts in its own coordinates.
proc device_cell {kind width length {flip 0}} {
    set key "$kind $width $length $flip"
    if {[dict exists $::device_cells $key]} {
        return [dict get $::device_cells $key]
    }
    set generator [dict get {n sg13g2::sg13_lv_nmos p sg13g2::sg13_lv_pmos} $kind]
    set name [magic::gencell_makecell $generator w $width l $length nf 1 \
        topc $flip botc [expr {!$flip}] gate_to_polycont $::gate_to_contact]
    pushstack $name
    box values 0 0 0 0
    select top cell
    set cell [dict create name $name box [box values]]
    foreach terminal {D S G} {
        findlabel $terminal
        lassign [box values] x y
        dict set cell $terminal [list $x $y]
    }
    select clear
    popstack
    dict set ::device_cells $key $cell
    return $cell
}

# ---------------------------------------------------------------------------
# rows
# ---------------------------------------------------------------------------
# A unit is one finger {kind width length drain gate source} or a body tap
# {tap kind net}. A row is drawn left to right, centred in the core.
proc device_units {kind size drain gate source} {
    lassign [size_of $size] width length
    set units {}
    foreach finger [fingers $width] {
        lappend units [list $kind $finger $length $drain $gate $source]
    }
    return $units
}

proc row {name kind units} {
    set body [dict get {n vss p vdd} $kind]
    set units [list [list tap $kind $body] {*}$units [list tap $kind $body]]
    lappend ::rows [dict create name $name kind $kind units $units \
        flip [expr {$name in $::flipped_rows}] split [expr {$name in $::split_rows}]]
}

proc flipped {index} {
    return [dict get [lindex $::rows $index] flip]
}

# Sides of the D, S and G stubs. In a split row the source leaves on the
# gate side, so that a switch's two ends never run side by side.
proc sides {index} {
    lassign [expr {[flipped $index] ? {down up} : {up down}}] contacts gates
    set source [expr {[dict get [lindex $::rows $index] split] ? $gates : $contacts}]
    return [list $contacts $source $gates]
}

proc gap_of {index} {
    return [expr {[dict get [lindex $::rows $index] split] ? $::split_gap : $::device_gap}]
}

# Common-centroid pair: A B B A between dummies, the row's other device split
# over both ends.
proc pair {name kind size a b {outer {}}} {
    lassign [size_of $size] width length
    set half [expr {$width / 2.0}]
    set rail [dict get {n vss p vdd} $kind]
    set unit_a [list $kind $half $length {*}$a]
    set unit_b [list $kind $half $length {*}$b]
    set dummy  [list $kind $half $length $rail $rail $rail]
    set left {}
    set right {}
    if {$outer ne ""} {
        lassign $outer outer_size drain gate source
        lassign [size_of $outer_size] outer_width outer_length
        foreach finger [fingers [expr {$outer_width / 2.0}]] {
            lappend left  [list $kind $finger $outer_length $drain $gate $source]
            lappend right [list $kind $finger $outer_length $drain $gate $source]
        }
    }
    row $name $kind [list {*}$left $dummy $unit_a $unit_b $unit_b $unit_a $dummy {*}$right]
}

proc unit_extent {unit {flip 0}} {
    if {[lindex $unit 0] eq "tap"} {
        set half [expr {$::tap_side / 2.0}]
        return [list [expr {-$half}] $half [expr {-$half}] $half]
    }
    lassign $unit kind width length
    set cell [device_cell $kind $width $length $flip]
    lassign [dict get $cell box] x1 y1 x2 y2
    lassign [dict get $cell D] dx dy
    lassign [dict get $cell S] sx
    return [list [expr {$dx - 0.15}] [expr {$sx + 0.15}] [expr {$y1 - $dy}] [expr {$y2 - $dy}]]
}

# ---------------------------------------------------------------------------
# placement
# ---------------------------------------------------------------------------
proc place_row {index centre} {
    set row [lindex $::rows $index]
    set flip [flipped $index]
    set gap [gap_of $index]
    set length [expr {-$gap}]
    foreach unit [dict get $row units] {
        lassign [unit_extent $unit $flip] x1 x2
        set length [expr {$length + $x2 - $x1 + $gap}]
    }
    if {$length > $::core_width - 2 * $::edge_margin} {
        error "row [dict get $row name] is $length um long"
    }
    set cursor [expr {($::core_width - $length) / 2.0}]
    foreach unit [dict get $row units] {
        lassign [unit_extent $unit $flip] x1 x2
        if {[lindex $unit 0] eq "tap"} {
            draw_tap [expr {$cursor - $x1}] $centre {*}[lrange $unit 1 2] $index
        } else {
            draw_device [expr {$cursor - $x1}] $centre $unit $index
        }
        set cursor [expr {$cursor + $x2 - $x1 + $gap}]
    }
    if {[dict get $row kind] eq "p"} {
        lassign [dict get $::row_extents $index] bottom top
        set start [expr {($::core_width - $length) / 2.0 - 0.4}]
        rect nwell $start [expr {$bottom - 0.1}] [expr {$start + $length + 0.8}] [expr {$top + 0.1}]
    }
}

proc draw_device {x centre unit row} {
    lassign $unit kind width length drain gate source
    set flip [flipped $row]
    set cell [device_cell $kind $width $length $flip]
    lassign [dict get $cell D] dx dy
    set origin_y [expr {$centre - $dy}]
    box values 0 0 0 0
    getcell [dict get $cell name] child 0 0 parent [snap $x]um [snap $origin_y]um
    lassign [sides $row] drain_side source_side gate_side
    foreach {terminal net side} [list D $drain $drain_side S $source $source_side G $gate $gate_side] {
        lassign [dict get $cell $terminal] tx ty
        set tx [expr {$x + $tx}]
        set ty [expr {$origin_y + $ty}]

        # source stub moved clear of the gate contact
        if {$terminal eq "S" && $source_side eq $gate_side} {
            set half_wire [expr {$::wire / 2.0}]
            rect metal2 [expr {$tx - 0.1}] [expr {$ty - $half_wire}] \
                [expr {$tx + $::source_jog + $half_wire}] [expr {$ty + $half_wire}]
            set tx [expr {$tx + $::source_jog}]
        }
        terminal $net $tx $ty $side $row
    }

    # Metal1 minimum area on the contacts of narrow devices, away from the gate contact
    lassign [expr {$flip ? {0.27 0.13} : {0.13 0.27}}] below above
    foreach terminal {D S} {
        lassign [dict get $cell $terminal] tx ty
        set cx [expr {$x + $tx}]
        set cy [expr {$origin_y + $ty}]
        rect metal1 [expr {$cx - 0.13}] [expr {$cy - $below}] [expr {$cx + 0.13}] [expr {$cy + $above}]
    }
}

proc draw_tap {x y kind net row} {
    lassign [dict get {n {psd psc} p {nsd nsc}} $kind] diffusion contact
    square $diffusion $x $y $::tap_side
    square $contact   $x $y 0.16
    square metal1     $x $y 0.4
    square via1       $x $y $::via
    rect metal2 [expr {$x - $::wire / 2.0}] [expr {$y - 0.15}] [expr {$x + $::wire / 2.0}] [expr {$y + 0.15}]
    terminal $net $x $y [expr {[flipped $row] ? "down" : "up"}] $row
}

proc terminal {net x y side row} {
    set channel [expr {$side eq "up" ? $row + 1 : $row}]
    dict lappend ::terminals $net [list [snap $x] [snap $y] "$channel $side"]
}

# ---------------------------------------------------------------------------
# channels
# ---------------------------------------------------------------------------
# The inputs take the outer tracks of a channel and the outputs the inner
# ones, with the other nets between them, because an input beside its own
# output is multiplied by the inverter gain. In a channel with only inputs
# or only outputs the other nets go between the two halves instead.
proc track_order {nets} {
    set nets [lsort -unique $nets]
    set middle [lsearch -all -inline -not -regexp $nets {^(bl|blb|xt|xc|yt|yc)$}]
    set inputs  [expr {"xt" in $nets || "xc" in $nets}]
    set outputs [expr {"yt" in $nets || "yc" in $nets}]
    if {$inputs && $outputs} {
        set order [list bl xt xc {*}$middle yt yc blb]
    } elseif {$outputs} {
        set order [list bl yt {*}$middle yc blb]
    } else {
        set order [list bl xt {*}$middle xc blb]
    }
    return [lmap net $order {expr {$net in $nets ? $net : [continue]}}]
}

# Channel k lies under row k. It holds one metal3 track for each net with a
# stub up from row k-1, then one for each net with a stub down from row k.
# A net on both sides gets two tracks, so that no stub from below crosses
# one from above.
proc channel_nets {} {
    set count [llength $::rows]
    set channels [lrepeat [expr {$count + 1}] {}]
    for {set index 0} {$index < $count} {incr index} {
        set up {}
        set down {}
        lassign [sides $index] drain_side source_side gate_side
        foreach unit [dict get [lindex $::rows $index] units] {
            if {[lindex $unit 0] eq "tap"} {
                lappend $drain_side [lindex $unit 2]
            } else {
                lassign $unit kind width length drain gate source
                foreach {net side} [list $drain $drain_side $source $source_side $gate $gate_side] {
                    lappend $side $net
                }
            }
        }
        lset channels $index [list {*}[lindex $channels $index] down [lreverse [track_order $down]]]
        lset channels [expr {$index + 1}] [list up [track_order $up]]
    }
    return $channels
}

# A pair net is spaced one more pitch from any other net in its channel.
proc floorplan {} {
    set channels [channel_nets]
    set y $::edge_margin
    set count [llength $::rows]
    for {set index 0} {$index <= $count} {incr index} {
        if {$index > 0} {
            set y [expr {$y + $::row_margin}]
        }
        set previous {}
        foreach {side nets} [lindex $channels $index] {
            foreach net $nets {
                if {$previous ne "" && ($net in $::pair_nets || $previous in $::pair_nets)} {
                    set y [expr {$y + $::pair_space}]
                }
                dict set ::tracks "$index $side" $net [snap $y]
                set y [expr {$y + $::track_pitch}]
                set previous $net
            }
        }
        if {$index == $count} {
            break
        }
        set bottom 0
        set top 0
        foreach unit [dict get [lindex $::rows $index] units] {
            lassign [unit_extent $unit [flipped $index]] x1 x2 y1 y2
            set bottom [expr {min($bottom, $y1)}]
            set top    [expr {max($top, $y2)}]
        }
        set centre [snap [expr {$y - $::track_pitch + $::row_margin - $bottom}]]
        dict set ::row_extents $index [list [expr {$centre + $bottom}] [expr {$centre + $top}]]
        dict set ::row_centres $index $centre
        set y [expr {$centre + $top}]
    }
    return [expr {$y - $::track_pitch + $::edge_margin}]
}

# ---------------------------------------------------------------------------
# routing
# ---------------------------------------------------------------------------
# Every terminal has a metal2 stub to its net's track in its channel. A net
# with tracks in more than one channel, or on a capacitor, gets a metal4
# trunk across them.
proc route {net} {
    set half_wire [expr {$::wire / 2.0}]
    set spans {}
    foreach item [dict get $::terminals $net] {
        lassign $item x y channel
        set track [dict get $::tracks $channel $net]
        set end [expr {$track > $y ? $track + 0.15 : $track - 0.15}]
        rect metal2 [expr {$x - $half_wire}] [expr {min($y, $end)}] [expr {$x + $half_wire}] [expr {max($y, $end)}]
        square via2 $x $track $::via
        dict lappend spans $channel $x
    }

    set points {}
    if {[dict exists $::cap_points $net]} {
        set points [dict get $::cap_points $net]
    }
    set columns {}
    if {[dict size $spans] > 1 || [llength $points] > 0} {
        set columns [dict get $::trunks $net]
    }

    dict for {channel xs} $spans {
        set track [dict get $::tracks $channel $net]
        foreach column $columns {
            lappend xs $column
            square via3 $column $track $::via
        }
        if {[llength $columns] > 0} {
            lappend points $track
        }
        set left  [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        rect metal3 $left [expr {$track - $half_wire}] $right [expr {$track + $half_wire}]
        dict set ::label_points $net [list [expr {$left + 0.12}] $track]
    }

    foreach column $columns {
        set low  [expr {[tcl::mathfunc::min {*}$points] - 0.2}]
        set high [expr {[tcl::mathfunc::max {*}$points] + 0.2}]
        rect metal4 [expr {$column - $half_wire}] $low [expr {$column + $half_wire}] $high
    }
}

# ---------------------------------------------------------------------------
# coupling capacitors
# ---------------------------------------------------------------------------
# The top plate (TopMetal1) reaches the inverter input through a Metal5
# island beside the bottom plate, and the bottom plate (Metal5) reaches its
# bitline through a tab. Both land on their trunks by Via4.
proc capacitor {centre_x centre_y top bottom} {
    lassign [size_of coupling] width length
    set name [magic::gencell_makecell sg13g2::cap_cmim w $width l $length]
    box values 0 0 0 0
    getcell $name child 0 0 parent [snap $centre_x]um [snap $centre_y]um

    set plate_right [expr {$centre_x + $width / 2.0 + 0.6}]
    set plate_half  [expr {$length / 2.0}]
    set top_x    [dict get $::trunks $top]
    set bottom_x [dict get $::trunks $bottom]

    set island_y [expr {$centre_y + $plate_half - 1.2}]
    rect metal6 [expr {$centre_x}] [expr {$island_y - 0.82}] [expr {$top_x + 0.82}] [expr {$island_y + 0.82}]
    rect metal5 [expr {$top_x - 0.5}] [expr {$island_y - 0.85}] [expr {$top_x + 0.5}] [expr {$island_y + 0.45}]
    square via5 $top_x $island_y 0.62
    square via4 $top_x [expr {$island_y - 0.6}] $::via
    dict lappend ::cap_points $top [expr {$island_y - 0.6}]

    set tab_y [expr {$centre_y - $plate_half + 0.6}]
    rect metal5 [expr {$plate_right - 0.1}] [expr {$tab_y - 0.4}] [expr {$bottom_x + 0.4}] [expr {$tab_y + 0.4}]
    square via4 $bottom_x $tab_y $::via
    dict lappend ::cap_points $bottom $tab_y
}

# ---------------------------------------------------------------------------
# sense core
# ---------------------------------------------------------------------------
set rows {}
set flipped_rows {inverter_n switch_p set_pair}   ;# gate contact on top
set split_rows   {switch_n switch_p}              ;# source stub on the gate side
set device_cells [dict create]
set terminals [dict create]
set tracks [dict create]
set row_extents [dict create]
set row_centres [dict create]
set cap_points [dict create]
set label_points [dict create]

cellname create sense_core
load sense_core
box values 0 0 0 0
units microns

# rows, bottom to top
row  equalizer n [list \
    {*}[device_units n eq_dummy bl  eq_b bl] \
    {*}[device_units n eq_pre   bl  eq   vblp] \
    {*}[device_units n eq_short bl  eq   blb] \
    {*}[device_units n eq_pre   blb eq   vblp] \
    {*}[device_units n eq_dummy blb eq_b blb]]
pair latch_n n latch_n {bl blb sink} {blb bl sink} {latch_foot sink lat_en vss}
pair latch_p p latch_p {bl blb source} {blb bl source} {latch_head source lat_en_b vdd}
row  switch_n n [list \
    {*}[device_units n trim_n  yt trim  xt] \
    {*}[device_units n cross_n yt sense xc] \
    {*}[device_units n cross_n yc sense xt] \
    {*}[device_units n trim_n  yc trim  xc]]
pair inverter_n n inv_n {yt xt vss} {yc xc vss}
pair inverter_p p inv_p {yt xt vdd} {yc xc vdd}
row  switch_p p [list \
    {*}[device_units p trim_p  yt trim_b  xt] \
    {*}[device_units p cross_p yt sense_b xc] \
    {*}[device_units p cross_p yc sense_b xt] \
    {*}[device_units p trim_p  yc trim_b  xc]]
pair set_pair n set {bl yt foot} {blb yc foot} {set_foot foot set vss}

set core_height [floorplan]

# trunk columns
# Only nets with tracks in more than one channel, or on a plate, have one.
# The pair's trunks lie outside the pair rows, so that none runs over a stub
# of another pair net. Inputs and bitlines are on the right, where the
# plates reach, and outputs on the left.
set trunks {
    vss       0.6          vdd       1.2          yt        2.0
    yc        3.8          bl       10.2          xt       11.4
    xc       12.6          blb      13.8
}

for {set index 0} {$index < [llength $rows]} {incr index} {
    place_row $index [dict get $row_centres $index]
}

# capacitors over the pair, true half below
set cap_x [expr {0.4 + [lindex [size_of coupling] 0] / 2.0 + 0.6}]
set cap_pitch [expr {[lindex [size_of coupling] 1] + 1.2 + 0.6}]
set cap_y [expr {[lindex [dict get $row_extents 3] 0] + $cap_pitch / 2.0}]
capacitor $cap_x $cap_y xt bl
capacitor $cap_x [expr {$cap_y + $cap_pitch}] xc blb

foreach net [dict keys $terminals] {
    route $net
}

# ports and probe labels
foreach net $ports {
    lassign [dict get $label_points $net] x y
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $net c metal3
    select area label
    port make
    select clear
}
foreach {net text} $inner_labels {
    lassign [dict get $label_points $net] x y
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $text c metal3
}

set top_of_caps [expr {$cap_y + 1.5 * $cap_pitch}]
set core_height [snap [expr {max($core_height, $top_of_caps)}]]
box values 0 0 ${core_width}um ${core_height}um
units internal
property FIXED_BBOX [box values]
units microns
puts "sense_core: $core_width um x $core_height um"

gds write sense_core.gds
quit -noprompt
