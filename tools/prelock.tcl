# ------------------------------------------------------------------------------
# prelock.tcl        Lock settled alone ahead of a whole-circuit run
# ------------------------------------------------------------------------------

package require Tcl 8.6
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] deck.tcl]

namespace eval prelock {
    # ---------------------------------------------------------------- settings
    variable first_us      2.0
    variable next_us       1.0
    variable most_runs     6
    variable drift_mv      2.0
    variable hysteresis    0.04

    # Nets that a whole-circuit run takes over: bias, clock buffers, span_ref,
    # the lock and the replica path. The main path is not among them, since
    # it stands still here.
    variable carried {
        xbias.* xclock.* xspan.* xlock.*
        xvco.xvr.* xvco.xrr.* xvco.xsr?.* xvco.xlr??.* xvco.xdiv.*
        xvco.irep xvco.vrep xvco.rp? xvco.rn? xvco.r? xvco.rb?
        rp rn vr nbias ncas pbias vocm ready ptail srep vlock clk_buf clk_d
    }

    # Nets that the bench's own sources drive
    variable driven {vdd clks clk vrefs vref vinps vinns vinp vinn tm_sel}
}

# ---------------------------------------------------------------- ring rate
# Rising crossings of a differential ring phase, armed below -h and taken
# above +h, so that a ring at rest, kicked once a clock by the samplers,
# gives no edge. The rate spans the first to the last edge.
proc prelock::rate_mhz {times values hysteresis} {
    set edges {}
    set armed 0
    set count [llength $times]
    for {set k 1} {$k < $count} {incr k} {
        set v0 [lindex $values [expr {$k - 1}]]
        set v1 [lindex $values $k]
        if {$v1 < -$hysteresis} {
            set armed 1
        } elseif {$armed && $v0 < $hysteresis && $v1 >= $hysteresis} {
            set t0 [lindex $times [expr {$k - 1}]]
            set t1 [lindex $times $k]
            lappend edges [expr {$t0 + ($t1 - $t0) * ($hysteresis - $v0) / ($v1 - $v0)}]
            set armed 0
        }
    }
    if {[llength $edges] < 3} {
        error "ring phase crosses [llength $edges] times in the record, so it has no steady rate"
    }
    return [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0]) / 1.0e6}]
}

# ---------------------------------------------------------------- state
# The last row of a linearized record of every vector, as a dict of node
# voltages. wrdata of all vectors repeats the time column ahead of the
# branch currents, so the header is read here rather than as a waveform.
# Branch currents and device-internal nodes are left out.
proc prelock::read_state {path} {
    set lines [measure::read_lines $path]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "$path: header does not start with time"
    }
    if {[llength $lines] < 2} {
        error "$path: no row after the header"
    }
    set row [regexp -all -inline {\S+} [lindex $lines end]]
    if {[llength $row] != [llength $names]} {
        error "$path: last row has [llength $row] fields, the header has [llength $names]"
    }
    set state [dict create]
    foreach name [lrange $names 1 end] text [lrange $row 1 end] {
        set value [measure::number $text "$path, last row ($name)"]
        if {[string first # $name] >= 0 || $name eq "time"} {
            continue
        }
        set name [string tolower $name]
        if {[regexp {^v\((.*)\)$} $name -> inner]} {
            set name $inner
        }
        dict set state $name $value
    }
    if {[dict size $state] == 0} {
        error "$path: no node voltage in the record"
    }
    return [dict create time [measure::number [lindex $row 0] "$path, last row (time)"] state $state]
}

proc prelock::pick {state patterns} {
    set picked [dict create]
    dict for {name value} $state {
        foreach pattern $patterns {
            if {[string match $pattern $name]} {
                dict set picked $name $value
                break
            }
        }
    }
    return $picked
}

proc prelock::drop {state names} {
    foreach name $names {
        dict unset state $name
    }
    return $state
}

# .ic lines for a state, each net under the instance path prefix (xdut. for
# a bench that holds the whole modulator as xdut).
proc prelock::ic_lines {state prefix} {
    if {[dict size $state] == 0} {
        error "no net to start from"
    }
    set lines {}
    set row {}
    dict for {name value} $state {
        lappend row [format "v(%s%s)=%.6g" $prefix $name $value]
        if {[llength $row] == 4} {
            lappend lines [join [list [lead $lines] {*}$row] " "]
            set row {}
        }
    }
    if {[llength $row]} {
        lappend lines [join [list [lead $lines] {*}$row] " "]
    }
    return $lines
}

proc prelock::lead {lines} {
    if {[llength $lines] == 0} {
        return .ic
    }
    return +
}

# A deck's own .ic statement, with its continuation lines, is dropped when
# the run continues from a recorded state.
proc prelock::without_ic {text} {
    set kept {}
    set inside 0
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.ic\M} $line]} {
            set inside 1
            continue
        }
        if {$inside && [regexp {^\s*\+} $line]} {
            continue
        }
        set inside 0
        lappend kept $line
    }
    return [join $kept "\n"]
}

# Lines go in just ahead of .control.
proc prelock::insert {text lines} {
    set index [lsearch -regexp [split $text "\n"] {(?i)^\s*\.control\M}]
    if {$index < 0} {
        error "deck has no .control section"
    }
    return [join [linsert [split $text "\n"] $index {*}$lines] "\n"]
}

# ---------------------------------------------------------------- settling run
# Runs the replica path and lock from power-up, then on from the state of
# each run, until the replica runs and vlock moved by less than drift_mv
# over the last 31 clocks. Where the lock settles is the lock bench's row,
# not a condition here, so a lock off its window still gives the whole
# circuit the state it would reach. Returns the carried state.
proc prelock::settle {root dir header netlist} {
    variable first_us
    variable next_us
    variable most_runs
    variable drift_mv
    variable hysteresis
    variable carried
    variable driven

    file mkdir $dir
    set bench  [file join $root benches prelock.sp]
    set period 15.625e-9
    set start  {}
    set total  0.0
    for {set run 1} {$run <= $most_runs} {incr run} {
        set length [expr {$run == 1 ? $first_us : $next_us}]
        set clocks [expr {round($length * 1.0e-6 / $period)}]
        set text [deck::compose $bench $header $netlist [list tend [format %.6e [expr {$clocks * $period}]]]]
        if {$start ne {}} {
            set text [insert [without_ic $text] [ic_lines $start ""]]
        }
        set deck [file join $dir prelock_$run.sp]
        set channel [open $deck w]
        puts $channel $text
        close $channel
        deck::run $deck [file join $dir prelock_$run.log]
        file rename -force [file join $dir prelock_state.txt] [file join $dir prelock_state_$run.txt]
        file rename -force [file join $dir prelock_rate.txt] [file join $dir prelock_rate_$run.txt]
        set total [expr {$total + $clocks * $period * 1.0e6}]

        set wave  [measure::read_wave [file join $dir prelock_rate_$run.txt]]
        set times [measure::column $wave 0]
        set lock  [measure::column $wave 2]
        set drift [expr {abs([lindex $lock end] - [lindex $lock 0]) * 1000.0}]
        if {[catch {rate_mhz $times [measure::column $wave 1] $hysteresis} rate]} {
            set rate 0.0
        }
        set final [read_state [file join $dir prelock_state_$run.txt]]
        set start [drop [dict get $final state] $driven]

        if {$rate > 0 && $drift < $drift_mv} {
            return [dict create state [pick $start $carried] replica_mhz $rate \
                vlock [lindex $lock end] runs $run simulated_us $total]
        }
    }
    error [format "the replica did not settle in %.1f us: %.2f MHz, vlock %.4f V moving %.2f mV over 31 clocks" \
        $total $rate [lindex $lock end] $drift]
}

# Settles the lock for a whole-circuit bench in dir/prelock and prints
# where it settled. Returns the settled state as prelock::settle does.
proc prelock::start {root dir header netlist} {
    set settled [settle $root [file join $dir prelock] $header $netlist]
    puts [format "prelock_replica_mhz = %.4f" [dict get $settled replica_mhz]]
    puts [format "prelock_vlock = %.4f" [dict get $settled vlock]]
    puts [format "prelock_us = %.2f" [dict get $settled simulated_us]]
    return $settled
}
