# ------------------------------------------------------------------------------
# test_deck.tcl        Command-bench decks of deck.tcl
# ------------------------------------------------------------------------------

source [file join $root tools deck.tcl]

# ---------------------------------------------------------------- fixtures
set deck_folder [case_folder deck]
write_file [file join $deck_folder cells leaf.spice] ".subckt leaf a b\nr1 a b 1k\n.ends\n"
write_file [file join $deck_folder cells parent.spice] \
    ".include leaf.spice\n.subckt parent a b\nx1 a b leaf\n.ends\n"
write_file [file join $deck_folder benches bench.sp] \
    "bench title\n.include ../cells/parent.spice\n.param vin = 0.25\nx1 in 0 parent\n.control\nop\n.endc\n.end\n"
write_file [file join $deck_folder netlist.spice] ".subckt leaf a b\nr1 a b 2k\n.ends\n"
write_file [file join $deck_folder header.spice] ".temp 27\n"

# ---------------------------------------------------------------- composing
check_equal deck_compose {
    set text [deck::compose [file join $deck_folder benches bench.sp] \
        [file join $deck_folder header.spice] [file join $deck_folder netlist.spice] {vin -0.25}]
    set lines [split $text "\n"]
    list [lindex $lines 0] [regexp -line {^\.include ".*header.spice"$} [lindex $lines 1]] \
        [regexp -line {^\.include ".*netlist.spice"$} [lindex $lines 2]] \
        [regexp -all -line {^\.subckt leaf} $text] [regexp -all -line {^\.subckt parent} $text] \
        [expr {[lsearch $lines ".param vin = -0.25"] > [lsearch $lines ".param vin = 0.25"]}] \
        [expr {[lsearch $lines ".param vin = -0.25"] < [lsearch $lines ".control"]}]
} {{bench title} 1 1 0 1 1 1}

check_error deck_missing_include {
    write_file [file join $deck_folder benches lost.sp] "lost\n.include ../cells/none.spice\n.control\n.endc\n"
    deck::compose [file join $deck_folder benches lost.sp] \
        [file join $deck_folder header.spice] [file join $deck_folder netlist.spice] {}
} {*none.spice: file is missing*}
check_error deck_no_control {
    write_file [file join $deck_folder benches plain.sp] "plain\nr1 a 0 1k\n.end\n"
    deck::compose [file join $deck_folder benches plain.sp] \
        [file join $deck_folder header.spice] [file join $deck_folder netlist.spice] {}
} {*no .control section*}

# ---------------------------------------------------------------- values
check_equal deck_values {
    deck::values "power_mw = 1.45\nTransient iterations = 12\nerror_mv = -2.5e-1\nnote = failed\n"
} {power_mw 1.45 error_mv -2.5e-1}

# ---------------------------------------------------------------- running
check_equal deck_run_known {
    write_file [file join $deck_folder good.sp] \
        "good\nv1 a 0 1\nr1 a 0 2k\n.control\nop\nlet current_ma = -i(v1)*1000\nprint current_ma\n.endc\n.end\n"
    set values [deck::values [deck::run [file join $deck_folder good.sp] [file join $deck_folder good.log]]]
    format %.3f [dict get $values current_ma]
} 0.500
check_error deck_run_broken {
    write_file [file join $deck_folder broken.sp] \
        "broken\nx1 a 0 nothing\n.control\nop\n.endc\n.end\n"
    deck::run [file join $deck_folder broken.sp] [file join $deck_folder broken.log]
} {*broken.sp*}

# ---------------------------------------------------------------- measures that may fail
set failed_log "Error: measure  tl1  when(WHEN) : out of interval\n meas tran tl1 when v(a)=1 rise=1 failed!\ntl1 = 0\n"
check_equal deck_may_fail_listed {
    deck::errors $failed_log {tl1 tl3}
} {}
check_equal deck_may_fail_other {
    llength [deck::errors $failed_log {tl3}]
} 2
check_equal deck_may_fail_not_other_errors {
    deck::errors "Error: no such vector foo\n" {tl1}
} {{Error: no such vector foo}}
check_equal deck_error_line {
    deck::errors "tl1 = 0\nError: no such vector foo\nerror_mv = 1.5\n"
} {{Error: no such vector foo}}
