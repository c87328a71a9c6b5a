# ------------------------------------------------------------------------------
# test_prelock.tcl        Lock pre-run: ring rate, state and .ic lines
# ------------------------------------------------------------------------------

source [file join $root tools prelock.tcl]

# ---------------------------------------------------------------- fixtures
# A differential phase of amplitude 0.4 V at a given rate, sampled every 0.1 ns
proc phase_record {mhz microseconds} {
    set times {}
    set values {}
    set steps [expr {int($microseconds * 1.0e4)}]
    for {set k 0} {$k <= $steps} {incr k} {
        set t [expr {$k * 1.0e-10}]
        lappend times $t
        lappend values [expr {0.4 * sin(2 * 3.141592653589793 * $mhz * 1.0e6 * $t)}]
    }
    return [list $times $values]
}

# A ring at rest kicked by 60 mV once a 15.625 ns clock
proc kicked_record {} {
    set times {}
    set values {}
    for {set k 0} {$k <= 5000} {incr k} {
        set t [expr {$k * 1.0e-10}]
        lappend times $t
        lappend values [expr {fmod($t, 15.625e-9) < 0.3e-9 ? 0.06 : -0.01}]
    }
    return [list $times $values]
}

# ---------------------------------------------------------------- ring rate
check_near prelock_rate_known {
    lassign [phase_record 31.0 0.5] times values
    prelock::rate_mhz $times $values 0.04
} 31.0 0.01
check_near prelock_rate_slow {
    lassign [phase_record 15.5 0.5] times values
    prelock::rate_mhz $times $values 0.04
} 15.5 0.01
check_error prelock_rate_kicked_rest {
    lassign [kicked_record] times values
    prelock::rate_mhz $times $values 0.04
} {*no steady rate*}

# ---------------------------------------------------------------- state
set prelock_folder [case_folder prelock]
check_equal prelock_state_last_row {
    write_wave [file join $prelock_folder state.txt] {time vlock xlock.vint time v1#branch xbias.pg} {
        {0.0 0.10 0.50 0.0 1e-6 0.38}
        {15.625e-9 0.91 0.62 15.625e-9 2e-6 0.39}
    }
    set final [prelock::read_state [file join $prelock_folder state.txt]]
    set values [lmap {name value} [dict get $final state] {format %s=%.3f $name $value}]
    list [format %.4g [dict get $final time]] $values
} {1.562e-08 {vlock=0.910 xlock.vint=0.620 xbias.pg=0.390}}
check_error prelock_state_missing {
    prelock::read_state [file join $prelock_folder none.txt]
} {*file is missing*}
check_error prelock_state_garbled {
    write_file [file join $prelock_folder garbled.txt] " time vlock\n 0.0 0.1\n 1e-9 zero\n"
    prelock::read_state [file join $prelock_folder garbled.txt]
} {*not a number*}
check_error prelock_state_short_row {
    write_file [file join $prelock_folder short.txt] " time vlock rp\n 0.0 0.1 0.2\n 1e-9 0.1\n"
    prelock::read_state [file join $prelock_folder short.txt]
} {*2 fields, the header has 3*}
check_error prelock_state_header_only {
    write_file [file join $prelock_folder header.txt] " time vlock\n"
    prelock::read_state [file join $prelock_folder header.txt]
} {*no row after the header*}
check_error prelock_state_currents_only {
    write_wave [file join $prelock_folder currents.txt] {time v1#branch} {{0.0 1e-6} {1e-9 2e-6}}
    prelock::read_state [file join $prelock_folder currents.txt]
} {*no node voltage*}

# ---------------------------------------------------------------- carried nets
check_equal prelock_pick {
    set state [dict create vlock 0.9 xlock.vint 0.6 xvco.xrr.p1 0.3 xvco.xrm.p1 0.2 \
        xvco.mp1 0.1 rp 0.4 clks 1.8]
    dict keys [prelock::pick $state $prelock::carried]
} {vlock xlock.vint xvco.xrr.p1 rp}
check_equal prelock_drop {
    dict keys [prelock::drop [dict create vdd 1.8 vlock 0.9 clk 0 ptail 0.8] $prelock::driven]
} {vlock ptail}

# ---------------------------------------------------------------- deck text
check_equal prelock_ic_prefix {
    prelock::ic_lines [dict create vlock 0.9123456 xlock.vint 0.6 a 1 b 2 c 3] xdut.
} {{.ic v(xdut.vlock)=0.912346 v(xdut.xlock.vint)=0.6 v(xdut.a)=1 v(xdut.b)=2} {+ v(xdut.c)=3}}
check_error prelock_ic_empty {
    prelock::ic_lines [dict create] ""
} {*no net*}
check_equal prelock_without_ic {
    prelock::without_ic "title\nr1 a 0 1k\n.ic v(a)=1 v(b)=2\n+ v(c)=3\n.options klu\n.control\n"
} "title\nr1 a 0 1k\n.options klu\n.control\n"
check_equal prelock_insert {
    prelock::insert "title\nr1 a 0 1k\n.control\nop\n" {{.ic v(a)=1}}
} "title\nr1 a 0 1k\n.ic v(a)=1\n.control\nop\n"
check_error prelock_insert_no_control {
    prelock::insert "title\nr1 a 0 1k\n" {{.ic v(a)=1}}
} {*no .control*}
