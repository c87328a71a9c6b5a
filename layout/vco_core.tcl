# ------------------------------------------------------------------------------
# vco_core.tcl     Magic layout of the drawn VCO core
# ------------------------------------------------------------------------------
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vco_core.tcl
#
# Coordinates are Magic internal units (5 nm, magscale 1 2).

set out_dir [file normalize build/layout]
file mkdir $out_dir
cd $out_dir
foreach stale [glob -nocomplain *.mag *.ext *.gds] {file delete $stale}
snap internal

# DRC is left to signoff. Running it here switches the CIF output style, and
# the GDS written after it loses the resistors' RPM layer.
drc off

# ------------------------------------------------------------------------------
# Rules and pitches
# ------------------------------------------------------------------------------

set strap_width    46     ;# met1 strap, as the device's own S/D strip
set track_width    60     ;# met2 track
set track_pitch    120
set device_gap     400    ;# row ends and jumper columns
set channel_gap    200    ;# device row to first track
set jumper_pitch   120

# ------------------------------------------------------------------------------
# Painting helpers
# ------------------------------------------------------------------------------

proc paint_box {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# via1 with its one-direction extension along y on met1 and along x on met2
proc via1_at {x y} {
    paint_box metal1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    paint_box metal2 [expr {$x - 32}] [expr {$y - 26}] [expr {$x + 32}] [expr {$y + 26}]
    paint_box via1   [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

proc via2_at {x y} {
    paint_box metal2 [expr {$x - 37}] [expr {$y - 28}] [expr {$x + 37}] [expr {$y + 28}]
    paint_box metal3 [expr {$x - 33}] [expr {$y - 33}] [expr {$x + 33}] [expr {$y + 33}]
    paint_box via2   [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}

proc via3_at {x y} {
    paint_box metal3 [expr {$x - 32}] [expr {$y - 38}] [expr {$x + 32}] [expr {$y + 38}]
    paint_box metal4 [expr {$x - 37}] [expr {$y - 37}] [expr {$x + 37}] [expr {$y + 37}]
    paint_box via3   [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
}

# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------

# Rectangles of a saved cell, by layer
proc read_rects {cell} {
    set rects [dict create]
    set layer ""
    set handle [open $cell.mag r]
    foreach line [split [read $handle] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            if {$layer ne "checkpaint"} {dict lappend rects $layer [list $x0 $y0 $x1 $y1]}
        }
    }
    close $handle
    return $rects
}

proc bounds {rects} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    dict for {layer list} $rects {
        foreach r $list {
            lassign $r a b c d
            if {$a < $x0} {set x0 $a}
            if {$b < $y0} {set y0 $b}
            if {$c > $x1} {set x1 $c}
            if {$d > $y1} {set y1 $d}
        }
    }
    return [list $x0 $y0 $x1 $y1]
}

proc center_x {r} {expr {([lindex $r 0] + [lindex $r 2]) / 2}}

# Draws one device cell from the kit's generator and returns its name, box and
# terminals. A terminal is {x y direction}: where a strap starts and whether it
# leaves up (to the upper channel) or down.
proc device_cell {type params} {
    global device_cache
    set key "$type $params"
    if {[info exists device_cache($key)]} {return $device_cache($key)}

    set name "d[array size device_cache]_[regsub {sky130_fd_pr__} $type {}]"
    set generator $type
    if {$type eq "sky130_fd_pr__res_high_po"} {
        set generator sky130_fd_pr__res_high_po_0p35
        if {[dict get $params w] > 0.5} {set generator sky130_fd_pr__res_high_po_1p41}
    }
    cellname create $name
    load $name
    set full [dict merge [sky130::${generator}_defaults] $params]
    sky130::${generator}_draw $full

    # End contacts of a resistor get their own mcon and met1
    if {[string match *res_high_po* $type]} {
        save $name
        foreach r [dict get [read_rects $name] xpolycontact] {
            lassign $r x0 y0 x1 y1
            paint_box viali [expr {$x0 + 6}] [expr {$y0 + 12}] [expr {$x1 - 6}] [expr {$y1 - 12}]
            paint_box metal1 $x0 $y0 $x1 $y1
        }
    }
    save $name

    set rects [read_rects $name]
    set terminals [dict create]
    switch -glob $type {
        *fet* {
            set diff [expr {[dict exists $rects ndiffc] ? "ndiffc" : "pdiffc"}]
            set contacts [lsort -integer -index 0 [dict get $rects $diff]]
            set left  [lindex $contacts 0]
            set right [lindex $contacts end]
            dict set terminals d [list [center_x $left]  [lindex $left 3]  up]
            dict set terminals s [list [center_x $right] [lindex $right 3] up]
            set gate [lindex [dict get $rects polycont] 0]
            dict set terminals g [list [center_x $gate] [expr {[lindex $gate 1] - 6}] down]
            set rail [lindex [lsort -integer -index 0 [dict get $rects metal1]] 0]
            dict set terminals b [list [center_x $rail] [lindex $rail 3] up]
        }
        *res_high_po* {
            set ends [lsort -integer -index 1 [dict get $rects xpolycontact]]
            set low  [lindex $ends 0]
            set high [lindex $ends end]
            dict set terminals p [list [center_x $high] [lindex $high 3] up]
            dict set terminals m [list [center_x $low]  [lindex $low 1]  down]
            set rail [lindex [lsort -integer -index 0 [dict get $rects metal1]] 0]
            dict set terminals b [list [center_x $rail] [lindex $rail 3] up]
        }
    }
    set result [list $name [bounds $rects] $terminals]
    set device_cache($key) $result
    return $result
}

# ------------------------------------------------------------------------------
# Row blocks
# ------------------------------------------------------------------------------
#
# A block is one row of devices between two channels of met2 tracks. Drains,
# sources and bodies are strapped in met1 up to the upper channel and gates
# down to the lower one. A net met in both channels is joined by a met1
# jumper at the end of its group. The row is a list of groups, each a list of
# devices {instance type params {terminal net ...}}. A net named base.k is
# private to its group and shares the track height of base with the other
# groups. Options:
#   up, down   track order from the row outward (default alphabetical); a
#              name listed more than once gets a shield track each time
#   full       nets whose tracks run the whole row
#   spined     full nets that also cross the margin (default: all of them)
#   margin     room left of the row for the column's spines
#   width      least width of the block from the row's left end

proc base_name {net} {lindex [split $net .] 0}

# Space between two device boxes, each {kind body}. Wells of one net may
# touch, wells of two nets keep 1.35 um, and a MIM keeps 1.5 um from anything.
proc device_spacing {left right} {
    lassign $left  kind_a body_a
    lassign $right kind_b body_b
    if {$kind_a eq "c" || $kind_b eq "c"} {return 300}
    if {$kind_a eq "p" && $kind_b eq "p"} {
        return [expr {$body_a eq $body_b ? 0 : 270}]
    }
    if {$kind_a eq "p" || $kind_b eq "p"} {return 60}
    return 0
}

proc device_kind {type pins} {
    switch -glob $type {
        *pfet* {set kind p}
        *nfet* {set kind n}
        *cap*  {set kind c}
        default {set kind r}
    }
    set body [expr {[dict exists $pins b] ? [dict get $pins b] : ""}]
    list $kind $body
}

proc row_block {block groups {options {}}} {
    global strap_width track_width track_pitch device_gap channel_gap jumper_pitch
    global block_tracks block_box

    set margin 0
    set width 0
    set pitch $track_pitch
    set full {}
    set spined ""
    set order(up) {}
    set order(down) {}
    dict for {key value} $options {
        switch $key {
            up - down {set order($key) $value}
            default   {set $key $value}
        }
    }

    # device cells first
    set cells {}
    foreach group $groups {
        foreach device $group {
            lassign $device instance type params pins
            dict set cells $instance [device_cell $type $params]
        }
    }

    if {$spined eq ""} {set spined $full}

    cellname create $block
    load $block
    box values 0 0 0 0

    # rows and jumper columns, device bottoms at y = 0
    set x 0
    set row_top 0
    set straps {}
    set jumpers {}
    set previous ""
    foreach group $groups {
        set group_up {}
        set group_down {}
        foreach device $group {
            lassign $device instance type params pins
            lassign [dict get $cells $instance] name bbox terminals
            lassign $bbox bx0 by0 bx1 by1
            set kind [device_kind $type $pins]
            if {$previous ne ""} {set x [expr {$x + [device_spacing $previous $kind]}]}
            set previous $kind
            set ox [expr {$x - $bx0}]
            set oy [expr {-$by0}]
            box values 0 0 0 0
            getcell $name child 0 0 parent $ox $oy
            identify $instance
            if {$by1 - $by0 > $row_top} {set row_top [expr {$by1 - $by0}]}
            dict for {terminal net} $pins {
                lassign [dict get $terminals $terminal] tx ty direction
                lappend straps [list $net [expr {$ox + $tx}] [expr {$oy + $ty}] $direction]
                if {$direction eq "up"} {lappend group_up $net} else {lappend group_down $net}
            }
            set x [expr {$x + ($bx1 - $bx0)}]
        }
        set private {}
        foreach net [lsort -unique $group_up] {
            if {$net in $group_down && $net ni $full} {lappend private $net}
        }
        if {[llength $private]} {
            set x [expr {$x + $device_gap}]
            foreach net $private {
                lappend jumpers [list $net $x]
                set x [expr {$x + $jumper_pitch}]
            }
            set x [expr {$x + $device_gap - $jumper_pitch}]
            set previous ""
        }
    }
    set x [expr {$x + $device_gap}]

    # nets met in both channels that run the whole block are jumped at the end
    set all_up {}
    set all_down {}
    foreach strap $straps {
        lassign $strap net sx sy direction
        if {$direction eq "up"} {lappend all_up $net} else {lappend all_down $net}
    }
    foreach net [lsort -unique $all_up] {
        if {$net in $all_down && $net in $full} {
            lappend jumpers [list $net $x]
            set x [expr {$x + $jumper_pitch}]
        }
    }
    set tie_x [expr {$x + $jumper_pitch}]
    set left [expr {-$device_gap - $margin}]

    # track heights by base name, row outward
    foreach channel {up down} {
        set names $order($channel)
        set used [lsort -unique [lmap net [expr {$channel eq "up" ? $all_up : $all_down}] {base_name $net}]]
        if {$names eq ""} {set names $used}
        foreach name $used {
            if {$name ni $names} {error "$block: $name has no $channel track"}
        }
        set index 0
        foreach name $names {
            set offset [expr {$channel_gap + $track_width / 2 + $index * $pitch}]
            set y [expr {$channel eq "up" ? $row_top + $offset : -$offset}]
            dict lappend heights $channel,$name $y
            incr index
        }
    }

    # straps and jumpers land on the first track of their name
    set half [expr {$strap_width / 2}]
    set extent [dict create]
    foreach strap $straps {
        lassign $strap net sx sy direction
        set ty [lindex [dict get $heights $direction,[base_name $net]] 0]
        if {$direction eq "up"} {
            paint_box metal1 [expr {$sx - $half}] $sy [expr {$sx + $half}] [expr {$ty + 32}]
        } else {
            paint_box metal1 [expr {$sx - $half}] [expr {$ty - 32}] [expr {$sx + $half}] $sy
        }
        via1_at $sx $ty
        dict lappend extent $net $sx
    }
    foreach jumper $jumpers {
        lassign $jumper net jx
        set ylow  [lindex [dict get $heights down,[base_name $net]] 0]
        set yhigh [lindex [dict get $heights up,[base_name $net]] 0]
        paint_box metal1 [expr {$jx - $half}] [expr {$ylow - 32}] [expr {$jx + $half}] [expr {$yhigh + 32}]
        via1_at $jx $ylow
        via1_at $jx $yhigh
        dict lappend extent $net $jx
    }

    # shield tracks of one name are tied together past the row's right end
    set tx $tie_x
    set tied {}
    dict for {key ys} $heights {
        set name [lindex [split $key ,] 1]
        if {[llength $ys] < 2 || $name in $tied} continue
        lappend tied $name
        set other [expr {[string match up,* $key] ? "down,$name" : "up,$name"}]
        if {[dict exists $heights $other]} {lappend ys {*}[dict get $heights $other]}
        set ys [lsort -integer $ys]
        paint_box metal1 [expr {$tx - $half}] [expr {[lindex $ys 0] - 32}] [expr {$tx + $half}] [expr {[lindex $ys end] + 32}]
        foreach y $ys {via1_at $tx $y}
        dict lappend extent $name $tx
        set tx [expr {$tx + $jumper_pitch}]
    }
    set right [expr {$tx + $device_gap}]
    if {$right < $width} {set right $width}

    # tracks: full nets across the block, the rest over their own straps
    set hw [expr {$track_width / 2}]
    set tracks [dict create]
    set top 0
    set bottom 0
    dict for {key ys} $heights {
        lassign [split $key ,] channel name
        foreach net [dict keys $extent] {
            if {[base_name $net] ne $name} continue
            if {$net in $spined || [llength [dict get $heights $key]] > 1} {
                set x0 $left; set x1 $right
            } elseif {$net in $full} {
                set x0 [expr {-$device_gap}]; set x1 $right
            } else {
                set xs [lsort -integer [dict get $extent $net]]
                set x0 [expr {[lindex $xs 0] - 100}]
                set x1 [expr {[lindex $xs end] + 100}]
            }
            foreach ty $ys {
                paint_box metal2 $x0 [expr {$ty - $hw}] $x1 [expr {$ty + $hw}]
                dict lappend tracks $net [list $ty $x0 $x1]
                if {$ty + $hw > $top} {set top [expr {$ty + $hw}]}
                if {$ty - $hw < $bottom} {set bottom [expr {$ty - $hw}]}
            }
            box values $x0 [expr {$ty - $hw}] [expr {$x0 + $track_width}] [expr {$ty + $hw}]
            label $net c metal2
        }
    }

    dict set block_tracks $block $tracks
    dict set block_box $block [list $left $bottom $right $top]
    save $block
}

# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

set column_margin 2400   ;# twelve spines at 1 um plus clearance
set tg {topc 0 botc 1 viagl 100}

# row-end dummy, every terminal on vss
proc dummy {instance type params} {
    list $instance $type $params {d vss g vss s vss b vss}
}

proc ring_block {block width} {
    global tg column_margin
    set plvt sky130_fd_pr__pfet_01v8_lvt
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set drive_p [concat {w 12 l 0.35} $tg]
    set drive_n [concat {w 6 l 0.15} $tg]
    set latch_p [concat {w 3 l 0.35} $tg]
    set latch_n [concat {w 1.5 l 0.3} $tg]

    # stage k takes p(k-1), n(k-1); stage 0 crosses over from stage 3, and
    # each stage is mirrored about its middle
    set devices [list [dummy xdl $nlvt $drive_n]]
    foreach k {0 1 2 3} {
        if {$k == 0} {
            set inp n3; set inn p3
        } else {
            set inp p[expr {$k - 1}]; set inn n[expr {$k - 1}]
        }
        lappend devices \
            [list xpp$k    $plvt $drive_p [list d p$k g $inp s vring b vring]] \
            [list xnp$k    $nlvt $drive_n [list d p$k g $inp s vss b vss]] \
            [list xpc${k}p $plvt $latch_p [list d p$k g n$k s vring b vring]] \
            [list xnc${k}p $nlvt $latch_n [list d p$k g n$k s vss b vss]] \
            [list xnc${k}n $nlvt $latch_n [list d n$k g p$k s vss b vss]] \
            [list xpc${k}n $plvt $latch_p [list d n$k g p$k s vring b vring]] \
            [list xnn$k    $nlvt $drive_n [list d n$k g $inn s vss b vss]] \
            [list xpn$k    $plvt $drive_p [list d n$k g $inn s vring b vring]]
    }
    lappend devices [dummy xdr $nlvt $drive_n]

    # Every node track sits between vss shields, and the lower order is the
    # upper one reversed, so each node's jumper has the same length.
    set nodes {p0 n0 p1 n1 p2 n2 p3 n3}
    set up {vss vring}
    foreach node $nodes {lappend up vss $node}
    lappend up vss
    set down {}
    foreach node [lreverse $nodes] {lappend down vss $node}
    lappend down vss
    row_block $block [list $devices] [list up $up down $down pitch 240 margin $column_margin width $width \
        full {vss vring p0 n0 p1 n1 p2 n2 p3 n3} spined {vss vring}]
    ring_caps $block $nodes
}

# The node capacitors sit over the gate channel, clear of the row, so that
# they add no length to the node tracks. Each capacitor is centred on the
# shield between its stage's two node tracks, so every node track runs under
# exactly two bottom plates. The top plate drops to its node's track left of
# the capacitor and the bottom plate to that shield right of it; 1.34 um is
# kept between every capacitor and foreign met3.
proc ring_caps {block nodes} {
    global block_tracks
    set name mim_4x4
    cellname create $name
    load $name
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 4 l 4}]
    save $name
    set rects [read_rects $name]
    lassign [bounds [dict create m [dict get $rects mimcapcontact]]] cx0 cy0 cx1 cy1
    lassign [bounds [dict create m [dict get $rects metal3]]] px0 py0 px1 py1

    load $block
    set tracks [dict get $block_tracks $block]
    set node_ys {}
    foreach node $nodes {
        foreach track [dict get $tracks $node] {
            if {[lindex $track 0] < 0} {dict set node_ys $node [lindex $track 0]}
        }
    }

    set x 980
    foreach node $nodes {
        set stage [string index $node 1]
        set cy [expr {([dict get $node_ys p$stage] + [dict get $node_ys n$stage]) / 2}]
        set shield $cy
        box values 0 0 0 0
        getcell $name child 0 0 parent $x $cy
        identify xc$node

        # top plate, left
        set ny [dict get $node_ys $node]
        set lx [expr {$x - 880}]
        set vy [expr {$ny + ($cy > $ny ? 100 : -100)}]
        paint_box metal4 [expr {$lx - 40}] [expr {$cy - 40}] [expr {$x + $cx0 + 40}] [expr {$cy + 40}]
        paint_box metal4 [expr {$lx - 40}] [expr {min($cy, $vy) - 40}] [expr {$lx + 40}] [expr {max($cy, $vy) + 40}]
        via3_at $lx $vy
        paint_box metal3 [expr {$lx - 33}] [expr {min($ny, $vy) - 33}] [expr {$lx + 33}] [expr {max($ny, $vy) + 33}]
        via2_at $lx $ny

        # bottom plate, right
        set rx [expr {$x + $px1 + 150}]
        paint_box metal3 [expr {$x + $px1 - 10}] [expr {$shield - 33}] [expr {$rx + 33}] [expr {$shield + 33}]
        via2_at $rx $shield
        set x [expr {$x + 1800}]
    }
    save $block
}

# Samplers in one row, one group each, on shared vdd, vss and clk
proc saff_block {block samplers margin} {
    global tg
    set p    sky130_fd_pr__pfet_01v8
    set n    sky130_fd_pr__nfet_01v8
    set plvt sky130_fd_pr__pfet_01v8_lvt

    set groups {}
    foreach k $samplers {
        set devices {}
        if {$k == [lindex $samplers 0]} {lappend devices [dummy xdl $n [concat {w 0.5 l 0.15} $tg]]}
        foreach item {
            {xcp  p    {w 2 l 0.15}    {d clkb g clk s vdd b vdd}}
            {xcn  n    {w 1 l 0.15}    {d clkb g clk s vss b vss}}
            {xtl  p    {w 4 l 0.15}    {d tail g clkb s vdd b vdd}}
            {xq1p p    {w 2 l 0.15}    {d q1 g sa s vdd b vdd}}
            {xq2p p    {w 2 l 0.15}    {d q g qb s q1 b vdd}}
            {xq1n n    {w 0.5 l 0.15}  {d q g sa s vss b vss}}
            {xq2n n    {w 0.5 l 0.15}  {d q g qb s vss b vss}}
            {xrsa n    {w 0.42 l 0.15} {d sa g clkb s vss b vss}}
            {xrxa n    {w 0.42 l 0.15} {d xa g clkb s vss b vss}}
            {xna  n    {w 0.5 l 0.15}  {d sa g sb s vss b vss}}
            {xpa  p    {w 1 l 0.15}    {d sa g sb s xa b vdd}}
            {xia  plvt {w 1.2 l 0.35}  {d xa g inp s tail b tail}}
            {xib  plvt {w 1 l 0.35}    {d xb g inn s tail b tail}}
            {xpb  p    {w 1 l 0.15}    {d sb g sa s xb b vdd}}
            {xnb  n    {w 0.5 l 0.15}  {d sb g sa s vss b vss}}
            {xrxb n    {w 0.42 l 0.15} {d xb g clkb s vss b vss}}
            {xrsb n    {w 0.42 l 0.15} {d sb g clkb s vss b vss}}
            {xb2n n    {w 0.5 l 0.15}  {d qb g q s vss b vss}}
            {xb1n n    {w 0.5 l 0.15}  {d qb g sb s vss b vss}}
            {xb2p p    {w 2 l 0.15}    {d qb g q s qb1 b vdd}}
            {xb1p p    {w 2 l 0.15}    {d qb1 g sb s vdd b vdd}}
        } {
            lassign $item instance kind size pins
            set local {}
            dict for {terminal net} $pins {
                dict set local $terminal [expr {$net in {vdd vss clk} ? $net : "$net.$k"}]
            }
            lappend devices [list $instance$k [set $kind] [concat $size $tg] $local]
        }
        if {$k == [lindex $samplers end]} {lappend devices [dummy xdr $n [concat {w 0.5 l 0.15} $tg]]}
        lappend groups $devices
    }
    row_block $block $groups [list margin $margin full {vdd vss clk}]
}

proc divider_block {block} {
    global tg column_margin
    set res sky130_fd_pr__res_high_po
    set n   sky130_fd_pr__nfet_01v8

    # The snakes are drawn a little long per segment so that the extracted
    # length, bends and ends included, equals the schematic's.
    set devices [list \
        [dummy xdl $n [concat {w 0.5 l 0.15} $tg]] \
        [list xrt  $res {w 0.35 l 30.26 nx 11 snake 1 viagl 100} {p vdd m vc b vss}] \
        [list xrb  $res {w 0.35 l 23.3 nx 3 snake 1 viagl 100}   {p vc m vss b vss}] \
        [list xfol sky130_fd_pr__nfet_01v8_lvt [concat {w 4 l 0.5} $tg] {d vdd g vlock s vd b vss}] \
        [list xfl  $n [concat {w 0.5 l 15} $tg] {d vd g vdd s vss b vss}] \
        [list xmr  sky130_fd_pr__pfet_01v8_lvt [concat {w 120 l 1} $tg] {d iring g vc s iin b iin}] \
        [list xmd  sky130_fd_pr__pfet_01v8_lvt [concat {w 120 l 1} $tg] {d idump g vd s iin b iin}] \
        [dummy xdr $n [concat {w 0.5 l 0.15} $tg]] \
    ]
    row_block $block [list $devices] [list margin $column_margin \
        full {iin iring idump vlock vdd vss}]
}

proc vtoi_block {block} {
    global tg column_margin
    set p    sky130_fd_pr__pfet_01v8
    set n    sky130_fd_pr__nfet_01v8
    set plvt sky130_fd_pr__pfet_01v8_lvt
    set res  sky130_fd_pr__res_high_po

    # tail in the middle, the two degenerated halves mirrored about it
    set devices [list \
        [dummy xdl $n [concat {w 0.5 l 0.15} $tg]] \
        [list xsp   $p    [concat {w 1 l 0.15} $tg]   {d tm_selb g tm_sel s vdd b vdd}] \
        [list xsn   $n    [concat {w 0.5 l 0.15} $tg] {d tm_selb g tm_sel s vss b vss}] \
        [list xtan  $n    [concat {w 2 l 0.15} $tg]   {d ta g tm_sel s ga b vss}] \
        [list xtap  $p    [concat {w 1 l 0.15} $tg]   {d ta g tm_selb s ga b vdd}] \
        [list xgan  $n    [concat {w 2 l 0.15} $tg]   {d inp g tm_selb s ga b vss}] \
        [list xgap  $p    [concat {w 1 l 0.15} $tg]   {d inp g tm_sel s ga b vdd}] \
        [list xra   $res  {w 1 l 40 viagl 100}         {p tail m sa b vss}] \
        [list xma   $plvt [concat {w 20 l 0.5} $tg]   {d vss g ga s sa b sa}] \
        [list xtail $p    [concat {w 80 l 0.5} $tg]   {d tail g ptail s vdd b vdd}] \
        [list xmb   $plvt [concat {w 20 l 0.5} $tg]   {d iout g gb s sb b sb}] \
        [list xrb   $res  {w 1 l 40 viagl 100}         {p tail m sb b vss}] \
        [list xgbp  $p    [concat {w 1 l 0.15} $tg]   {d inn g tm_sel s gb b vdd}] \
        [list xgbn  $n    [concat {w 2 l 0.15} $tg]   {d inn g tm_selb s gb b vss}] \
        [list xtbp  $p    [concat {w 1 l 0.15} $tg]   {d tb g tm_selb s gb b vdd}] \
        [list xtbn  $n    [concat {w 2 l 0.15} $tg]   {d tb g tm_sel s gb b vss}] \
        [dummy xdr $n [concat {w 0.5 l 0.15} $tg]] \
    ]
    row_block $block [list $devices] [list margin $column_margin \
        full {vdd vss inp inn ta tb tm_sel ptail iout}]
}

# ------------------------------------------------------------------------------
# Complement loads
# ------------------------------------------------------------------------------
#
# Three kit inverters on each sampler's qb, read from the kit's own library,
# with a tap cell a group for the well and substrate. Rails are painted over
# the whole row so the groups need not abut.

set inv_cell sky130_fd_sc_hd__inv_1
set tap_cell sky130_fd_sc_hd__tapvpwrvgnd_1
set inv_width 276
set tap_width 92

# A pin up to met3 at (x + 97, y + 480)
proc inverter_at {x y} {
    global inv_cell
    box values 0 0 0 0
    getcell $inv_cell child 0 0 parent $x $y
    set ax [expr {$x + 97}]
    paint_box viali  [expr {$x + 80}] [expr {$y + 221}] [expr {$x + 114}] [expr {$y + 255}]
    paint_box metal1 [expr {$x + 74}] [expr {$y + 203}] [expr {$x + 120}] [expr {$y + 273}]
    paint_box metal1 [expr {$ax - 23}] [expr {$y + 203}] [expr {$ax + 23}] [expr {$y + 392}]
    via1_at $ax [expr {$y + 360}]
    paint_box metal2 [expr {$ax - 32}] [expr {$y + 360}] [expr {$ax + 32}] [expr {$y + 480}]
    via2_at $ax [expr {$y + 480}]
    return [list $ax [expr {$y + 480}]]
}

# ------------------------------------------------------------------------------
# Column wiring
# ------------------------------------------------------------------------------

set spine_pitch 200
set spine_first -2700
set spines {vss vdd clk vlock ptail itail iring tm_sel inp inn ta tb}
set block_gap 600
set sampler_shift 1000   ;# upper sampler row, clears the lower row's risers

proc spine_x {net} {
    global spines spine_pitch spine_first
    set index [lsearch $spines $net]
    if {$index < 0} {error "no spine for $net"}
    expr {$spine_first + $index * $spine_pitch}
}

# via2 from a track of a placed block onto a spine; returns its height
proc tap_spine {block ox oy net spine} {
    global block_tracks column_x
    set x [expr {$column_x + [spine_x $spine]}]
    set ys {}
    foreach track [dict get [dict get $block_tracks $block] $net] {
        lassign $track ty x0 x1
        if {$x < $ox + $x0 || $x > $ox + $x1} {error "$block $net track misses spine $spine"}
        via2_at $x [expr {$oy + $ty}]
        lappend ys [expr {$oy + $ty}]
    }
    return $ys
}

# Loads of one sampler row: kit inverters on each qb, the q pins, and the
# rails onto the spines. Returns the rails' spine taps.
proc loads {x block oy samplers prefix} {
    global block_box block_tracks block_gap inv_width tap_width
    set tracks [dict get $block_tracks $block]
    lassign [dict get $block_box $block] bx0 by0 bx1 by1
    set row_y [expr {$oy + $by1 + $block_gap + 48}]
    foreach k $samplers {
        lassign [lindex [lsort -integer -index 0 [dict get $tracks qb.$k]] end] qy qx0 qx1
        set gx [expr {$x + $qx0 - 81}]
        if {$gx + $tap_width + 3 * $inv_width > $x + $qx1} {error "qb.$k track too short for its loads"}
        box values 0 0 0 0
        getcell sky130_fd_sc_hd__tapvpwrvgnd_1 child 0 0 parent $gx $row_y
        foreach i {0 1 2} {
            lassign [inverter_at [expr {$gx + $tap_width + $i * $inv_width}] $row_y] ax ay
            set qyy [expr {$oy + $qy}]
            via2_at $ax $qyy
            paint_box metal3 [expr {$ax - 33}] [expr {$qyy - 33}] [expr {$ax + 33}] [expr {$ay + 33}]
        }

        # sampler output pin on its q track
        lassign [lindex [lsort -integer -index 0 [dict get $tracks q.$k]] end] qy qx0 qx1
        set px [expr {$x + $qx0 + 100}]
        set py [expr {$oy + $qy}]
        via2_at $px $py
        paint_box metal3 [expr {$px - 50}] [expr {$py - 50}] [expr {$px + 50}] [expr {$py + 50}]
        box values [expr {$px - 50}] [expr {$py - 50}] [expr {$px + 50}] [expr {$py + 50}]
        label $prefix$k c metal3
    }

    set rail_x0 [expr {$::column_x + [spine_x vss] - 100}]
    set rail_x1 [expr {$x + $bx1}]
    paint_box metal1 $rail_x0 [expr {$row_y - 48}] $rail_x1 [expr {$row_y + 48}]
    paint_box metal1 $rail_x0 [expr {$row_y + 496}] $rail_x1 [expr {$row_y + 592}]
    set taps [dict create]
    foreach {net ry} [list vss $row_y vdd [expr {$row_y + 544}]] {
        set sx [expr {$::column_x + [spine_x $net]}]
        via1_at [expr {$sx + 100}] $ry
        paint_box metal2 $sx [expr {$ry - 26}] [expr {$sx + 100}] [expr {$ry + 26}]
        via2_at $sx $ry
        dict lappend taps $net $ry
    }
    return [list $taps [expr {$row_y + 592}]]
}

# One path: V-to-I, divider, ring, two sampler rows each with its loads,
# bottom up. map gives the V-to-I's tester and input nets; the sample pins
# are prefix0..3.
proc column {x vtoi_map prefix} {
    global block_box block_tracks block_gap column_x spines sampler_shift
    set column_x $x
    set reach [dict create]

    # blocks stacked with their left edges aligned; the upper sampler row
    # sits a little right so that its risers pass clear of the lower row's
    set y 0
    set placed {}
    foreach {block shift} [list vtoi 0 divider 0 ring 0 saff_low 0 saff_high $sampler_shift] {
        lassign [dict get $block_box $block] bx0 by0 bx1 by1
        set oy [expr {$y - $by0}]
        box values 0 0 0 0
        getcell $block child 0 0 parent [expr {$x + $shift}] $oy
        identify x${prefix}_$block
        dict set placed $block [list [expr {$x + $shift}] $oy]
        set y [expr {$oy + $by1 + $block_gap}]
        if {[string match saff_* $block]} {
            set samplers [expr {$block eq "saff_low" ? {0 1} : {2 3}}]
            lassign [loads [expr {$x + $shift}] $block $oy $samplers $prefix] taps top
            dict for {net ys} $taps {dict lappend reach $net {*}$ys}
            set y [expr {$top + $block_gap}]
        }
    }

    # block nets onto spines
    set links [list \
        vtoi      [concat {vdd vdd vss vss ptail ptail iout itail} $vtoi_map] \
        divider   {iin itail iring iring idump vss vlock vlock vdd vdd vss vss} \
        ring      {vring iring vss vss} \
        saff_low  {vdd vdd vss vss clk clk} \
        saff_high {vdd vdd vss vss clk clk}]
    foreach {block pairs} $links {
        lassign [dict get $placed $block] bx by
        foreach {net spine} $pairs {
            foreach y [tap_spine $block $bx $by $net $spine] {
                dict lappend reach $spine $y
            }
        }
    }

    # Ring nodes to sampler inputs. Risers to the lower row run on up to the
    # upper row's inputs, so every riser has the same length and crosses the
    # same tracks.
    lassign [dict get $placed ring] rx0 ring_y
    set ring_tracks [dict get $block_tracks ring]
    set lowest 1e9
    foreach node {p0 n0 p1 n1 p2 n2 p3 n3} {
        set ty [lindex [lsort -integer -index 0 [dict get $ring_tracks $node]] end 0]
        if {$ty < $lowest} {set lowest $ty}
    }
    set lowest [expr {$ring_y + $lowest}]
    lassign [dict get $placed saff_high] hx hy
    set highest -1e9
    foreach input {inp.2 inn.2 inp.3 inn.3} {
        set ty [lindex [dict get [dict get $block_tracks saff_high] $input] 0 0]
        if {$hy + $ty > $highest} {set highest [expr {$hy + $ty}]}
    }
    set risers {
        p0 inp.0  n0 inn.0
        p1 inp.1  n1 inn.1
        p2 inp.2  n2 inn.2
        p3 inp.3  n3 inn.3
    }
    set probes [dict create]
    foreach {node input} $risers {
        set block [expr {[lindex [split $input .] 1] < 2 ? "saff_low" : "saff_high"}]
        lassign [dict get $placed $block] bx by
        lassign [lindex [dict get [dict get $block_tracks $block] $input] 0] sy sx0 sx1
        set rx [expr {$bx + ($sx0 + $sx1) / 2}]
        set top [expr {$by + $sy}]
        set ry [expr {$ring_y + [lindex [lsort -integer -index 0 [dict get $ring_tracks $node]] end 0]}]
        via2_at $rx $ry
        via2_at $rx $top
        paint_box metal3 [expr {$rx - 33}] [expr {$lowest - 33}] [expr {$rx + 33}] [expr {$highest + 33}]
        dict set probes $node [list $rx $ry]
    }

    # spines from the bars below the column to their highest tap
    set column_bottom [expr {-[llength $spines] * 200 - 400}]
    dict for {net ys} $reach {
        set sx [expr {$x + [spine_x $net]}]
        set ys [lsort -integer $ys]
        paint_box metal3 [expr {$sx - 33}] [expr {$column_bottom - 38}] [expr {$sx + 33}] [expr {[lindex $ys end] + 33}]
    }
    return $probes
}

# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------

proc vco_core {} {
    global block_box spines

    global column_margin sampler_shift block_tracks
    vtoi_block vtoi
    divider_block divider
    saff_block saff_low {0 1} $column_margin
    saff_block saff_high {2 3} [expr {$column_margin + $sampler_shift}]
    set reach 0
    foreach {block shift} [list saff_low 0 saff_high $sampler_shift] {
        foreach input {inp inn} {
            dict for {net list} [dict get $block_tracks $block] {
                if {[base_name $net] ne $input} continue
                foreach track $list {
                    set reach [expr {max($reach, [lindex $track 2] + $shift + 200)}]
                }
            }
        }
    }
    ring_block ring $reach

    cellname create vco_core
    load vco_core
    box values 0 0 0 0

    # main and replica side by side, same orientation
    set main_map    {inp inp inn inn ta ta tb tb tm_sel tm_sel}
    set replica_map {inp vdd inn vss ta vdd tb vss tm_sel vss}
    lassign [dict get $block_box ring] bx0 by0 bx1 by1
    set pitch [expr {$bx1 - $bx0 + 2000}]
    set main_probes    [column 0 $main_map s]
    set replica_probes [column $pitch $replica_map r]

    # shared nets cross between the columns on met4 bars below both
    set index 0
    foreach net {vss vdd clk vlock ptail} {
        set y [expr {-$index * 200 - 300}]
        set x0 [spine_x $net]
        set x1 [expr {$pitch + [spine_x $net]}]
        set column_bottom [expr {-[llength $spines] * 200 - 400}]
        foreach sx [list $x0 $x1] {
            paint_box metal3 [expr {$sx - 33}] [expr {$column_bottom - 38}] [expr {$sx + 33}] 0
            via3_at $sx $y
        }
        paint_box metal4 [expr {$x0 - 37}] [expr {$y - 37}] [expr {$x1 + 37}] [expr {$y + 37}]
        box values [expr {$x0 - 37}] [expr {$y - 37}] [expr {$x0 + 37}] [expr {$y + 37}]
        label $net c metal4
        incr index
    }

    # main-only pins at the foot of their spines
    set column_bottom [expr {-[llength $spines] * 200 - 400}]
    foreach net {tm_sel inp inn ta tb} {
        set sx [spine_x $net]
        box values [expr {$sx - 33}] [expr {$column_bottom - 38}] [expr {$sx + 33}] [expr {$column_bottom + 38}]
        label $net c metal3
    }

    port makeall

    # Stage 0 of each ring is labelled, not made a port, so that a bench can
    # probe it on an extraction that does not match.
    foreach {probes prefix} [list $main_probes m $replica_probes r] {
        foreach node {p0 n0} {
            lassign [dict get $probes $node] px py
            box values [expr {$px - 33}] [expr {$py - 33}] [expr {$px + 33}] [expr {$py + 33}]
            label $prefix$node c metal3
        }
    }
    save vco_core
    gds write vco_core.gds
}

addpath $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
file delete -force vco_core.gds
if {[catch vco_core message]} {
    puts stderr "vco_core.tcl: $message"
    file delete -force vco_core.gds
}
quit -noprompt
