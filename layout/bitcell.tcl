# ---------------------------------------------------------------------------
# bitcell.tcl      Magic layout of the 1T1C cell
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# cell frame (um)
# ---------------------------------------------------------------------------
# Cells abut by translation. Across the column the strap side of one cell
# meets the plate side of the next, because two straps face to face would
# touch at the boundary. A cell of the other half is the same cell mirrored
# about its middle row, which puts its gate on the spare track.
set cell_width     9.2     ;# MIM, MIM.c, M5.b, TV1.c, TopVia1, TV1.d, then MIM.e to the next MIM
set cell_height    7.45    ;# MIM and MIM.b, plates shared along the column

# store
set mim_side       6.85    ;# Cs near 70 fF
set mim_left       0.6     ;# MIM.c inside the cell
set mim_bottom     0.3     ;# half of MIM.b
set contact_inset  0.6     ;# twice this and MIM.b exceed TM1.b
set contact_cover  -50     ;# east half, TM1.b clear of the west neighbour's strap

# access device under the MIM, source level with the storage node stack
set access_w       0.5
set access_l       0.5
set access_x       6.5
set access_y       2.095

# storage node stack
set stack_x        8.57
set stack_y        2.0
set island_side    0.62
set pad_side       0.4
set via_side       0.2
set jog_width      0.26

# substrate tap
set tap_x          1.0
set tap_y          3.725
set tap_side       0.6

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

# the spare track is kept clear for the strip, not drawn
proc track {net layer axis centre width from to} {
    if {$net eq "spare"} {
        return
    }
    set half [expr {$width / 2.0}]
    if {$axis eq "vertical"} {
        rect $layer [expr {$centre - $half}] $from [expr {$centre + $half}] $to
    } else {
        rect $layer $from [expr {$centre - $half}] $to [expr {$centre + $half}]
    }
}

proc port_label {net layer x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $net c $layer
    select area label
    port make
    select clear
}

# ---------------------------------------------------------------------------
# bitcell
# ---------------------------------------------------------------------------
cellname create bitcell
load bitcell
box values 0 0 0 0
units microns

# access device
# The gate contact is on Metal1 alone, because a Metal2 pad there would sit
# within rule M2.b of the bitline.
set access [magic::gencell_makecell sg13g2::sg13_hv_nmos w $access_w l $access_l nf 1 \
    topc 1 botc 0 viagate 0]
box values 0 0 0 0
getcell $access child 0 0 parent ${access_x}um ${access_y}um
set drain_x  [expr {$access_x - 0.44}]
set source_x [expr {$access_x + 0.44}]
set gate_y   [expr {$access_y + 0.375}]

# store
# The top plate contact covers the east half of the MIM and stays 0.6 um
# inside it, so that TopMetal1 keeps rule TM1.b to the west neighbour's strap
# and to the cells above and below.
set store [magic::gencell_makecell sg13g2::cap_cmim w $mim_side l $mim_side \
    cap_surround $contact_inset ccov $contact_cover doports 0]
set mim_x [expr {$mim_left + $mim_side / 2.0}]
set mim_y [expr {$mim_bottom + $mim_side / 2.0}]
box values 0 0 0 0
getcell $store child 0 0 parent ${mim_x}um ${mim_y}um

# ---------------------------------------------------------------------------
# tracks, drawn in this order
# ---------------------------------------------------------------------------
set plate_from [expr {$mim_bottom - 0.6}]
set plate_to   [expr {$mim_bottom + $mim_side + 0.6}]

#     net    layer   axis        centre  width  from         to
track vss    metal5  vertical    4.025   8.05   $plate_from  $plate_to     ;# MIM.c each side, 0.3 um into the next plate
track bl     metal2  vertical    6.06    0.30   0            $cell_height  ;# the bitline wire estimate's width
track wl     metal1  horizontal  2.47    0.21   0            $cell_width   ;# gate contact row, M1.b to the drain and source pads
track spare  metal1  horizontal  4.98    0.21   0            $cell_width   ;# other half's wordline, wl mirrored about the middle row
track sn     metal6  horizontal  2.00    1.64   6.0          $cell_width   ;# TM1.a, ends TV1.d past the island's TopVia1

if {abs(6.06 - $drain_x) > 1e-6 || abs(2.47 - $gate_y) > 1e-6 || abs(2.0 - $stack_y) > 1e-6
        || abs(4.98 + 2.47 - $cell_height) > 1e-6} {
    error "track table does not meet the device and stack"
}

# ---------------------------------------------------------------------------
# storage node stack
# ---------------------------------------------------------------------------
# Source pad to the stack on Metal2, then Via2 to Via4 and TopVia1 on one
# island of Metal5. The island is 0.62 um square (TV1.c) and lies rule M5.b
# east of the plate. Its run along the plate stays under 1 um, so M5.e does
# not apply.
rect metal2 $source_x [expr {$stack_y - $jog_width / 2.0}] \
    [expr {$stack_x + $pad_side / 2.0}] [expr {$stack_y + $jog_width / 2.0}]
square metal2 $stack_x $stack_y $pad_side
square via2   $stack_x $stack_y $via_side
square metal3 $stack_x $stack_y $pad_side
square via3   $stack_x $stack_y $via_side
square metal4 $stack_x $stack_y $pad_side
square via4   $stack_x $stack_y $via_side
square metal5 $stack_x $stack_y $island_side
square via5   $stack_x $stack_y $island_side

# ---------------------------------------------------------------------------
# substrate tap
# ---------------------------------------------------------------------------
square psd    $tap_x $tap_y $tap_side
square psc    $tap_x $tap_y 0.16
square metal1 $tap_x $tap_y $pad_side
square via1   $tap_x $tap_y $via_side
square metal2 $tap_x $tap_y $pad_side
square via2   $tap_x $tap_y $via_side
square metal3 $tap_x $tap_y $pad_side
square via3   $tap_x $tap_y $via_side
square metal4 $tap_x $tap_y $pad_side
square via4   $tap_x $tap_y $via_side

# ---------------------------------------------------------------------------
# labels
# ---------------------------------------------------------------------------
port_label bl  metal2 $drain_x 0.2
port_label wl  metal1 0.2 $gate_y
port_label vss metal5 0.3 [expr {$cell_height / 2.0}]
box values 7.5um [snap $stack_y]um 7.5um [snap $stack_y]um
label sn c metal6

box values 0 0 ${cell_width}um ${cell_height}um
units internal
property FIXED_BBOX [box values]
units microns
puts "bitcell: $cell_width um x $cell_height um"

gds write bitcell.gds
quit -noprompt
