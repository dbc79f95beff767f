# SIZES
# From netlist/pair.spice, netlist/divider.spice, netlist/cascode_buffer.spice and
# netlist/trim_array.spice. Widths are per finger or unit, so a netlist w with ng fingers is w/ng
# here.
set input_unit     {w 2 l 4}          ;# XMA, and each finger of XMB (w=54u ng=27)
set input_fingers  27
set tail_unit      {w 0.15 l 64}      ;# XMT1 to XMT7
set tail_units     7
set trim_unit      {w 0.15 l 48}      ;# every P unit of the trim array
set trim_groups    {u4 16 u3 8 u2 4 u1 2 u0 1}
set switch_size    {w 1 l 0.45}      ;# sg13_hv_pmos steering switches
set buffer_unit    {w 0.5 l 16}       ;# every device of the cascode buffer's amplifier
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

# Divider kinds: finger size, fingers per device, devices per unit, fingers of the dummy.
# The devices of a unit are stacked with shared guard rings, in one nwell tied to its source.
set divider_kind(wide)   {{w 2    l 0.35} 67  2 67}  ;# w=268u ng=134
set divider_kind(narrow) {{w 0.15 l 0.13} 187 6 99}  ;# w=168.3u ng=1122
set divider_kind(tap)    {{w 0.15 l 0.25} 67  2 67}  ;# w=20.1u ng=134
set divider_units {
    1 wide  2 narrow  3 wide  4 narrow  5 wide  6 narrow  7 wide  8 narrow  9 tap
    10 wide  11 narrow  12 wide  13 narrow  14 wide  15 narrow  16 wide  17 narrow  18 wide
}

# Divider nodes with names; node k is the source of XDk and the drain of XD(k+1), and the
# last node is vsto.
set divider_nodes {0 vss 8 tap_lo 9 tap_hi 12 casc_tap 16 hys 18 vsto}

# Divider bands from the bottom up, units from left to right. A number places all of a unit's
# devices, "unit:count" places some of them, and a kind name places a dummy. The narrow and
# wide columns swap sides from band to band, and the plan is point-symmetric about the tap
# unit, so all three kinds have their centroid there. XD10 is the one odd wide unit left, so
# its two devices flank the tap unit, each in a ring of its own. Lower and upper stacks
# alternate band by band.
set divider_plan {
    {narrow tap wide}
    {2 1}
    {18 17}
    {6 5}
    {14 13}
    {10:1 9 10:1}
    {11 12}
    {7 8}
    {15 16}
    {3 4}
    {wide tap narrow}
}

# MIM capacitors: name, w, l, top plate, bottom plate.
set mim_caps {
    XCTL 36.62 36.62 vsto tap_lo
    XCBL 38.99 38.99 tap_lo vss
    XCTH 26.19 26.19 vsto tap_hi
    XCEH 3.5   3.5   en tap_hi
    XCBH 24.84 24.84 tap_hi vss
    XCSA 5.4   5.4   sa vss
}

set ports {vsto vss nbias pbias hys en cmp trim_mode te4 te3 te2 te1 te0}
set row_ports {cmp XMP2}              ;# port, device whose drain carries its label
# The code and mode inputs enter at the bottom edge, next to the trim array, so their trunks
# never run past the divider. Run to the top edge they took 0.3 to 2.1 fF from divider nodes.
set bottom_ports {trim_mode te4 te3 te2 te1 te0}
# casc_tap is the divider node that the cascode buffer copies, and charge put on it stays for
# milliseconds and moves the trip. Its trunk sits behind those of sa, sb and the divider's inner
# nodes, away from the te trunks, and it has a spare track beside it in the divider's channels.
# Next to te0's trunk it took 5.5 fF, and every step of te0 moved the trip by several mV for
# milliseconds after it. te0's trunk sits next to sa's, which is no quiet node either at a
# nanoamp a side.
set spaced_trunks {cs sa sb casc casc_tap} ;# a spare trunk slot to the left of each
set trunks_first {sa sb n2 n4 n6 n10 n14} ;# the first trunks after the ports, in this order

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
proc contact_pad {x y side {half_width 0.15} {half_height 0.15}} {
    set centre [expr {$x + 0.1 * $side}]
    rect m1 [expr {$centre - $half_width}] [expr {$y - $half_height}] \
        [expr {$centre + $half_width}] [expr {$y + $half_height}]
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

# Types: n and p are sg13_lv devices, h is an sg13_hv_pmos.
proc is_p {type} { return [expr {$type in {p h}}] }

proc device_cell {type params ring} {
    set proc [dict get {n sg13_lv_nmos p sg13_lv_pmos h sg13_hv_pmos} $type]
    set settings [dict merge {nf 1 diode 0} $params {viagate 0 topc 1 botc 0 doports 1}]
    set diode [dict get $settings diode]
    dict unset settings diode
    # A diode's drains are joined by its gate strips, so the generator draws no vias on them.
    if {$diode} { dict set settings viadrn 0 }
    dict set settings conn_gates [expr {[dict get $settings nf] > 1}]
    dict set settings guard $ring
    # A full-width poly contact on a 0.15 um finger sits too close to the drain and source metal.
    if {[dict get $settings w] < 0.16} { dict set settings polycov 90 }
    # With a guard ring and no bottom contact the ring's nSD cuts into the gate's pSD enclosure.
    if {$ring} { dict set settings botc 1 }
    set name [string map {. p} "${proc}_w[dict get $settings w]_l[dict get $settings l]_nf[dict get $settings nf]_g$ring"]
    if {$diode} { append name _d }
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
proc device {name type size nets {dummy 0} {stack 1}} {
    return [dict create name $name type $type size $size nets $nets dummy $dummy stack $stack]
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

proc buffer_row {} {
    return [list \
        [device XBI n $::buffer_unit {d1 casc_tap cb vss}] \
        [device XBF n $::buffer_unit {casc casc cb vss}] \
        [device XBPD p $::buffer_unit {d1 d1 vsto vsto}] \
        [device XBPO p $::buffer_unit {casc d1 vsto vsto}]]
}

proc divider_node {index} {
    if {[dict exists $::divider_nodes $index]} { return [dict get $::divider_nodes $index] }
    return n$index
}

proc divider_bands {} {
    set kinds [array get ::divider_kind]
    set left {}
    foreach {index kind} $::divider_units {
        dict set left $index [lindex [dict get $kinds $kind] 2]
    }
    set bands {}
    set dummies 0
    array set parts {}
    foreach plan $::divider_plan {
        set row {}
        foreach entry $plan {
            if {[dict exists $kinds $entry]} {
                lassign [dict get $kinds $entry] size fingers devices dummy_fingers
                incr dummies
                lappend row [device DUM[string toupper [string index $entry 0]]$dummies p \
                    [dict merge $size [list nf $dummy_fingers diode 1]] {vsto vsto vsto vsto} 1]
                continue
            }
            lassign [split $entry :] index count
            set kind [dict get $::divider_units $index]
            lassign [dict get $kinds $kind] size fingers devices
            set name XD$index
            if {$count eq ""} {
                set count [dict get $left $index]
            } else {
                incr parts($index)
                append name _$parts($index)
            }
            if {$count < 1 || $count > [dict get $left $index]} {
                error "divider plan: XD$index has [dict get $left $index] devices left, not $count"
            }
            dict incr left $index [expr {-$count}]
            set drain [divider_node [expr {$index - 1}]]
            set source [divider_node $index]
            lappend row [device $name p [dict merge $size [list nf $fingers diode 1]] \
                [list $drain $drain $source $source] 0 $count]
        }
        lappend bands [list row $row $::divider_tracks 1]
    }
    dict for {index count} $left {
        if {$count != 0} { error "divider plan: XD$index has $count devices left over" }
    }
    return $bands
}

proc trim_row {} {
    set row {}
    set bits {4 3 2 1 0}
    foreach bit $bits {
        lappend row [device XSA$bit h $::switch_size [list sa teb$bit u$bit vsto]]
        lappend row [device XSB$bit h $::switch_size [list sb te$bit u$bit vsto]]
    }
    lappend row [device XSHA h $::switch_size {sa trim_mode uh vsto}]
    lappend row [device XSHB h $::switch_size {sb tmb uh vsto}]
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
    # The cascode buffer's tail, two units in series
    lappend column [device XBT1 n $::tail_unit {cb nbias tail vss}]
    lappend column [device XBT2 n $::tail_unit {tail nbias vss vss}]
    lappend column [device DUMH n $::tail_unit {vss vss vss vss} 1]
    return $column
}

# PLAN
# A row's track order runs from the devices upwards, with "-" for a spare track and "*" for the
# row's other nets in name order. The pair's nodes take the ends of a channel or have spare
# tracks beside them, which keeps them off each other.
# Every divider band gets the same channel, so the bands keep one pitch, and the taps and casc
# have a spare track beside them.
set divider_tracks {tap_lo - tap_hi - casc_tap - *}
set switch_band [list row [trim_row] {sa - * - sb}]
set bands [list \
    [list column [trim_column] pbias vsto] \
    [list column [tail_column] nbias vss] \
    $switch_band \
    [list row [input_row] {cs - sa - vss tap_lo tap_hi - sb}] \
    [list row [stage_row] {md - fo - cmp - vss *}] \
    [list row [buffer_row] {casc_tap - d1 - casc - *}] \
    {*}[divider_bands] \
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
puts "trunks, left to right: $trunks"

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

proc row_width {devices} {
    set width 0.0
    set previous ""
    foreach item $devices {
        set type [dict get $item type]
        set cell [device_cell $type [dict get $item size] [is_p $type]]
        lassign [dict get $::geometry($cell) bbox] bx1 by1 bx2 by2
        if {$previous ne ""} {
            set width [expr {$width + (([is_p $type] || [is_p $previous]) ? $::well_gap : $::row_gap)}]
        }
        set width [expr {$width + $bx2 - $bx1}]
        set previous $type
    }
    return $width
}

proc stack_step {item shape} {
    if {[dict get $item stack] < 2} { return 0.0 }
    return [q [expr {2.0 * [dict get $shape ring_y]}]]
}

proc stack_height {item shape} {
    lassign [dict get $shape bbox] bx1 by1 bx2 by2
    return [expr {$by2 - $by1 + ([dict get $item stack] - 1) * [stack_step $item $shape]}]
}

# A centred row also centres its devices on one line, so the divider stays point-symmetric
# when its stacks differ in height.
proc draw_row {devices y_base order {centred 0}} {
    set x $::x_start
    set height 0.0
    if {$centred} {
        set x [expr {$x + ($::row_span - [row_width $devices]) / 2.0}]
        foreach item $devices {
            set cell [device_cell [dict get $item type] [dict get $item size] [is_p [dict get $item type]]]
            set height [expr {max($height, [stack_height $item $::geometry($cell)])}]
        }
    }
    set terminals {}
    set top $y_base
    set has_n 0
    set previous ""
    foreach item $devices {
        set type [dict get $item type]
        set cell [device_cell $type [dict get $item size] [is_p $type]]
        set shape $::geometry($cell)
        lassign [dict get $shape bbox] bx1 by1 bx2 by2
        if {$previous ne ""} {
            set gap [expr {([is_p $type] || [is_p $previous]) ? $::well_gap : $::row_gap}]
            set x [expr {$x + $gap}]
        }
        set ox [q [expr {$x - $bx1}]]
        set oy [q [expr {$y_base - $by1}]]
        if {$centred} { set oy [q [expr {$oy + ($height - [stack_height $item $shape]) / 2.0}]] }
        # Stacked copies share the guard ring bar between them, and their contacts line up, so
        # one riser joins a terminal in every copy.
        set copies [dict get $item stack]
        set step [stack_step $item $shape]
        set bases {}
        for {set copy 0} {$copy < $copies} {incr copy} {
            set name [dict get $item name]
            if {$copies > 1} { append name _[expr {$copy + 1}] }
            lappend bases [q [expr {$oy + $copy * $step}]]
            place $cell $name $ox [lindex $bases end]
        }
        set x [expr {$ox + $bx2}]
        set top [expr {max($top, [lindex $bases end] + $by2)}]
        if {$type eq "n"} { set has_n 1 }
        set previous $type

        lassign [dict get $item nets] drain gate source bulk
        set nf [dict get $shape nf]
        set pitch [dict get $shape pitch]
        set gate_y [dict get $shape gate_y]
        set cy [expr {$oy + [dict get $shape y0]}]
        # A diode has its gate strips tied to every drain on metal1, as no gate riser fits
        # between fingers this close, and only its first drain rises to the channel. Risers on
        # every drain added 40 % to the coupling across a narrow unit. Its narrow sources get a
        # flat pad, because a square one would come too close to the gate strips.
        set diode [expr {[dict exists $item size diode] && [dict get $item size diode]}]
        if {$diode && $gate ne $drain} { error "[dict get $item name] is drawn as a diode but its gate is on $gate" }
        if {[dict exists $::row_ports $drain] && [dict get $::row_ports $drain] eq [dict get $item name]} {
            set label_x($drain) [expr {$ox + [dict get $shape x0]}]
        }
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 ? $source : $drain}]
            set cx [expr {$ox + [dict get $shape x0] + $k * $pitch}]
            foreach base $bases {
                set y [expr {$base + [dict get $shape y0]}]
                if {$diode && $k % 2 == 0} {
                    rect m1 [expr {$cx - 0.15}] [expr {$base - $gate_y}] [expr {$cx + 0.15}] [expr {$base + $gate_y}]
                    if {$k == 0} { via1_at $cx $y }
                } elseif {$diode && [dict get $shape narrow]} {
                    contact_pad $cx $y 0 0.22 0.105
                } elseif {[dict get $shape narrow]} {
                    contact_pad $cx $y [expr {$k == 0 ? -1 : 1}]
                }
            }
            if {!$diode || $k % 2 || $k == 0} { lappend terminals [list $net $cx $cy m2] }
        }
        if {!$diode} {
            set gx [expr {$ox + [dict get $shape gate_x]}]
            lappend terminals [list $gate $gx [expr {$oy + $gate_y}] m1]
            # The thick-oxide gate contact with its via's metal1 is under the minimum area.
            if {$type eq "h"} {
                rect m1 [expr {$gx - 0.3}] [expr {$oy + $gate_y - 0.105}] [expr {$gx + 0.3}] [expr {$oy + $gate_y + 0.105}]
            }
        }
        if {[is_p $type]} {
            # The bottom gate contact of a short ringed device is under the metal1 minimum area.
            foreach base $bases {
                rect m1 [expr {$ox - 0.25}] [expr {$base - $gate_y - 0.105}] \
                    [expr {$ox + 0.25}] [expr {$base - $gate_y + 0.08}]
            }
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
# Centred rows share the width of the widest of them.
set row_span 0.0
foreach band $bands {
    if {[lindex $band 0] eq "row" && [lindex $band 3] eq "1"} {
        set row_span [expr {max($row_span, [row_width [lindex $band 1]])}]
    }
}
load core

set y 2.0
set trim_top $y
foreach band $bands {
    if {[lindex $band 0] eq "row"} {
        set y [draw_row [lindex $band 1] $y {*}[lrange $band 2 end]]
    } else {
        set y [draw_column [lindex $band 1] [lindex $band 2] [lindex $band 3] $y]
    }
    if {$band eq $switch_band} { set trim_top $y }
}
set band_top $y
# The capacitors start above the trim row, so no divider trunk runs down beside the te trunks.
set cap_top [draw_caps [expr {$bank_right + 1.0}] $trim_top]

# TRUNKS AND PORTS
load core
foreach net $trunks {
    if {![info exists trunk_low($net)]} { error "trunk $net reaches nothing" }
    set low [expr {$trunk_low($net) - 0.15}]
    set high [expr {$trunk_high($net) + 0.15}]
    if {[lsearch $bottom_ports $net] >= 0} {
        set low 0.0
    } elseif {[lsearch $ports $net] >= 0} {
        set high [expr {max($high, $band_top, $cap_top)}]
    }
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
    if {[lsearch $bottom_ports $net] >= 0} {
        rect m4 [expr {$x - 0.1}] 0.0 [expr {$x + 0.1}] 0.4
    } else {
        set high [expr {max($trunk_high($net) + 0.15, $band_top, $cap_top)}]
        rect m4 [expr {$x - 0.1}] [expr {$high - 0.4}] [expr {$x + 0.1}] [expr {$high}]
    }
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
