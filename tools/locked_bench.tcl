# ------------------------------------------------------------------------------
# locked_bench.tcl        Whole-circuit deck started from a settled lock
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools measure.tcl]
source [file join $root tools deck.tcl]
source [file join $root tools prelock.tcl]

# --may-fail names the deck's measures that may fail because it gives them
# a value of its own, as a deck's may_fail does.
set usage "usage: tclsh tools/locked_bench.tcl BENCH ?--post SCRIPT? ?--may-fail NAME,NAME?"
set options [lassign $argv bench]
if {$bench eq "" || [llength $options] % 2} {
    puts stderr $usage
    exit 2
}
set post ""
set may_fail ""
foreach {option value} $options {
    switch -- $option {
        --post     {set post $value}
        --may-fail {set may_fail $value}
        default    {puts stderr $usage; exit 2}
    }
}

measure::timed_run locked_bench {
    set dir     [measure::environment SIGNOFF_DIR]
    set header  [measure::environment SIGNOFF_HEADER]
    set netlist [measure::environment SIGNOFF_NETLIST]

    # ---------------------------------------------------------------- lock alone
    set settled [prelock::start $root $dir $header $netlist]

    # ---------------------------------------------------------------- whole circuit
    set text [deck::compose [file join $root benches $bench.sp] $header $netlist {}]
    set text [prelock::insert $text [prelock::ic_lines [dict get $settled state] ""]]
    set text [string map [list {$ROOT} $root] $text]
    set deck [file join $dir ${bench}_run.sp]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    set log [deck::run $deck [file join $dir ${bench}_run.log] [split $may_fail ,]]
    foreach line [regexp -all -inline -line {^Transient (?:iterations|timepoints)\s*=.*$} $log] {
        puts $line
    }
    dict for {name value} [deck::values $log] {
        if {$name ne "cpu_seconds"} {
            puts "$name = $value"
        }
    }

    # ---------------------------------------------------------------- post
    if {$post ne ""} {
        if {[catch {exec tclsh [file join $root $post] 2>@1} output]} {
            error "$post: $output"
        }
        puts $output
    }
}
