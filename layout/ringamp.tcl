# ring amplifier drawn from the kit's generators, read from spice/ringamp.spice
# all coordinates are Magic internal units of 5 nm

set netlist spice/ringamp.spice
if {[info exists env(RINGAMP_NETLIST)]} { set netlist $env(RINGAMP_NETLIST) }
set cell ringamp
set output build/layout
set scratch $output/cells

# floorplan, bottom row first
# each row names its well (n, p, hvn, hvp, r, c) and its devices from left to right,
# with the P half on the left mirrored by the N half on the right.
# "dummy" is a copy of its neighbour with every terminal on the row's rail.
set floorplan {
    nbias   n   {xpdn xrepen xreptn xrepinn xen xrep2n xrep2en}
    ntail   n   {dummy xtn0 xtn1 xtn2 xtn3 xtn4 xtn5 xtn6 xtn7 dummy}
    ninput  n   {dummy xinnp0 xinnn0 xinnp1 xinnn1 xinnn2 xinnp2 xinnn3 xinnp3 dummy}
    pinput  p   {dummy xinpp0 xinpn0 xinpp1 xinpn1 xinpn2 xinpp2 xinpn3 xinpp3 dummy}
    ptail   p   {dummy xtrip0 xtrin0 xtp0 xtp1 xtpc0 xtp2 xtrip1 xtrin1
                 xtrin2 xtrip2 xtp3 xtpc1 xtp4 xtp5 xtrin3 xtrip3 dummy}
    pbias   p   {xxpoff xpdp xbias xbiasoff xreptp xreptri xrepinp xrep2p xxnoff}
    rd      r   {xrep2a xrdp xrdn xrep2b}
    nout    hvn {xs3np xs3nn}
    nswitch n   {xrbswpn xs2np xs2nn xrbswnn}
    rb      r   {xrbp xrbn}
    pswitch p   {xcppoff xrbswpp xs2pp xs2pn xrbswnp xcpnoff}
    pout    hvp {xs3pp xs3pn}
    ncmfb   n   {xswcpn xswopn xswctn xswonn xswcnn}
    pcmfb   p   {xswctp xswcpp xswopp xswonp xswcnp xctloff}
    cmfb    c   {xcsp xcsn}
}

# rows drawn upside down, so that their drains and sources face the row below
set flipped {ninput ptail nout pswitch}

# resistor rows drawn lengthwise, so that both ends reach the channel above
set turned {rb}

# nets whose trunks are placed first, nearest their pins
set trunk_order {cpp cpn cnp cnn cbp cbn xp xn}

# the second-stage nodes are kept away from the nodes that drive them and from the outputs,
# whose coupling they would see multiplied by the stage gain
set quiet {cpp cpn cnp cnn cbp cbn}
set loud {xp xn OP ON}

# spacing
set device_gap 200
set hv_gap 600
set track_pitch 160
set track_width 70
set trunk_pitch 200
set trunk_width 80
set riser_width 28
set channel_margin 160
set row_gap 200

# netlist
proc read_netlist {path name} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text
    set devices [dict create]
    set order {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $name} {
            set inside 1
            set ::ports [lrange $words 2 end]
            continue
        }
        if {!$inside} continue
        if {$first eq ".ends"} break
        if {[string index $first 0] ne "x"} {
            error "$path: only kit subcircuits are drawn: $line"
        }
        set model ""
        set nodes {}
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } elseif {[string match sky130_fd_pr__* $word]} {
                set model $word
            } else {
                lappend nodes $word
            }
        }
        dict set devices $first [dict create model $model nodes $nodes params $params]
        lappend order $first
    }
    return [list $devices $order]
}

# generator and its parameters for one device
proc generator {device} {
    set model [dict get $device model]
    set top [expr {[dict exists $device flip] && [dict get $device flip]}]
    set params [dict get $device params]
    if {[string match *fet* $model]} {
        foreach key {ad as pd ps mult} { dict unset params $key }
        if {[dict exists $params m] && [dict get $params m] != 1} {
            error "$model: draw matched devices one by one, not with m"
        }
        return [list $model [list w [dict get $params w] l [dict get $params l] \
            nf 1 m 1 topc $top botc [expr {!$top}] guard 1]]
    }
    if {[string match *res_high_po* $model]} {
        set turn [expr {[dict exists $device turn] ? [dict get $device turn] : 0}]
        return [list $model [list l [dict get $params l]] $turn]
    }
    if {[string match *cap_mim* $model]} {
        return [list $model [list w [dict get $params w] l [dict get $params l]]]
    }
    error "no generator for $model"
}

# shapes of a generated cell, from its saved .mag
proc read_shapes {path} {
    set channel [open $path]
    set layer ""
    set shapes [dict create]
    set fixed {}
    while {[gets $channel line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list $x1 $y1 $x2 $y2]
        }
        if {[regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            set fixed [list $x1 $y1 $x2 $y2]
        }
    }
    close $channel
    dict unset shapes checkpaint
    return [list $shapes $fixed]
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach rect $rects {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list [expr {int($x1)}] [expr {int($y1)}] [expr {int($x2)}] [expr {int($y2)}]]
}

# touching rectangles merged into bounding boxes
proc clusters {rects} {
    set groups {}
    foreach rect $rects {
        lappend groups [list $rect]
    }
    set merged 1
    while {$merged} {
        set merged 0
        set count [llength $groups]
        for {set i 0} {$i < $count && !$merged} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $count && !$merged} {incr j} {
                lassign [bounds [lindex $groups $i]] a1 b1 c1 d1
                lassign [bounds [lindex $groups $j]] a2 b2 c2 d2
                if {$a1 <= $c2 && $a2 <= $c1 && $b1 <= $d2 && $b2 <= $d1} {
                    set joined [concat [lindex $groups $i] [lindex $groups $j]]
                    set groups [lreplace $groups $j $j]
                    set groups [lreplace $groups $i $i $joined]
                    set merged 1
                }
            }
        }
    }
    set result {}
    foreach group $groups {
        lappend result [bounds $group]
    }
    return $result
}

proc layer_rects {shapes layers} {
    set rects {}
    foreach layer $layers {
        if {[dict exists $shapes $layer]} {
            set rects [concat $rects [dict get $shapes $layer]]
        }
    }
    return $rects
}

# geometry of one generated cell: extent, ring bottom, well and pins
# a pin is {x y side} in cell coordinates, side up or down
proc turn_rect {rect turn} {
    lassign $rect x1 y1 x2 y2
    if {$turn == 90} {
        return [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]]
    }
    return [list [expr {-$y2}] $x1 [expr {-$y1}] $x2]
}

proc cell_geometry {model path {turn 0}} {
    lassign [read_shapes $path] shapes fixed
    if {$turn ne "" && $turn != 0} {
        # quarter turns clockwise, as Magic places the cell
        set turned [dict create]
        dict for {layer rects} $shapes {
            foreach rect $rects {
                dict lappend turned $layer [turn_rect $rect $turn]
            }
        }
        set shapes $turned
        set fixed [turn_rect $fixed $turn]
    }
    set all {}
    dict for {layer rects} $shapes {
        set all [concat $all $rects]
    }
    set geometry [dict create fixed $fixed extent [bounds $all] ring "" nwell ""]
    if {[dict exists $shapes locali]} {
        dict set geometry ring [lindex [bounds [dict get $shapes locali]] 1]
    }
    if {[dict exists $shapes nwell]} {
        dict set geometry nwell [bounds [dict get $shapes nwell]]
    }
    set pins {}
    if {[string match *fet* $model]} {
        set metal [lsort -real -index 0 [clusters [layer_rects $shapes {metal1 viali}]]]
        if {[llength $metal] != 3} {
            error "$path: expected three terminals, found [llength $metal]"
        }
        lassign [lindex $metal 1] x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2}]
        lassign [lindex $metal 0] - sy1 - sy2
        # gate contact at the bottom: strips leave upwards, the gate downwards
        if {$y2 < $sy2} {
            set gate [list $x [expr {$y2 - 32}] down]
            set out up
        } else {
            set gate [list $x [expr {$y1 + 32}] up]
            set out down
        }
        foreach index {0 2} {
            lassign [lindex $metal $index] x1 y1 x2 y2
            set y [expr {$out eq "up" ? $y2 - 32 : $y1 + 32}]
            lappend pins [list [expr {($x1 + $x2) / 2}] $y $out]
        }
        # drain, gate, source in netlist order
        set pins [list [lindex $pins 0] $gate [lindex $pins 1]]
    } elseif {[string match *res* $model] && $turn ne "" && $turn != 0} {
        # the upper end comes first, which a quarter turn clockwise puts on the right
        set ends [lsort -real -index 0 [clusters [layer_rects $shapes {metal1 viali}]]]
        if {$turn == 90} { set ends [lreverse $ends] }
        foreach end $ends {
            lassign $end x1 y1 x2 y2
            lappend pins [list [expr {($x1 + $x2) / 2}] [expr {$y2 - 32}] up]
        }
    } elseif {[string match *res* $model]} {
        set metal [lsort -real -index 1 [clusters [layer_rects $shapes {metal1 viali}]]]
        lassign [lindex $metal end] x1 y1 x2 y2
        lappend pins [list [expr {($x1 + $x2) / 2}] [expr {$y2 - 32}] up]
        lassign [lindex $metal 0] x1 y1 x2 y2
        lappend pins [list [expr {($x1 + $x2) / 2}] [expr {$y1 + 32}] down]
    } else {
        # top plate first, then the bottom plate brought up through via3
        set bottom [lindex [clusters [layer_rects $shapes via3]] 0]
        foreach group [clusters [layer_rects $shapes {metal4 via3 mimcapcontact}]] {
            lassign $group x1 y1 x2 y2
            set x [expr {($x1 + $x2) / 2}]
            set pin [list $x $y1 plate]
            if {[lindex $bottom 0] >= $x1 && [lindex $bottom 2] <= $x2} {
                set bottom_pin $pin
            } else {
                set top_pin $pin
            }
        }
        set pins [list $top_pin $bottom_pin]
    }
    dict set geometry pins $pins
    return $geometry
}

# drawing helpers
proc rect {layer x1 y1 x2 y2} {
    box values [expr {int($x1)}] [expr {int($y1)}] [expr {int($x2)}] [expr {int($y2)}]
    paint $layer
}

proc centred {layer x y width height} {
    set w [expr {$width / 2}]
    set h [expr {$height / 2}]
    rect $layer [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
}

# metal1 to metal2, pads stretched along y to meet the via.4a and via.5a overlaps
proc via1 {x y} {
    centred metal1 $x $y 52 64
    centred metal2 $x $y 52 64
    centred via1 $x $y 52 52
}

proc via2 {x y} {
    centred metal2 $x $y 56 74
    centred metal3 $x $y 66 66
    centred via2 $x $y 56 56
}

proc via3 {x y} {
    centred metal3 $x $y 76 64
    centred metal4 $x $y 66 66
    centred via3 $x $y 64 64
}

# read and generate
lassign [read_netlist $netlist $cell] devices order
file mkdir $scratch

set placed {}
set rows {}
foreach {row well names} $floorplan {
    set members {}
    foreach name $names {
        if {$name eq "dummy"} {
            lappend members $name
        } elseif {[dict exists $devices $name]} {
            lappend members $name
            lappend placed $name
        } else {
            puts "floorplan: $name is not in $netlist, skipped"
        }
    }
    lappend rows $row $well $members
}

# devices the floorplan does not name go to overflow rows of their own kind
set overflow [dict create]
foreach name $order {
    if {$name in $placed} continue
    set model [dict get $devices $name model]
    switch -glob $model {
        *g5v0d10v5* { set well [expr {[string match *nfet* $model] ? "hvn" : "hvp"}] }
        *nfet*      { set well n }
        *pfet*      { set well p }
        *res*       { set well r }
        default     { set well c }
    }
    dict lappend overflow $well $name
    puts "floorplan: $name placed in the overflow row"
}
# capacitors stay in the top row, so that no trunk has to pass their plates
set lower {}
set top {}
foreach {row well members} $rows {
    if {$well eq "c"} {
        if {[dict exists $overflow c]} { set members [concat $members [dict get $overflow c]] }
        lappend top $row $well $members
    } else {
        lappend lower $row $well $members
    }
}
dict for {well names} $overflow {
    if {$well ne "c"} { lappend lower overflow_$well $well $names }
}
set rows [concat $lower $top]

# dummies copy the neighbour towards the middle of the row
set rail {n VSS p VDD hvn VSS hvp VDD r VSS c VSS}
set rows_resolved {}
foreach {row well members} $rows {
    set resolved {}
    set count [llength $members]
    for {set i 0} {$i < $count} {incr i} {
        set name [lindex $members $i]
        if {$name ne "dummy"} {
            lappend resolved $name
            continue
        }
        set neighbour [lindex $members [expr {$i == 0 ? 1 : $i - 1}]]
        set copy [dict get $devices $neighbour]
        set supply [dict get $rail $well]
        dict set copy nodes [list $supply $supply $supply $supply]
        set dummy ${row}_dummy$i
        dict set devices $dummy $copy
        lappend resolved $dummy
    }
    lappend rows_resolved $row $well $resolved
    if {$row in $flipped} {
        foreach name $resolved { dict set devices $name flip 1 }
    }
    # the N half turned the other way, so that each resistor's first node faces the middle
    if {$row in $turned} {
        set half [expr {[llength $resolved] / 2}]
        foreach name $resolved {
            dict set devices $name turn [expr {[lsearch $resolved $name] < $half ? 90 : 270}]
        }
    }
}
set rows $rows_resolved

# one generated cell for each distinct device
set geometries [dict create]
set celldefs [dict create]
cellname create scratch
load scratch
units internal
set counter 0
foreach {row well members} $rows {
    foreach name $members {
        lassign [generator [dict get $devices $name]] model params
        set key [list $model $params]
        if {[dict exists $celldefs $key]} continue
        box values [expr {$counter * 20000}] 0 [expr {$counter * 20000}] 0
        incr counter
        magic::gencell sky130::$model g$counter {*}$params
        set def [instance list celldef g$counter]
        dict set celldefs $key $def
    }
}
load scratch
foreach def [dict values $celldefs] {
    cellname filepath $def $scratch
}
cellname filepath scratch $scratch
writeall force
foreach {row well members} $rows {
    foreach name $members {
        set key [generator [dict get $devices $name]]
        if {[dict exists $geometries $key]} continue
        set def [dict get $celldefs [lrange $key 0 1]]
        dict set geometries $key [cell_geometry [lindex $key 0] $scratch/$def.mag [lindex $key 2]]
    }
}

# rows: x positions centred on the middle line, ring bottoms on one line
set layout_rows {}
foreach {row well members} $rows {
    set gap [expr {$well in {hvn hvp c} ? $hv_gap : $device_gap}]
    set width 0
    set items {}
    foreach name $members {
        set key [generator [dict get $devices $name]]
        set geometry [dict get $geometries $key]
        lassign [dict get $geometry extent] x1 y1 x2 y2
        lappend items [list $name $key $width]
        set width [expr {$width + ($x2 - $x1) + $gap}]
    }
    set width [expr {$width - $gap}]
    set left [expr {-$width / 2}]
    set cells {}
    set bottom 1e9
    set top -1e9
    foreach item $items {
        lassign $item name key offset
        set geometry [dict get $geometries $key]
        lassign [dict get $geometry extent] x1 y1 x2 y2
        set ox [expr {$left + $offset - $x1}]
        set base [dict get $geometry ring]
        if {$base eq ""} { set base $y1 }
        set oy [expr {-$base}]
        set low [expr {$y1 + $oy}]
        if {$well eq "c"} { set low [expr {$low - 500}] }
        set bottom [expr {min($bottom, $low)}]
        set top [expr {max($top, $y2 + $oy)}]
        lappend cells [list $name $key $ox $oy]
    }
    lappend layout_rows [dict create name $row well $well cells $cells \
        bottom $bottom top $top right [expr {$left + $width}] left $left]
}

# pins of every row, in row coordinates (ring bottom at y = 0)
proc row_pins {row} {
    set pins {}
    foreach cell [dict get $row cells] {
        lassign $cell name key ox oy
        set device [dict get $::devices $name]
        set nodes [dict get $device nodes]
        set geometry [dict get $::geometries $key]
        set index 0
        foreach pin [dict get $geometry pins] {
            lassign $pin x y side
            lappend pins [list [lindex $nodes $index] [expr {$x + $ox}] [expr {$y + $oy}] $side $name]
            incr index
        }
        set model [dict get $device model]
        set well [dict get $row well]
        set supply [dict get $::rail $well]
        if {[string match *fet* $model] && [lindex $nodes 3] ne $supply} {
            error "$name: body [lindex $nodes 3] is not the row's rail $supply"
        }
        if {[string match *res* $model] && [lindex $nodes 2] ne "VSS"} {
            error "$name: resistor body must be VSS"
        }
    }
    return $pins
}

# second-stage nodes at one edge of a channel and the nodes that drive them at the other
proc track_order {nets} {
    set first {}
    set middle {}
    set last {}
    foreach net [lsort $nets] {
        if {$net in $::quiet} {
            lappend first $net
        } elseif {$net in $::loud} {
            lappend last $net
        } else {
            lappend middle $net
        }
    }
    return [concat $first $middle $last]
}

# vertical stack: gate channel, row, drain and source channel
set y 0
set channels {}
set row_index 0
foreach row $layout_rows {
    set pins [row_pins $row]
    set well [dict get $row well]
    if {$well ne "c"} {
        lappend pins [list [dict get $rail $well] [expr {[dict get $row right] + 130}] 17 body rail]
    }
    set down {}
    set up {}
    foreach pin $pins {
        lassign $pin net x py side
        if {$side eq "up"} {
            if {$net ni $up} { lappend up $net }
        } else {
            if {$net ni $down} { lappend down $net }
        }
    }
    set down [track_order $down]
    set up [track_order $up]

    set first [expr {$y + $channel_margin + $track_pitch / 2}]
    set tracks [dict create]
    set index 0
    foreach net $down {
        dict set tracks $net [expr {$first + $index * $track_pitch}]
        incr index
    }
    set y [expr {$y + 2 * $channel_margin + [llength $down] * $track_pitch + $row_gap}]
    set base [expr {$y - [dict get $row bottom]}]
    lappend channels [dict create tracks $tracks pins {} row $row_index]
    set down_channel [expr {[llength $channels] - 1}]

    set y [expr {$base + [dict get $row top] + $row_gap}]
    set first [expr {$y + $channel_margin + $track_pitch / 2}]
    set tracks [dict create]
    set index 0
    foreach net $up {
        dict set tracks $net [expr {$first + $index * $track_pitch}]
        incr index
    }
    set y [expr {$y + 2 * $channel_margin + [llength $up] * $track_pitch}]
    lappend channels [dict create tracks $tracks pins {} row $row_index]
    set up_channel [expr {[llength $channels] - 1}]

    foreach pin $pins {
        lassign $pin net x py side owner
        set pin [list $net $x [expr {$py + $base}] $side $owner]
        set target [expr {$side eq "up" ? $up_channel : $down_channel}]
        set channel [lindex $channels $target]
        dict lappend channel pins $pin
        lset channels $target $channel
    }
    dict set row base $base
    lset layout_rows $row_index $row
    incr row_index
}

# nets in more than one channel get a metal4 trunk over the rows, as near the middle of
# their pins as the other trunks allow, the second-stage nodes first
set spread [dict create]
set centre [dict create]
set reach [dict create]
foreach channel $channels {
    dict for {net track} [dict get $channel tracks] {
        dict incr spread $net
        dict lappend reach $net $track
    }
    foreach pin [dict get $channel pins] {
        dict lappend centre [lindex $pin 0] [lindex $pin 1]
    }
}
set trunked {}
foreach net $trunk_order {
    if {[dict exists $spread $net] && [dict get $spread $net] > 1} { lappend trunked $net }
}
foreach net [lsort [dict keys $spread]] {
    if {[dict get $spread $net] > 1 && $net ni $trunked} { lappend trunked $net }
}
set trunks [dict create]
set taken {}
foreach net $trunked {
    set xs [lsort -integer [dict get $centre $net]]
    set middle [lindex $xs [expr {[llength $xs] / 2}]]
    set low [tcl::mathfunc::min {*}[dict get $reach $net]]
    set high [tcl::mathfunc::max {*}[dict get $reach $net]]
    for {set k 0} {1} {incr k} {
        set x [expr {$middle + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * $trunk_pitch}]
        set free 1
        foreach other $taken {
            lassign $other ox olow ohigh onet
            set apart [expr {($net in $quiet && $onet in $loud) || ($net in $loud && $onet in $quiet) ? 4 : 1}]
            if {abs($x - $ox) < $apart * $trunk_pitch && $low <= $ohigh + $track_pitch && $olow <= $high + $track_pitch} {
                set free 0
                break
            }
        }
        if {$free} break
    }
    dict set trunks $net $x
    lappend taken [list $x $low $high $net]
}

# draw
cellname create $cell
load $cell
units internal
box values 0 0 0 0

foreach row $layout_rows {
    set base [dict get $row base]
    set well [dict get $row well]
    set nwell {}
    foreach item [dict get $row cells] {
        lassign $item name key ox oy
        set geometry [dict get $geometries $key]
        lassign [dict get $geometry fixed] fx1 fy1
        set x [expr {int($ox + $fx1)}]
        set y [expr {int($oy + $base + $fy1)}]
        box values $x $y $x $y
        if {[lindex $key 2] ne "" && [lindex $key 2] != 0} {
            getcell [dict get $celldefs [lrange $key 0 1]] [lindex $key 2]
        } else {
            getcell [dict get $celldefs [lrange $key 0 1]]
        }
        identify $name
        if {[dict get $geometry nwell] ne ""} {
            lassign [dict get $geometry nwell] a b c d
            lappend nwell [list [expr {$a + $ox}] [expr {$b + $oy + $base}] \
                [expr {$c + $ox}] [expr {$d + $oy + $base}]]
        }
    }

    # one well over the row and one li rail through the guard rings
    if {$well eq "p" && $nwell ne {}} {
        rect nwell {*}[bounds $nwell]
    }
    if {$well ne "c"} {
        set x1 [dict get $row left]
        set x2 [expr {[dict get $row right] + 160}]
        rect locali $x1 $base $x2 [expr {$base + 34}]
        set x [expr {[dict get $row right] + 130}]
        set y [expr {$base + 17}]
        centred locali $x $y 60 60
        centred metal1 $x $y 64 64
        centred mcon $x $y 34 34
    }
}

set labelled {}
foreach channel $channels {
    set tracks [dict get $channel tracks]
    set span [dict create]
    foreach pin [dict get $channel pins] {
        lassign $pin net x y side owner
        set track [dict get $tracks $net]
        if {$side eq "plate"} {
            set row [lindex $layout_rows [dict get $channel row]]
            set low [expr {[dict get $row base] + [dict get $row bottom] + 60}]
            rect metal4 [expr {$x - 40}] $low [expr {$x + 40}] $y
            via3 $x $low
            via2 $x $low
            centred metal3 $x $low 100 100
            rect metal2 [expr {$x - $riser_width / 2}] $track [expr {$x + $riser_width / 2}] $low
        } else {
            via1 $x $y
            set y1 [expr {min($y, $track)}]
            set y2 [expr {max($y, $track)}]
            rect metal2 [expr {$x - $riser_width / 2}] $y1 [expr {$x + $riser_width / 2}] $y2
        }
        via2 $x $track
        dict lappend span $net $x
    }
    dict for {net xs} $span {
        set track [dict get $tracks $net]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 60}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 60}]
        if {[dict exists $trunks $net]} {
            set trunk [dict get $trunks $net]
            set x1 [expr {min($x1, $trunk - 60)}]
            set x2 [expr {max($x2, $trunk + 60)}]
            via3 $trunk $track
        }
        if {$x2 - $x1 < 200} {
            set grow [expr {(200 - ($x2 - $x1)) / 2}]
            set x1 [expr {$x1 - $grow}]
            set x2 [expr {$x2 + $grow}]
        }
        set half [expr {$track_width / 2}]
        rect metal3 $x1 [expr {$track - $half}] $x2 [expr {$track + $half}]
        if {$net in $ports && $net ni $labelled} {
            box values [expr {int($x1)}] [expr {int($track - $half)}] [expr {int($x1 + 60)}] [expr {int($track + $half)}]
            label $net c metal3
            port make
            lappend labelled $net
        }
    }
}

dict for {net x} $trunks {
    set low 1e9
    set high -1e9
    foreach channel $channels {
        if {[dict exists $channel tracks $net]} {
            set track [dict get $channel tracks $net]
            set low [expr {min($low, $track)}]
            set high [expr {max($high, $track)}]
        }
    }
    rect metal4 [expr {$x - $trunk_width / 2}] [expr {$low - 50}] [expr {$x + $trunk_width / 2}] [expr {$high + 50}]
}

foreach net $ports {
    if {$net ni $labelled} {
        error "port $net has no track to label"
    }
}

# write
select top cell
cellname delete scratch
gds write $output/$cell.gds
lassign [box values] x1 y1 x2 y2
puts [format "ringamp: %d devices, %d trunks, %.2f by %.2f um" [llength $order] [dict size $trunks] \
    [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
quit -noprompt
