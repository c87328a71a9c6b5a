# ------------------------------------------------------------------------------
# test_characterise.tcl        Ring, DAC, lock and parameter-file measures
# ------------------------------------------------------------------------------

source [file join $root tools characterise.tcl]

# ---------------------------------------------------------------- fixtures
# Four differential phases of a ring at f, 45 degrees apart, amplitude 0.5 V,
# from t0 to t1 in steps of dt; the rate may follow a script of time.
proc ring_phases {f t0 t1 dt {start 0.0}} {
    set times {}
    set phases {{} {} {} {}}
    set pi 3.14159265358979
    for {set t $t0} {$t <= $t1 + 1e-15} {set t [expr {$t + $dt}]} {
        lappend times $t
        for {set i 0} {$i < 4} {incr i} {
            lset phases $i [concat [lindex $phases $i] \
                [expr {0.5 * sin(2 * $pi * ($f * $t + $start) - $i * $pi / 4)}]]
        }
    }
    return [list $times $phases]
}

proc ring_crossings {f t0 t1 dt} {
    lassign [ring_phases $f $t0 $t1 $dt] times phases
    set all {}
    foreach values $phases {
        lappend all {*}[characterise::crossings $times $values 0.04]
    }
    return [lsort -real $all]
}

# ---------------------------------------------------------------- crossings
# A sine of 10 MHz over 1 us crosses +40 mV rising and -40 mV falling
# twenty times, the first rise 0.0128 of a cycle after zero.
set pi 3.14159265358979
set times {}
set sine {}
for {set k 0} {$k <= 10000} {incr k} {
    set t [expr {$k * 1e-10}]
    lappend times $t
    lappend sine [expr {0.5 * sin(2 * $pi * 1e7 * $t - 0.1)}]
}
set found [characterise::crossings $times $sine 0.04]
check_equal char_crossings_count {llength $found} 20
check_near char_crossings_first {lindex $found 0} \
    [expr {(asin(0.08) + 0.1) / (2 * $pi * 1e7)}] 1e-12

# A stalled ring resting at its trip point, kicked +-30 mV once a clock,
# crosses nothing.
set still {}
foreach t $times {
    lappend still [expr {0.03 * sin(2 * $pi * 64e6 * $t)}]
}
check_equal char_crossings_still {llength [characterise::crossings $times $still 0.04]} 0

# ---------------------------------------------------------------- frequency
# Eight crossings a cycle; 12.5 and 25 MHz over three clocks.
set slow [ring_crossings 12.5e6 0 200e-9 0.05e-9]
set fast [ring_crossings 25e6   0 200e-9 0.05e-9]
check_near char_frequency_slow {characterise::frequency $slow 20e-9 66.875e-9} 12.5e6 2e3
check_near char_frequency_fast {characterise::frequency $fast 20e-9 66.875e-9} 25e6 4e3
check_equal char_frequency_none {characterise::frequency $slow 300e-9 400e-9} 0.0
check_error char_frequency_one {characterise::frequency {1e-9 50e-9} 0 20e-9} "*one crossing*"

# A ring too slow for the window is read over its level; one that crosses
# less than twice there reads as stopped.
check_near char_level_slow {characterise::level_frequency [ring_crossings 2.5e6 0 200e-9 0.05e-9] \
    110e-9 150e-9 40e-9} 2.5e6 1e3
check_equal char_level_stopped {characterise::level_frequency {10e-9 20e-9} 40e-9 60e-9 30e-9} 0.0

# ---------------------------------------------------------------- lock's beta
# Replica windows at 31 MHz exp(7 (vlock - 0.86)) while vlock climbs from
# 0.85 to 0.87: the fit reads the rate at any vlock, and a flat vlock
# leaves only the mean. The same rates against a vlock record squeezed ten
# times read ten times the slope.
set period 15.625e-9
set crossings {}
set vlock_times {}
set vlock {}
set phase 0.0
set previous 0.0
set dt 0.05e-9
for {set k 0} {$k < 24000} {incr k} {
    set t [expr {$k * $dt}]
    set level [expr {0.85 + 0.02 * min(1.0, $t / 0.9e-6)}]
    set phase [expr {$phase + 8.0 * 31e6 * exp(7.0 * ($level - 0.86)) * $dt}]
    if {floor($phase) > floor($previous)} {
        lappend crossings [expr {$t - $dt * ($phase - floor($phase)) / ($phase - $previous)}]
    }
    set previous $phase
    if {$k % 20 == 0} {
        lappend vlock_times $t
        lappend vlock $level
    }
}
set fit [characterise::beta_fit $crossings $vlock_times $vlock 0 1.19e-6 $period]
check_near char_beta_high  {characterise::beta_rate $fit 0.87} [expr {31e6 * exp(0.07)}] 3e4
check_near char_beta_low   {characterise::beta_rate $fit 0.85} [expr {31e6 * exp(-0.07)}] 3e4
check_near char_beta_slope {lindex $fit 2} 7.0 0.1

# vlock within +-1 mV takes a line, which still reads the slope.
set narrow {}
foreach level $vlock {
    lappend narrow [expr {0.86 + 0.1 * ($level - 0.86)}]
}
set line [characterise::beta_fit $crossings $vlock_times $narrow 0 1.19e-6 $period]
check_near char_beta_line  {lindex $line 2} 70.0 1.0
check_equal char_beta_line_only {lindex $line 3} 0.0

set flat [characterise::beta_fit $crossings $vlock_times [lrepeat [llength $vlock] 0.86] 0 1.19e-6 $period]
check_equal char_beta_flat {lrange $flat 2 3} {0.0 0.0}
check_error char_beta_short {characterise::beta_fit $crossings $vlock_times $vlock 0 0.1e-6 $period} "*8 needed*"

# ---------------------------------------------------------------- tuning curve
# A record of the char_curve layout with a 5 ns clock: 80 ns at 30 MHz,
# then four levels of 40 ns at 24, 20, 16 and 12 MHz with the control
# falling from +0.3 V in steps of 0.2 V. Levels come back with the control
# rising. vlock climbs from 0.85 to 0.87 V and scales both rings by
# exp(7 (vlock - 0.87)), so the levels and ceiling read as their rates
# times that at the final vlock, the mean over the last half of this short
# record (0.865 V); the drift is against the half before (0.855 V).
proc curve_record {path rates} {
    set names {time dm0 dm1 dm2 dm3 dr0 dr1 dr2 dr3 vd v(vlock)}
    set rows {}
    set pi 3.14159265358979
    set main 0.0
    set replica 0.0
    set dt 0.05e-9
    for {set k 0} {$k <= 4800} {incr k} {
        set t [expr {$k * $dt}]
        set index [expr {$t < 80e-9 ? -1 : min(3, int(($t - 80e-9) / 40e-9))}]
        set rate [expr {$index < 0 ? 30e6 : [lindex $rates $index]}]
        set level [expr {$index < 0 ? 1.8 : 0.3 - 0.2 * $index}]
        set lock  [expr {0.85 + 0.02 * $t / 240e-9}]
        set beta  [expr {exp(7.0 * ($lock - 0.87))}]
        set row [list $t]
        for {set i 0} {$i < 4} {incr i} {
            lappend row [expr {0.5 * sin(2 * $pi * $main - $i * $pi / 4)}]
        }
        for {set i 0} {$i < 4} {incr i} {
            lappend row [expr {0.5 * sin(2 * $pi * $replica - $i * $pi / 4)}]
        }
        lappend row $level $lock
        lappend rows $row
        set main    [expr {$main + $rate * $beta * $dt}]
        set replica [expr {$replica + 31e6 * $beta * $dt}]
    }
    return [write_wave $path $names $rows]
}
set folder   [case_folder characterise_curve]
set record   [curve_record [file join $folder curve_wave.txt] {24e6 20e6 16e6 12e6}]
set schedule [dict create pre_s 80e-9 dwell_s 40e-9 settle_s 10e-9 end_s 240e-9]
set curve    [characterise::curve $record $schedule 5e-9 4]
set final [expr {exp(-0.035)}]
check_near char_curve_low     {lindex [dict get $curve points] 0 0} -0.3 1e-9
check_near char_curve_low_hz  {lindex [dict get $curve points] 0 1} [expr {12e6 * $final}] 4e4
check_near char_curve_high    {lindex [dict get $curve points] 3 0} 0.3 1e-3
check_near char_curve_high_hz {lindex [dict get $curve points] 3 1} [expr {24e6 * $final}] 2e4
check_near char_curve_ceiling {dict get $curve ceiling} [expr {30e6 * $final}] 4e4
check_near char_curve_replica {dict get $curve replica} [expr {31e6 * $final}] 2e4
check_near char_curve_drift   {dict get $curve drift} [expr {exp(0.07) - 1.0}] 2e-3
check_error char_curve_schedule {characterise::curve $record $schedule 5e-9 5} "*end at*"
check_error char_curve_missing {characterise::curve [file join $cases empty.txt] $schedule 5e-9 4} "*empty*"

# ---------------------------------------------------------------- DAC units
# Bit high in clocks 3 and 5: p carries 20 uA high, n 19 uA low. The
# difference steps 1.2 ns after the clock's 50 % point when the bit rises
# and 1.5 ns after when it falls, each a 0.2 ns ramp.
proc dac_record {path rise fall p_on n_on} {
    set period 15.625e-9
    set names {time v(clk) ip0 in0}
    set rows {}
    for {set k 0} {$k <= 11200} {incr k} {
        set t [expr {$k * 0.01e-9}]
        set clock [expr {int(floor(($t - 1e-9) / $period))}]
        set into  [expr {$t - 1e-9 - $clock * $period}]
        set clk   [expr {$clock >= 0 && $into < 0.5 * $period ? 1.8 : 0.0}]
        set share 0.0
        foreach {edge high} {3 1 4 0 5 1 6 0} {
            set middle [expr {1e-9 + $edge * $period + ($high ? $rise : $fall)}]
            set x [expr {min(1.0, max(0.0, ($t - $middle) / 0.2e-9 + 0.5))}]
            if {$x > 0} {
                set share [expr {$high ? $x : 1.0 - $x}]
            }
        }
        lappend rows [list $t $clk [expr {$share * $p_on}] [expr {(1.0 - $share) * $n_on}]]
    }
    return [write_wave $path $names $rows]
}
set folder [case_folder characterise_dac]
set wave   [measure::read_wave [dac_record [file join $folder dac.txt] 1.2e-9 1.5e-9 20e-6 19e-6]]
set unit   [characterise::dac_unit [measure::column $wave 0] [measure::column $wave 1] \
    [measure::column $wave 2] [measure::column $wave 3] 1.8 15.625e-9]
check_near char_dac_p    {dict get $unit p_a} 20e-6 1e-9
check_near char_dac_n    {dict get $unit n_a} 19e-6 1e-9
check_near char_dac_rise {dict get $unit rise_s} 1.2e-9 0.02e-9
check_near char_dac_fall {dict get $unit fall_s} 1.5e-9 0.02e-9

set wave [measure::read_wave [dac_record [file join $folder swapped.txt] 1.5e-9 1.2e-9 20e-6 19e-6]]
set unit [characterise::dac_unit [measure::column $wave 0] [measure::column $wave 1] \
    [measure::column $wave 2] [measure::column $wave 3] 1.8 15.625e-9]
check_near char_dac_swapped_rise {dict get $unit rise_s} 1.5e-9 0.02e-9
check_near char_dac_swapped_fall {dict get $unit fall_s} 1.2e-9 0.02e-9

set wave [measure::read_wave [dac_record [file join $folder dead.txt] 1.2e-9 1.5e-9 0.0 19e-6]]
check_error char_dac_dead {characterise::dac_unit [measure::column $wave 0] [measure::column $wave 1] \
    [measure::column $wave 2] [measure::column $wave 3] 1.8 15.625e-9} "*does not switch*"
# A step that jumps half way at 1 ns and ramps the rest over 1 ns carries
# its charge as an ideal step at 1.25 ns, while its mid-point is at 1 ns.
set edge_times  {0.0 1.0e-9 1.0e-9 2.0e-9 4.0e-9}
set edge_rising {0.0 0.0 0.5 1.0 1.0}
check_near char_charge_rising {characterise::charge_time $edge_times $edge_rising 0.0 4.0e-9 0.0 1.0} 1.25e-9 1e-15
check_near char_charge_falling {
    characterise::charge_time $edge_times [lmap v $edge_rising {expr {2.0 - 2.0 * $v}}] 0.0 4.0e-9 2.0 0.0
} 1.25e-9 1e-15
check_near char_charge_late_window {characterise::charge_time $edge_times $edge_rising 0.5e-9 4.0e-9 0.0 1.0} 1.25e-9 1e-15
check_error char_charge_short {characterise::charge_time $edge_times $edge_rising 0.0 5.0e-9 0.0 1.0} "*does not cover*"
check_error char_charge_flat {characterise::charge_time $edge_times $edge_rising 0.0 4.0e-9 1.0 1.0} "*no step*"
check_error char_dac_missing {characterise::dac_units [file join $cases truncated.txt] 1.8 15.625e-9} "*truncated*"

# ---------------------------------------------------------------- loop coefficient
# a = 16 x 25 MHz/V x 19.5 uA x T^2 / 2.4 pF, Iu the mean of both sides.
set units [list [dict create p_a 20.0e-6 n_a 19.0e-6] [dict create p_a 19.5e-6 n_a 19.5e-6]]
check_near char_unit_current {characterise::unit_current $units} 19.5e-6 1e-12
check_near char_coefficient {curve::coefficient 25.0 [expr {[characterise::unit_current $units] * 1e6}] 2.4 15.625e-9} \
    0.79345703125 1e-9
check_error char_unit_none {characterise::unit_current {}} "*no DAC unit*"

# ---------------------------------------------------------------- parameter file
proc nominal_params {} {
    set params [dict create corner tt vdd_v 1.8 period_s 15.625e-9 rin_ohm 8000 rs_ohm 100 \
        cfb_f 2.25e-12 cp_f 0.5e-12 ota_gain 1e4 ota_ugbw_hz 3e8 ota_offset_v 0 \
        noise_v_rthz 4e-8 curve_points 17 ceiling_hz 31e6 replica_hz 31e6 a 0.9]
    for {set i 0} {$i < 4} {incr i} {
        dict set params dac_p_a_$i 19.5e-6
        dict set params dac_n_a_$i 19.5e-6
        dict set params dac_rise_s_$i 1.3e-9
        dict set params dac_fall_s_$i 1.4e-9
    }
    for {set i 0} {$i < 17} {incr i} {
        dict set params [format curve_v_%02d $i] [expr {-0.5 + 0.0625 * $i}]
        dict set params [format curve_hz_%02d $i] [expr {2e6 * $i}]
    }
    return $params
}
proc params_text {params} {
    set path [file join [case_folder characterise_params] model.params]
    characterise::write_params $path $params {"design values"}
    return [measure::read_text $path]
}
set text [params_text [nominal_params]]
check_equal char_params_first  {lindex [split $text "\n"] 0} "# design values"
check_equal char_params_corner {lindex [split $text "\n"] 1} "corner tt"
check_equal char_params_lines  {llength [split [string trim $text] "\n"]} [expr {1 + 10 + 16 + 2 + 34 + 3}]
check_equal char_params_curve  {regexp -line -inline {^curve_hz_16 .*$} $text} {{curve_hz_16 32000000}}
check_equal char_params_last   {lindex [split [string trim $text] "\n"] end} "a 0.9"

check_error char_params_missing {params_text [dict remove [nominal_params] cp_f]} "*cp_f is missing*"
check_error char_params_point {params_text [dict remove [nominal_params] curve_hz_07]} "*curve_hz_07 is missing*"
check_error char_params_word {params_text [dict replace [nominal_params] ota_gain lots]} "*'lots' is not a number*"
check_error char_params_few {params_text [dict replace [nominal_params] curve_points 16]} "*at least 17*"
check_error char_params_extra {params_text [dict replace [nominal_params] gain 1]} "*gain is not a key*"
check_error char_params_order {params_text [dict replace [nominal_params] curve_v_03 0.5]} "*does not ascend*"
check_error char_params_corner_word {params_text [dict replace [nominal_params] corner "t t"]} "*not a word*"

# ---------------------------------------------------------------- deck preparation
# A parent cell is inlined without its include of a leaf that the netlist
# holds, a leaf that the deck includes is left to the netlist, and a kit
# cell that the netlist lacks is copied from the kit.
set folder [case_folder characterise_deck]
write_file [file join $folder kit sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice] \
    ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB nfet\n.ends\n\n.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\nX0 X A VGND VNB nfet\n.ends\n"
set header  [write_file [file join $folder header.spice] \
    ".include [file join $folder kit sky130A libs.tech combined models.spice]\n"]
set netlist [write_file [file join $folder cells.spice] ".subckt leaf a b\nr1 a b 1k\n.ends\n"]
write_file [file join $folder cells leaf.spice] ".subckt leaf a b\nr1 a b 2k\n.ends\n"
write_file [file join $folder cells parent.spice] \
    ".include leaf.spice\n.subckt parent a b\nx1 a m leaf\nx2 m b vss vss vdd vdd sky130_fd_sc_hd__buf_2\n.ends\n"
set deck [write_file [file join $folder benches test.sp] \
    "title\n.include \"\$SIGNOFF_HEADER\"\n.include \"\$SIGNOFF_NETLIST\"\n.include ../cells/leaf.spice\n.include ../cells/parent.spice\nx1 a 0 parent\n.end\n"]
set out [file join $folder out]
file mkdir $out
set prepared [measure::read_text [characterise::prepare $deck $out $header $netlist]]
check_equal char_deck_title   {lindex [split $prepared "\n"] 0} title
check_equal char_deck_header  {regexp -line -inline {^\.include ".*header.spice"$} $prepared} [list ".include \"$header\""]
check_equal char_deck_leaf    {regexp -all {2k} $prepared} 0
check_equal char_deck_parent  {regexp -all {\.subckt parent} $prepared} 1
check_equal char_deck_kit     {regexp -all {\.subckt sky130_fd_sc_hd__buf_2} $prepared} 1
check_equal char_deck_kit_one {regexp -all {sky130_fd_sc_hd__inv_1} $prepared} 0

write_file $deck "title\n.include \"\$SIGNOFF_NETLIST\"\nx1 a 0 parent\n.end\n"
check_error char_deck_placeholder {characterise::prepare $deck $out $header $netlist} "*placeholders*"
write_file $deck "title\n.include \"\$SIGNOFF_HEADER\"\n.include \"\$SIGNOFF_NETLIST\"\nx1 a 0 parent sky130_fd_sc_hd__nand9_1\n.end\n"
check_error char_deck_kit_missing {characterise::prepare $deck $out $header $netlist} "*nand9_1 not found*"

# ---------------------------------------------------------------- ngspice logs
check_equal char_log_clean {deck::errors "Note: all well\nvalue = 1\n"} {}
check_equal char_log_error {llength [deck::errors "doAnalyses: TRAN:  Timestep too small\n"]} 1
check_equal char_log_values {characterise::log_values "a = 1.5\nb = 2\na = 3\n"} {a 3 b 2}
check_error char_log_absent {characterise::log_value {a 1} b deck} "*b was not printed*"
check_error char_log_garbled {characterise::log_value {a 1x} a deck} "*not a number*"
