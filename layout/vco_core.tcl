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
set link_gap       200    ;# device to a jumper between groups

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

# via2 and via3 stacked, on a met3 pad long enough for the area rule
proc via23_at {x y} {
    via2_at $x $y
    via3_at $x $y
    paint_box metal3 [expr {$x - 33}] [expr {$y - 80}] [expr {$x + 33}] [expr {$y + 80}]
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
            # one finger: drain left, source right; two: drain in the middle
            set contacts [lsort -integer -index 0 [dict get $rects $diff]]
            set points [lmap contact $contacts {list [center_x $contact] [lindex $contact 3] up}]
            if {[llength $points] == 3} {
                dict set terminals d [list [lindex $points 1]]
                dict set terminals s [list [lindex $points 0] [lindex $points 2]]
            } else {
                dict set terminals d [list [lindex $points 0]]
                dict set terminals s [list [lindex $points end]]
            }
            set gate [lindex [dict get $rects polycont] 0]
            dict set terminals g [list [list [center_x $gate] [expr {[lindex $gate 1] - 6}] down]]
            set rail [lindex [lsort -integer -index 0 [dict get $rects metal1]] 0]
            dict set terminals b [list [list [center_x $rail] [lindex $rail 3] up]]
        }
        *res_high_po* {
            set ends [lsort -integer -index 1 [dict get $rects xpolycontact]]
            set low  [lindex $ends 0]
            set high [lindex $ends end]
            dict set terminals p [list [list [center_x $high] [lindex $high 3] up]]
            dict set terminals m [list [list [center_x $low]  [lindex $low 1]  down]]
            set rail [lindex [lsort -integer -index 0 [dict get $rects metal1]] 0]
            dict set terminals b [list [list [center_x $rail] [lindex $rail 3] up]]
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
#   split      each channel's track spans only that channel's straps
#   cover      more extent for a track: net or channel,net to a list of
#              instances (their x span) or x positions
#   links      group index to nets jumped right after that group, for a
#              net whose two channels are met in different groups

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
    global strap_width track_width track_pitch device_gap channel_gap jumper_pitch link_gap
    global block_tracks block_box block_devices

    set margin 0
    set width 0
    set pitch $track_pitch
    set full {}
    set spined ""
    set cover {}
    set split 0
    set links {}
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
    set group_index 0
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
            dict set block_devices $block $instance [list $x [expr {$x + $bx1 - $bx0}]]
            if {$by1 - $by0 > $row_top} {set row_top [expr {$by1 - $by0}]}
            dict for {terminal net} $pins {
                foreach point [dict get $terminals $terminal] {
                    lassign $point tx ty direction
                    lappend straps [list $net [expr {$ox + $tx}] [expr {$oy + $ty}] $direction]
                    if {$direction eq "up"} {lappend group_up $net} else {lappend group_down $net}
                }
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
        if {[dict exists $links $group_index]} {
            foreach net [dict get $links $group_index] {
                set x [expr {$x + $link_gap}]
                lappend jumpers [list $net $x]
                set x [expr {$x + $link_gap}]
            }
            set previous ""
        }
        incr group_index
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
    set reach [dict create]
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
        dict lappend reach $direction,$net $sx
    }
    foreach jumper $jumpers {
        lassign $jumper net jx
        set ylow  [lindex [dict get $heights down,[base_name $net]] 0]
        set yhigh [lindex [dict get $heights up,[base_name $net]] 0]
        paint_box metal1 [expr {$jx - $half}] [expr {$ylow - 32}] [expr {$jx + $half}] [expr {$yhigh + 32}]
        via1_at $jx $ylow
        via1_at $jx $yhigh
        dict lappend extent $net $jx
        dict lappend reach up,$net $jx
        dict lappend reach down,$net $jx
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
                set xs [expr {$split && [dict exists $reach $channel,$net] ?
                              [dict get $reach $channel,$net] : [dict get $extent $net]}]
                foreach entry [list $net $channel,$net] {
                    if {![dict exists $cover $entry]} continue
                    foreach item [dict get $cover $entry] {
                        if {[string is integer -strict $item]} {
                            lappend xs $item
                        } else {
                            lappend xs {*}[dict get $block_devices $block $item]
                        }
                    }
                }
                set xs [lsort -integer $xs]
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

set column_margin 3000   ;# fifteen spines at 1 um plus clearance
set tg {topc 0 botc 1 viagl 100}

# row-end dummy, every terminal on vss
proc dummy {instance type params} {
    list $instance $type $params {d vss g vss s vss b vss}
}

# ------------------------------------------------------------------------------
# Ring slices
# ------------------------------------------------------------------------------
#
# A slice is one ring stage and the sampler that reads it, in one row. The
# sampler's input pair sits in the middle of the stage, between the latch
# devices that share its gates, so each node's gate track spans three
# devices. The stage takes i.p and i.n and drives op and on. Stages are
# joined by risers between slices, and every slice is the same cell.

set drive_p [concat {w 6 l 0.35} $tg]
set drive_n [concat {w 6 l 0.15} $tg]   ;# each of two in parallel, half the row height
set latch_p [concat {w 1.5 l 0.35} $tg]
set latch_n [concat {w 3 l 0.3} $tg]

proc slice_block {block} {
    global tg column_margin drive_p drive_n latch_p latch_n
    set p    sky130_fd_pr__pfet_01v8
    set n    sky130_fd_pr__nfet_01v8
    set plvt sky130_fd_pr__pfet_01v8_lvt
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set pair [concat {w 1 l 0.35} $tg]

    # stage mirrored about the input pair, a dummy at each end; op is
    # jumped left of the pair and on right of it
    set left [list \
        [dummy xsl $nlvt $drive_n] \
        [list xpp  $plvt $drive_p {d op g i.p s vring b vring}] \
        [list xnpa $nlvt $drive_n {d op g i.p s vss b vss}] \
        [list xnpb $nlvt $drive_n {d op g i.p s vss b vss}] \
        [list xpcp $plvt $latch_p {d op g on s vring b vring}] \
        [list xncp $nlvt $latch_n {d op g on s vss b vss}] \
    ]
    set middle [list \
        [list xib $plvt $pair {d xb g on s tail b tail}] \
        [list xia $plvt $pair {d xa g op s tail b tail}] \
    ]
    set right [list \
        [list xncn $nlvt $latch_n {d on g op s vss b vss}] \
        [list xpcn $plvt $latch_p {d on g op s vring b vring}] \
        [list xnnb $nlvt $drive_n {d on g i.n s vss b vss}] \
        [list xnna $nlvt $drive_n {d on g i.n s vss b vss}] \
        [list xpn  $plvt $drive_p {d on g i.n s vring b vring}] \
        [dummy xsr $nlvt $drive_n] \
    ]

    # rest of the sampler
    set sampler {}
    foreach item {
        {xtl  p    {w 4 l 0.15}    {d tail g clkb s vdd b vdd}}
        {xpa  p    {w 1 l 0.15}    {d sa g sb s xa b vdd}}
        {xpb  p    {w 1 l 0.15}    {d sb g sa s xb b vdd}}
        {xna  n    {w 0.5 l 0.15}  {d sa g sb s vss b vss}}
        {xnb  n    {w 0.5 l 0.15}  {d sb g sa s vss b vss}}
        {xrxa n    {w 0.42 l 0.15} {d xa g clkb s vss b vss}}
        {xrxb n    {w 0.42 l 0.15} {d xb g clkb s vss b vss}}
        {xrsa n    {w 0.42 l 0.15} {d sa g clkb s vss b vss}}
        {xrsb n    {w 0.42 l 0.15} {d sb g clkb s vss b vss}}
        {xcn  n    {w 1 l 0.15}    {d clkb g clk s vss b vss}}
        {xcp  p    {w 2 l 0.15}    {d clkb g clk s vdd b vdd}}
        {xq1p p    {w 2 l 0.15}    {d q1 g sa s vdd b vdd}}
        {xq2p p    {w 2 l 0.15}    {d q g qb s q1 b vdd}}
        {xq1n n    {w 0.5 l 0.15}  {d q g sa s vss b vss}}
        {xq2n n    {w 0.5 l 0.15}  {d q g qb s vss b vss}}
        {xb2n n    {w 0.5 l 0.15}  {d qb g q s vss b vss}}
        {xb1n n    {w 0.5 l 0.15}  {d qb g sb s vss b vss}}
        {xb2p p    {w 2 l 0.15}    {d qb g q s qb1 b vdd}}
        {xb1p p    {w 2 l 0.15}    {d qb1 g sb s vdd b vdd}}
    } {
        lassign $item instance kind size pins
        lappend sampler [list $instance [set $kind] [concat $size $tg] $pins]
    }
    lappend sampler [dummy xdr $n [concat {w 0.5 l 0.15} $tg]]

    # Node tracks sit between vring and vss, and the sampler's own nets run
    # beyond them in mirrored pairs about clkb, so that the clock edges kick
    # both sides of the sampler alike. Each node's upper track spans the
    # whole stage, so that a riser can leave from either end: the halves
    # cross into stage 0.
    set up   {vring op vss on vring vdd xa sa clkb sb xb vdd tail q1 qb1 q qb}
    set down {i vss op vss on vss sa clkb sb vss clk q qb}
    set cover {
        up,op {xsl xsr}  up,on {xsl xsr}
        i.p   {xsl xnpb}  i.n   {xnnb xsr}
    }
    row_block $block [list $left $middle $right $sampler] [list up $up down $down \
        split 1 cover $cover links {0 op 1 on} margin $column_margin full {vss vdd clk vring}]
    slice_caps $block
}

# Node capacitors side by side over the input pair, clear of the risers at
# the stage's ends. The top plate rises on met4 to its node's upper track,
# the bottom plate on the generator's own met4 strip to vss.
proc slice_caps {block} {
    global block_tracks block_devices block_box
    set name mim_3x3
    cellname create $name
    load $name
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 3 l 3}]
    save $name
    set rects [read_rects $name]
    lassign [bounds [dict create m [dict get $rects mimcapcontact]]] cx0 cy0 cx1 cy1
    lassign [bounds [dict create m [dict get $rects metal3]]] px0 py0 px1 py1
    set strip [bounds [dict create m [lmap r [dict get $rects metal4] {
        if {[lindex $r 0] < $cx1 + 100} continue
        set r
    }]]]

    load $block
    set tracks  [dict get $block_tracks $block]
    set devices [dict get $block_devices $block]
    set vss_y   [lindex [lsort -integer -index 0 [dict get $tracks vss]] end 0]
    set row_top [expr {[lindex [lsort -integer -index 0 [dict get $tracks vring]] 0 0] - 230}]
    set middle  [lindex [dict get $devices xia] 0]
    set gap     300
    foreach node {op on} side {-1 1} {
        lassign [lindex [lsort -integer -index 0 [dict get $tracks $node]] end] node_y nx0 nx1
        set cx [expr {$side < 0 ? $middle - $gap / 2 - $px1 : $middle + $gap / 2 - $px0}]
        set cy [expr {$row_top - 400 - $py1}]
        box values 0 0 0 0
        getcell $name child 0 0 parent $cx $cy
        identify xc$node

        # top plate up to the node track
        set tx [expr {$cx + ($cx0 + $cx1) / 2}]
        set ty [expr {$cy + ($cy0 + $cy1) / 2}]
        if {$tx < $nx0 + 100 || $tx > $nx1 - 100} {error "$block: $node track misses its capacitor"}
        paint_box metal4 [expr {$tx - 40}] $ty [expr {$tx + 40}] $node_y
        via23_at $tx $node_y

        # bottom plate up to vss
        set bx [expr {$cx + ([lindex $strip 0] + [lindex $strip 2]) / 2}]
        paint_box metal4 [expr {$bx - 40}] [expr {$cy + [lindex $strip 1]}] [expr {$bx + 40}] $vss_y
        via23_at $bx $vss_y
    }
    save $block
}

# ------------------------------------------------------------------------------
# Phase comparator
# ------------------------------------------------------------------------------
#
# The continuous-time comparator on ring phase 0, its tail from cbias, and
# one device of the cbias mirror: the diode on the replica side, the pfet off
# ptail on the main side. Its inputs cp and cn reach up to stage 0's nodes.

proc compare_block {block bias reach} {
    global tg column_margin
    set p    sky130_fd_pr__pfet_01v8
    set n    sky130_fd_pr__nfet_01v8
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    if {$bias eq "pfet"} {
        set mirror [list xmir $p [concat {w 8 l 0.5} $tg] {d cbias g ptail s vdd b vdd}]
    } else {
        set mirror [list xmir $n [concat {w 2 l 1} $tg] {d cbias g cbias s vss b vss}]
    }
    set devices [list \
        [dummy xdl $n [concat {w 0.5 l 0.15} $tg]] \
        [list xcm $p    [concat {w 2 l 0.5} $tg]  {d cm g cm s vdd b vdd}] \
        [list xinp $nlvt [concat {w 1 l 0.35} $tg] {d cm g cp s ct b vss}] \
        [list xct $n    [concat {w 4 l 1} $tg]    {d ct g cbias s vss b vss}] \
        [list xinn $nlvt [concat {w 1 l 0.35} $tg] {d co g cn s ct b vss}] \
        [list xco $p    [concat {w 2 l 0.5} $tg]  {d co g cm s vdd b vdd}] \
        $mirror \
        [dummy xdr $n [concat {w 0.5 l 0.15} $tg]] \
    ]
    lassign $reach xp xn xo
    row_block $block [list $devices] [list margin $column_margin split 1 \
        up {co ct cm cbias vdd vss} down {cm vss cp vss cn vss cbias ptail} \
        cover [list cp [list $xp $xn] cn [list $xp $xn] co [list $xo]] \
        full {vdd vss cbias ptail}]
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
        [list xfl  $n [concat {w 1 l 15} $tg]   {d vd g vdd s vss b vss}] \
        [list xmr  sky130_fd_pr__pfet_01v8_lvt [concat {w 120 l 1} $tg] {d iring g vc s iin b iin}] \
        [list xmd  sky130_fd_pr__pfet_01v8_lvt [concat {w 120 l 1} $tg] {d idump g vd s iin b iin}] \
        [dummy xdr $n [concat {w 0.5 l 0.15} $tg]] \
    ]
    row_block $block [list $devices] [list margin $column_margin \
        full {iin iring idump vlock vc vd vdd vss}]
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
# with a tap cell for the well and substrate. Rails are painted over the
# whole row, from the spines to the block's right end.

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

# Output Y of an inverter at (x, y) on a met1 pad; returns the pad's box
proc inverter_output {x y} {
    paint_box viali  [expr {$x + 164}] [expr {$y + 289}] [expr {$x + 198}] [expr {$y + 323}]
    paint_box metal1 [expr {$x + 158}] [expr {$y + 277}] [expr {$x + 204}] [expr {$y + 357}]
    list [expr {$x + 158}] [expr {$y + 277}] [expr {$x + 204}] [expr {$y + 357}]
}

# ------------------------------------------------------------------------------
# Column wiring
# ------------------------------------------------------------------------------

set spine_pitch 200
set spine_first -3300
set spines {vss vdd clk vlock ptail itail iring tm_sel inp inn ta tb cbias gate shift}
set block_gap 600
set riser_pitch 400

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

# Highest track of a net in a placed block, {y x0 x1} in the parent
proc track_of {block ox oy net {which end}} {
    global block_tracks
    set track [lindex [lsort -integer -index 0 [dict get [dict get $block_tracks $block] $net]] $which]
    lassign $track ty x0 x1
    list [expr {$oy + $ty}] [expr {$ox + $x0}] [expr {$ox + $x1}]
}

# Row of kit cells over a placed block: a tap at gx, then count inverters
# whose inputs drop to the block's upper track of net. Returns the rails'
# spine taps, the row's top, the inverters' origins and the row's height.
proc inverter_row {block ox oy net gx count} {
    global block_box block_gap inv_width tap_width column_x tap_cell
    lassign [dict get $block_box $block] bx0 by0 bx1 by1
    set row_y [expr {$oy + $by1 + $block_gap + 48}]
    lassign [track_of $block $ox $oy $net] ty tx0 tx1
    box values 0 0 0 0
    getcell $tap_cell child 0 0 parent $gx $row_y
    set origins {}
    for {set i 0} {$i < $count} {incr i} {
        set ix [expr {$gx + $tap_width + $i * $inv_width}]
        lassign [inverter_at $ix $row_y] ax ay
        if {$ax < $tx0 || $ax > $tx1} {error "$block $net track misses its load at $ax"}
        via2_at $ax $ty
        paint_box metal3 [expr {$ax - 33}] [expr {$ty - 33}] [expr {$ax + 33}] [expr {$ay + 33}]
        lappend origins $ix
    }

    set rail_x0 [expr {$column_x + [spine_x vss] - 100}]
    set rail_x1 [expr {$ox + $bx1}]
    paint_box metal1 $rail_x0 [expr {$row_y - 48}] $rail_x1 [expr {$row_y + 48}]
    paint_box metal1 $rail_x0 [expr {$row_y + 496}] $rail_x1 [expr {$row_y + 592}]
    set taps [dict create]
    foreach {net ry} [list vss $row_y vdd [expr {$row_y + 544}]] {
        set sx [expr {$column_x + [spine_x $net]}]
        via1_at [expr {$sx + 100}] $ry
        paint_box metal2 $sx [expr {$ry - 26}] [expr {$sx + 100}] [expr {$ry + 26}]
        via2_at $sx $ry
        dict lappend taps $net $ry
    }
    list $taps [expr {$row_y + 592}] $origins $row_y
}

# x of the risers in a slice: one for each stage's p node over the stage's
# left end, and the n nodes mirrored over its right end
proc riser_x {side stage} {
    global block_devices riser_pitch
    set devices [dict get $block_devices slice]
    if {$side eq "p"} {
        set base [expr {[lindex [dict get $devices xsl] 0] + 150}]
        return [expr {$base + $stage * $riser_pitch}]
    }
    set base [expr {[lindex [dict get $devices xsr] 1] - 150}]
    return [expr {$base - $stage * $riser_pitch}]
}

# x of the comparator's taps on stage 0, mirrored about the stage's middle
proc compare_x {side} {
    global block_devices
    set devices [dict get $block_devices slice]
    set instance [expr {$side eq "p" ? "xncn" : "xncp"}]
    lassign [dict get $devices $instance] x0 x1
    expr {($x0 + $x1) / 2}
}

# Slices bottom up, folded so that no stage is more than two slices from
# the next one
set slice_order {0 1 3 2}

# One path: V-to-I, divider, comparator, then the four slices, bottom up.
# vtoi_map gives the V-to-I's tester and input nets; the sample pins are
# prefix0..3 and the comparator's output is tick (empty for none).
proc column {x vtoi_map prefix compare tick} {
    global block_box block_tracks block_gap column_x spines slice_order
    set column_x $x
    set reach [dict create]
    set placed [dict create]

    set y 0
    foreach block [list vtoi divider $compare] {
        lassign [dict get $block_box $block] bx0 by0 bx1 by1
        set oy [expr {$y - $by0}]
        box values 0 0 0 0
        getcell $block child 0 0 parent $x $oy
        identify x${prefix}_$block
        dict set placed $block [list $x $oy]
        set y [expr {$oy + $by1 + $block_gap}]
    }

    # comparator output inverter, right of the comparator's taps on stage 0
    lassign [dict get $placed $compare] cx cy
    lassign [track_of $compare $cx $cy co] - co_x0 co_x1
    set gx [expr {$co_x1 - 97 - 92 - 100}]
    lassign [inverter_row $compare $cx $cy co $gx 1] taps top origins row_y
    dict for {net ys} $taps {dict lappend reach $net {*}$ys}
    if {$tick ne ""} {
        set pad [inverter_output [lindex $origins 0] $row_y]
        box values {*}$pad
        label $tick c metal1
    } else {
        inverter_output [lindex $origins 0] $row_y
    }
    set y [expr {$top + $block_gap}]

    foreach stage $slice_order {
        lassign [dict get $block_box slice] bx0 by0 bx1 by1
        set oy [expr {$y - $by0}]
        box values 0 0 0 0
        getcell slice child 0 0 parent $x $oy
        identify x${prefix}_stage$stage
        dict set placed $stage [list $x $oy]

        lassign [track_of slice $x $oy qb] - qx0 qx1
        lassign [inverter_row slice $x $oy qb [expr {$qx0 - 81}] 3] taps top
        dict for {net ys} $taps {dict lappend reach $net {*}$ys}
        lassign [track_of slice $x $oy q] qy qx0 qx1
        set px [expr {$qx0 + 100}]
        via2_at $px $qy
        paint_box metal3 [expr {$px - 50}] [expr {$qy - 50}] [expr {$px + 50}] [expr {$qy + 50}]
        box values [expr {$px - 50}] [expr {$qy - 50}] [expr {$px + 50}] [expr {$qy + 50}]
        label $prefix$stage c metal3
        set y [expr {$top + $block_gap}]
    }

    # block nets onto spines
    set links [list \
        vtoi     [concat {vdd vdd vss vss ptail ptail iout itail} $vtoi_map] \
        divider  {iin itail iring iring idump vss vlock vlock vdd vdd vss vss vc gate vd shift} \
        $compare [concat {vdd vdd vss vss cbias cbias} [expr {$compare eq "compare_main" ? {ptail ptail} : {}}]]]
    foreach stage $slice_order {
        lappend links $stage {vdd vdd vss vss clk clk vring iring}
    }
    foreach {block pairs} $links {
        lassign [dict get $placed $block] bx by
        set cell [expr {[string is integer $block] ? "slice" : $block}]
        foreach {net spine} $pairs {
            foreach y [tap_spine $cell $bx $by $net $spine] {
                dict lappend reach $spine $y
            }
        }
    }

    # Ring nodes between slices. Each riser leaves its stage's upper node
    # track and lands on the next stage's input track; the shorter ones run
    # on upward, so every riser has the same length. The halves cross into
    # stage 0 by leaving stage 3 from the other node's track.
    set risers {}
    set longest 0
    foreach stage {0 1 2 3} {
        set next [expr {($stage + 1) % 4}]
        lassign [dict get $placed $stage] sx sy
        lassign [dict get $placed $next]  nx ny
        foreach side {p n} {
            set source $side
            if {$next == 0} {set source [expr {$side eq "p" ? "n" : "p"}]}
            set rx [expr {$x + [riser_x $side $stage]}]
            set from [lindex [track_of slice $sx $sy o$source end] 0]
            set to   [lindex [track_of slice $nx $ny i.$side 0] 0]
            foreach y [list $from $to] {via23_at $rx $y}
            lappend risers [list $rx [expr {min($from, $to)}] [expr {max($from, $to)}]]
            set longest [expr {max($longest, abs($to - $from))}]
            if {$stage == 0} {dict set probes $side [list $rx $from]}
        }
    }
    foreach riser $risers {
        lassign $riser rx y0 y1
        paint_box metal4 [expr {$rx - 37}] [expr {$y0 - 37}] [expr {$rx + 37}] [expr {$y0 + $longest + 37}]
    }

    # stage 0 down to the comparator's inputs
    lassign [dict get $placed 0] sx sy
    foreach side {p n} {
        set rx [expr {$x + [compare_x $side]}]
        set from [lindex [track_of slice $sx $sy o$side 0] 0]
        set to   [lindex [track_of $compare $cx $cy c$side 0] 0]
        via2_at $rx $from
        via2_at $rx $to
        paint_box metal3 [expr {$rx - 33}] [expr {$to - 33}] [expr {$rx + 33}] [expr {$from + 33}]
    }

    return [list $probes $reach]
}

# Spines from the bars below each column up to their highest tap. A net
# with a spine in both columns runs as high in each, so that a spine's
# neighbours are the same on both paths (ptail otherwise rises beside
# itail on the main side only).
proc draw_spines {columns} {
    global spines
    set column_bottom [expr {-[llength $spines] * 200 - 400}]
    set tops [dict create]
    set count [dict create]
    foreach {x reach} $columns {
        dict for {net ys} $reach {
            set top [tcl::mathfunc::max {*}$ys]
            if {[dict exists $tops $net]} {set top [expr {max($top, [dict get $tops $net])}]}
            dict set tops $net $top
            dict incr count $net
        }
    }
    foreach {x reach} $columns {
        dict for {net ys} $reach {
            set top [expr {[dict get $count $net] > 1 ? [dict get $tops $net] : [tcl::mathfunc::max {*}$ys]}]
            set sx [expr {$x + [spine_x $net]}]
            paint_box metal3 [expr {$sx - 33}] [expr {$column_bottom - 38}] [expr {$sx + 33}] [expr {$top + 33}]
        }
    }
}

# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------

proc vco_core {} {
    global block_box spines block_devices

    vtoi_block vtoi
    divider_block divider
    slice_block slice
    set reach [list [compare_x p] [compare_x n] [expr {max([compare_x p], [compare_x n]) + 800}]]
    compare_block compare_main pfet $reach
    compare_block compare_replica nfet $reach

    cellname create vco_core
    load vco_core
    box values 0 0 0 0

    # main and replica side by side, same orientation
    set main_map    {inp inp inn inn ta ta tb tb tm_sel tm_sel}
    set replica_map {inp vdd inn vss ta vdd tb vss tm_sel vss}
    set width 0
    foreach block {vtoi divider slice compare_main compare_replica} {
        lassign [dict get $block_box $block] bx0 by0 bx1 by1
        set width [expr {max($width, $bx1 - $bx0)}]
    }
    set pitch [expr {$width + 2000}]
    lassign [column 0 $main_map s compare_main ""] main_probes main_reach
    lassign [column $pitch $replica_map r compare_replica rtick] replica_probes replica_reach
    draw_spines [list 0 $main_reach $pitch $replica_reach]

    # shared nets cross between the columns on met4 bars below both
    set index 0
    set column_bottom [expr {-[llength $spines] * 200 - 400}]
    foreach net {vss vdd clk vlock ptail cbias} {
        set y [expr {-$index * 200 - 300}]
        set x0 [spine_x $net]
        set x1 [expr {$pitch + [spine_x $net]}]
        foreach sx [list $x0 $x1] {
            paint_box metal3 [expr {$sx - 33}] [expr {$column_bottom - 38}] [expr {$sx + 33}] 0
            via3_at $sx $y
        }
        paint_box metal4 [expr {$x0 - 37}] [expr {$y - 37}] [expr {$x1 + 37}] [expr {$y + 37}]
        box values [expr {$x0 - 37}] [expr {$y - 37}] [expr {$x0 + 37}] [expr {$y + 37}]
        label $net c metal4
        incr index
    }

    # pins at the foot of their spines: the inputs on the main column, the
    # divider's gates on the replica's
    foreach {net column_x pin} [list tm_sel 0 tm_sel inp 0 inp inn 0 inn ta 0 ta tb 0 tb \
                                    gate $pitch rgate shift $pitch rshift] {
        set sx [expr {$column_x + [spine_x $net]}]
        box values [expr {$sx - 33}] [expr {$column_bottom - 38}] [expr {$sx + 33}] [expr {$column_bottom + 38}]
        label $pin c metal3
    }

    port makeall

    # Stage 0 of each ring is labelled, not made a port, so that a bench can
    # probe it on an extraction that does not match.
    foreach {probes prefix} [list $main_probes m $replica_probes r] {
        foreach side {p n} {
            lassign [dict get $probes $side] px py
            box values [expr {$px - 33}] [expr {$py - 33}] [expr {$px + 33}] [expr {$py + 33}]
            label $prefix${side}0 c metal3
        }
    }
    save vco_core
    gds write vco_core.gds
}

addpath $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
file delete -force vco_core.gds
if {[catch vco_core message]} {
    puts stderr "vco_core.tcl: $message"
    puts stderr $::errorInfo
    file delete -force vco_core.gds
}
quit -noprompt
