# ring amplifier drawn from the kit's generators, read from spice/ringamp.spice
# all coordinates are Magic internal units of 5 nm

set netlist spice/ringamp.spice
if {[info exists env(RINGAMP_NETLIST)]} { set netlist $env(RINGAMP_NETLIST) }
set cell ringamp
set output build/layout
set scratch $output/cells

# floorplan, bottom row first
# each row names its well (n, p, hvn, hvp, r, c, or mixed, where each device keeps its own)
# and its devices from left to right, with the P half on the left mirrored by the N half on the right.
# "dummy" is a copy of its neighbour with every terminal on its rail.
set floorplan {
    nbias   n   {xpdn xrepen xrepinn xen xrep2n xrep2en}
    ntail   n   {dummy xtn0 xtn1 xtn2 xtn3 xreptn xtn4 xtn5 xtn6 xtn7 dummy}
    ninput  n   {dummy xinnp0 xinnn0 xinnp1 xinnn1 xinnn2 xinnp2 xinnn3 xinnp3 dummy}
    pinput  p   {dummy xinpp0 xinpn0 xinpp1 xinpn1 xinpn2 xinpp2 xinpn3 xinpp3 dummy}
    ptail   p   {dummy xtrip0 xtrin0 xtp0 xtp1 xtpc0 xtp2 xtrip1 xtrin1 xbias xreptp
                 xtrin2 xtrip2 xtp3 xtpc1 xtp4 xtp5 xtrin3 xtrip3 dummy}
    pbias   p   {xxpoff xpdp xbiasoff xreptri xrepinp xrep2p xxnoff}
    rd      r   {xrep2a xrdp xrdn xrep2b}
    out     mixed {xs3pp xcppoff xs2pp xrbp xrbswpp xrbswpn xs2np xs3np
                   xs3nn xs2nn xrbswnn xrbswnp xrbn xs2pn xcpnoff xs3pn}
    ncmfb   n   {xswcpn xswopn xswctn xswonn xswcnn}
    pcmfb   p   {xswctp xswcpp xswopp xswonp xswcnp xctloff}
    cmfb    c   {xcsp xcsn}
}

# rows or devices drawn with the gate contact on top, so that their drains and sources face the row below.
# The last stage is drawn so, which puts its gate in the same channel as the second-stage drains.
set flipped {ninput ptail xs3pp xs3np xs3nn xs3pn}

# resistor rows or resistors drawn lengthwise, so that both ends reach the channel above
set turned {xrbp xrbn}

# rows inside a tap ring of their own
set ringed {pinput ninput}

# rows aligned on the tops of their guard rings, so that short devices still reach the channel above
# with short risers
set hung {out}

# nets whose trunks are placed first, nearest their pins
set trunk_order {cpp cpn cnp cnn cbp cbn xp xn}

# the second-stage nodes are kept away from the nodes that drive them and from the outputs,
# whose coupling they would see multiplied by the stage gain. No trunk of another net crosses their tracks.
set quiet {cpp cpn cnp cnn cbp cbn}
set loud {xp xn OP ON}

# spacing
set device_gap 200
set hv_gap 400
set well_gap 300
set ring_gap 120
set ring_width 34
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
    set geometry [dict create fixed $fixed extent [bounds $all] ring "" ring_top "" nwell ""]
    if {[dict exists $shapes locali]} {
        lassign [bounds [dict get $shapes locali]] - low - high
        dict set geometry ring $low
        dict set geometry ring_top $high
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

# quarter turn of a lengthwise resistor: its first node's end faces the row's other devices on that net,
# else the middle of the row
proc resistor_turn {name members left} {
    set first [lindex [dict get $::devices $name nodes] 0]
    set position [lsearch $members $name]
    set before 0
    set after 0
    foreach other $members {
        if {$other eq $name || $first ni [dict get $::devices $other nodes]} continue
        if {[lsearch $members $other] < $position} { incr before } else { incr after }
    }
    if {$before > $after} { return 270 }
    if {$after > $before} { return 90 }
    return [expr {$left ? 90 : 270}]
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
    if {[lsearch -all -inline -not $members dummy] eq {}} {
        puts "floorplan: row $row has no devices, left out"
        continue
    }
    lappend rows $row $well $members
}

# well of one device, from its model
proc device_kind {model} {
    switch -glob $model {
        *g5v0d10v5* { return [expr {[string match *nfet* $model] ? "hvn" : "hvp"}] }
        *nfet*      { return n }
        *pfet*      { return p }
        *res*       { return r }
        default     { return c }
    }
}

dict for {name device} $devices {
    dict set devices $name kind [device_kind [dict get $device model]]
}

# terminals of a device, without its body
proc terminals {name} {
    set nodes [dict get $::devices $name nodes]
    set model [dict get $::devices $name model]
    return [lrange $nodes 0 [expr {[string match *fet* $model] ? 2 : 1}]]
}

# a device that the floorplan does not name but that touches a second-stage node joins the mixed row
# beside the device sharing most of those nodes, on its side towards the middle of the row, else it
# goes to an overflow row of its own kind
set overflow [dict create]
foreach name $order {
    if {$name in $placed} continue
    set anchor ""
    set best 0
    set nets {}
    foreach net [terminals $name] {
        if {$net in $quiet} { lappend nets $net }
    }
    foreach {row well members} $rows {
        if {$well ne "mixed"} continue
        set middle [expr {([llength $members] - 1) / 2.0}]
        foreach member $members {
            set shared 0
            foreach net [terminals $member] {
                if {$net in $nets} { incr shared }
            }
            # ties go to the device farthest from the middle, which keeps the two halves mirrored
            set score [expr {$shared == 0 ? 0 : $shared * 1000 + abs([lsearch $members $member] - $middle)}]
            if {$score > $best} {
                set best $score
                set anchor [list $row $member]
            }
        }
    }
    if {$anchor eq ""} {
        dict lappend overflow [dict get $devices $name kind] $name
        puts "floorplan: $name placed in the overflow row"
        continue
    }
    set index 0
    foreach {row well members} $rows {
        if {$row eq [lindex $anchor 0]} {
            set position [lsearch $members [lindex $anchor 1]]
            if {$position < [llength $members] / 2} { incr position }
            lset rows [expr {$index + 2}] [linsert $members $position $name]
            puts "floorplan: $name placed in row $row beside [lindex $anchor 1]"
        }
        incr index 3
    }
    lappend placed $name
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
        set supply [dict get $rail [dict get $copy kind]]
        dict set copy nodes [list $supply $supply $supply $supply]
        set dummy ${row}_dummy$i
        dict set devices $dummy $copy
        lappend resolved $dummy
    }
    lappend rows_resolved $row $well $resolved

    set half [expr {[llength $resolved] / 2}]
    set index 0
    foreach name $resolved {
        if {$row in $flipped || $name in $flipped} {
            dict set devices $name flip 1
        }
        if {$row in $turned || $name in $turned} {
            dict set devices $name turn [resistor_turn $name $resolved [expr {$index < $half}]]
        }
        incr index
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

# gap between two neighbours: wider across a change of well, widest between a thick-oxide device's
# well and a thin-oxide one
proc device_spacing {kind other} {
    set pair [list $kind $other]
    if {"c" in $pair || ("hvp" in $pair && $kind ne $other) || ("hvn" in $pair && "p" in $pair)} {
        return $::hv_gap
    }
    if {$kind ne $other} { return $::well_gap }
    return $::device_gap
}

# rows: x positions centred on the middle line, ring bottoms (tops in a hung row) on one line
# a segment is a run of devices of one kind, with its own well and rail
set layout_rows {}
foreach {row well members} $rows {
    set width 0
    set items {}
    set previous ""
    foreach name $members {
        set kind [dict get $devices $name kind]
        if {$previous ne ""} {
            set width [expr {$width + [device_spacing $previous $kind]}]
        }
        set key [generator [dict get $devices $name]]
        lassign [dict get $geometries $key extent] x1 y1 x2 y2
        lappend items [list $name $key $width $kind]
        set width [expr {$width + ($x2 - $x1)}]
        set previous $kind
    }
    set left [expr {-$width / 2}]
    set cells {}
    set segments {}
    set bottom 1e9
    set top -1e9
    foreach item $items {
        lassign $item name key offset kind
        set geometry [dict get $geometries $key]
        lassign [dict get $geometry extent] x1 y1 x2 y2
        set ox [expr {$left + $offset - $x1}]
        set base [dict get $geometry [expr {$row in $hung ? "ring_top" : "ring"}]]
        if {$base eq ""} { set base $y1 }
        set oy [expr {-$base}]
        set low [expr {$y1 + $oy}]
        if {$kind eq "c"} { set low [expr {$low - 500}] }
        set bottom [expr {min($bottom, $low)}]
        set top [expr {max($top, $y2 + $oy)}]
        lappend cells [list $name $key $ox $oy]
        set start [expr {$left + $offset}]
        set end [expr {$start + $x2 - $x1}]
        if {[llength $segments] > 0 && [lindex $segments end 0] eq $kind} {
            lset segments end 2 $end
        } else {
            lappend segments [list $kind $start $end]
        }
    }
    set ring {}
    if {$row in $ringed} {
        set ring [list [expr {$left - $ring_gap - $ring_width}] [expr {$bottom - $ring_gap - $ring_width}] \
            [expr {$left + $width + 160 + $ring_gap + $ring_width}] [expr {$top + $ring_gap + $ring_width}]]
        set bottom [expr {[lindex $ring 1] - 36}]
        set top [expr {[lindex $ring 3] + 36}]
    }
    lappend layout_rows [dict create name $row well $well cells $cells segments $segments ring $ring \
        rail [expr {$row in $hung ? -34 : 0}] \
        bottom $bottom top $top right [expr {$left + $width}] left $left]
}

# in a mixed row a transistor's drain and source are exchanged when that brings each
# nearer the row's other pins on its net
proc facing_nodes {row name nodes} {
    if {[dict get $row well] ne "mixed" || ![string match *fet* [dict get $::devices $name model]]} {
        return $nodes
    }
    set places [dict create]
    set here 0
    foreach cell [dict get $row cells] {
        lassign $cell other key ox
        set xs {}
        foreach pin [dict get $::geometries $key pins] { lappend xs [expr {[lindex $pin 0] + $ox}] }
        set middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        if {$other eq $name} {
            set here $middle
            continue
        }
        set count [expr {[string match *fet* [dict get $::devices $other model]] ? 3 : 2}]
        foreach net [lrange [dict get $::devices $other nodes] 0 [expr {$count - 1}]] {
            dict lappend places $net $middle
        }
    }
    set pull {}
    foreach net [list [lindex $nodes 0] [lindex $nodes 2]] {
        if {[dict exists $places $net]} {
            set xs [dict get $places $net]
            lappend pull [expr {([tcl::mathfunc::max {*}$xs] + [tcl::mathfunc::min {*}$xs]) / 2.0 - $here}]
        } else {
            lappend pull 0
        }
    }
    if {[lindex $pull 0] > [lindex $pull 1]} {
        return [lreplace $nodes 0 2 [lindex $nodes 2] [lindex $nodes 1] [lindex $nodes 0]]
    }
    return $nodes
}

# pins of every row, in row coordinates (ring bottom, or ring top in a hung row, at y = 0)
proc row_pins {row} {
    set pins {}
    foreach cell [dict get $row cells] {
        lassign $cell name key ox oy
        set device [dict get $::devices $name]
        set nodes [facing_nodes $row $name [dict get $device nodes]]
        set geometry [dict get $::geometries $key]
        set index 0
        foreach pin [dict get $geometry pins] {
            lassign $pin x y side
            lappend pins [list [lindex $nodes $index] [expr {$x + $ox}] [expr {$y + $oy}] $side $name]
            incr index
        }
        set model [dict get $device model]
        set supply [dict get $::rail [dict get $device kind]]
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

# pins of each row with its rails, and the channels each net reaches
set row_pin_lists {}
set channel_count [dict create]
foreach row $layout_rows {
    set pins [row_pins $row]
    set rail_y [expr {[dict get $row rail] + 17}]
    foreach segment [dict get $row segments] {
        lassign $segment kind start end
        if {$kind ne "c"} {
            lappend pins [list [dict get $rail $kind] [expr {$end + 130}] $rail_y body rail]
        }
    }
    lappend row_pin_lists $pins
    set faces [dict create]
    foreach pin $pins {
        dict set faces [lindex $pin 0],[expr {[lindex $pin 3] eq "up"}] 1
    }
    foreach face [dict keys $faces] {
        dict incr channel_count [lindex [split $face ,] 0]
    }
}

# tracks of one channel, from its lower edge: a net that stays in this channel shares a track
# with others whose spans it clears, every other net has a track of its own
proc assign_tracks {nets pins first} {
    set spans [dict create]
    foreach pin $pins {
        lassign $pin net x
        dict lappend spans $net $x
    }
    set levels {}
    set tracks [dict create]
    foreach net $nets {
        set xs [dict get $spans $net]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 100}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 100}]
        set shared [expr {[dict get $::channel_count $net] == 1}]
        set found -1
        if {$shared} {
            for {set level 0} {$level < [llength $levels]} {incr level} {
                set free 1
                foreach span [lindex $levels $level] {
                    lassign $span a b
                    if {$a eq "own" || ($x1 < $b + $::track_pitch && $a < $x2 + $::track_pitch)} {
                        set free 0
                        break
                    }
                }
                if {$free} {
                    set found $level
                    break
                }
            }
        }
        if {$found < 0} {
            lappend levels {}
            set found [expr {[llength $levels] - 1}]
        }
        lset levels $found end+1 [expr {$shared ? [list $x1 $x2] : [list own own]}]
        dict set tracks $net [expr {$first + $found * $::track_pitch}]
    }
    return [list $tracks [llength $levels]]
}

# vertical stack: gate channel, row, drain and source channel
set y 0
set channels {}
set row_index 0
foreach row $layout_rows pins $row_pin_lists {
    set down {}
    set up {}
    set down_pins {}
    set up_pins {}
    foreach pin $pins {
        lassign $pin net x py side
        if {$side eq "up"} {
            if {$net ni $up} { lappend up $net }
            lappend up_pins $pin
        } else {
            if {$net ni $down} { lappend down $net }
            lappend down_pins $pin
        }
    }

    set first [expr {$y + $channel_margin + $track_pitch / 2}]
    lassign [assign_tracks [track_order $down] $down_pins $first] tracks count
    set y [expr {$y + 2 * $channel_margin + $count * $track_pitch + $row_gap}]
    # the channel below a row fills from its top, nearest the row
    set top_track [expr {$first + ($count - 1) * $track_pitch}]
    dict for {net track} $tracks {
        dict set tracks $net [expr {$top_track + $first - $track}]
    }
    set base [expr {$y - [dict get $row bottom]}]
    lappend channels [dict create tracks $tracks pins {} row $row_index]
    set down_channel [expr {[llength $channels] - 1}]

    set y [expr {$base + [dict get $row top] + $row_gap}]
    set first [expr {$y + $channel_margin + $track_pitch / 2}]
    # a hung row's channel above starts just clear of its pin pads, which shortens every riser
    if {[dict get $row name] in $hung && $up_pins ne {}} {
        set highest [tcl::mathfunc::max {*}[lmap pin $up_pins { lindex $pin 2 }]]
        set first [expr {$base + $highest + 120}]
        set y [expr {$first - $channel_margin - $track_pitch / 2}]
    }
    lassign [assign_tracks [track_order $up] $up_pins $first] tracks count
    set y [expr {$y + 2 * $channel_margin + $count * $track_pitch}]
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
# spans of the second-stage tracks and their risers, which other trunks keep clear of
set quiet_spans {}
foreach channel $channels {
    set xs [dict create]
    set ys [dict create]
    foreach pin [dict get $channel pins] {
        lassign $pin net x y
        if {$net in $quiet} {
            dict lappend xs $net $x
            dict lappend ys $net $y [dict get $channel tracks $net]
        }
    }
    dict for {net list} $xs {
        set heights [dict get $ys $net]
        lappend quiet_spans [list $net [tcl::mathfunc::min {*}$list] [tcl::mathfunc::max {*}$list] \
            [tcl::mathfunc::min {*}$heights] [tcl::mathfunc::max {*}$heights]]
    }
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
        foreach span $quiet_spans {
            lassign $span onet x1 x2 y1 y2
            if {$onet ne $net && $x > $x1 - 200 && $x < $x2 + 200 && $low <= $y2 + $track_pitch && $y1 <= $high + $track_pitch} {
                set free 0
                break
            }
        }
        if {!$free} continue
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
    set nwell [dict create]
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
            dict lappend nwell [dict get $devices $name kind] [list [expr {$a + $ox}] [expr {$b + $oy + $base}] \
                [expr {$c + $ox}] [expr {$d + $oy + $base}]]
        }
    }

    # one well over each run of pmos devices and one li rail through the guard rings
    set ring [dict get $row ring]
    foreach segment [dict get $row segments] {
        lassign $segment kind x1 x2
        if {$kind eq "c"} continue
        set x2 [expr {$x2 + 160}]
        if {$ring ne ""} {
            set x1 [lindex $ring 0]
            set x2 [lindex $ring 2]
        }
        set inside {}
        if {$kind eq "p" && [dict exists $nwell p]} {
            foreach box [dict get $nwell p] {
                set middle [expr {([lindex $box 0] + [lindex $box 2]) / 2}]
                if {$middle >= [lindex $segment 1] && $middle <= [lindex $segment 2]} { lappend inside $box }
            }
        }
        if {$inside ne {}} {
            set well [bounds $inside]
            if {$ring ne ""} {
                lassign $ring a b c d
                set well [bounds [list $well [list [expr {$a - 36}] [expr {$b + $base - 36}] \
                    [expr {$c + 36}] [expr {$d + $base + 36}]]]]
            }
            rect nwell {*}$well
        }
        set y [expr {$base + [dict get $row rail]}]
        rect locali $x1 $y $x2 [expr {$y + 34}]
        set x [expr {[lindex $segment 2] + 130}]
        set y [expr {$y + 17}]
        centred locali $x $y 60 60
        centred metal1 $x $y 64 64
        centred mcon $x $y 34 34
    }

    # tap ring of the row's own well, joined to its rail
    if {$ring ne ""} {
        lassign $ring x1 y1 x2 y2
        set y1 [expr {$y1 + $base}]
        set y2 [expr {$y2 + $base}]
        set kind [lindex [dict get $row segments] 0 0]
        set tap [expr {$kind eq "p" ? "nsubdiff" : "psubdiff"}]
        set w $ring_width
        set sides [list [list $x1 $y1 $x2 [expr {$y1 + $w}]] [list $x1 [expr {$y2 - $w}] $x2 $y2] \
            [list $x1 $y1 [expr {$x1 + $w}] $y2] [list [expr {$x2 - $w}] $y1 $x2 $y2]]
        foreach side $sides {
            rect $tap {*}$side
            rect locali {*}$side
        }
        set inset 100
        rect ${tap}cont [expr {$x1 + $inset}] $y1 [expr {$x2 - $inset}] [expr {$y1 + $w}]
        rect ${tap}cont [expr {$x1 + $inset}] [expr {$y2 - $w}] [expr {$x2 - $inset}] $y2
        rect ${tap}cont $x1 [expr {$y1 + $inset}] [expr {$x1 + $w}] [expr {$y2 - $inset}]
        rect ${tap}cont [expr {$x2 - $w}] [expr {$y1 + $inset}] $x2 [expr {$y2 - $inset}]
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
