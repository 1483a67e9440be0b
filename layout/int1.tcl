# First integrator (int1), drawn from its schematic by Magic's kit generators

set here [file dirname [file normalize [info script]]]
source $here/netlist.tcl
source $here/draw.tcl

set schematic_files {cells/int1.spice cells/ota1.spice cells/ota1_path.spice}
set top int1
set gds_out build/layout/int1.gds
if {[info exists env(INT1_GDS)]} {set gds_out $env(INT1_GDS)}

# placement, bottom row first
# An item is a device path, path:k/n for the k-th of n finger groups, or "dummy", which copies
# its neighbour's fingers with every terminal on the neighbour's bulk.
# The three paths sit in common centroid (A B C C B A) on every row of matched path devices.
set rows {
    {pmos {dummy xota/xpa/xtail:0/2 xota/xpb/xtail:0/2 xota/xpc/xtail:0/2
           xota/xpc/xtail:1/2 xota/xpb/xtail:1/2 xota/xpa/xtail:1/2 dummy
           dummy xota/xpbias xota/xpsink xota/xpcas xota/xpcx xota/xpcr xota/xpcm xota/xpci dummy}}
    {pmos {dummy xota/xpa/xmp:0/2 xota/xpa/xmn:0/2 xota/xpb/xmp:0/2 xota/xpb/xmn:0/2
           xota/xpc/xmp:0/2 xota/xpc/xmn:0/2 xota/xpc/xmn:1/2 xota/xpc/xmp:1/2
           xota/xpb/xmn:1/2 xota/xpb/xmp:1/2 xota/xpa/xmn:1/2 xota/xpa/xmp:1/2 dummy}}
    {nmos {dummy xota/xpa/xci1 xota/xpb/xci1 xota/xpc/xci1 xota/xpa/xci2 xota/xpb/xci2 xota/xpc/xci2
           xota/xpc/xci3 xota/xpb/xci3 xota/xpa/xci3 xota/xpc/xci4 xota/xpb/xci4 xota/xpa/xci4
           xota/xpa/xco1 xota/xpb/xco1 xota/xpc/xco1 xota/xpa/xco2 xota/xpb/xco2 xota/xpc/xco2
           xota/xpc/xco3 xota/xpb/xco3 xota/xpa/xco3 xota/xpc/xco4 xota/xpb/xco4 xota/xpa/xco4 dummy}}
    {nmos {dummy xota/xskp:0/8 xota/xskn:0/8 xota/xskn:1/8 xota/xskp:1/8
           xota/xskp:2/8 xota/xskn:2/8 xota/xskn:3/8 xota/xskp:3/8 dummy}}
    {nmos {dummy xota/xskp:4/8 xota/xskn:4/8 xota/xskn:5/8 xota/xskp:5/8
           xota/xskp:6/8 xota/xskn:6/8 xota/xskn:7/8 xota/xskp:7/8 dummy}}
    {nmos {dummy xota/xcsp:0/2 xota/xcsn:0/2 xota/xcsn:1/2 xota/xcsp:1/2
           xota/xm2p:0/2 xota/xm2n:0/2 xota/xm2n:1/2 xota/xm2p:1/2 dummy
           dummy xota/xscp xota/xscn xota/xsip xota/xsin xota/xnsrc xota/xnsink xota/xncas
           xota/xncrc xota/xncx xota/xmcs xota/xmci xota/xmcr dummy}}
    {pmos {dummy xota/xtpp:0/2 xota/xtpn:0/2 xota/xtpn:1/2 xota/xtpp:1/2
           xota/xl2p:0/2 xota/xl2n:0/2 xota/xl2n:1/2 xota/xl2p:1/2 dummy}}
    {res  {xrip1 xrin1 xrip2 xrin2 xrdp xrdn xota/xrzp xota/xrzn xota/xrds xota/xrdr
           xota/xrsp xota/xrsn xrgp xrgn xota/xrabp xota/xrabn}}
    {cap  {xota/xccp xota/xcxp xota/xcabp xota/xcabn xota/xcxn xota/xccn}}
    {cap  {xc1p xc1n xota/xci}}
    {cap  {xcmp xcmn}}
}

# spacing and pitches (um)
set track_pitch 0.8
set trunk_pitch 0.8
set gap(nmos) 1.6
set gap(pmos) 2.4
set gap(res) 1.6
set gap(cap) 3.0
set row_width 125.0
set res_segment_max 30.0
set res_spacing 1.3
# MIM.g: at most 5625 um2 for one MIM device
set cap_area_max 5600.0

# schematic
set subckts [read_subckts $schematic_files]
set ports [dict get $subckts $top ports]
set devices [dict create]
foreach device [flatten $subckts $top] {
    lassign $device path model nets params
    dict set devices $path [dict create model $model nets $nets params $params]
}

proc um {params key} {
    return [snap [expr {[spice_value [dict get $params $key]] * 1e6}]]
}

# pieces: one generated cell each, with the nets of its terminals
proc mos_piece {path part parts} {
    global devices
    set device [dict get $devices $path]
    set params [dict get $device params]
    lassign [dict get $device nets] d g s b
    set fingers [expr {[dict exists $params ng] ? int([dict get $params ng]) : 1}]
    set finger_w [snap [expr {[um $params w] / $fingers}]]
    if {[dict exists $params m]} {set fingers [expr {$fingers * int([dict get $params m])}]}
    set share [expr {$fingers / $parts + ($part < $fingers % $parts ? 1 : 0)}]
    return [dict create kind mos model [dict get $device model] path $path w $finger_w \
                l [um $params l] nf $share d $d g $g s $s b $b]
}

# the schematic's parameters and first two nets of one device
proc two_terminal {path} {
    global devices
    set device [dict get $devices $path]
    return [list [dict get $device params] {*}[lrange [dict get $device nets] 0 1]]
}

proc res_piece {path} {
    global res_segment_max
    lassign [two_terminal $path] params a b
    set length [um $params l]
    set segments [expr {int(ceil($length / $res_segment_max))}]
    return [dict create kind res model rppd path $path w [um $params w] \
                l [snap [expr {$length / $segments}]] segments $segments a $a b $b]
}

proc cap_pieces {path} {
    global cap_area_max
    lassign [two_terminal $path] params top bottom
    set w [um $params w]
    set l [um $params l]
    set units [expr {int(ceil($w * $l / $cap_area_max))}]
    set scale [expr {sqrt($units)}]
    set pieces {}
    for {set unit 0} {$unit < $units} {incr unit} {
        lappend pieces [dict create kind cap model cap_cmim path $path \
                            w [snap [expr {$w / $scale}]] l [snap [expr {$l / $scale}]] top $top bottom $bottom]
    }
    return $pieces
}

proc dummy_of {piece} {
    set net [dict get $piece b]
    return [dict merge $piece [dict create path dummy nf 2 d $net g $net s $net]]
}

# rows of pieces
set placed [dict create]
set row_pieces {}
foreach row $rows {
    lassign $row kind items
    set pieces {}
    foreach item $items {
        if {$item eq "dummy"} {
            lappend pieces dummy
            continue
        }
        set part 0
        set parts 1
        regexp {^([^:]+):(\d+)/(\d+)$} $item -> item part parts
        if {![dict exists $devices $item]} {
            puts "note: $item is placed but not in the schematic"
            continue
        }
        dict set placed $item 1
        switch $kind {
            nmos - pmos {
                set piece [mos_piece $item $part $parts]
                if {[dict get $piece nf] > 0} {lappend pieces $piece}
            }
            res {lappend pieces [res_piece $item]}
            cap {lappend pieces {*}[cap_pieces $item]}
        }
    }

    # dummies copy the nearest real piece
    for {set index 0} {$index < [llength $pieces]} {incr index} {
        if {[lindex $pieces $index] ne "dummy"} continue
        foreach near [list [expr {$index + 1}] [expr {$index - 1}]] {
            set other [lindex $pieces $near]
            if {$other ne "" && $other ne "dummy"} {
                lset pieces $index [dummy_of $other]
                break
            }
        }
    }
    set pieces [lsearch -all -inline -exact -not $pieces dummy]
    if {[llength $pieces] > 0} {lappend row_pieces [list $kind $pieces]}
}

# devices that no row names go to extra rows of their kind
set extra [dict create]
dict for {path device} $devices {
    if {[dict exists $placed $path]} continue
    switch [dict get $device model] {
        sg13_lv_nmos {dict lappend extra nmos [mos_piece $path 0 1]}
        sg13_lv_pmos {dict lappend extra pmos [mos_piece $path 0 1]}
        rppd {dict lappend extra res [res_piece $path]}
        cap_cmim {dict lappend extra cap {*}[cap_pieces $path]}
    }
    puts "note: $path has no place, it goes to an extra row"
}

# generated cells
proc make_cell {piece} {
    switch [dict get $piece kind] {
        mos {
            return [magic::gencell_makecell sg13g2::[dict get $piece model] \
                        w [dict get $piece w] l [dict get $piece l] nf [dict get $piece nf] \
                        guard 0 viagate 0 topc 0 botc 1]
        }
        res {
            # bar 0: no contact bar (CntB.h1)
            return [magic::gencell_makecell sg13g2::rppd w [dict get $piece w] l [dict get $piece l] \
                        guard 0 bar 0]
        }
        cap {
            return [magic::gencell_makecell sg13g2::cap_cmim w [dict get $piece w] l [dict get $piece l]]
        }
    }
}

# width, height and the channel nets of each piece
proc piece_shape {piece} {
    global res_spacing
    set cell [make_cell $piece]
    lassign [cell_size $cell] width height
    set down {}
    set up {}
    switch [dict get $piece kind] {
        mos {
            set down [list [dict get $piece s] [dict get $piece g]]
            set up [list [dict get $piece d] [dict get $piece b]]
            set height [expr {$height + 1.4}]
        }
        res {
            set count [dict get $piece segments]
            set width [expr {$count * $width + ($count - 1) * $res_spacing}]
            set down [list [dict get $piece a]]
            if {$count % 2} {set up [list [dict get $piece b]]} else {lappend down [dict get $piece b]}
        }
        cap {
            set down [list [dict get $piece top] [dict get $piece bottom]]
        }
    }
    return [dict merge $piece [dict create cell $cell width $width height $height down $down up $up]]
}

foreach kind {nmos pmos res cap} {
    if {![dict exists $extra $kind]} continue
    set pieces {}
    set width 0
    foreach piece [dict get $extra $kind] {
        set piece [piece_shape $piece]
        if {$width + [dict get $piece width] > $row_width && [llength $pieces] > 0} {
            lappend row_pieces [list $kind $pieces]
            set pieces {}
            set width 0
        }
        lappend pieces $piece
        set width [expr {$width + [dict get $piece width] + $gap($kind)}]
    }
    lappend row_pieces [list $kind $pieces]
}

# Channels: every terminal goes on a Metal2 strap to its net's Metal3 track in the channel below
# its row (sources, gates, resistor and capacitor ends) or above it (drains, bulk ties, resistor ends).
set shaped {}
set net_channels [dict create]
set row_index 0
foreach row $row_pieces {
    lassign $row kind pieces
    set list {}
    foreach piece $pieces {
        if {![dict exists $piece cell]} {set piece [piece_shape $piece]}
        lappend list $piece
        foreach net [dict get $piece down] {dict set net_channels $net "$row_index down" 1}
        foreach net [dict get $piece up] {dict set net_channels $net "$row_index up" 1}
    }
    lappend shaped [list $kind $list]
    incr row_index
}

# Differential partners (names ending in p and n) are kept apart on parallel tracks:
# all p halves first, then the nets without a partner, then the n halves.
proc spread {nets} {
    set first {}
    set middle {}
    foreach net $nets {
        if {[regexp {^(.*)p$} $net -> stem] && "${stem}n" in $nets} {
            lappend first $net
        } elseif {!([regexp {^(.*)n$} $net -> stem] && "${stem}p" in $nets)} {
            lappend middle $net
        }
    }
    set last [lmap net $first {string replace $net end end n}]
    return [concat $first $middle $last]
}

# Metal4 trunks: the ports' at the left edge, and one near its pins for every inner net met
# in two channels or more
set trunk_x [dict create]
set index 0
foreach net [spread $ports] {
    dict set trunk_x $net [expr {0.6 + $index * $trunk_pitch}]
    incr index
}
set x_start [expr {0.6 + [llength $ports] * $trunk_pitch + 1.5}]
set inner_trunks {}
dict for {net channels} $net_channels {
    if {$net ni $ports && [dict size $channels] > 1} {lappend inner_trunks $net}
}
set inner_trunks [spread $inner_trunks]

# track of each net in each channel
set track_y [dict create]
set y 0.0
set row_frames {}
set row_index 0
foreach row $shaped {
    lassign $row kind pieces
    foreach side {down up} {
        set side_nets($side) {}
        foreach piece $pieces {
            foreach net [dict get $piece $side] {
                if {$net ni $side_nets($side)} {lappend side_nets($side) $net}
            }
        }
        set side_nets($side) [spread $side_nets($side)]
    }
    set height 0
    foreach piece $pieces {set height [expr {max($height, [dict get $piece height])}]}

    set index 0
    foreach net $side_nets(down) {
        dict set track_y "$row_index down $net" [expr {$y + 0.6 + $index * $track_pitch}]
        incr index
    }
    set y [expr {$y + 0.6 + [llength $side_nets(down)] * $track_pitch + 0.4}]
    if {$kind eq "cap"} {set y [expr {$y + 5.6}]}
    set device_y $y
    set y [expr {$y + $height + 0.6}]
    set index 0
    foreach net $side_nets(up) {
        dict set track_y "$row_index up $net" [expr {$y + 0.4 + $index * $track_pitch}]
        incr index
    }
    set y [expr {$y + 0.4 + [llength $side_nets(up)] * $track_pitch + 1.2}]
    lappend row_frames $device_y
    incr row_index
}

# drawing
load $top
select top cell
select area
delete
box values 0 0 0 0

# pins: {row side net x layer}
set pins {}
set m4_used {}

proc pin {row side net x {layer m2}} {
    global pins track_y
    lappend pins [list $row $side $net $x $layer]
    return [dict get $track_y "$row $side $net"]
}

proc draw_mos {row piece x y} {
    lassign [place [dict get $piece cell] $x $y] x0 y0 x1 y1
    set fingers [dict get $piece nf]
    set pitch [expr {[dict get $piece l] + 0.38}]
    set cx [expr {($x0 + $x1) / 2.0}]
    set cy [expr {($y0 + $y1) / 2.0}]

    # source and drain columns, drains up and sources down
    for {set k 0} {$k <= $fingers} {incr k} {
        set xk [expr {$cx + ($k - $fingers / 2.0) * $pitch}]
        if {$k % 2 == 0} {
            set target [pin $row up [dict get $piece d] $xk]
        } else {
            set target [pin $row down [dict get $piece s] $xk]
        }
        vwire m2 $xk $cy $target
        via via2 $xk $target
        # M1.d: a narrow device's contact strips are below the minimum Metal1 area
        rect m1 [expr {$xk - 0.1}] $cy [expr {$xk + 0.1}] [expr {$cy + 0.5}]
    }

    # gate contacts joined by a Metal1 bar along the bottom, taken down left of the device
    set last_gate [expr {$cx + ($fingers / 2.0 - 0.5) * $pitch}]
    set xg [expr {$x0 - 0.5}]
    rect m1 [expr {$x0 - 0.66}] [expr {$y0 + 0.07}] $last_gate [expr {$y0 + 0.23}]
    via via1 $xg [expr {$y0 + 0.15}]
    set target [pin $row down [dict get $piece g] $xg]
    vwire m2 $xg [expr {$y0 + 0.15}] $target
    via via2 $xg $target

    # bulk tie strip above the device
    if {[dict get $piece model] eq "sg13_lv_pmos"} {
        set diff nsd
        set contact nsc
        rect nwell [expr {$x0 - 0.3}] $y0 [expr {$x1 + 0.3}] [expr {$y1 + 1.4}]
    } else {
        set diff psd
        set contact psc
    }
    rect $diff $x0 [expr {$y1 + 0.5}] $x1 [expr {$y1 + 1.1}]
    rect m1 [expr {$x0 + 0.04}] [expr {$y1 + 0.65}] [expr {$x1 - 0.04}] [expr {$y1 + 0.95}]
    rect $contact [expr {$x0 + 0.1}] [expr {$y1 + 0.65}] [expr {$x1 - 0.1}] [expr {$y1 + 0.95}]
    rect m1 [expr {$x0 - 0.66}] [expr {$y1 + 0.65}] [expr {$x0 + 0.2}] [expr {$y1 + 0.95}]
    via via1 $xg [expr {$y1 + 0.8}]
    set target [pin $row up [dict get $piece b] $xg]
    vwire m2 $xg [expr {$y1 + 0.8}] $target
    via via2 $xg $target
    return $x1
}

proc draw_res {row piece x y} {
    global res_spacing
    set count [dict get $piece segments]
    set length [dict get $piece l]
    set pad [expr {$length / 2.0 + 0.24}]
    set centres {}
    for {set index 0} {$index < $count} {incr index} {
        lassign [place [dict get $piece cell] $x $y] x0 y0 x1 y1
        lappend centres [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
        set x [expr {$x1 + $res_spacing}]
    }

    # segments in series, joined on Metal2 at alternate ends
    for {set index 0} {$index < $count - 1} {incr index} {
        lassign [lindex $centres $index] xa cy
        set xb [lindex $centres [expr {$index + 1}] 0]
        set yj [expr {$index % 2 ? $cy - $pad : $cy + $pad}]
        rect m2 $xa [expr {$yj - 0.185}] $xb [expr {$yj + 0.185}]
    }

    lassign [lindex $centres 0] xa cy
    set target [pin $row down [dict get $piece a] $xa]
    vwire m2 $xa [expr {$cy - $pad}] $target
    via via2 $xa $target
    lassign [lindex $centres end] xb cy
    if {$count % 2} {
        set target [pin $row up [dict get $piece b] $xb]
        vwire m2 $xb [expr {$cy + $pad}] $target
    } else {
        set target [pin $row down [dict get $piece b] $xb]
        vwire m2 $xb [expr {$cy - $pad}] $target
    }
    via via2 $xb $target
    return [expr {$x - $res_spacing}]
}

proc draw_cap {row piece x y} {
    global m4_used
    lassign [place [dict get $piece cell] $x $y] x0 y0 x1 y1
    set cx [expr {($x0 + $x1) / 2.0}]

    # bottom plate: Metal5 tab, Via4, Metal4 down to the channel
    rect m5 [expr {$cx - 3.0}] [expr {$y0 - 2.2}] [expr {$cx - 1.0}] [expr {$y0 + 0.5}]
    via via4 [expr {$cx - 2.0}] [expr {$y0 - 1.7}] 0.6
    set target [pin $row down [dict get $piece bottom] [expr {$cx - 2.0}] m4]
    vwire m4 [expr {$cx - 2.0}] [expr {$y0 - 1.7}] $target 0.4
    lappend m4_used [list [expr {$cx - 2.0}] $target $y0]
    via via3 [expr {$cx - 2.0}] $target 0.36

    # top plate: TopMetal1 tab, TopVia1 to a Metal5 island, then as above
    rect m6 [expr {$cx + 1.0}] [expr {$y0 - 3.6}] [expr {$cx + 2.64}] [expr {$y0 + 1.5}]
    rect m5 [expr {$cx + 1.0}] [expr {$y0 - 5.4}] [expr {$cx + 2.64}] [expr {$y0 - 1.96}]
    via via5 [expr {$cx + 1.82}] [expr {$y0 - 2.78}] 0.9
    via via4 [expr {$cx + 1.82}] [expr {$y0 - 4.9}] 0.6
    set target [pin $row down [dict get $piece top] [expr {$cx + 1.82}] m4]
    vwire m4 [expr {$cx + 1.82}] [expr {$y0 - 4.9}] $target 0.4
    lappend m4_used [list [expr {$cx + 1.82}] $target $y0]
    via via3 [expr {$cx + 1.82}] $target 0.36
    return $x1
}

set row_index 0
set x_end $x_start
foreach row $shaped device_y $row_frames {
    lassign $row kind pieces
    set x $x_start
    foreach piece $pieces {
        switch [dict get $piece kind] {
            mos {set right [draw_mos $row_index $piece [expr {$x + 0.7}] $device_y]}
            res {set right [draw_res $row_index $piece $x $device_y]}
            cap {set right [draw_cap $row_index $piece [expr {$x + 2.0}] $device_y]}
        }
        set x [expr {$right + $gap($kind)}]
    }
    set x_end [expr {max($x_end, $x)}]
    puts [format "row %d (%s): %.1f um wide from y = %.1f" $row_index $kind [expr {$x - $x_start}] $device_y]
    incr row_index
}

# Metal3 tracks, and Metal4 trunks with Via3 where a track meets its trunk
set spans [dict create]
foreach pin $pins {
    lassign $pin row side net x
    set key "$row $side $net"
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] low high
        dict set spans $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set spans $key [list $x $x]
    }
}
# Metal4 already drawn or planned: {x bottom top}
proc m4_free {x bottom top} {
    global m4_used
    foreach used $m4_used {
        lassign $used xu bu tu
        if {abs($xu - $x) < 0.85 && $bottom < $tu + 0.5 && $top > $bu - 0.5} {return 0}
    }
    return 1
}

set net_spans [dict create]
dict for {key span} $spans {
    lassign $key row side net
    set yt [dict get $track_y $key]
    lassign $span low high
    if {[dict exists $net_spans $net]} {
        lassign [dict get $net_spans $net] left bottom top
        dict set net_spans $net [list [expr {min($left, $low)}] [expr {min($bottom, $yt)}] [expr {max($top, $yt)}]]
    } else {
        dict set net_spans $net [list $low $yt $yt]
    }
}
foreach port $ports {
    if {[dict exists $net_spans $port]} {
        lassign [dict get $net_spans $port] left bottom top
        lappend m4_used [list [dict get $trunk_x $port] $bottom $top]
    }
}

# An inner trunk starts at its net's leftmost pin and steps left until no other Metal4 is near.
foreach net $inner_trunks {
    lassign [dict get $net_spans $net] x bottom top
    for {set step 0} {$step < 1000 && ![m4_free $x $bottom $top]} {incr step} {
        set x [expr {$x - $trunk_pitch}]
    }
    dict set trunk_x $net [snap $x]
    lappend m4_used [list $x $bottom $top]
}

set trunk_ends [dict create]
dict for {key span} $spans {
    lassign $key row side net
    lassign $span low high
    set yt [dict get $track_y $key]
    if {[dict exists $trunk_x $net]} {
        set xt [dict get $trunk_x $net]
        set low $xt
        via via3 $xt $yt 0.36
        if {[dict exists $trunk_ends $net]} {
            lassign [dict get $trunk_ends $net] bottom top
            dict set trunk_ends $net [list [expr {min($bottom, $yt)}] [expr {max($top, $yt)}]]
        } else {
            dict set trunk_ends $net [list $yt $yt]
        }
    }
    hwire m3 $yt [expr {$low - 0.16}] [expr {$high + 0.16}]
}
dict for {net ends} $trunk_ends {
    lassign $ends bottom top
    vwire m4 [dict get $trunk_x $net] [expr {$bottom - 0.2}] [expr {$top + 0.2}] 0.4
}

# port labels on the trunks, in the schematic's port order
set index 1
foreach port $ports {
    if {![dict exists $trunk_ends $port]} {
        error "port $port has no connection in the layout"
    }
    set xt [dict get $trunk_x $port]
    set yt [lindex [dict get $trunk_ends $port] 1]
    box values [snap [expr {$xt - 0.2}]]um [snap [expr {$yt - 0.2}]]um [snap [expr {$xt + 0.2}]]um [snap [expr {$yt + 0.2}]]um
    label $port c metal4
    port make $index
    incr index
}

select top cell
set bbox [box values]
puts [format "int1: %.1f um x %.1f um, %d rows, %d trunks" \
          [expr {[lindex $bbox 2] - [lindex $bbox 0]}] [expr {[lindex $bbox 3] - [lindex $bbox 1]}] \
          [llength $shaped] [dict size $trunk_x]]

if {[info exists env(INT1_DRC)]} {
    drc euclidean on
    drc style drc(full)
    drc check
    drc catchup
    set count [drc list count total]
    puts "magic drc: $count"
    foreach {why boxes} [drc listall why] {
        puts "  [llength $boxes] $why : [lrange $boxes 0 1]"
    }
}

file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
