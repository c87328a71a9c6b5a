# ------------------------------------------------------------------------------
# test_curve.tcl        Kv, INL and a of curve_post
# ------------------------------------------------------------------------------

# ---------------------------------------------------------------- fixtures
# Seventeen levels from -0.5 V to +0.5 V; codes 0.9 to 3.1 are 7.2 to 24.8
# MHz, so a line of 25 MHz/V through 16 MHz fits the eleven levels within
# +-0.3125 V.
set curve_period 15.625e-9

proc curve_levels {kv {bow 0.0} {bumps {}}} {
    set levels {}
    for {set i 0} {$i < 17} {incr i} {
        set vd [expr {-0.5 + 0.0625 * $i}]
        set f  [expr {16.0 + $kv * $vd + $bow * $vd * $vd}]
        if {[dict exists $bumps $i]} {
            set f [expr {$f + [dict get $bumps $i]}]
        }
        lappend levels [list $vd $f]
    }
    return $levels
}

proc curve_case {name levels {values {}} {stopped {}}} {
    set folder [case_folder curve_$name]
    set text "vd_v f_mhz\n"
    set index 0
    foreach level $levels {
        if {$index in $stopped} {
            append text [format "%.6f stopped\n" [lindex $level 0]]
        } else {
            append text [format "%.6f %.9f\n" {*}$level]
        }
        incr index
    }
    write_file [file join $folder curve.txt] $text
    write_values [file join $folder curve_values.txt] [dict merge [dict create \
        iu_ua 19.5 cfb_pf 2.4 period_s $::curve_period freplica_mhz 31.0] $values]
    return $folder
}

# ---------------------------------------------------------------- straight line
# a = 16 x 25e6 x 19.5e-6 x 15.625e-9^2 / 2.4e-12
set line [run_post curve_post.tcl [curve_case line [curve_levels 25.0]]]
check_near curve_line_kv     {figure $line kv_mhz_per_v} 25.0 1e-6
check_near curve_line_inl    {figure $line inl_pct}      0.0  1e-6
check_near curve_line_levels {figure $line fit_levels}   11   0
check_near curve_line_a      {figure $line a}            0.79345703125 1e-6
check_near curve_line_dev    {figure $line curve_dev_pct} 0.0  1e-6

set other [run_post curve_post.tcl [curve_case other [curve_levels 25.0] {iu_ua 39.0 cfb_pf 3.2}]]
check_near curve_other_a {figure $other a} [expr {0.79345703125 * 2.0 * 2.4 / 3.2}] 1e-6

# ---------------------------------------------------------------- bow
# A bow q vd^2 leaves q (vd^2 - mean vd^2) after the fit; the largest is at
# the ends, over the 32 MHz span. Over codes 0.9 to 3.1 (eleven levels) that
# is q (0.09765625 - 0.0390625), over codes 0.5 to 3.5 (fifteen levels)
# q (0.19140625 - 0.07291667).
set up   [run_post curve_post.tcl [curve_case bow_up   [curve_levels 25.0  1.0]]]
set down [run_post curve_post.tcl [curve_case bow_down [curve_levels 25.0 -1.0]]]
check_near curve_bow_up_inl   {figure $up   inl_pct} [expr {100 * 1.0 * 0.05859375 / 32}] 1e-6
check_near curve_bow_down_inl {figure $down inl_pct} [expr {100 * 1.0 * 0.05859375 / 32}] 1e-6
check_near curve_bow_kv       {figure $up   kv_mhz_per_v} 25.0 1e-6
check_near curve_bow_up_dev   {figure $up   curve_dev_pct} [expr {100 * (0.19140625 - 0.875 / 12) / 32}] 1e-6
check_near curve_bow_down_dev {figure $down curve_dev_pct} [expr {100 * (0.19140625 - 0.875 / 12) / 32}] 1e-6
check_near curve_bow_levels   {figure $up   dev_levels} 15 0

# ---------------------------------------------------------------- deviation window
# A bump d at vd = -0.4375 lies inside codes 0.5 to 3.5 but outside 0.9 to
# 3.1. Among fifteen levels (Sxx = 1.09375) it leaves d (1 - 1/15 - 0.175)
# at its own level. With a smaller bump of the other sign at the far end the
# worst residual is 0.2 (1 - 1/15 - 0.175) - 0.1 (0.175 - 1/15), whichever
# end holds the larger bump.
set edge [run_post curve_post.tcl [curve_case dev_edge [curve_levels 25.0 0.0 {1 0.2}]]]
check_near curve_dev_edge     {figure $edge curve_dev_pct} [expr {100 * 0.2 * (14.0 / 15 - 0.175) / 32}] 1e-6
check_near curve_dev_edge_inl {figure $edge inl_pct} 0.0 1e-6
set pair_low  [run_post curve_post.tcl [curve_case dev_low  [curve_levels 25.0 0.0 {1 0.2 15 -0.1}]]]
set pair_high [run_post curve_post.tcl [curve_case dev_high [curve_levels 25.0 0.0 {1 -0.1 15 0.2}]]]
set pair_expected [expr {100 * (0.2 * (14.0 / 15 - 0.175) - 0.1 * (0.175 - 1.0 / 15)) / 32}]
check_near curve_dev_pair_low  {figure $pair_low  curve_dev_pct} $pair_expected 1e-6
check_near curve_dev_pair_high {figure $pair_high curve_dev_pct} $pair_expected 1e-6

# ---------------------------------------------------------------- single bump
# A bump d at vd = x among eleven levels leaves d (1 - 1/11 - x^2/Sxx), with
# Sxx = 0.4296875; the same at either end, up or down.
set bump_expected [expr {100 * 0.2 * (1 - 1.0 / 11 - 0.0625 / 0.4296875) / 32}]
set low  [run_post curve_post.tcl [curve_case bump_low  [curve_levels 25.0 0.0 {4 0.2}]]]
set high [run_post curve_post.tcl [curve_case bump_high [curve_levels 25.0 0.0 {12 0.2}]]]
set dip  [run_post curve_post.tcl [curve_case bump_dip  [curve_levels 25.0 0.0 {12 -0.2}]]]
check_near curve_bump_low  {figure $low  inl_pct} $bump_expected 1e-6
check_near curve_bump_high {figure $high inl_pct} $bump_expected 1e-6
check_near curve_bump_dip  {figure $dip  inl_pct} $bump_expected 1e-6

# Levels outside both windows stay out of both fits.
set outside [run_post curve_post.tcl [curve_case outside [curve_levels 25.0 0.0 {0 -0.5 16 0.5}]]]
check_near curve_outside_inl {figure $outside inl_pct}       0.0 1e-6
check_near curve_outside_dev {figure $outside curve_dev_pct} 0.0 1e-6

# Two levels at full steering, above both windows, may read out of order.
set plateau [run_post curve_post.tcl [curve_case plateau [curve_levels 25.0 0.0 {15 3.1625 16 1.5}]]]
check_near curve_plateau_kv  {figure $plateau kv_mhz_per_v}  25.0 1e-6
check_near curve_plateau_dev {figure $plateau curve_dev_pct} 0.0  1e-6

# ---------------------------------------------------------------- stopped levels
# A ring stopped at the lowest level, below a running one, is left out. With
# 28 MHz/V codes 0.5 to 3.5 hold the thirteen levels within +-0.375 V, where
# a bow of 1 MHz/V^2 leaves 0.140625 - 0.0546875 at the ends.
set floor [run_post curve_post.tcl [curve_case floor [curve_levels 28.0 1.0] {} {0}]]
check_near curve_floor_dev    {figure $floor curve_dev_pct} [expr {100 * 0.0859375 / 32}] 1e-6
check_near curve_floor_levels {figure $floor dev_levels} 13 0
check_refusal curve_latched {run_post curve_post.tcl [curve_case latched [curve_levels 25.0] {} {16}]} \
    "curve_post: the main ring stops at vd = 0.5 V, above a running level"
check_refusal curve_gap {run_post curve_post.tcl [curve_case gap [curve_levels 25.0] {} {0 8}]} \
    "curve_post: the main ring stops at vd = 0.0 V, above a running level"

# ---------------------------------------------------------------- refusals
# A ring that stops below 9 MHz, or never passes code 3.1, leaves the window
# short, and a curve that falls is no tuning curve.
check_refusal curve_stopped {run_post curve_post.tcl [curve_case stopped [curve_levels 25.0 0.0 {0 -3.5 1 -5.0625 2 -6.625 3 -8.1875}]]} \
    "curve_post: no running level below code 0.9, the ring stops above 7.2 MHz"
check_refusal curve_capped {run_post curve_post.tcl [curve_case capped [curve_levels 25.0 0.0 {14 -25.375 15 -26.9375 16 -28.5}]]} \
    "curve_post: no level above code 3.1 (24.8 MHz)"
check_refusal curve_no_floor {run_post curve_post.tcl [curve_case no_floor [curve_levels 25.0 0.0 {0 1.0}]]} \
    "curve_post: no running level below code 0.5, the ring stops above 4 MHz"
check_refusal curve_dip_down {run_post curve_post.tcl [curve_case dip_down [curve_levels 25.0 0.0 {9 -1.6}]]} \
    "curve_post: the frequency falls from 16.0 to 15.9625 MHz at vd = 0.0625 V"

check_refusal curve_falling {run_post curve_post.tcl [curve_case falling [curve_levels -25.0]]} \
    "curve_post: the frequency falls from 25.375 to 23.8125 MHz at vd = -0.3125 V"
check_refusal curve_flat {run_post curve_post.tcl [curve_case flat [curve_levels 80.0]]} \
    "curve_post: 3 levels between codes 0.9 and 3.1, 5 needed"
check_refusal curve_slow_replica {run_post curve_post.tcl [curve_case slow [curve_levels 25.0] {freplica_mhz 24.8}]} \
    "curve_post: replica at 24.8 MHz, outside 30.4 to 31.8 MHz"
check_refusal curve_fast_replica {run_post curve_post.tcl [curve_case fast [curve_levels 25.0] {freplica_mhz 32.0}]} \
    "curve_post: replica at 32.0 MHz*"
check_refusal curve_short {run_post curve_post.tcl [curve_case short [lrange [curve_levels 25.0] 0 15]]} \
    "curve_post: *curve.txt: 16 levels, 17 needed"
check_refusal curve_no_cfb {run_post curve_post.tcl [curve_case no_cfb [curve_levels 25.0] {cfb_pf 0}]} \
    "curve_post: curve_values.txt: cfb_pf must be positive*"

set reversed [curve_case reversed [lreverse [curve_levels 25.0]]]
check_refusal curve_reversed {run_post curve_post.tcl $reversed} "curve_post: *curve.txt line 3: vd does not increase"

set broken [curve_case broken [curve_levels 25.0]]
foreach {label source pattern} {
    garbled   curve_garbled.txt   "*curve.txt line 4: '1.5O0' is not a number"
    short_row curve_short_row.txt "*curve.txt line 3: expected 'vd f'*"
    header    values_print.txt    "*curve.txt: header*is not 'vd_v f_mhz'"
    truncated truncated.txt       "*curve.txt: truncated*"
    empty     empty.txt           "*curve.txt: file is empty"
} {
    file copy -force [file join $cases $source] [file join $broken curve.txt]
    check_refusal curve_$label {run_post curve_post.tcl $broken} "curve_post: $pattern"
}

file delete [file join $broken curve.txt]
check_refusal curve_missing {run_post curve_post.tcl $broken} "curve_post: *curve.txt: file is missing"

file delete [file join $broken curve_values.txt]
check_refusal curve_no_values {run_post curve_post.tcl $broken} "curve_post: *curve_values.txt: file is missing"

set partial [curve_case partial [curve_levels 25.0]]
write_values [file join $partial curve_values.txt] [dict create iu_ua 19.5 period_s 15.625e-9 freplica_mhz 31.0]
check_refusal curve_values_short {run_post curve_post.tcl $partial} "curve_post: *curve_values.txt: no value for cfb_pf"
