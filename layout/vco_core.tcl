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
snap internal
drc off

# ------------------------------------------------------------------------------
# Rules and pitches
# ------------------------------------------------------------------------------

set strap_width    46     ;# met1 strap, as the device's own S/D strip
set track_width    60     ;# met2 track
set track_pitch    120
set device_gap     400    ;# between device boxes, clears wells of any potential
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
        *cap_mim* {
            # top plate up in met4, bottom plate up in met3, each to a met1 start
            set plate [bounds [dict create m [dict get $rects metal3]]]
            set contact [bounds [dict create m [dict get $rects mimcapcontact]]]
            set ptop [lindex $plate 3]
            set tx [expr {[lindex $contact 0] + 40}]
            set bx [expr {[lindex $plate 2] - 40}]
            set ya [expr {$ptop + 330}]
            set yb [expr {$ya + 100}]
            set yc [expr {$yb + 100}]
            load $name
            paint_box metal4 [expr {$tx - 40}] [lindex $contact 3] [expr {$tx + 40}] [expr {$ya + 37}]
            via3_at $tx $ya
            paint_box metal3 [expr {$tx - 33}] $ya [expr {$tx + 33}] $yb
            paint_box metal3 [expr {$bx - 40}] $ptop [expr {$bx + 40}] [expr {$yb + 33}]
            foreach cx [list $tx $bx] {
                via2_at $cx $yb
                paint_box metal2 [expr {$cx - 32}] $yb [expr {$cx + 32}] $yc
                via1_at $cx $yc
            }
            save $name
            set rects [read_rects $name]
            dict set terminals t [list $tx [expr {$yc + 32}] up]
            dict set terminals b [list $bx [expr {$yc + 32}] up]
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
# A block is one row of devices between two channels of met2 tracks, one
# track a net. Drains, sources and bodies are strapped in met1 up to the upper
# channel and gates down to the lower one. A net met in both channels is
# joined by a met1 jumper past the right end of the row. Each device is
# {instance type params {terminal net ...}}.

proc row_block {block devices {extra {}}} {
    global strap_width track_width track_pitch device_gap channel_gap jumper_pitch
    global block_tracks block_box

    # draw the device cells first
    set placed {}
    foreach device $devices {
        lassign $device instance type params pins
        lappend placed [list $instance [device_cell $type $params] $pins]
    }

    cellname create $block
    load $block
    box values 0 0 0 0

    # row, bottoms aligned at y = 0
    set x 0
    set row_top 0
    set straps {}
    foreach item $placed {
        lassign $item instance cell pins
        lassign $cell name bbox terminals
        lassign $bbox bx0 by0 bx1 by1
        set ox [expr {$x - $bx0}]
        set oy [expr {-$by0}]
        box values 0 0 0 0
        getcell $name child 0 0 parent $ox $oy
        identify $instance
        if {$by1 - $by0 > $row_top} {set row_top [expr {$by1 - $by0}]}
        dict for {terminal net} $pins {
            lassign [dict get $terminals $terminal] tx ty direction
            lappend straps [list $net [expr {$ox + $tx}] [expr {$oy + $ty}] $direction]
        }
        set x [expr {$x + ($bx1 - $bx0) + $device_gap}]
    }
    set row_right [expr {$x - $device_gap}]

    # nets of each channel
    set upper {}
    set lower {}
    foreach strap $straps {
        lassign $strap net sx sy direction
        if {$direction eq "up"} {
            if {$net ni $upper} {lappend upper $net}
        } else {
            if {$net ni $lower} {lappend lower $net}
        }
    }
    set upper [lsort $upper]
    set lower [lsort $lower]
    set both {}
    foreach net $upper {if {$net in $lower} {lappend both $net}}

    # track heights
    set tracks [dict create]
    set y [expr {$row_top + $channel_gap + $track_width / 2}]
    foreach net $upper {
        dict set tracks up,$net $y
        set y [expr {$y + $track_pitch}]
    }
    set top [expr {$y - $track_pitch + $track_width / 2}]
    set y [expr {-$channel_gap - $track_width / 2}]
    foreach net $lower {
        dict set tracks down,$net $y
        set y [expr {$y - $track_pitch}]
    }
    set bottom [expr {$y + $track_pitch - $track_width / 2}]

    # straps and their vias
    set half [expr {$strap_width / 2}]
    foreach strap $straps {
        lassign $strap net sx sy direction
        set ty [dict get $tracks $direction,$net]
        if {$direction eq "up"} {
            paint_box metal1 [expr {$sx - $half}] $sy [expr {$sx + $half}] [expr {$ty + 32}]
        } else {
            paint_box metal1 [expr {$sx - $half}] [expr {$ty - 32}] [expr {$sx + $half}] $sy
        }
        via1_at $sx $ty
    }

    # jumpers between the channels
    set jx [expr {$row_right + $device_gap}]
    foreach net $both {
        set ylow  [dict get $tracks down,$net]
        set yhigh [dict get $tracks up,$net]
        paint_box metal1 [expr {$jx - $half}] [expr {$ylow - 32}] [expr {$jx + $half}] [expr {$yhigh + 32}]
        via1_at $jx $ylow
        via1_at $jx $yhigh
        set jx [expr {$jx + $jumper_pitch}]
    }
    set right [expr {$jx + $device_gap}]
    set left  [expr {-$device_gap}]

    # tracks across the whole block
    set hw [expr {$track_width / 2}]
    dict for {key ty} $tracks {
        paint_box metal2 $left [expr {$ty - $hw}] $right [expr {$ty + $hw}]
        box values $left [expr {$ty - $hw}] [expr {$left + $track_width}] [expr {$ty + $hw}]
        set net [lindex [split $key ,] 1]
        label $net c metal2
    }

    dict set block_tracks $block $tracks
    dict set block_box $block [list $left $bottom $right $top]
    save $block
}

# ------------------------------------------------------------------------------
# Ring
# ------------------------------------------------------------------------------

proc ring_block {block} {
    set plvt sky130_fd_pr__pfet_01v8_lvt
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set mim  sky130_fd_pr__cap_mim_m3_1
    set drive_p {w 12 l 0.35 topc 0 botc 1 viagl 100}
    set drive_n {w 6 l 0.15 topc 0 botc 1 viagl 100}
    set latch_p {w 3 l 0.35 topc 0 botc 1 viagl 100}
    set latch_n {w 1.5 l 0.3 topc 0 botc 1 viagl 100}
    set cap     {w 4 l 4}

    # stage k takes p(k-1), n(k-1); stage 0 crosses over from stage 3
    set devices {}
    foreach k {0 1 2 3} {
        if {$k == 0} {
            set inp n3; set inn p3
        } else {
            set inp p[expr {$k - 1}]; set inn n[expr {$k - 1}]
        }
        lappend devices \
            [list xcp$k  $mim  $cap     [list t p$k b vss]] \
            [list xpp$k  $plvt $drive_p [list d p$k g $inp s vring b vring]] \
            [list xnp$k  $nlvt $drive_n [list d p$k g $inp s vss b vss]] \
            [list xpc${k}p $plvt $latch_p [list d p$k g n$k s vring b vring]] \
            [list xnc${k}p $nlvt $latch_n [list d p$k g n$k s vss b vss]] \
            [list xnc${k}n $nlvt $latch_n [list d n$k g p$k s vss b vss]] \
            [list xpc${k}n $plvt $latch_p [list d n$k g p$k s vring b vring]] \
            [list xnn$k  $nlvt $drive_n [list d n$k g $inn s vss b vss]] \
            [list xpn$k  $plvt $drive_p [list d n$k g $inn s vring b vring]] \
            [list xcn$k  $mim  $cap     [list t n$k b vss]]
    }
    row_block $block $devices
}

# ------------------------------------------------------------------------------
# Sampler
# ------------------------------------------------------------------------------

proc saff_block {block} {
    set p    sky130_fd_pr__pfet_01v8
    set n    sky130_fd_pr__nfet_01v8
    set plvt sky130_fd_pr__pfet_01v8_lvt
    set common {topc 0 botc 1 viagl 100}

    # clock, tail, then side a and side b mirrored about the middle
    set devices [list \
        [list xcp  $p    [concat {w 2 l 0.15}    $common] {d clkb g clk s vdd b vdd}] \
        [list xcn  $n    [concat {w 1 l 0.15}    $common] {d clkb g clk s vss b vss}] \
        [list xtl  $p    [concat {w 4 l 0.15}    $common] {d tail g clkb s vdd b vdd}] \
        [list xq1p $p    [concat {w 2 l 0.15}    $common] {d q1 g sa s vdd b vdd}] \
        [list xq2p $p    [concat {w 2 l 0.15}    $common] {d q g qb s q1 b vdd}] \
        [list xq1n $n    [concat {w 0.5 l 0.15}  $common] {d q g sa s vss b vss}] \
        [list xq2n $n    [concat {w 0.5 l 0.15}  $common] {d q g qb s vss b vss}] \
        [list xrsa $n    [concat {w 0.42 l 0.15} $common] {d sa g clkb s vss b vss}] \
        [list xrxa $n    [concat {w 0.42 l 0.15} $common] {d xa g clkb s vss b vss}] \
        [list xna  $n    [concat {w 0.5 l 0.15}  $common] {d sa g sb s vss b vss}] \
        [list xpa  $p    [concat {w 1 l 0.15}    $common] {d sa g sb s xa b vdd}] \
        [list xia  $plvt [concat {w 1 l 0.35}    $common] {d xa g inp s tail b tail}] \
        [list xib  $plvt [concat {w 1 l 0.35}    $common] {d xb g inn s tail b tail}] \
        [list xpb  $p    [concat {w 1 l 0.15}    $common] {d sb g sa s xb b vdd}] \
        [list xnb  $n    [concat {w 0.5 l 0.15}  $common] {d sb g sa s vss b vss}] \
        [list xrxb $n    [concat {w 0.42 l 0.15} $common] {d xb g clkb s vss b vss}] \
        [list xrsb $n    [concat {w 0.42 l 0.15} $common] {d sb g clkb s vss b vss}] \
        [list xb2n $n    [concat {w 0.5 l 0.15}  $common] {d qb g q s vss b vss}] \
        [list xb1n $n    [concat {w 0.5 l 0.15}  $common] {d qb g sb s vss b vss}] \
        [list xb2p $p    [concat {w 2 l 0.15}    $common] {d qb g q s qb1 b vdd}] \
        [list xb1p $p    [concat {w 2 l 0.15}    $common] {d qb1 g sb s vdd b vdd}] \
    ]
    row_block $block $devices
}

# ------------------------------------------------------------------------------
# Divider
# ------------------------------------------------------------------------------

proc divider_block {block} {
    set common {topc 0 botc 1 viagl 100}
    set res sky130_fd_pr__res_high_po
    set devices [list \
        [list xrt  $res {w 0.35 l 30.26 nx 11 snake 1 viagl 100} {p vdd m vc b vss}] \
        [list xrb  $res {w 0.35 l 23.3 nx 3 snake 1 viagl 100} {p vc m vss b vss}] \
        [list xfol sky130_fd_pr__nfet_01v8_lvt [concat {w 4 l 0.5} $common]  {d vdd g vlock s vd b vss}] \
        [list xfl  sky130_fd_pr__nfet_01v8     [concat {w 0.5 l 15} $common] {d vd g vdd s vss b vss}] \
        [list xmr  sky130_fd_pr__pfet_01v8_lvt [concat {w 120 l 1} $common]  {d iring g vc s iin b iin}] \
        [list xmd  sky130_fd_pr__pfet_01v8_lvt [concat {w 120 l 1} $common]  {d idump g vd s iin b iin}] \
    ]
    row_block $block $devices
}

# ------------------------------------------------------------------------------
# V-to-I
# ------------------------------------------------------------------------------

proc vtoi_block {block} {
    set p    sky130_fd_pr__pfet_01v8
    set n    sky130_fd_pr__nfet_01v8
    set plvt sky130_fd_pr__pfet_01v8_lvt
    set res  sky130_fd_pr__res_high_po
    set common {topc 0 botc 1 viagl 100}
    set devices [list \
        [list xsp   $p    [concat {w 1 l 0.15}  $common] {d tm_selb g tm_sel s vdd b vdd}] \
        [list xsn   $n    [concat {w 0.5 l 0.15} $common] {d tm_selb g tm_sel s vss b vss}] \
        [list xtan  $n    [concat {w 2 l 0.15}  $common] {d ta g tm_sel s ga b vss}] \
        [list xtap  $p    [concat {w 1 l 0.15}  $common] {d ta g tm_selb s ga b vdd}] \
        [list xgan  $n    [concat {w 2 l 0.15}  $common] {d inp g tm_selb s ga b vss}] \
        [list xgap  $p    [concat {w 1 l 0.15}  $common] {d inp g tm_sel s ga b vdd}] \
        [list xra   $res  {w 1 l 40 viagl 100}           {p tail m sa b vss}] \
        [list xma   $plvt [concat {w 20 l 0.5} $common]  {d vss g ga s sa b sa}] \
        [list xtail $p    [concat {w 80 l 0.5} $common]  {d tail g ptail s vdd b vdd}] \
        [list xmb   $plvt [concat {w 20 l 0.5} $common]  {d iout g gb s sb b sb}] \
        [list xrb   $res  {w 1 l 40 viagl 100}           {p tail m sb b vss}] \
        [list xgbp  $p    [concat {w 1 l 0.15}  $common] {d inn g tm_sel s gb b vdd}] \
        [list xgbn  $n    [concat {w 2 l 0.15}  $common] {d inn g tm_selb s gb b vss}] \
        [list xtbp  $p    [concat {w 1 l 0.15}  $common] {d tb g tm_selb s gb b vdd}] \
        [list xtbn  $n    [concat {w 2 l 0.15}  $common] {d tb g tm_sel s gb b vss}] \
    ]
    row_block $block $devices
}
