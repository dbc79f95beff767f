# SIZES
# From netlist/pair.spice, netlist/divider.spice and netlist/trim_array.spice. Widths are per
# finger or unit, so a netlist w with ng fingers is w/ng here.
set input_unit     {w 2 l 4}          ;# XMA, and each finger of XMB (w=54u ng=27)
set input_fingers  27
set tail_unit      {w 0.15 l 64}      ;# XMT1 to XMT5
set tail_units     5
set divider_unit   {w 36 l 0.5 nf 2}  ;# XD1 to XD20, w=72u ng=2
set trim_unit      {w 0.15 l 48}      ;# every P unit of the trim array
set trim_groups    {u4 16 u3 8 u2 4 u1 2 u0 1}
set switch_size    {w 0.5 l 0.5}
set inverter_size  {w 0.3 l 0.5}

# Load and second stage of the pair, one row: name, type, w, l, fingers, drain gate source bulk.
# The cascodes sit next to the trunk bank and the mirror next to them, so md and fo only join
# neighbouring devices, and XMN2A starts at the drain of XMP2.
set stage_row {
    XMCA  n 4    1  1 {md  casc  sa   vss}
    XMCB  n 4    1  1 {fo  casc  sb   vss}
    XMPD  p 2    4  1 {md  md    vsto vsto}
    XMPO  p 2    4  1 {fo  md    vsto vsto}
    XMP2  p 0.5  1  1 {cmp fo    vsto vsto}
    XMN2A n 0.15 64 1 {cmp nbias vss  vss}
    XMN2B n 0.15 64 1 {cmp nbias vss  vss}
}

# Divider nodes with names; node k is the source of XDk and the drain of XD(k+1), and the
# last node is vsto. The placement runs from left to right, with the tap devices in the middle
# and the lower and upper stacks interleaved.
set divider_nodes {0 vss 9 tap_lo 11 tap_hi 13 casc 18 hys 20 vsto}
set divider_order {1 20 3 18 5 16 7 14 9 10 11 12 13 8 15 6 17 4 19 2}

# MIM capacitors: name, w, l, top plate, bottom plate.
set mim_caps {
    XCTL 37.08 37.08 vsto tap_lo
    XCBL 38.55 38.55 tap_lo vss
    XCTH 27.33 27.33 vsto tap_hi
    XCEH 4.2   4.2   en tap_hi
    XCBH 23.47 23.47 tap_hi vss
}

set ports {vsto vss nbias pbias hys en cmp trim_mode te4 te3 te2 te1 te0}
set row_ports {cmp XMP2}              ;# port, device whose drain carries its label
# casc is a divider node that the cascodes' gates hang on, so charge put on it stays for
# milliseconds and moves the trip. Its trunk sits behind sa's and sb's, away from te0's, and a
# spare track keeps it off hys in the divider's channel. Next to te0's trunk it took 5.5 fF, and
# every step of te0 moved the trip by several mV for milliseconds after it. te0's trunk now sits
# next to sa's (3.8 fF), which is no quiet node either at a nanoamp a side.
set spaced_trunks {cs sa sb casc}     ;# a spare trunk slot to the left of each
set trunks_first {sa sb}              ;# the first trunks after the ports, in this order

# RULES AND PITCHES
set track_pitch   0.5
set trunk_pitch   0.6
set wire          0.2
set row_gap       0.8
set well_gap      2.0
set band_gap      2.0
set unit_pitch    1.4
set riser         0.5

# HELPERS
proc q {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    set xa [q [expr {min($x1, $x2)}]]
    set xb [q [expr {max($x1, $x2)}]]
    set ya [q [expr {min($y1, $y2)}]]
    set yb [q [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1_at {x y {reach 0.15}} {
    square via1 $x $y 0.2
    rect m1 [expr {$x - $reach}] [expr {$y - 0.105}] [expr {$x + $reach}] [expr {$y + 0.105}]
    rect m2 [expr {$x - 0.105}] [expr {$y - 0.15}] [expr {$x + 0.105}] [expr {$y + 0.15}]
}

# The generator's contact on a narrow finger leaves less metal1 than the minimum area, so a
# pad is added on the side away from the gate.
proc contact_pad {x y side} {
    set centre [expr {$x + 0.1 * $side}]
    rect m1 [expr {$centre - 0.15}] [expr {$y - 0.15}] [expr {$centre + 0.15}] [expr {$y + 0.15}]
}

proc vwire {layer x y1 y2} {
    set half [expr {$::wire / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hwire {layer y x1 x2} {
    set half [expr {$::wire / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# DEVICE CELLS
# Each size is drawn once by the kit's generator into a cell of its own, and its terminals are
# read back from the generator's labels.
array set geometry {}

proc device_cell {type params ring} {
    set proc [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set settings [dict merge {nf 1} $params {viagate 0 topc 1 botc 0 doports 1}]
    dict set settings conn_gates [expr {[dict get $settings nf] > 1}]
    dict set settings guard $ring
    # A full-width poly contact on a 0.15 um finger sits too close to the drain and source metal.
    if {[dict get $settings w] < 0.16} { dict set settings polycov 90 }
    # With a guard ring and no bottom contact the ring's nSD cuts into the gate's pSD enclosure.
    if {$ring} { dict set settings botc 1 }
    set name [string map {. p} "${proc}_w[dict get $settings w]_l[dict get $settings l]_nf[dict get $settings nf]_g$ring"]
    if {[info exists ::geometry($name)]} { return $name }

    cellname create $name
    load $name
    box values 0 0 0 0
    set drawn [dict merge [sg13g2::${proc}_defaults] $settings]
    sg13g2::${proc}_draw $drawn
    property gencell $proc
    property library sg13g2
    property parameters $drawn

    set nf [dict get $settings nf]
    findlabel [expr {$nf == 1 ? "D" : "D0"}]
    set first [box values]
    set x0 [expr {[lindex $first 0] * 1.0}]
    set y0 [expr {[lindex $first 1] * 1.0}]
    findlabel [expr {$nf == 1 ? "S" : "S1"}]
    set pitch [expr {[lindex [box values] 0] - $x0}]
    findlabel G
    set gate_y [lindex [box values] 1]
    set gate_x [expr {$nf == 1 ? 0.0 : $x0 + $pitch / 2.0}]
    set ring_y ""
    if {$ring} {
        findlabel B
        set ring_y [expr {-1.0 * [lindex [box values] 1]}]
    }
    select top cell
    set bbox [select bbox]
    select clear
    set narrow [expr {[dict get $settings w] < 0.45}]
    set ::geometry($name) [dict create x0 $x0 y0 $y0 pitch $pitch nf $nf gate_x $gate_x \
        gate_y $gate_y ring_y $ring_y bbox $bbox type $type narrow $narrow]
    return $name
}

proc cap_cell {w l} {
    set name [string map {. p} "cap_cmim_w${w}_l${l}"]
    if {[info exists ::geometry($name)]} { return $name }
    cellname create $name
    load $name
    box values 0 0 0 0
    # The generator's check limits a cmim to 30 um a side, which the kit's DRC deck does not, so
    # the drawing routine is called directly to keep the divider's sizes.
    set drawn [dict merge [sg13g2::cap_cmim_defaults] [list w $w l $l]]
    sg13g2::cap_cmim_draw $drawn
    property gencell cap_cmim
    property library sg13g2
    property parameters $drawn
    select top cell
    set ::geometry($name) [dict create bbox [select bbox] w $w l $l]
    select clear
    return $name
}

proc place {cell name x y} {
    load core
    set instance [getcell $cell child 0 0 parent ${x}um ${y}um]
    select cell $instance
    identify $name
    select clear
    return $name
}

# BANDS
# A row holds devices side by side, with its nets on metal3 tracks in a channel above it and
# metal2 risers from every terminal. A column stacks long units, whose ends reach the trunk bank
# on metal3 stubs. Nets that more than one band uses run on metal4 trunks at the left edge.
proc device {name type size nets {dummy 0}} {
    return [dict create name $name type $type size $size nets $nets dummy $dummy]
}

proc input_row {} {
    set fingers $::input_fingers
    set left [expr {$fingers / 2}]
    set row [list [device DUMA n $::input_unit {vss vss vss vss} 1]]
    for {set index 1} {$index <= $fingers} {incr index} {
        if {$index == $left + 1} {
            lappend row [device XMA n $::input_unit {sa tap_hi cs vss}]
        }
        lappend row [device XMB_$index n $::input_unit {sb tap_lo cs vss}]
    }
    lappend row [device DUMB n $::input_unit {vss vss vss vss} 1]
    return $row
}

proc stage_row {} {
    set row {}
    foreach {name type w l nf nets} $::stage_row {
        lappend row [device $name $type [list w $w l $l nf $nf] $nets]
    }
    return $row
}

proc divider_node {index} {
    if {[dict exists $::divider_nodes $index]} { return [dict get $::divider_nodes $index] }
    return n$index
}

proc divider_row {} {
    set count [lindex $::divider_nodes end-1]
    set expected {}
    for {set index 1} {$index <= $count} {incr index} { lappend expected $index }
    if {[lsort -integer $::divider_order] ne $expected} {
        error "divider_order must hold each of XD1 to XD$count once"
    }
    set row [list [device DUMC p $::divider_unit {vsto vsto vsto vsto} 1]]
    foreach index $::divider_order {
        set drain [divider_node [expr {$index - 1}]]
        set source [divider_node $index]
        lappend row [device XD$index p $::divider_unit [list $drain $drain $source $source]]
    }
    lappend row [device DUMD p $::divider_unit {vsto vsto vsto vsto} 1]
    return $row
}

proc trim_row {} {
    set row {}
    set bits {4 3 2 1 0}
    foreach bit $bits {
        lappend row [device XSA$bit n $::switch_size [list u$bit te$bit sa vss]]
        lappend row [device XSB$bit n $::switch_size [list u$bit teb$bit sb vss]]
    }
    lappend row [device XSHA n $::switch_size {uh tmb sa vss}]
    lappend row [device XSHB n $::switch_size {uh trim_mode sb vss}]
    foreach bit $bits {
        lappend row [device XMIN$bit n $::inverter_size [list teb$bit te$bit vss vss]]
    }
    lappend row [device XMINM n $::inverter_size {tmb trim_mode vss vss}]
    foreach bit $bits {
        lappend row [device XMIP$bit p $::inverter_size [list teb$bit te$bit vsto vsto]]
    }
    lappend row [device XMIPM p $::inverter_size {tmb trim_mode vsto vsto}]
    return $row
}

# Symmetric pairs of slots about the centre are dealt to the groups in turn, each time to the
# group with the largest share of its pairs still to place, so every group spreads over the
# column. A group of one unit takes the centre.
proc trim_column {} {
    set groups {}
    foreach {net count} $::trim_groups {
        set units {}
        for {set index 1} {$index <= $count} {incr index} {
            lappend units [list XU[string range $net 1 end]_$index $net vsto]
        }
        lappend groups $units
    }
    lappend groups [list {XUH1 uhm vsto} {XUH2 uh uhm}]

    set centre {}
    set pending {}
    foreach units $groups {
        if {[llength $units] % 2} {
            if {$centre ne ""} { error "trim column: two groups with an odd count" }
            set centre [lindex $units 0]
            set units [lrange $units 1 end]
        }
        lappend pending $units
    }
    set lower {}
    set upper {}
    while {1} {
        set best -1
        set best_share -1.0
        set index 0
        foreach units $pending original $groups {
            set left [llength $units]
            set total [expr {[llength $original] - ([llength $original] % 2)}]
            if {$left > 0} {
                set share [expr {double($left) / $total}]
                if {$share > $best_share + 1e-9} {
                    set best $index
                    set best_share $share
                }
            }
            incr index
        }
        if {$best < 0} { break }
        set units [lindex $pending $best]
        lappend lower [lindex $units 0]
        lappend upper [lindex $units 1]
        lset pending $best [lrange $units 2 end]
    }
    set column [list [device DUME p $::trim_unit {vsto vsto vsto vsto} 1]]
    foreach unit [lreverse $lower] {
        lassign $unit name drain source
        lappend column [device $name p $::trim_unit [list $drain pbias $source vsto]]
    }
    if {$centre ne ""} {
        lassign $centre name drain source
        lappend column [device $name p $::trim_unit [list $drain pbias $source vsto]]
    }
    foreach unit $upper {
        lassign $unit name drain source
        lappend column [device $name p $::trim_unit [list $drain pbias $source vsto]]
    }
    lappend column [device DUMF p $::trim_unit {vsto vsto vsto vsto} 1]
    set names {}
    foreach item $column { lappend names [dict get $item name] }
    puts "trim column, bottom to top: $names"
    return $column
}

proc tail_column {} {
    set column [list [device DUMG n $::tail_unit {vss vss vss vss} 1]]
    for {set index 1} {$index <= $::tail_units} {incr index} {
        lappend column [device XMT$index n $::tail_unit {cs nbias vss vss}]
    }
    lappend column [device DUMH n $::tail_unit {vss vss vss vss} 1]
    return $column
}

# PLAN
# A row's track order runs from the devices upwards, with "-" for a spare track and "*" for the
# row's other nets in name order. The pair's nodes take the ends of a channel or have spare
# tracks beside them, which keeps them off each other.
set bands [list \
    [list column [trim_column] pbias vsto] \
    [list column [tail_column] nbias vss] \
    [list row [trim_row] {sa - * - sb}] \
    [list row [input_row] {cs - sa - vss tap_lo tap_hi - sb}] \
    [list row [stage_row] {md - fo - cmp - *}] \
    [list row [divider_row] {casc - *}] \
]

array set band_count {}
foreach band $bands {
    set seen {}
    foreach item [lindex $band 1] {
        foreach net [dict get $item nets] { lappend seen $net }
    }
    # Column nets leave on stubs, so every one of them needs a trunk.
    set weight [expr {[lindex $band 0] eq "column" ? 2 : 1}]
    foreach net [lsort -unique $seen] { incr band_count($net) $weight }
}
foreach {name w l top bottom} $mim_caps {
    incr band_count($top) 2
    incr band_count($bottom) 2
}
set trunks {}
foreach net $ports {
    if {[dict exists $row_ports $net]} {
        if {[info exists band_count($net)] && $band_count($net) > 1} {
            error "port $net is used by more than one band, so it needs a trunk"
        }
        continue
    }
    lappend trunks $net
}
foreach net $trunks_first {
    if {![info exists band_count($net)] || $band_count($net) < 2} { error "trunk $net is not needed" }
    lappend trunks $net
}
foreach net [lsort [array names band_count]] {
    if {$band_count($net) > 1 && [lsearch $trunks $net] < 0} { lappend trunks $net }
}
array set trunk_x {}
array set trunk_low {}
array set trunk_high {}
set index 0
foreach net $trunks {
    if {[lsearch -exact $spaced_trunks $net] >= 0} { incr index }
    set trunk_x($net) [q [expr {1.0 + $index * $trunk_pitch}]]
    incr index
}
set bank_right [expr {1.0 + $index * $trunk_pitch + 2.0}]

proc reach {net y} {
    if {![info exists ::trunk_low($net)] || $y < $::trunk_low($net)} { set ::trunk_low($net) $y }
    if {![info exists ::trunk_high($net)] || $y > $::trunk_high($net)} { set ::trunk_high($net) $y }
}

proc has_trunk {net} { return [info exists ::trunk_x($net)] }

# A metal3 stub from a metal2 point to the net's trunk.
proc stub {net x y} {
    if {![has_trunk $net]} { error "net $net has no trunk" }
    set tx $::trunk_x($net)
    square via2 $x $y 0.2
    hwire m3 $y [expr {$tx - 0.15}] [expr {$x + 0.15}]
    square via3 $tx $y 0.2
    reach $net $y
}

# DRAW
cd build/layout
snap internal
units microns
cellname create core
load core

set x_start [q $bank_right]

proc tap_strip {kind x1 x2 y net} {
    if {$kind eq "p"} {
        set diff psd
        set contact psc
    } else {
        set diff nsd
        set contact nsc
        rect nwell [expr {$x1 - 0.5}] [expr {$y - 0.8}] [expr {$x2 + 0.5}] [expr {$y + 0.8}]
    }
    rect $diff $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]
    rect m1 [expr {$x1 + 0.05}] [expr {$y - 0.13}] [expr {$x2 - 0.05}] [expr {$y + 0.13}]
    set x [expr {$x1 + 0.4}]
    via1_at $x $y
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
    stub $net $x $y
}

proc draw_row {devices y_base order} {
    set x $::x_start
    set terminals {}
    set top $y_base
    set has_n 0
    set previous ""
    foreach item $devices {
        set type [dict get $item type]
        set cell [device_cell $type [dict get $item size] [expr {$type eq "p"}]]
        set shape $::geometry($cell)
        lassign [dict get $shape bbox] bx1 by1 bx2 by2
        if {$previous ne ""} {
            set gap [expr {($type eq "p" || $previous eq "p") ? $::well_gap : $::row_gap}]
            set x [expr {$x + $gap}]
        }
        set ox [q [expr {$x - $bx1}]]
        set oy [q [expr {$y_base - $by1}]]
        place $cell [dict get $item name] $ox $oy
        set x [expr {$ox + $bx2}]
        set top [expr {max($top, $oy + $by2)}]
        if {$type eq "n"} { set has_n 1 }
        set previous $type

        lassign [dict get $item nets] drain gate source bulk
        set nf [dict get $shape nf]
        set pitch [dict get $shape pitch]
        set cy [expr {$oy + [dict get $shape y0]}]
        if {[dict exists $::row_ports $drain] && [dict get $::row_ports $drain] eq [dict get $item name]} {
            set label_x($drain) [expr {$ox + [dict get $shape x0]}]
        }
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 ? $source : $drain}]
            set cx [expr {$ox + [dict get $shape x0] + $k * $pitch}]
            if {[dict get $shape narrow]} { contact_pad $cx $cy [expr {$k == 0 ? -1 : 1}] }
            lappend terminals [list $net $cx $cy m2]
        }
        lappend terminals [list $gate [expr {$ox + [dict get $shape gate_x]}] \
            [expr {$oy + [dict get $shape gate_y]}] m1]
        if {$type eq "p"} {
            # The bottom gate contact of a short ringed device is under the metal1 minimum area.
            rect m1 [expr {$ox - 0.25}] [expr {$oy - [dict get $shape gate_y] - 0.105}] \
                [expr {$ox + 0.25}] [expr {$oy - [dict get $shape gate_y] + 0.08}]
            lappend terminals [list $bulk [expr {$ox + [dict get $shape x0] - 0.51}] \
                [expr {$oy + [dict get $shape ring_y]}] m1]
        }
    }
    set right $x

    # TRACKS
    set nets {}
    foreach terminal $terminals { lappend nets [lindex $terminal 0] }
    set nets [lsort -unique $nets]
    set rest {}
    foreach net $nets {
        if {[lsearch -exact $order $net] < 0} { lappend rest $net }
    }
    set slots {}
    foreach entry $order {
        if {$entry eq "*"} {
            set slots [concat $slots $rest]
        } elseif {$entry eq "-" || [lsearch -exact $nets $entry] >= 0} {
            lappend slots $entry
        }
    }
    if {[lsearch -exact $order "*"] < 0 && [llength $rest] > 0} {
        error "row track order $order leaves out $rest"
    }
    set channel [expr {$top + $::row_gap}]
    array set track {}
    set index 0
    foreach net $slots {
        if {$net ne "-"} { set track($net) [q [expr {$channel + $index * $::track_pitch}]] }
        incr index
    }
    foreach net $nets {
        set xs {}
        foreach terminal $terminals {
            if {[lindex $terminal 0] eq $net} { lappend xs [lindex $terminal 1] }
        }
        set xs [lsort -real $xs]
        set y $track($net)
        if {[has_trunk $net]} {
            set from [expr {$::trunk_x($net) - 0.15}]
            square via3 $::trunk_x($net) $y 0.2
            reach $net $y
        } else {
            set from [expr {[lindex $xs 0] - 0.15}]
        }
        hwire m3 $y $from [expr {[lindex $xs end] + 0.15}]
        if {[info exists label_x($net)]} {
            set ::port_at($net) [list $label_x($net) $y]
        }
    }

    # RISERS
    foreach terminal $terminals {
        lassign $terminal net cx cy layer
        # A short gate's contact alone is under the metal1 minimum area.
        if {$layer eq "m1"} { via1_at $cx $cy 0.2 }
        vwire m2 $cx [expr {$cy - 0.15}] [expr {$track($net) + 0.15}]
        square via2 $cx $track($net) 0.2
    }

    if {$has_n} { tap_strip p $::x_start $right [expr {$y_base - 1.0}] vss }
    return [expr {$channel + [llength $slots] * $::track_pitch + $::band_gap}]
}

proc draw_column {devices gate_net rail y_base} {
    set x $::x_start
    set y [expr {$y_base + 2.0}]
    set spine {}
    set type ""
    set right $x
    set taps {}
    set count [llength $devices]
    # Wells must have a tie within 20 um (LU.a), so a tall column gets two more tap strips
    # around its middle unit, which keeps it symmetric.
    set tall [expr {$count * $::unit_pitch > 36.0}]
    set middle [expr {$count / 2}]
    set index 0
    foreach item $devices {
        if {$tall && ($index == $middle || $index == $middle + 1)} {
            lappend taps $y
            set y [expr {$y + $::unit_pitch}]
        }
        incr index
        set type [dict get $item type]
        set cell [device_cell $type [dict get $item size] 0]
        set shape $::geometry($cell)
        lassign [dict get $shape bbox] bx1 by1 bx2 by2
        set ox [q [expr {$x - $bx1}]]
        set oy [q $y]
        place $cell [dict get $item name] $ox $oy
        set right [expr {$ox + $bx2}]
        lassign [dict get $item nets] drain gate source bulk
        set cy [expr {$oy + [dict get $shape y0]}]
        set left_x [expr {$ox + [dict get $shape x0]}]
        set right_x [expr {$left_x + [dict get $shape pitch]}]
        set gy [expr {$oy + [dict get $shape gate_y]}]
        rect m2 [expr {$left_x - 0.1}] [expr {$cy - 0.4}] [expr {$left_x + 0.1}] [expr {$cy + 0.4}]
        if {[dict get $shape narrow]} {
            contact_pad $left_x $cy -1
            contact_pad $right_x $cy 1
        }
        stub $drain $left_x $cy
        set ry [expr {$cy + $::riser}]
        vwire m2 $right_x $cy [expr {$ry + 0.15}]
        stub $source $right_x $ry
        if {[dict get $item dummy]} {
            # Dummy gate strapped to its drain on metal1
            rect m1 [expr {$left_x - 0.15}] [expr {$cy - 0.1}] [expr {$left_x + 0.1 * [dict get $shape pitch]}] [expr {$gy + 0.08}]
        } else {
            lappend spine [list [expr {$ox + [dict get $shape gate_x]}] $gy]
        }
        set y [expr {$y + $::unit_pitch}]
    }
    lappend taps $y
    set y [expr {$y + $::unit_pitch}]

    # GATE SPINE
    set sx [lindex $spine 0 0]
    set ys {}
    foreach point $spine {
        via1_at [lindex $point 0] [lindex $point 1]
        lappend ys [lindex $point 1]
    }
    set high [expr {$y - 0.4}]
    vwire m2 $sx [expr {[lindex $ys 0] - 0.15}] [expr {$high + 0.15}]
    stub $gate_net $sx $high

    # WELL AND TAPS
    set kind [expr {$type eq "p" ? "n" : "p"}]
    if {$type eq "p"} {
        rect nwell [expr {$::x_start - 0.6}] [expr {$y_base - 0.3}] [expr {$right + 0.6}] [expr {$high - 0.3}]
    }
    foreach tap [linsert $taps 0 [expr {$y_base + 0.5}]] {
        tap_strip $kind [expr {$::x_start + 1.0}] [expr {$right - 1.0}] $tap $rail
    }
    return [expr {$high + 0.6 + $::band_gap}]
}

proc draw_caps {x y_base} {
    set y $y_base
    foreach {name w l top bottom} $::mim_caps {
        set cell [cap_cell $w $l]
        lassign [dict get $::geometry($cell) bbox] bx1 by1 bx2 by2
        set ox [q [expr {$x - $bx1}]]
        set oy [q [expr {$y - $by1}]]
        place $cell $name $ox $oy

        # BOTTOM PLATE
        set ly [expr {$oy + $by1 + 0.35}]
        set tx $::trunk_x($bottom)
        rect m5 [expr {$tx - 0.15}] [expr {$ly - 0.25}] [expr {$ox + $bx1 + 1.0}] [expr {$ly + 0.25}]
        square via4 $tx $ly 0.2
        reach $bottom $ly

        # TOP PLATE
        set tx $::trunk_x($top)
        rect m6 [expr {$tx - 0.82}] [expr {$oy - 0.82}] [expr {$ox - $w / 2.0 + 0.8}] [expr {$oy + 0.82}]
        square via5 $tx $oy 0.62
        square via4 $tx $oy 0.2
        reach $top $oy
        set y [expr {$oy + $by2 + $::band_gap}]
    }
    return $y
}

# BUILD
set y 2.0
foreach band $bands {
    if {[lindex $band 0] eq "row"} {
        set y [draw_row [lindex $band 1] $y [lindex $band 2]]
    } else {
        set y [draw_column [lindex $band 1] [lindex $band 2] [lindex $band 3] $y]
    }
}
set band_top $y
set cap_top [draw_caps [expr {$bank_right + 1.0}] 2.0]

# TRUNKS AND PORTS
load core
foreach net $trunks {
    if {![info exists trunk_low($net)]} { error "trunk $net reaches nothing" }
    set low [expr {$trunk_low($net) - 0.15}]
    set high [expr {$trunk_high($net) + 0.15}]
    if {[lsearch $ports $net] >= 0} { set high [expr {max($high, $band_top, $cap_top)}] }
    vwire m4 $trunk_x($net) $low $high
}
set order 1
foreach net $ports {
    if {[dict exists $row_ports $net]} {
        if {![info exists port_at($net)]} { error "port $net found no label point in its row" }
        lassign $port_at($net) x y
        rect m3 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
        label $net c m3
        port make $order
        incr order
        continue
    }
    set x $trunk_x($net)
    set high [expr {max($trunk_high($net) + 0.15, $band_top, $cap_top)}]
    rect m4 [expr {$x - 0.1}] [expr {$high - 0.4}] [expr {$x + 0.1}] [expr {$high}]
    label $net c m4
    port make $order
    incr order
}

select top cell
puts "core size: [select bbox]"
select clear
writeall force
gds write core.gds
quit -noprompt
