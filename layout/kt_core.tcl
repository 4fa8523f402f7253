# kavel-therm analog core layout

set gds_dir build/layout
set kit sky130::sky130_fd_pr__

# ---------------------------------------------------------------- drawing primitives

proc microns {value} {
    return [format %.3f $value]um
}

proc rect {layer x1 y1 x2 y2} {
    box values [microns [expr {min($x1, $x2)}]] [microns [expr {min($y1, $y2)}]] \
        [microns [expr {max($x1, $x2)}]] [microns [expr {max($y1, $y2)}]]
    paint $layer
}

# Draw a Manhattan path through the points, each segment extended by half the width.
proc wire {layer width args} {
    set half [expr {$width / 2.0}]
    for {set i 0} {$i + 3 < [llength $args]} {incr i 2} {
        lassign [lrange $args $i [expr {$i + 3}]] x1 y1 x2 y2
        if {$x1 != $x2 && $y1 != $y2} {
            error "wire on $layer from $x1 $y1 to $x2 $y2 is not straight"
        }
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Levels: 0 li, 1 metal1, 2 metal2, 3 metal3, 4 metal4.
proc via {x y from to} {
    set metal {li metal1 metal2 metal3 metal4}
    set cut {mcon via1 via2 via3}
    set cut_size {0.17 0.26 0.28 0.32}
    set pad_below {0.17 0.32 0.37 0.38}
    set pad_above {0.29 0.32 0.37 0.38}
    # pads that meet no wire still need each layer's minimum area
    set least {0.24 0.29 0.26 0.49 0.49}
    for {set level $from} {$level < $to} {incr level} {
        square [lindex $metal $level] $x $y [lindex $pad_below $level]
        square [lindex $metal [expr {$level + 1}]] $x $y [lindex $pad_above $level]
        square [lindex $cut $level] $x $y [lindex $cut_size $level]
    }
    for {set level [expr {$from + 1}]} {$level < $to} {incr level} {
        square [lindex $metal $level] $x $y [lindex $least $level]
    }
}

# ---------------------------------------------------------------- devices

# Place a generated device with its origin at (x, y); stop when the drawn sizes differ.
proc device {name type w l x y} {
    global kit devices
    box values [microns $x] [microns $y] [microns $x] [microns $y]
    if {[string match cap_* $type]} {
        set asked [list w $w l $l]
    } else {
        set asked [list w $w l $l nf 1]
    }
    magic::gencell $kit$type $name {*}$asked
    set def [instance list celldef $name]
    if {$def eq ""} {
        error "$name: the generator drew no cell for $type"
    }
    set drawn [cellname list property $def parameters]
    foreach {key value} $asked {
        if {![dict exists $drawn $key] || abs([dict get $drawn $key] - $value) > 1e-6} {
            error "$name: asked $type $key $value, the generator drew [dict get $drawn $key]"
        }
    }
    lassign [cellname list property $def FIXED_BBOX] fx fy
    select cell $name
    lassign [box values] bx by
    move to [microns [expr {$bx + $fx}]] [microns [expr {$by + $fy}]]
    select clear
    dict set devices $name [dict create type $type w $w l $l x $x y $y]
}

# Terminal and ring positions of a placed MOS device.
proc spot {name where} {
    global devices
    dict with devices $name {}
    set pmos [string match pfet* $type]
    set gate [expr {$w / 2.0 + ($pmos ? 0.32 : 0.275)}]
    set ring_y [expr {$w / 2.0 + ($pmos ? 0.83 : 0.785)}]
    set ring_x [expr {$l / 2.0 + 0.715}]
    set side [expr {$l / 2.0 + 0.145}]
    switch $where {
        left   {return [list [expr {$x - $side}] $y]}
        right  {return [list [expr {$x + $side}] $y]}
        top    {return [list $x [expr {$y + $gate}]]}
        bottom {return [list $x [expr {$y - $gate}]]}
        ring_top    {return [list $x [expr {$y + $ring_y}]]}
        ring_bottom {return [list $x [expr {$y - $ring_y}]]}
        ring_left   {return [list [expr {$x - $ring_x}] $y]}
        ring_right  {return [list [expr {$x + $ring_x}] $y]}
        default {error "no spot $where on $name"}
    }
}

# Areas of a placed MIM: capm, the metal3 bottom plate, the metal4 top plate and the metal4
# strip on the bottom plate's contacts, each as x1 y1 x2 y2.
proc plate {name what} {
    global devices
    dict with devices $name {}
    set half_w [expr {$w / 2.0}]
    set half_l [expr {$l / 2.0}]
    switch $what {
        capm   {set area [list [expr {-$half_w - 0.73}] -$half_l [expr {$half_w - 0.73}] $half_l]}
        bottom {set area [list [expr {-$half_w - 0.93}] [expr {-$half_l - 0.2}] \
                    [expr {$half_w + 0.93}] [expr {$half_l + 0.2}]]}
        top    {set area [list [expr {-$half_w - 0.535}] [expr {-$half_l + 0.195}] \
                    [expr {$half_w - 0.925}] [expr {$half_l - 0.195}]]}
        strip  {set area [list [expr {$half_w + 0.43}] [expr {-$half_l - 0.14}] \
                    [expr {$half_w + 0.91}] [expr {$half_l + 0.14}]]}
        default {error "no plate $what on $name"}
    }
    lassign $area x1 y1 x2 y2
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

proc spot_x {name where} {return [lindex [spot $name $where] 0]}
proc spot_y {name where} {return [lindex [spot $name $where] 1]}

# Tie a source or drain to the device's own tap ring (its body net).
proc tie {name side} {
    lassign [spot $name $side] x y
    lassign [spot $name ring_$side] ring_x
    set inner [expr {$ring_x < $x ? $x + 0.115 : $x - 0.115}]
    rect metal1 [expr {$ring_x < $x ? $ring_x - 0.145 : $ring_x + 0.145}] [expr {$y - 0.145}] \
        $inner [expr {$y + 0.145}]
    via $ring_x $y 0 1
}

# A metal1 rail along the top or bottom row of the rings of the listed devices; lookup gives
# their terminal spots (spot, or ptat_spot for turned devices).
proc rail_on {lookup row args} {
    set xs {}
    foreach name $args {
        lassign [$lookup $name ring_$row] x y
        lappend xs [lindex [$lookup $name ring_left] 0] [lindex [$lookup $name ring_right] 0]
        via $x $y 0 1
    }
    set xs [lsort -real $xs]
    rect metal1 [lindex $xs 0] [expr {$y - 0.145}] [lindex $xs end] [expr {$y + 0.145}]
    return $y
}

proc rail {row args} {return [rail_on spot $row {*}$args]}

# Vias up from a terminal; a source or drain can move its via outwards on metal1.
proc up {name where {to 2} {shift 0}} {
    lassign [spot $name $where] x y
    if {$shift != 0} {
        set outer [expr {$where eq "left" ? $x - $shift : $x + $shift}]
        rect metal1 $x [expr {$y - 0.16}] $outer [expr {$y + 0.16}]
        set x $outer
    }
    via $x $y 1 $to
    return [list $x $y]
}

# ---------------------------------------------------------------- rows

# Place MOS devices left to right with their rings abutted; a number leaves a gap.
proc place_row {x y args} {
    foreach item $args {
        if {[llength $item] == 1} {
            set x [expr {$x + $item}]
            continue
        }
        lassign $item name type w l
        set half [expr {$l / 2.0 + 0.715}]
        set ring_y [expr {$w / 2.0 + ([string match pfet* $type] ? 0.83 : 0.785)}]
        device $name $type $w $l [expr {$x + $half}] [expr {$y + $ring_y}]
        set x [expr {$x + 2.0 * $half}]
    }
    return $x
}

proc half_height {name} {
    global devices
    dict with devices $name {}
    return [expr {$w / 2.0 + ([string match pfet* $type] ? 0.83 : 0.785)}]
}

proc gate_end {name side} {
    global devices
    dict with devices $name {}
    set reach [expr {$l / 2.0 - 0.02}]
    return [expr {$side eq "right" ? $x + $reach : $x - $reach}]
}

# Join the right terminal of one device to the left terminal of its neighbour.
proc bar {left right} {
    lassign [spot $left right] x1 y
    lassign [spot $right left] x2
    rect metal1 [expr {$x1 - 0.115}] [expr {$y - 0.145}] [expr {$x2 + 0.115}] [expr {$y + 0.145}]
}

# Join the gates of neighbours in a row, at the top or bottom contacts.
proc gate_bar {left right {where top}} {
    lassign [spot $left $where] - y
    rect metal1 [gate_end $left right] [expr {$y - 0.115}] [gate_end $right left] [expr {$y + 0.115}]
}

proc gate_bars {where args} {
    foreach left [lrange $args 0 end-1] right [lrange $args 1 end] {
        gate_bar $left $right $where
    }
}

# Join the top gate of a device to the bottom gate of the device above it.
proc gate_link {lower upper x} {
    wire metal1 0.23 $x [spot_y $lower top] $x [spot_y $upper bottom]
}

# Join a source or drain to the top gate of the same device.
proc diode {name side} {
    global devices
    dict with devices $name {}
    lassign [spot $name $side] sx sy
    lassign [spot $name top] - gy
    set inner [expr {$side eq "right" ? $x + $l / 2.0 - 0.3 : $x - $l / 2.0 + 0.3}]
    set outer [expr {$side eq "right" ? $sx + 0.115 : $sx - 0.115}]
    rect metal1 $inner [expr {$sy - 0.145}] $outer [expr {$gy + 0.115}]
}

# Join the same-side terminals of two devices stacked in a column, clear of their gates.
proc jumper {lower upper side} {
    global devices
    set l [dict get $devices $lower l]
    set x [dict get $devices $lower x]
    if {$side eq "right"} {
        set x1 [expr {$x + $l / 2.0 + 0.13}]
    } else {
        set x1 [expr {$x - $l / 2.0 - 0.41}]
    }
    rect metal1 $x1 [spot_y $lower $side] [expr {$x1 + 0.28}] [spot_y $upper $side]
}

# ---------------------------------------------------------------- labels

proc label_on {text layer x y {port 0}} {
    box values [microns [expr {$x - 0.07}]] [microns [expr {$y - 0.07}]] \
        [microns [expr {$x + 0.07}]] [microns [expr {$y + 0.07}]]
    label $text FreeSans 0.3um 0 0 0 c $layer
    if {$port} {
        select area label
        port make
        select clear
    }
}

proc pin {text layer x y} {
    label_on $text $layer $x $y 1
}

# Points inside a block that the top cell wires to, in the block's own coordinates.
proc mark {key x y} {
    global marks
    dict set marks $key [list $x $y]
}

proc new_cell {name} {
    global devices
    set devices {}
    load $name
    select top cell
    units microns
}

# ---------------------------------------------------------------- kt_lshift

# Columns from the left: the two inverters on VREG, the nwell gap, the latch halves, the
# output inverter and the dummy on Y. The nfet rings share a bottom row (VSS), the pfet rings a
# top row (VREG, then VDD).
proc draw_lshift {} {
    new_cell kt_lshift
    set bottom 0.0
    set top 5.6
    set columns {
        {XN1 0.42 1   XP1 pfet_01v8_lvt 0.42 4}
        {XN2 0.42 0.5 XP2 pfet_01v8_lvt 0.42 0.5}
        {XN3 1    0.5 XP3 pfet_01v8     0.42 4}
        {XN4 1    0.5 XP4 pfet_01v8     0.42 4}
        {XN5 0.42 0.5 XP5 pfet_01v8     0.84 0.5}
        {XN6 0.42 0.5 XP6 pfet_01v8     0.84 0.5}
    }
    set x 0.0
    set previous {}
    foreach column $columns {
        lassign $column nfet nfet_w nfet_l pfet pfet_type pfet_w pfet_l
        set sizes [list $nfet_w $nfet_l $pfet_type $pfet_w $pfet_l]
        if {$pfet eq "XP3"} {
            # separate the VREG and VDD n-wells
            set x [expr {$x + 1.8}]
        } elseif {$previous ne "" && $previous ne $sizes} {
            # rings abut only between equal devices
            set x [expr {$x + 0.5}]
        }
        set previous $sizes
        set width [expr {max($nfet_l, $pfet_l) + 1.43}]
        set center [expr {$x + $width / 2.0}]
        device $nfet nfet_01v8 $nfet_w $nfet_l $center [expr {$bottom + $nfet_w / 2.0 + 0.785}]
        device $pfet $pfet_type $pfet_w $pfet_l $center [expr {$top - $pfet_w / 2.0 - 0.83}]
        set x [expr {$x + $width}]
    }

    # sources and bodies
    foreach name {XN1 XN2 XN3 XN4 XN5 XN6 XP1 XP2 XP3 XP4 XP5 XP6} {
        tie $name left
    }
    tie XN6 right
    tie XP6 right
    set vss [rail bottom XN1 XN2 XN3 XN4 XN5 XN6]
    set vreg [rail top XP1 XP2]
    set vdd [rail top XP3 XP4 XP5 XP6]

    # inverter gates
    foreach {nfet pfet} {XN1 XP1 XN2 XP2 XN5 XP5 XN6 XP6} {
        lassign [spot $nfet top] gx gy
        wire metal1 0.23 $gx $gy $gx [spot_y $pfet bottom]
    }

    # A: INV1 drains, INV2 gate, XN3 gate
    set jog [expr {($bottom + $top) / 2.0 + 0.2}]
    lassign [up XN1 right] ax ay
    lassign [up XP1 right] px py
    lassign [spot XN2 top] gx
    wire metal2 0.16 $ax $ay $ax $jog $gx $jog
    wire metal2 0.16 $px $jog $px $py
    via $gx $jog 1 2
    lassign [up XN3 top 3] nx ny
    via $ax $ny 2 3
    wire metal3 0.4 $ax $ny $nx $ny

    # AB: INV2 drains, XN4 gate
    lassign [up XN2 right] bx by
    lassign [up XP2 right] bx2 by2
    lassign [up XN4 bottom 3] nx ny
    wire metal2 0.16 $bx $ny $bx $by2
    via $bx $ny 2 3
    wire metal3 0.4 $bx $ny $nx $ny

    # X and Y: latch drains, cross-coupled gates, output and dummy inputs
    set gate_row [spot_y XP3 top]
    foreach {nfet pfet other load track} [list \
        XN3 XP3 XP4 XP5 $gate_row \
        XN4 XP4 XP3 XP6 [expr {$top + 0.2}]] {
        lassign [up $nfet right 2 0.25] dx dy
        lassign [up $pfet right] ux uy
        wire metal2 0.16 $dx $dy $dx $jog $ux $jog $ux $track
        via $ux $track 2 3
        set xs [list $ux]
        foreach gate [list $other $load] {
            lassign [up $gate top] gx gy
            wire metal2 0.16 $gx $gy $gx $track
            via $gx $track 2 3
            lappend xs $gx
        }
        set xs [lsort -real $xs]
        wire metal3 0.4 [lindex $xs 0] $track [lindex $xs end] $track
    }

    # OSC
    lassign [up XN5 right] ox oy
    lassign [up XP5 right] ox2 oy2
    wire metal2 0.16 $ox $oy $ox $oy2

    # ports
    pin VREG metal1 [spot_x XP1 ring_top] $vreg
    pin VDD metal1 [spot_x XP4 ring_top] $vdd
    pin VSS metal1 [spot_x XN1 ring_bottom] $vss
    pin RO metal1 [spot_x XN1 top] $jog
    pin OSC metal2 $ox [expr {($oy + $oy2) / 2.0}]
    mark ls_vss [spot_x XN1 ring_left] $vss
    mark ls_vdd [expr {[spot_x XP3 ring_left] + 1.94}] $vdd
    mark ls_vreg [expr {[spot_x XP1 ring_right] + 0.25}] $vreg
    mark ls_osc $ox [expr {($oy + $oy2) / 2.0}]
    mark ls_ro [spot_x XN1 top] $jog
}

# ---------------------------------------------------------------- kt_rail

# The diode pair along the bottom, the follower in its deep n-well above it with the VG filter
# beside it, and the VREG decoupling on top.
proc draw_rail {} {
    global devices
    new_cell kt_rail

    # diode stack
    place_row 0.0 0.0 {XD1 nfet_01v8 0.6 16} {XD2 nfet_01v8 0.6 16}
    diode XD1 left
    diode XD2 left
    bar XD1 XD2
    tie XD2 right

    # Follower in the isolated p-well. The deep n-well reaches 1.3 um past the follower's ring,
    # so the n-well band along its edge (1.03 um inside) clears the ring's p+ tap.
    lassign [list 0.4 3.0 [expr {0.4 + 9.43 + 2.6}] [expr {3.0 + 9.57 + 2.6}]] wx1 wy1 wx2 wy2
    set fx [expr {($wx1 + $wx2) / 2.0}]
    set fy [expr {($wy1 + $wy2) / 2.0}]
    box values [microns $wx1] [microns $wy1] [microns $wx2] [microns $wy2]
    # the kit's procedure reads the box in internal units
    units internal
    sky130::deep_nwell_draw
    units microns
    device XF nfet_01v8_lvt 8 8 $fx $fy
    tie XF left

    # drain to the n-well ring (VDD)
    set ring_x [expr {$wx2 + 0.03}]
    lassign [up XF right] dx dy
    wire metal2 0.3 $dx $dy $ring_x $dy
    via $ring_x $dy 0 2

    # capacitors, clear of the n-well band
    device XCG cap_mim_m3_1 10 10 [expr {$wx2 + 1.4 + 5.93}] $fy
    device XCR cap_mim_m3_1 30 30 [expr {0.5 + 15.93}] [expr {$wy2 + 0.9 + 15.0}]

    # IU_RAIL: diode gate, follower gate, VG filter
    set gate_x [expr {$fx - 2.415}]
    set gate_y [spot_y XF top]
    set diode_y [spot_y XD1 top]
    set stack_x [expr {$wx2 - 0.43}]
    via $gate_x $diode_y 1 2
    via $gate_x $gate_y 1 2
    wire metal2 0.3 $gate_x $diode_y $gate_x $gate_y $stack_x $gate_y
    via $stack_x $gate_y 2 4
    wire metal4 0.4 $stack_x $gate_y [expr {[lindex [plate XCG top] 0] + 0.5}] $gate_y

    # VREG: follower body and source, decoupling top plate
    set vreg_x [expr {$fx + 3.0}]
    lassign [spot XF ring_top] - vreg_y
    via $vreg_x $vreg_y 0 4
    wire metal4 0.4 $vreg_x $vreg_y $vreg_x [expr {[lindex [plate XCR top] 1] + 0.5}]

    # VSS: both bottom plates to the diode rings
    lassign [plate XCG bottom] - gy1 gx2
    lassign [plate XCR bottom] - ry1 rx2
    set drop_x [expr {$gx2 - 0.4}]
    set riser_x [expr {$rx2 - 0.8}]
    lassign [spot XD2 ring_top] - vss_y
    wire metal3 0.4 $riser_x [expr {$ry1 + 0.5}] $riser_x [expr {$gy1 + 1.0}] $drop_x [expr {$gy1 + 1.0}]
    wire metal3 0.4 $drop_x [expr {$gy1 + 1.0}] $drop_x $vss_y
    via $drop_x $vss_y 0 3

    # ports
    pin VDD metal2 $ring_x $dy
    pin VSS metal3 $drop_x [expr {$gy1 + 0.5}]
    pin IU_RAIL metal2 $gate_x [expr {($diode_y + $gate_y) / 2.0}]
    pin VREG metal4 $vreg_x [expr {$vreg_y + 1.0}]
    mark rail_vss [spot_x XD1 ring_left] [dict get $devices XD1 y]
    mark rail_vdd $ring_x $dy
    mark rail_vreg - [spot_y XF ring_bottom]
    mark rail_iu $gate_x [expr {($diode_y + $gate_y) / 2.0}]
}

# ---------------------------------------------------------------- kt_startup

# Rows of L 20 devices, four to a row, rings abutted. From the bottom: the NG copies MS and
# MG (serpentine, gates on NG), the inverter and hold devices, the release copies and kick
# diodes (gates on T), then the limiter ML in five pfet rows (gates on EB), and the row with
# the assist, the E inverter, the core-current copy MPC and the S capacitor.
proc draw_startup {} {
    global devices
    new_cell kt_startup
    set n {nfet_01v8 0.5 20}
    set p {pfet_01v8 0.42 20}

    # NG copies
    set y 0.0
    foreach names {{MS1 MS2 MS3 MS4} {MS8 MS7 MS6 MS5} {MG1 MG2 MG3 MG4} {MG8 MG7 MG6 MG5}} {
        place_row 0.0 $y {*}[lmap name $names {list X$name {*}$n}]
        foreach left [lrange $names 0 end-1] right [lrange $names 1 end] {
            bar X$left X$right
        }
        gate_bars top {*}[lmap name $names {set name X$name}]
        set y [expr {$y + 2.0 * [half_height XMS1]}]
    }
    jumper XMS4 XMS5 right
    jumper XMG4 XMG5 right
    gate_link XMS1 XMS8 5.0
    gate_link XMS8 XMG1 5.0
    gate_link XMG1 XMG8 5.0
    tie XMS8 left
    tie XMG8 left

    # kick diode, hold, assist switch, both inverter pull-downs
    set y [expr {$y + 0.5}]
    place_row 0.0 $y [list XMD5 {*}$n] {XMKD nfet_01v8 0.5 1} {XMAS nfet_01v8 0.5 4} \
        {XMN2 nfet_01v8 0.5 4} {XMNI nfet_01v8 0.5 8}
    bar XMD5 XMKD
    diode XMD5 right
    tie XMD5 left
    tie XMKD right
    tie XMAS left
    tie XMN2 right
    gate_bar XMAS XMN2
    set y [expr {$y + 2.0 * [half_height XMS1] + 0.5}]

    # release copies and kick
    place_row 0.0 $y {*}[lmap name {MSKA MSKB1 MSKB2 MK} {list X$name {*}$n}]
    set y [expr {$y + 2.0 * [half_height XMS1]}]
    place_row 0.0 $y {*}[lmap name {MD1 MD2 MD3 MD4} {list X$name {*}$n}]
    bar XMSKA XMSKB1
    bar XMSKB1 XMSKB2
    bar XMD1 XMD2
    bar XMD3 XMD4
    diode XMD1 right
    diode XMD3 right
    foreach {name side} {XMSKA left XMSKB2 right XMK left XMD1 left XMD2 right XMD3 left XMD4 right} {
        tie $name $side
    }
    gate_bars top XMSKA XMSKB1 XMSKB2 XMK
    gate_bars top XMD1 XMD2 XMD3 XMD4
    gate_link XMD5 XMSKA 5.0
    gate_link XMSKA XMD1 5.0
    set nfet_top [expr {$y + 2.0 * [half_height XMS1]}]

    # limiter, ML1 at the top row down to ML20, its n-well clear of the nfet taps
    set y [expr {$nfet_top + 0.61}]
    set limiter {{ML17 ML18 ML19 ML20} {ML16 ML15 ML14 ML13} {ML9 ML10 ML11 ML12}
        {ML8 ML7 ML6 ML5} {ML1 ML2 ML3 ML4}}
    set rows {}
    foreach names $limiter {
        place_row 0.0 $y {*}[lmap name $names {list X$name {*}$p}]
        foreach left [lrange $names 0 end-1] right [lrange $names 1 end] {
            bar X$left X$right
        }
        gate_bars top {*}[lmap name $names {set name X$name}]
        lappend rows X[lindex $names 0]
        set y [expr {$y + 2.0 * [half_height XML17]}]
    }
    foreach lower [lrange $rows 0 end-1] upper [lrange $rows 1 end] {
        gate_link $lower $upper 5.0
    }
    jumper XML4 XML5 right
    jumper XML9 XML8 left
    jumper XML13 XML12 right
    jumper XML17 XML16 left
    tie XML1 left
    set limiter_top $y

    # assist, E inverter pull-up, EB inverter pull-up, core-current copy
    set y [expr {$y + 0.5}]
    place_row 0.0 $y [list XMA {*}$p] {XMPI pfet_01v8_lvt 0.42 4} {XMP2 pfet_01v8 0.42 4} 0.5 \
        {XMPC pfet_01v8 0.8 16}
    tie XMPI right
    tie XMP2 left
    tie XMPC left
    set top_row $y

    # S capacitor
    device XCS cap_mim_m3_1 10 10 [expr {[spot_x XML4 ring_right] - 5.93}] [expr {$top_row + 5.2}]

    # T: release and kick gates, diodes, limiter end, hold drain
    lassign [spot XML20 right] tx ty
    set riser [expr {$tx - 0.015}]
    rect metal1 $riser [spot_y XMD4 top] [expr {$riser + 0.28}] $ty
    rect metal1 [gate_end XMD4 right] [expr {[spot_y XMD4 top] - 0.115}] [expr {$riser + 0.28}] \
        [expr {[spot_y XMD4 top] + 0.115}]
    label_on T metal1 [spot_x XMD2 top] [spot_y XMD2 top]

    # EB: limiter gates, inverter drains, hold gate
    lassign [spot XMP2 right] ex ey
    set drop [expr {$ex + 0.05}]
    rect metal1 $drop [spot_y XML2 top] [expr {$drop + 0.28}] $ey
    lassign [up XMN2 left] bx by
    set limiter_gate [spot_y XML17 bottom]
    via $bx $limiter_gate 1 2
    wire metal2 0.16 $bx $by $bx $limiter_gate
    lassign [up XMKD top] kx ky
    via $kx $limiter_gate 1 2
    wire metal2 0.16 $kx $ky $kx $limiter_gate

    # E: inverter drains and the gates it drives
    set e_track [expr {$limiter_top + 0.25}]
    lassign [up XMNI left] e1x e1y
    lassign [up XMPI left] e2x e2y
    lassign [up XMP2 bottom] e3x e3y
    wire metal2 0.16 $e1x $e1y $e1x $e_track $e2x $e_track $e2x $e2y
    wire metal2 0.16 $e3x $e3y $e3x $e_track
    set e4x [expr {[gate_end XMN2 right] - 1.0}]
    set e4y [spot_y XMN2 top]
    via $e4x $e4y 1 2
    wire metal2 0.16 $e4x $e4y $e1x $e4y

    # AX: assist drain to its switch
    set ax_track [expr {$limiter_top - 0.3}]
    lassign [up XMAS right] a1x a1y
    lassign [up XMA right] a2x a2y
    wire metal2 0.16 $a1x $a1y $a1x $ax_track $a2x $ax_track $a2x $a2y

    # EN: E pull-down to the MG copies
    set en_track [expr {[spot_y XMG8 ring_top] + 0.25}]
    lassign [up XMNI right] n1x n1y
    lassign [up XMG1 left] n2x n2y
    wire metal2 0.16 $n1x $n1y $n1x $en_track
    wire metal2 0.16 $n2x $n2y $n2x $en_track
    via $n1x $en_track 2 3
    via $n2x $en_track 2 3
    wire metal3 0.4 $n1x $en_track $n2x $en_track

    # S: sense node to the copies, both inverter gates, MPC and the capacitor
    lassign [up XMS1 left 3] s1x s1y
    set s_column [spot_x XMSKA ring_right]
    set s_bar [spot_y XMSKA right]
    set s_track [expr {[spot_y XMD5 ring_top] + 0.25}]
    wire metal3 0.4 $s1x $s1y $s_column $s1y
    via $s_column $s1y 2 3
    via $s_column $s_bar 1 2
    wire metal2 0.16 $s_column $s1y $s_column $s_bar
    via $s_column $s_track 2 3
    set s2x [expr {[gate_end XMNI right] - 1.0}]
    lassign [spot XMNI top] - s2y
    via $s2x $s2y 1 2
    wire metal2 0.16 $s2x $s2y $s2x $s_track
    via $s2x $s_track 2 3
    lassign [up XMPC right] s3x s3y
    via $s3x $s_track 2 3
    lassign [up XMPI top 3] s4x s4y
    wire metal2 0.16 $s3x $s_track $s3x [expr {max($s3y, $s4y)}]
    wire metal3 0.4 $s_column $s_track [expr {max($s2x, $s3x)}] $s_track
    set s_reach [expr {[lindex [plate XCS capm] 0] - 1.34 - 0.25}]
    via $s3x $s4y 2 3
    wire metal3 0.4 $s4x $s4y $s_reach $s4y
    via $s_reach $s4y 3 4
    wire metal4 0.3 $s_reach $s4y [expr {[lindex [plate XCS top] 0] + 0.6}] $s4y

    # PG: kick drain, assist source, MPC gate
    set pg_track [expr {[spot_y XML8 ring_top]}]
    lassign [up XMK right] p1x p1y
    lassign [up XMA left] p2x p2y
    lassign [up XMPC bottom] p3x p3y
    foreach {px py} [list $p1x $p1y $p2x $p2y $p3x $p3y] {
        wire metal2 0.16 $px $py $px $pg_track
        via $px $pg_track 2 3
    }
    wire metal3 0.4 $p2x $pg_track $p1x $pg_track

    # NG: copy gates to the assist gate
    set ng_x 2.0
    lassign [spot XMG8 top] - ng1
    lassign [spot XMA bottom] - ng2
    via $ng_x $ng1 1 2
    via $ng_x $ng2 1 2
    wire metal2 0.16 $ng_x $ng1 $ng_x $ng2

    # VSS: nfet ring groups and the capacitor's bottom plate
    set vss_top [spot_y XMD1 ring_top]
    rect metal1 -0.145 0.0 0.145 $vss_top
    lassign [plate XCS bottom] - cy1
    set drop_x [expr {[lindex [plate XCS capm] 2] + 0.44}]
    set drop_y [expr {$cy1 + 1.0}]
    via $drop_x $drop_y 2 3
    via $drop_x $vss_top 0 2
    wire metal2 0.16 $drop_x $drop_y $drop_x $vss_top

    # VDDB: limiter rings, the assist row and MPC
    set vddb_bottom [spot_y XML17 ring_bottom]
    set vddb_top [spot_y XMA ring_top]
    rect metal1 -0.145 $vddb_bottom 0.145 $vddb_top
    via 0.0 [dict get $devices XMA y] 0 1
    lassign [spot XMP2 ring_right] lx ly
    rect li [expr {$lx - 0.085}] [expr {$ly - 0.085}] [expr {[spot_x XMPC ring_left] + 0.085}] \
        [expr {$ly + 0.085}]

    # ports
    pin VDDB metal1 0.0 [expr {($vddb_bottom + $vddb_top) / 2.0}]
    pin VSS metal1 0.0 [expr {$vss_top / 2.0}]
    pin PG metal3 [expr {($p1x + $p2x) / 2.0}] $pg_track
    pin NG metal2 $ng_x [expr {($ng1 + $ng2) / 2.0}]
    mark start_vss [spot_x XMG4 ring_right] [spot_y XMG4 ring_top]
    mark start_vss_edge 0.0 [expr {$vss_top / 2.0}]
    mark start_vddb 0.0 [expr {($vddb_bottom + $vddb_top) / 2.0}]
    mark start_pg [expr {($p1x + $p2x) / 2.0}] $pg_track
    mark start_ng $ng_x [expr {($ng1 + $ng2) / 2.0}]
    mark start_t [spot_x XMD2 top] [spot_y XMD2 top]
}

# ---------------------------------------------------------------- kt_ptat

# Turn a placed MOS device a quarter turn about its centre: source and drain then face up
# and down, and the gate contacts run along both sides.
proc ptat_turn {name} {
    global devices
    set x [dict get $devices $name x]
    set y [dict get $devices $name y]
    select cell $name
    rotate 90
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [microns [expr {$x - ($x2 - $x1) / 2.0}]] [microns [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

# Round an offset from a device's centre outwards to the 5 nm grid, as the generator does
# (W 3.125 is drawn 3.13 um wide).
proc ptat_grid {offset} {
    set steps [expr {ceil(abs($offset) * 200.0 - 1e-6)}]
    return [expr {($offset < 0 ? -$steps : $steps) / 200.0}]
}

# Terminal and ring positions of a turned device: top and bottom are source and drain,
# left and right the gate contacts.
proc ptat_spot {name where} {
    global devices
    set x [dict get $devices $name x]
    set y [dict get $devices $name y]
    set unturned [dict get {top right bottom left left top right bottom
        ring_top ring_right ring_bottom ring_left ring_left ring_top ring_right ring_bottom} $where]
    lassign [spot $name $unturned] sx sy
    return [list [expr {$x - [ptat_grid [expr {$sy - $y}]]}] [expr {$y + [ptat_grid [expr {$sx - $x}]]}]]
}

proc ptat_x {name where} {return [lindex [ptat_spot $name $where] 0]}
proc ptat_y {name where} {return [lindex [ptat_spot $name $where] 1]}

# Half the width of a turned device's ring.
proc ptat_half {type w args} {
    return [ptat_grid [expr {$w / 2.0 + ([string match pfet* $type] ? 0.83 : 0.785)}]]
}

# Place turned MOS devices left to right, centred on y, with their rings abutted; a number
# leaves a gap.
proc ptat_row {x y args} {
    foreach item $args {
        if {[llength $item] == 1} {
            set x [expr {$x + $item}]
            continue
        }
        lassign $item name type w l
        set half [ptat_half $type $w]
        device $name $type $w $l [expr {$x + $half}] $y
        ptat_turn $name
        set x [expr {$x + 2.0 * $half}]
    }
    return $x
}

# Tie the top or bottom terminal of a turned device to its ring.
proc ptat_tie {name side} {
    lassign [ptat_spot $name $side] x y
    set ring_y [ptat_y $name ring_$side]
    rect metal1 [expr {$x - 0.145}] $y [expr {$x + 0.145}] $ring_y
    via $x $ring_y 0 1
}

# Tie the gate of a turned device to the top or bottom of its ring, along one gate contact.
proc ptat_gate_tie {name side ring} {
    set x [ptat_x $name $side]
    set ring_y [ptat_y $name ring_$ring]
    rect metal1 [expr {$x - 0.115}] [ptat_y $name $side] [expr {$x + 0.115}] $ring_y
    via $x $ring_y 0 1
}

# A turned dummy: every terminal on its ring.
proc ptat_dummy {name side ring} {
    ptat_tie $name top
    ptat_tie $name bottom
    ptat_gate_tie $name $side $ring
}

# Join the top or bottom terminals of turned neighbours. The bar is shifted 0.13 um outwards
# from the contact strips, because the gate contacts end only 0.05 um short of the strips.
proc ptat_bar {left right side} {
    global devices
    lassign [ptat_spot $left $side] x1 y
    set x2 [ptat_x $right $side]
    set inner [expr {[ptat_grid [expr {[dict get $devices $left w] / 2.0}]] - 0.25}]
    set sign [expr {$side eq "top" ? 1 : -1}]
    set near [expr {$y + $sign * 0.015}]
    set far [expr {$y + $sign * 0.245}]
    rect metal1 [expr {$x1 + $inner}] $near \
        [expr {$x2 - [ptat_grid [expr {[dict get $devices $right w] / 2.0}]] + 0.25}] $far
}

# Join the facing gate contacts of turned neighbours, at height y.
proc ptat_gate_bar {left right y} {
    rect metal1 [expr {[ptat_x $left right] - 0.115}] [expr {$y - 0.115}] \
        [expr {[ptat_x $right left] + 0.115}] [expr {$y + 0.115}]
}

proc ptat_gate_bars {y args} {
    foreach left [lrange $args 0 end-1] right [lrange $args 1 end] {
        ptat_gate_bar $left $right $y
    }
}

# Join the top or bottom terminal of a turned device to the end of one gate contact.
proc ptat_diode {name side gate} {
    global devices
    set w [expr {2.0 * [ptat_grid [expr {[dict get $devices $name w] / 2.0}]]}]
    lassign [ptat_spot $name $side] x y
    set gate_x [ptat_x $name $gate]
    set sign [expr {$side eq "top" ? 1 : -1}]
    set outer [expr {$gate_x > $x ? $gate_x + 0.115 : $gate_x - 0.115}]
    set inner [expr {$gate_x > $x ? $x + $w / 2.0 - 0.2 : $x - $w / 2.0 + 0.2}]
    rect metal1 $inner [expr {$y + $sign * 0.115}] $outer [expr {$y - $sign * 0.45}]
}

# Tie the gate of an unturned device to its ring, above or below.
proc ptat_gate_ground {name side} {
    lassign [spot $name $side] x y
    set ring_y [spot_y $name ring_$side]
    rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $ring_y
    via $x $ring_y 0 1
}

# Rows from the bottom: the copy cascodes, pair A beside the VY-to-VX copy, and the mirror
# beside its cascodes in one n-well. The MIM field runs along the top edge, with the PG bypass
# at the outer corner, and pair B stands as a column at the right edge. Long devices are
# turned, so the units of each matched group sit side by side in one row between dummies.
# The copy cascodes and the XC3, XC5 cascodes are split in halves and drawn ABBA.
# Rings of unequal devices are kept 0.6 um apart: where they overlap, their contacts clash.
proc draw_ptat {} {
    global devices
    new_cell kt_ptat
    set lvt {nfet_01v8_lvt 10 5}
    set lvt_half {nfet_01v8_lvt 5 5}
    set half_a {nfet_01v8 1.65 20}
    set copy {nfet_01v8 3.13 20}
    set unit {pfet_01v8 2 20}
    set cascode {pfet_01v8_lvt 2.8 4}
    set cascode_half {pfet_01v8_lvt 1.4 4}
    set apart 0.6

    # pair A and the copy
    set y1 3.215
    set y2 [expr {$y1 + 3.215 + $apart + 10.715}]
    set pair_a {XDA1 XM1a1 XM1a2 XM2a XM2b XM1b2 XM1b1 XDA2}
    set copy_row {XDC1 XMCY1 XMCX4 XMCX3 XMCY2 XMCY3 XMCX1 XMCX2 XMCY4 XDC2}
    set copy_start [ptat_row 0.0 $y2 {*}[lmap name $pair_a {list $name {*}$half_a}]]
    set copy_end [ptat_row $copy_start $y2 {*}[lmap name $copy_row {list $name {*}$copy}]]
    ptat_dummy XDA1 left top
    ptat_dummy XDA2 right top
    ptat_dummy XDC1 left top
    ptat_dummy XDC2 right top
    ptat_gate_bars $y2 {*}[lrange $pair_a 1 end-1]
    ptat_gate_bars $y2 {*}[lrange $copy_row 1 end-1]
    ptat_bar XM1a1 XM1a2 top
    ptat_bar XM2a XM2b top
    ptat_bar XM1b2 XM1b1 top
    ptat_bar XM1a2 XM2a bottom
    ptat_diode XM1a1 bottom left
    ptat_diode XM1b1 bottom right
    ptat_tie XM2b bottom
    ptat_bar XMCX4 XMCX3 top
    ptat_bar XMCY2 XMCY3 bottom
    ptat_bar XMCX1 XMCX2 top

    # copy cascode halves, centred under the copy row
    set cascodes {XNCYa XNCXa XNCXb XNCYb}
    set middle [expr {($copy_start + $copy_end) / 2.0}]
    set x [expr {$middle - 2.0 * [ptat_half {*}$lvt] - 4.0 * [ptat_half {*}$lvt_half]}]
    ptat_row $x $y1 [list XDN1 {*}$lvt] {*}[lmap name $cascodes {list $name {*}$lvt_half}] \
        [list XDN2 {*}$lvt]
    ptat_dummy XDN1 left bottom
    ptat_dummy XDN2 right bottom
    ptat_gate_bars $y1 {*}$cascodes
    ptat_bar XNCXa XNCXb top
    ptat_bar XNCXa XNCXb bottom
    set right [expr {$copy_end + 4.09 + 9.43}]
    set vss [rail_on ptat_spot bottom XDN1 {*}$cascodes XDN2]
    rect metal1 0.0 [expr {$vss - 0.145}] $right [expr {$vss + 0.145}]

    # mirror and its cascodes
    set gap [expr {$y2 + 10.715 + 0.5}]
    set y3 [expr {$gap + 0.5 + 10.715}]
    set mirror {XDP1 XP4a XP1a XP2a XP3 XP6 XP5 XP2b XP1b XP4b XDP2}
    set items {}
    foreach name $mirror {
        if {$name eq "XP6"} {
            lappend items $apart {XP6 pfet_01v8 3 12} $apart
        } else {
            lappend items [list $name {*}$unit]
        }
    }
    set x [expr {[ptat_row 0.0 $y3 {*}$items] + $apart}]
    set low [expr {$y3 - 10.715 + 2.715}]
    # The halves' rings would partly overlap the wider rings above them, so the rows are apart.
    set high [expr {$low + 5.43 + $apart}]
    set lower {XDK1 XC4a XC3a XC5a XC5b XC3b XC4b XDK2}
    set upper {XDK3 XC1a XC2a XC2b XC1b XDK4}
    set items {}
    foreach name $lower {
        if {$name in {XC3a XC5a XC5b XC3b}} {
            lappend items [list $name {*}$cascode_half]
        } else {
            lappend items [list $name {*}$cascode]
        }
    }
    set nwell_right [ptat_row $x $low {*}$items]
    ptat_row $x $high {*}[lmap name $upper {list $name {*}$cascode}]
    rect nwell -0.265 [expr {$y3 - 10.98}] [expr {$nwell_right + 0.265}] [expr {$y3 + 10.98}]
    ptat_dummy XDP1 left top
    ptat_dummy XDP2 right top
    ptat_dummy XDK1 left bottom
    ptat_dummy XDK2 right bottom
    ptat_dummy XDK3 left top
    ptat_dummy XDK4 right top
    set vddb [rail_on ptat_spot top {*}[lreplace $mirror 5 5]]
    foreach name [lrange $mirror 1 end-1] {
        lassign [ptat_spot $name top] sx sy
        rect metal1 [expr {$sx - 0.145}] $sy [expr {$sx + 0.145}] $vddb
    }
    ptat_gate_bars $y3 {*}[lrange $mirror 1 end-1]
    ptat_gate_bars $low {*}[lrange $lower 1 end-1]
    ptat_gate_bars $high {*}[lrange $upper 1 end-1]
    set link_x [ptat_x XC4a left]
    rect metal1 [expr {$link_x - 0.115}] $low [expr {$link_x + 0.115}] $high
    ptat_diode XC5a bottom right
    ptat_diode XC5b bottom left
    ptat_bar XC5a XC5b bottom
    set ring_x [ptat_x XDP2 ring_right]
    via $ring_x $high 0 1
    via [expr {$ring_x + $apart}] $high 0 1
    rect metal1 $ring_x [expr {$high - 0.145}] [expr {$ring_x + $apart}] [expr {$high + 0.145}]

    # pair B column
    set column_x [expr {$right - 4.715}]
    set column {XDB1 XM3a XM3b XM4 XM3c XM3d XDB2}
    set y 0.0
    foreach name $column {
        device $name nfet_01v8 8 8 $column_x [expr {$y + 4.785}]
        set y [expr {$y + 9.57}]
    }
    foreach name {XDB1 XDB2} {
        tie $name left
        tie $name right
    }
    ptat_gate_ground XDB1 bottom
    ptat_gate_ground XDB2 top
    foreach name {XM3a XM3b XM3c XM3d} {
        diode $name left
    }
    tie XM4 left
    foreach below {XM3a XM3b XM4 XM3c} above {XM3b XM4 XM3c XM3d} {
        gate_link $below $above $column_x
    }

    # MIM field, each bottom plate 1.2 um from the next for capm.11
    set field [expr {$vddb + 1.71}]
    set x 0.0
    foreach {name w l} {XCPGA 25 24.5 XCPGB 25 24.5 XCNG 10 10} {
        set half [expr {$w / 2.0 + 0.93}]
        device $name cap_mim_m3_1 $w $l [expr {$x + $half}] [expr {$field + $l / 2.0 + 0.2}]
        set x [expr {$x + 2.0 * $half + 1.2}]
    }

    # DX's charge return and its hold: the return between XCNG and the pair B column, above
    # the NG capacitor's VSS wire, and the hold over the top of the column
    set plate_y [expr {[dict get $devices XCNG y] - 2.0}]
    set return_y [expr {$plate_y + 1.4 + 2.4}]
    device XCDX cap_mim_m3_1 4.3 4.3 [expr {$x + 3.08}] $return_y
    set hold_y [expr {[dict get $devices XDB2 y] + 6.0 + 7.2}]
    device XCDXH cap_mim_m3_1 14 14 [expr {$x + 7.93}] $hold_y

    # DX: copy X drain to the middle of the inner halves, on to a via stack clear of the
    # dummies' ties, then up on metal4 to the return's bottom plate and the hold's top plate
    set top_y [ptat_y XNCXa top]
    set jog [expr {([ptat_y XNCXa ring_top] + [ptat_y XMCX1 ring_bottom]) / 2.0}]
    lassign [ptat_spot XMCX1 bottom] x y
    wire metal1 0.29 $middle $top_y $middle $jog $x $jog $x $y
    set tap_x [expr {[ptat_x XNCYb top] + 5.9}]
    set turn_y 20.0
    set dx_x [expr {[lindex [plate XCDX strip] 0] + 0.24}]
    wire metal1 0.29 $x $jog $tap_x $jog
    via $tap_x $jog 1 4
    wire metal4 0.4 $tap_x $jog $tap_x $turn_y $dx_x $turn_y $dx_x [expr {[lindex [plate XCDXH top] 1] + 1.0}]

    # VDDB: the bypass plate's strip to the return's top plate
    set strip_x [expr {[lindex [plate XCPGB strip] 0] + 0.24}]
    set over_y [expr {[lindex [plate XCDX bottom] 3] + 2.8}]
    set down_x [expr {[dict get $devices XCDX x] - 0.83}]
    wire metal4 0.4 $strip_x $over_y $down_x $over_y $down_x [expr {$return_y + 1.4}]

    # VSS: the NG capacitor's plate wire up to the hold's bottom plate
    set hold_vss_x [expr {[lindex [plate XCDX bottom] 2] + 0.79}]
    wire metal3 0.4 $hold_vss_x $plate_y $hold_vss_x [expr {[lindex [plate XCDXH bottom] 1] + 0.5}]

    # DY: copy Y drain to the outer ends of the outer halves, on metal2 over DX
    set reach 1.8
    set outer_left [expr {[ptat_x XNCYa top] - $reach}]
    set outer_right [expr {[ptat_x XNCYb top] + $reach}]
    lassign [ptat_spot XMCY1 bottom] x y
    via $outer_left $top_y 1 2
    via $outer_right $top_y 1 2
    via $x $y 1 2
    wire metal2 0.2 $outer_right $top_y $x $top_y $x $y

    # series nodes of the copy
    foreach {from to side} {XMCX3 XMCX2 bottom XMCY1 XMCY2 top XMCY3 XMCY4 top} {
        lassign [ptat_spot $from $side] x1 y
        set x2 [ptat_x $to $side]
        via $x1 $y 1 2
        via $x2 $y 1 2
        wire metal2 0.2 $x1 $y $x2 $y
    }

    # VX: the lower ends of pair A and the copy's X output
    set vx_y [ptat_y XM2a bottom]
    foreach name {XM2a XM1b2 XMCX4} {
        via [ptat_x $name bottom] $vx_y 1 3
    }
    wire metal3 0.3 [ptat_x XM2a bottom] $vx_y [ptat_x XMCX4 bottom] $vx_y

    # VY: the copy's Y input up the right edge to pair B
    set vy_x [spot_x XM3a right]
    via [ptat_x XMCY4 bottom] $vx_y 1 3
    wire metal3 0.3 [ptat_x XMCY4 bottom] $vx_y $vy_x $vx_y
    via $vy_x $vx_y 2 3
    foreach name {XM3a XM3b XM4 XM3c XM3d} {
        via $vy_x [dict get $devices $name y] 1 2
    }
    wire metal2 0.2 $vy_x $vx_y $vy_x [dict get $devices XM3d y]

    # NB: pair B cascodes to the column's diodes
    set nb_x [spot_x XM3a left]
    set nb_y [ptat_y XC2a top]
    foreach name {XC2a XC2b} {
        via [ptat_x $name top] $nb_y 1 3
    }
    wire metal3 0.3 [ptat_x XC2a top] $nb_y $nb_x $nb_y
    via $nb_x $nb_y 2 3
    foreach name {XM3a XM3b XM3c XM3d} {
        via $nb_x [dict get $devices $name y] 1 2
    }
    wire metal2 0.2 $nb_x [dict get $devices XM3a y] $nb_x [dict get $devices XM3d y]

    # NC: outer halves' lower ends, copy gates, and both XC3 halves in the mirror. The wire
    # up to the copy passes right of the DY wire, which would otherwise cross it on metal2.
    set bottom_y [ptat_y XNCYa bottom]
    set nc_y [expr {$y1 - 1.3}]
    set nc_x [expr {([ptat_x XMCX2 right] + [ptat_x XMCY4 left]) / 2.0}]
    foreach x [list $outer_left $outer_right] {
        via $x $bottom_y 1 2
        wire metal2 0.2 $x $bottom_y $x $nc_y
    }
    via $nc_x $y2 1 2
    wire metal2 0.2 $outer_left $nc_y $nc_x $nc_y $nc_x $y2
    set nc_x [expr {([ptat_x XMCY2 right] + [ptat_x XMCY3 left]) / 2.0}]
    set fork_y [expr {$gap - 0.6}]
    via $nc_x $y2 1 2
    wire metal2 0.2 $nc_x $y2 $nc_x $fork_y [ptat_x XC3b bottom] $fork_y
    foreach name {XC3a XC3b} {
        lassign [ptat_spot $name bottom] cx cy
        via $cx $cy 1 2
        wire metal2 0.2 $cx $fork_y $cx $cy
    }

    # NG: pair A, the copy cascodes' gates, the pair A cascodes and the capacitor
    set ng_x [expr {([ptat_x XNCYa right] + [ptat_x XNCXa left]) / 2.0}]
    set ng_a [expr {([ptat_x XM2a right] + [ptat_x XM2b left]) / 2.0}]
    set ng_y [expr {[ptat_y XC1a top] + 1.35}]
    set ng_up [ptat_x XDK1 top]
    via $ng_x $y1 1 3
    via $ng_a $y2 1 3
    wire metal3 0.3 $ng_x $vss $ng_x $y2 $ng_a $y2
    wire metal3 0.3 $ng_x $y2 $ng_up $y2 $ng_up $gap
    via $ng_up $gap 2 3
    wire metal2 0.2 $ng_up $gap $ng_up $ng_y [ptat_x XC1b top] $ng_y
    foreach name {XC1a XC1b} {
        lassign [ptat_spot $name top] tx ty
        via $tx $ty 1 2
        wire metal2 0.2 $tx $ty $tx $ng_y
    }
    set cap_x [ptat_x XC1b top]
    via $cap_x $ng_y 2 4
    wire metal4 0.4 $cap_x $ng_y $cap_x [expr {$field + 1.0}]

    # PG: inner halves' lower ends up to the XC5 halves' drains, under the IU_RING wire; then
    # the mirror gates and the bypass
    set pg_y [ptat_y XNCXa bottom]
    set pg_x [expr {([ptat_x XC5a right] + [ptat_x XC5b left]) / 2.0}]
    set pg_turn [expr {$gap + 0.14}]
    set pg_drain [expr {[ptat_y XC5a bottom] - 0.13}]
    via $middle $pg_y 1 3
    wire metal3 0.3 $middle $vss $middle $pg_y $pg_x $pg_y $pg_x $pg_turn
    via $pg_x $pg_turn 2 3
    via $pg_x $pg_drain 1 2
    wire metal2 0.2 $pg_x $pg_turn $pg_x $pg_drain
    set pg_mirror [expr {([ptat_x XP6 right] + [ptat_x XP5 left]) / 2.0}]
    set pg_cascode [ptat_x XC1a left]
    via $pg_mirror $y3 1 4
    via $pg_cascode $high 1 4
    set bypass_y [expr {$vddb + 0.6}]
    set pg_b [expr {[lindex [plate XCPGB top] 0] + 6.0}]
    wire metal4 0.4 $pg_cascode $high $pg_mirror $high $pg_mirror [expr {$field + 1.0}]
    wire metal4 0.4 $pg_mirror $bypass_y $pg_b $bypass_y $pg_b [expr {$field + 1.0}]

    # PX: mirror drains to the cascode sources, one metal3 track a net. The risers of the
    # narrow halves sit 0.3 um off centre, clear of the upper row's risers.
    set track [expr {$gap + 1.84}]
    set shift {XC3a -0.3 XC5a -0.3 XC5b 0.3 XC3b 0.3}
    foreach {net drains sources} {
        PXR {XP4a XP4b} {XC4a XC4b}
        PXA {XP1a XP1b} {XC1a XC1b}
        PXB {XP2a XP2b} {XC2a XC2b}
        PXY {XP3} {XC3a XC3b}
        PX5 {XP5} {XC5a XC5b}
    } {
        set xs {}
        foreach name $drains {
            lassign [ptat_spot $name bottom] dx dy
            via $dx $dy 1 2
            via $dx $track 2 3
            wire metal2 0.2 $dx $dy $dx $track
            lappend xs $dx
        }
        foreach name $sources {
            if {[lsearch $lower $name] >= 0} {
                lassign [ptat_spot $name top] sx sy
                if {[dict exists $shift $name]} {
                    set sx [expr {$sx + [dict get $shift $name]}]
                } else {
                    set sx [expr {$sx - 0.8}]
                }
            } else {
                lassign [ptat_spot $name bottom] sx sy
                set sx [expr {$sx + 0.8}]
            }
            via $sx $sy 1 2
            via $sx $track 2 3
            wire metal2 0.2 $sx $track $sx $sy
            lappend xs $sx
        }
        set xs [lsort -real $xs]
        wire metal3 0.3 [lindex $xs 0] $track [lindex $xs end] $track
        set track [expr {$track + 0.8}]
    }

    # IU_RING and IU_RAIL out to the right edge
    set ring_y [ptat_y XC4a bottom]
    foreach name {XC4a XC4b} {
        via [ptat_x $name bottom] $ring_y 1 3
    }
    wire metal3 0.3 [ptat_x XC4a bottom] $ring_y $right $ring_y
    lassign [ptat_spot XP6 bottom] rx ry
    set rail_y [expr {$ng_y + 2.5}]
    via $rx $ry 1 2
    via $rx $rail_y 2 3
    wire metal2 0.2 $rx $ry $rx $rail_y
    wire metal3 0.3 $rx $rail_y $right $rail_y

    # VSS: return of pair A's and pair B's bottom units, and the NG capacitor's plate
    lassign [ptat_spot XM2b ring_bottom] x y
    via $x $y 1 2
    via $x $vss 1 2
    wire metal2 0.2 $x $y $x $vss
    set vss_x [spot_x XM4 ring_left]
    via $vss_x [dict get $devices XM4 y] 1 2
    via $vss_x $vss 1 2
    via $vss_x $plate_y 0 3
    wire metal2 0.2 $vss_x $vss $vss_x $plate_y
    wire metal3 0.4 [expr {[lindex [plate XCNG bottom] 2] - 0.5}] $plate_y $vss_x $plate_y

    # VDDB: mirror rail to the bypass plates
    foreach name {XCPGA XCPGB} {
        set x [expr {[lindex [plate $name capm] 0] + 4.0}]
        via $x $vddb 1 3
        wire metal3 0.4 $x $vddb $x [expr {$field + 0.5}]
    }

    # ports and probed nets
    pin VSS metal1 1.0 $vss
    pin VDDB metal1 1.0 $vddb
    pin PG metal3 $middle 0.5
    pin NG metal3 $ng_x 0.5
    pin IU_RING metal3 [expr {$right - 0.5}] $ring_y
    pin IU_RAIL metal3 [expr {$right - 0.5}] $rail_y
    label_on VX metal3 25.0 $vx_y
    label_on VY metal2 $vy_x [expr {$vx_y + 2.0}]
    mark ptat_vss 1.0 $vss
    mark ptat_vddb 1.0 $vddb
    mark ptat_pg $middle $vss
    mark ptat_ng $ng_x $vss
    mark ptat_iu_ring $right $ring_y
    mark ptat_iu_rail $right $rail_y
    mark ptat_vx 25.0 $vx_y
    mark ptat_vy $vy_x [expr {$vx_y + 2.0}]
}

# ---------------------------------------------------------------- kt_ring

# One stage column, from the bottom: the sink XSN, the input nfet XIN, the input pfet XIP, the
# starve pfet XSP, then the load XCL in a field of its own. The columns abut ring to ring, so the
# rails and tracks join, and each output stub on the right edge meets the next input stub. The
# input pair sits under the load's top plate, so the output rises straight into it.
proc ring_devices {} {
    global devices ring
    place_row 0.0 0.0 {XSN nfet_01v8_lvt 16 8}
    set width [spot_x XSN ring_right]
    set middle [dict get $devices XSN x]

    # input pair, its drains' column 0.35 um inside the top plate's right edge
    set load 4.0
    set load_x [expr {$width - ($load / 2.0 + 0.93)}]
    set output_x [expr {$load_x + $load / 2.0 - 0.925 - 0.35}]
    set input_x [expr {$output_x - 0.75}]
    set y [expr {[spot_y XSN ring_top] + 0.5}]
    device XIN nfet_01v8 4 0.5 $input_x [expr {$y + 4 / 2.0 + 0.785}]
    set y [expr {[spot_y XIN ring_top] + 0.61}]
    device XIP pfet_01v8_lvt 1 1 $input_x [expr {$y + 1 / 2.0 + 0.83}]
    set y [expr {[spot_y XIP ring_top] + 0.5}]
    device XSP pfet_01v8_lvt 1 8 $middle [expr {$y + 1 / 2.0 + 0.83}]

    # load, its capm 0.4 um above the n-well
    set well_top [expr {[spot_y XSP ring_top] + 0.265}]
    device XCL cap_mim_m3_1 $load $load $load_x [expr {$well_top + 0.4 + $load / 2.0}]
    lassign [plate XCL bottom] - band_bottom - band_top
    lassign [plate XCL top] - - plate_right
    lassign [plate XCL strip] strip_left

    set ring [dict create width $width middle $middle input_x $input_x \
        output_x $output_x return_x [format %.2f [expr {($plate_right + $strip_left) / 2.0}]] \
        signal_y [expr {([spot_y XIN ring_top] + [spot_y XIP ring_bottom]) / 2.0}] \
        iu_y [spot_y XSN bottom] pb_y [spot_y XSP top] vreg_y [spot_y XSP ring_top] \
        band_bottom $band_bottom band_top $band_top track_y [expr {$band_top + 1.45}] \
        sink_top [spot_y XSN ring_top] pfet_bottom [spot_y XSP ring_bottom] top [expr {$band_top + 1.6}]]
}

# Rails, bias tracks and the load band, the same in every column.
proc ring_tracks {} {
    global ring
    dict with ring {}
    rail bottom XSN
    rail top XSP
    rect metal2 0.0 [expr {$iu_y - 0.15}] $width [expr {$iu_y + 0.15}]
    rect metal2 0.0 [expr {$pb_y - 0.15}] $width [expr {$pb_y + 0.15}]

    # join the input devices' rings to their neighbours'
    rect li [expr {$input_x - 0.085}] [spot_y XSN ring_top] [expr {$input_x + 0.085}] \
        [spot_y XIN ring_bottom]
    rect li [expr {$input_x - 0.085}] [spot_y XIP ring_top] [expr {$input_x + 0.085}] \
        [spot_y XSP ring_bottom]

    # bottom plates joined along the row (VSS)
    rect metal3 0.0 $band_bottom $width $band_top
}

proc ring_stage {} {
    global ring
    new_cell kt_ring_stage
    ring_devices
    ring_tracks
    dict with ring {}

    # sources on the rails, gates on the bias tracks
    tie XSN left
    tie XSP left
    via {*}[spot XSN bottom] 1 2
    via {*}[spot XSP top] 1 2

    # S: input nfet to the sink, below the sink's top gate contact
    lassign [up XIN left] sx sy
    lassign [spot XSN right] dx
    set dy [expr {[spot_y XSN top] - 0.66}]
    via $dx $dy 1 2
    wire metal2 0.3 $sx $sy $sx $dy $dx $dy

    # P: starve pfet to input pfet
    lassign [up XIP left] px py
    lassign [up XSP right] qx qy
    wire metal2 0.3 $px $py $px $qy $qx $qy

    # IN: both gates, stub from the left edge
    wire metal1 0.23 $input_x [spot_y XIN top] $input_x [spot_y XIP bottom]
    via $input_x $signal_y 1 3
    rect metal3 0.0 [expr {$signal_y - 0.2}] $input_x [expr {$signal_y + 0.2}]

    # OUT: both drains, stub to the right edge, up to the load's top plate
    foreach name {XIN XIP} {
        up $name right 2 [expr {$output_x - [spot_x $name right]}]
    }
    wire metal2 0.3 $output_x [spot_y XIN right] $output_x [spot_y XIP right]
    via $output_x $signal_y 2 4
    rect metal3 $output_x [expr {$signal_y - 0.2}] $width [expr {$signal_y + 0.2}]
    lassign [plate XCL top] - plate_bottom
    wire metal4 0.4 $output_x $signal_y $output_x [expr {$plate_bottom + 0.5}]

    # RO return, over every stage alike, its risers' via pads 1.34 um clear of the loads
    rect metal2 0.0 [expr {$track_y - 0.15}] $width [expr {$track_y + 0.15}]
}

# The same devices with every terminal on its body's rail, so that LVS drops them.
proc ring_dummy {} {
    new_cell kt_ring_dummy
    ring_devices
    ring_tracks
    foreach name {XSN XIN XIP XSP} {
        tie $name left
        tie $name right
        diode $name left
    }

    # Short the load's plates on its left, away from the RO riser that passes on its right.
    lassign [plate XCL top] left bottom - top
    lassign [plate XCL capm] capm_left
    set middle [expr {($bottom + $top) / 2.0}]
    set short_x [expr {$capm_left - 0.87}]
    via $short_x $middle 3 4
    wire metal4 0.4 $short_x $middle [expr {$left + 0.5}] $middle
}

# The bias row over its two bypass MIMs, with the matched lvt diode and copy in a row of their
# own below the MIMs, then the row of stages: a dummy column, stages 1 to 3 and a dummy column.
# RO returns from the right dummy to the left one along a track that crosses every stage alike.
proc draw_ring {} {
    global ring
    ring_stage
    ring_dummy
    new_cell kt_ring
    dict with ring {}

    # XCNB keeps 1.34 um from the core's VSS spine (metal3) beside the cell
    device XCNB cap_mim_m3_1 10 10 6.43 5.2
    lassign [plate XCNB bottom] - - - cap_top

    # bias row: the regular copy, the pfet diode
    set pb_track [expr {$cap_top + 0.65}]
    set bias_y [expr {$pb_track + 0.75}]
    place_row 0.0 $bias_y 19.36 {XMR nfet_01v8 0.6 8} 0.7 {XMPD pfet_01v8_lvt 1 8}
    device XCPB cap_mim_m3_1 10 10 [expr {[spot_x XMPD ring_right] - 6.49}] 5.2

    # matched lvt diode and copy, their rings 1.5 um under the MIMs' bottom plates
    place_row 0.0 [expr {-1.5 - 2.0 * (0.84 / 2.0 + 0.785)}] {XMD nfet_01v8_lvt 0.84 16} \
        {XMC nfet_01v8_lvt 0.84 16}

    # stage row, its n-well taps clear of the pfet diode's n-well
    set row [expr {[spot_y XMPD ring_top] + 0.74}]
    set x 0.0
    foreach {instance cell} {XDL kt_ring_dummy XS1 kt_ring_stage XS2 kt_ring_stage \
            XS3 kt_ring_stage XDR kt_ring_dummy} {
        place $instance $cell $x $row
        set x [expr {$x + $width}]
    }
    set right [expr {4.0 * $width}]

    # VSS: nfet sources and rings, XCNB's bottom plate, the load band
    tie XMD left
    tie XMC left
    tie XMR left
    set tap_x [expr {[spot_x XMR ring_left] + 0.215}]
    rect li $tap_x [spot_y XMR ring_top] [expr {$tap_x + 0.17}] $row

    # lower rings up through XCNB's bottom plate to the left dummy's sink ring
    set low_y [spot_y XMD ring_top]
    via 2.0 $low_y 0 3
    via 2.0 $row 0 3
    wire metal3 0.4 2.0 $low_y 2.0 $row
    # load band down to the left dummy's sink ring
    set drop_y [expr {$row + $sink_top}]
    via 3.0 $drop_y 0 3
    wire metal3 0.4 3.0 $drop_y 3.0 [expr {$row + $band_bottom + 0.5}]
    set vss_y [expr {$row + ($band_bottom + $band_top) / 2.0}]
    rect metal3 0.0 [expr {$vss_y - 0.3}] 1.0 [expr {$vss_y + 0.3}]

    # IU_RING: diode, gates, XCNB's top plate, the sink gates
    diode XMD right
    gate_bar XMD XMC
    lassign [spot XMD top] gx gy
    via $gx $gy 1 4
    wire metal4 0.4 $gx $gy $gx [expr {[lindex [plate XCNB top] 1] + 0.6}]
    # up between the MIMs from the lower gates to the sink gates, with XMR's gate on the way
    set iu_riser [expr {([gate_end XMD right] + [gate_end XMC left]) / 2.0}]
    via $iu_riser $gy 1 2
    wire metal2 0.3 $iu_riser $gy $iu_riser [expr {$row + $iu_y}]
    set gy [spot_y XMR top]
    via $iu_riser $gy 1 2
    rect metal1 $iu_riser [expr {$gy - 0.115}] [gate_end XMR left] [expr {$gy + 0.115}]

    # IU_RING port on the left edge, high enough to face the PTAT's slot
    set iu_x 1.5
    set iu_y_port [expr {$row + 6.0}]
    wire metal2 0.3 $iu_x [expr {$row + $iu_y}] $iu_x $iu_y_port
    rect metal2 0.0 [expr {$iu_y_port - 0.15}] $iu_x [expr {$iu_y_port + 0.15}]

    # PB: copy drains, pfet diode, XCPB's top plate, the starve gates
    tie XMPD left
    diode XMPD right
    set pb_x [expr {$right + 1.3}]
    foreach name {XMR XMPD} {
        lassign [up $name right] px py
        wire metal2 0.3 $px $py $px $pb_track
    }
    # XMC's drain comes up beside XCPB, clear of its capm
    lassign [up XMC right] px py
    wire metal2 0.3 $px $py $pb_x $py $pb_x $pb_track
    # enter XCPB's top plate from the side, so the via pad keeps 1.34 um from its capm
    lassign [plate XCPB capm] capm_x
    lassign [plate XCPB top] plate_x
    set drop_x [expr {$capm_x - 1.6}]
    via $drop_x $pb_track 2 4
    # The track must start at the plate's drop, which lies left of XMR's drain.
    rect metal2 [expr {$drop_x - 0.15}] [expr {$pb_track - 0.15}] $pb_x [expr {$pb_track + 0.15}]
    wire metal4 0.4 $drop_x $pb_track $drop_x [expr {$cap_top / 2.0}] [expr {$plate_x + 0.5}] \
        [expr {$cap_top / 2.0}]
    via $pb_x $pb_track 2 4
    wire metal4 0.4 $pb_x $pb_track $pb_x [expr {$row + $pb_y}]
    via $pb_x [expr {$row + $pb_y}] 2 4

    # VREG: pfet diode's ring and source, XCPB's bottom plate, the row's rail, the port
    lassign [spot XMPD ring_top] - vy
    set vx [expr {$right + 0.5}]
    set ry [expr {$row + $pfet_bottom}]
    via $vx $vy 0 4
    wire metal4 0.4 $vx $vy $vx $ry
    via $vx $ry 0 4
    lassign [spot XMPD ring_bottom] - by
    set bx [expr {[spot_x XMPD ring_right] - 1.9}]
    via $bx $by 0 3
    wire metal3 0.4 $bx $by $bx [expr {$cap_top - 0.5}]

    # VREG port at the top left, beside the level shifter
    set port_x 0.7
    via $port_x [expr {$row + $vreg_y}] 1 2
    wire metal2 0.3 $port_x [expr {$row + $vreg_y}] $port_x [expr {$row + $top}]

    # RO: stage 3's output stub continues in the right dummy, stage 1's input stub in the left one
    set y [expr {$row + $signal_y}]
    set track [expr {$row + $track_y}]
    set left_x $return_x
    set right_x [expr {$right + $return_x}]
    rect metal3 $output_x [expr {$y - 0.2}] $width [expr {$y + 0.2}]
    rect metal3 $right [expr {$y - 0.2}] $right_x [expr {$y + 0.2}]
    foreach riser [list $left_x $right_x] {
        via $riser $y 3 4
        wire metal4 0.4 $riser $y $riser $track
        via $riser $track 2 4
    }
    # the RO port lies under the level shifter's input
    set ro_x [expr {0.6 * $width}]
    rect metal2 $ro_x [expr {$track - 0.15}] $width [expr {$track + 0.15}]
    rect metal2 $right [expr {$track - 0.15}] $right_x [expr {$track + 0.15}]

    # ports and the stage outputs
    pin VREG metal2 $port_x [expr {$row + $track_y}]
    pin VSS metal3 0.5 $vss_y
    pin IU_RING metal2 0.3 $iu_y_port
    pin RO metal2 [expr {$ro_x + 0.3}] $track
    label_on N1 metal3 [expr {2.0 * $width - 0.25}] $y
    label_on N2 metal3 [expr {3.0 * $width - 0.25}] $y
    mark ring_vreg $port_x [expr {$row + $top}]
    mark ring_vss 0.5 $vss_y
    mark ring_iu 0.0 $iu_y_port
    mark ring_ro [expr {$ro_x + 0.3}] $track
    mark ring_n1 [expr {2.0 * $width - 0.25}] $y
}

# ---------------------------------------------------------------- kt_core

# Block origins and the slots kept for the blocks drawn by their own procedures. The PTAT
# takes the left column above the start-up, with the PG bypass along the top edge, away from the
# ring, PB, IU_RING and VG; the ring takes the right column under the level shifter. The
# channel between the columns carries the VSS spine. Every other n-well must stay 4.5 um from
# the rail's deep n-well (x 92.4 to 104.4, y 82.5 to 94.7 here).
set floorplan {
    XSTART kt_startup 0.3  0.3
    XPTAT  kt_ptat    0.3  39.0
    XRAIL  kt_rail    92.0 79.5
    XLS    kt_lshift  92.0 72.0
    XRING  kt_ring    88.5 18.4
}
set slots {
    kt_ptat {0.0 38.5 86.5 126.0}
    kt_ring {88.5 0.0 135.0 70.0}
}
set spine_x 87.5

proc place {instance cell x y} {
    box values [microns $x] [microns $y] [microns $x] [microns $y]
    getcell $cell child 0 0 parent [microns $x] [microns $y]
    identify $instance
    select clear
}

proc at {instance key} {
    global origin marks
    lassign $origin($instance) x0 y0
    lassign [dict get $marks $key] x y
    return [list [expr {$x eq "-" ? "-" : $x0 + $x}] [expr {$y0 + $y}]]
}

proc draw_core {} {
    global floorplan slots spine_x origin
    new_cell kt_core
    foreach {instance cell x y} $floorplan {
        set origin($instance) [list $x $y]
        if {[lsearch [cellname list allcells] $cell] >= 0} {
            place $instance $cell $x $y
        } else {
            puts "kt_core: $cell is not drawn yet; its slot [dict get $slots $cell] stays empty"
        }
    }

    # VSS spine: start-up rings, level shifter rail, rail diode rings
    lassign [at XSTART start_vss] x1 y1
    lassign [at XLS ls_vss] x2 y2
    lassign [at XRAIL rail_vss] x3 y3
    via $x1 $y1 0 3
    wire metal3 0.4 $x1 $y1 $spine_x $y1
    rect metal1 $spine_x [expr {$y2 - 0.145}] $x2 [expr {$y2 + 0.145}]
    via $spine_x $y2 1 3
    via $x3 $y3 0 1
    rect metal1 $spine_x [expr {$y3 - 0.145}] $x3 [expr {$y3 + 0.145}]
    via $spine_x $y3 1 3
    wire metal3 0.4 $spine_x $y1 $spine_x $y3

    # VDD: level shifter rail to the rail's n-well ring and follower drain
    lassign [at XLS ls_vdd] vdd_x vdd_y
    lassign [at XRAIL rail_vdd] - ring_y
    via $vdd_x $vdd_y 1 2
    wire metal2 0.3 $vdd_x $vdd_y $vdd_x $ring_y

    # VREG: level shifter rail to the follower's p-well ring
    lassign [at XLS ls_vreg] vreg_x vreg_y
    lassign [at XRAIL rail_vreg] - well_y
    via $vreg_x $vreg_y 1 2
    via $vreg_x $well_y 0 2
    wire metal2 0.3 $vreg_x $vreg_y $vreg_x $well_y

    # ring: RO to the level shifter's input, VREG to its rail, VSS to the spine
    lassign [at XRING ring_ro] rx ry
    lassign [at XLS ls_ro] lx ly
    via $lx $ly 1 2
    wire metal2 0.3 $rx $ry $lx $ry $lx $ly
    lassign [at XRING ring_vreg] rx ry
    wire metal2 0.3 $rx $ry $rx $vreg_y $vreg_x $vreg_y
    lassign [at XRING ring_vss] rx ry
    wire metal3 0.4 $spine_x $ry $rx $ry

    # IU_RING stub, ending on the PTAT slot's edge for the PTAT's wire
    lassign [at XRING ring_iu] rx iu_y
    set iu_x [lindex [dict get $slots kt_ptat] 2]
    rect metal2 $iu_x [expr {$iu_y - 0.15}] $rx [expr {$iu_y + 0.15}]
    mark core_iu_ring $iu_x $iu_y

    join_ptat
    draw_filter

    # ports and probed nets
    pin VDD metal2 $vdd_x [expr {$vdd_y + 2.0}]
    pin VSS metal3 $spine_x [expr {($y1 + $y2) / 2.0}]
    pin OSC metal2 {*}[at XLS ls_osc]
    pin VREG metal2 $vreg_x [expr {$vreg_y + 2.0}]
    # An inner net of a block takes its flat name (xstart/t as xstart_t): a label with a slash
    # is dropped by the extraction.
    label_on RO metal1 {*}[at XLS ls_ro]
    label_on PG metal3 {*}[at XSTART start_pg]
    label_on NG metal2 {*}[at XSTART start_ng]
    label_on IU_RAIL metal2 {*}[at XRAIL rail_iu]
    label_on xstart_t metal1 {*}[at XSTART start_t]
    label_on IU_RING metal2 {*}[at XRING ring_iu]
    label_on xring_n1 metal3 {*}[at XRING ring_n1]
}

# The PTAT's ports to the start-up, the rail, the ring and the VSS spine. Its wires leave the
# PTAT along the bottom and right edges, away from the PG bypass along the top edge.
proc join_ptat {} {
    global marks spine_x

    # PG: down on metal4 over the start-up's S wire to its PG track. The upper via sits below
    # the PTAT's edge, where its pad cannot form a notch with the PTAT's own via pad.
    lassign [at XPTAT ptat_pg] pg_x pg_top
    lassign [at XSTART start_pg] - pg_y
    set pg_via [expr {$pg_top - 0.4}]
    wire metal3 0.3 $pg_x $pg_top $pg_x $pg_via
    via $pg_x $pg_via 3 4
    via $pg_x $pg_y 3 4
    wire metal4 0.4 $pg_x $pg_via $pg_x $pg_y

    # NG: across the gap above the start-up, down to its NG wire clear of the PG track
    lassign [at XPTAT ptat_ng] ng_x ng_top
    lassign [at XSTART start_ng] start_x
    set ng_y [expr {$ng_top - 4.0}]
    set drop_y [expr {$pg_y + 2.0}]
    wire metal3 0.3 $ng_x $ng_top $ng_x $ng_y $start_x $ng_y $start_x $drop_y
    via $start_x $drop_y 2 3

    # VDDB: start-up rail up the left edge to the mirror rail
    lassign [at XSTART start_vddb] vddb_x vddb_y
    lassign [at XPTAT ptat_vddb] mirror_x mirror_y
    via $vddb_x $vddb_y 1 2
    via $mirror_x $mirror_y 1 2
    wire metal2 0.3 $vddb_x $vddb_y $vddb_x $mirror_y $mirror_x $mirror_y

    # VSS: PTAT rail to the spine
    lassign [at XPTAT ptat_iu_ring] edge_x
    lassign [at XPTAT ptat_vss] - vss_y
    rect metal1 [expr {$edge_x - 0.5}] [expr {$vss_y - 0.145}] $spine_x [expr {$vss_y + 0.145}]
    via $spine_x $vss_y 1 3

    # IU_RAIL: over the end of the spine to the rail's gate wire
    lassign [at XPTAT ptat_iu_rail] rail_x rail_y
    lassign [at XRAIL rail_iu] iu_x iu_y
    wire metal3 0.3 $rail_x $rail_y $iu_x $rail_y $iu_x $iu_y
    via $iu_x $iu_y 2 3

    # IU_RING: down the channel between the PTAT and the spine to the ring's stub
    lassign [at XPTAT ptat_iu_ring] ring_x ring_y
    set pin_x [expr {$ring_x - 0.03}]
    set channel_x [expr {$ring_x + 0.37}]
    lassign [dict get $marks core_iu_ring] - stub_y
    via $pin_x $ring_y 2 3
    rect metal2 [expr {$pin_x - 0.185}] [expr {$ring_y - 0.185}] [expr {$channel_x + 0.15}] \
        [expr {$ring_y + 0.185}]
    wire metal2 0.3 $channel_x $ring_y $channel_x $stub_y

    # probed nets
    label_on xptat_vx metal3 {*}[at XPTAT ptat_vx]
    label_on xptat_vy metal2 {*}[at XPTAT ptat_vy]
}

# The bias supply filter left of the start-up: XRF from the VDDB port to the start-up's rail,
# which carries VDDBF, and the XCF capacitors in a column of their own further left.
proc draw_filter {} {
    lassign [at XSTART start_vddb] rail_x rail_y
    lassign [at XSTART start_vss_edge] - vss_y

    # series pfet, gate on VSS
    set w 0.42
    set l 4.0
    set ring_x [expr {$l / 2.0 + 0.715}]
    set rx [expr {$rail_x - 2.5 - $ring_x}]
    device XRF pfet_01v8 $w $l $rx $rail_y
    tie XRF left
    lassign [up XRF right] dx dy
    wire metal2 0.3 $dx $dy $rail_x $dy
    lassign [up XRF bottom] gx gy
    wire metal2 0.3 $gx $gy $gx $vss_y $rail_x $vss_y
    via $rail_x $vss_y 1 3
    lassign [spot XRF left] px py
    pin VDDB metal1 $px $py

    # capacitor column, bottom plates joined on their metal4 strips, top plates on metal4
    set side 29.0
    set half [expr {$side / 2.0 + 0.93}]
    set x [expr {$rx - $ring_x - 3.0 - $half}]
    set y [expr {$side / 2.0 + 0.5}]
    set names {XCFA XCFB XCFC XCFD}
    foreach name $names {
        device $name cap_mim_m3_1 $side $side $x $y
        set y [expr {$y + $side + 0.4 + 1.2}]
    }
    set first [lindex $names 0]
    set last [lindex $names end]
    set strip_x [expr {[lindex [plate $first strip] 0] + 0.24}]
    wire metal4 0.4 $strip_x [lindex [plate $first strip] 1] $strip_x [lindex [plate $last strip] 3]
    set plate_x [expr {[lindex [plate $first top] 0] + 1.0}]
    wire metal4 0.4 $plate_x [lindex [plate $first top] 1] $plate_x [lindex [plate $last top] 3]

    # VSS: the first bottom plate across on metal3 to the start-up's rail
    set edge_x [lindex [plate $first bottom] 2]
    wire metal3 0.4 [expr {$edge_x - 1.0}] $vss_y $rail_x $vss_y

    # VDDBF: the first top plate down, under the column and up beside the start-up to its rail wire
    set low_y [expr {[lindex [plate $first bottom] 1] - 1.0}]
    set riser_x [expr {$rail_x - 1.1}]
    set join_y [expr {$rail_y + 3.0}]
    wire metal4 0.4 $plate_x [lindex [plate $first top] 1] $plate_x $low_y $riser_x $low_y \
        $riser_x $join_y $rail_x $join_y
    via $rail_x $join_y 2 4
}

# ---------------------------------------------------------------- main

proc drc_count {cell} {
    load $cell
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    puts "magic_drc_$cell = $count"
    foreach {why boxes} [drc listall why] {
        foreach area [lrange $boxes 0 2] {
            puts "  $why at [lmap value $area {format %.3f $value}] um"
        }
    }
    return $count
}

proc main {} {
    global gds_dir
    file mkdir $gds_dir
    # a failed run must leave no GDS behind for extraction to pick up
    file delete {*}[glob -nocomplain $gds_dir/kt_*.gds]
    drc off

    # blocks, then the core
    set cells {}
    foreach {cell procedure} {
        kt_lshift draw_lshift
        kt_rail draw_rail
        kt_startup draw_startup
        kt_ptat draw_ptat
        kt_ring draw_ring
    } {
        if {[info procs $procedure] ne ""} {
            $procedure
            lappend cells $cell
        }
    }
    draw_core
    lappend cells kt_core

    # one GDS a cell
    foreach cell $cells {
        load $cell
        select top cell
        gds write $gds_dir/$cell.gds
        puts "wrote $gds_dir/$cell.gds"
    }

    # Magic's own count, as a progress report
    drc on
    drc style drc(full)
    foreach cell $cells {
        drc_count $cell
    }
}

set devices {}
set marks {}
if {[catch {main} message]} {
    puts stderr "kt_core.tcl: $message"
    exit 1
}
exit 0
