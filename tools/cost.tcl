# ------------------------------------------------------------------------------
# cost.tcl        CPU time of every simulation run
# ------------------------------------------------------------------------------

package require Tcl 8.6
source [file join [file dirname [info script]] measure.tcl]

# Budget of one run, CPU-minutes
namespace eval cost {
    variable budget_minutes 12
}

# ---------------------------------------------------------------- one run
# Every transient deck ends with `print cpu_seconds`, ngspice's own CPU time
# read from ps, because this ngspice build reports wall time under rusage.
# A run whose deck and log hold no transient (op, ac, noise) is listed as
# untimed.
proc cost::read_run {path} {
    set text [measure::read_text $path]

    set transient [regexp -line {^Initial Transient Solution} $text]
    set deck [file join [file dirname $path] run.sp]
    if {[file exists $deck]} {
        set transient [expr {$transient
            || [regexp -nocase -line {^\s*\.?tran\s} [measure::read_text $deck]]}]
    }
    set values [regexp -all -inline -line {^cpu_seconds\s*=\s*(\S*)\s*$} $text]
    if {[llength $values] == 0 && [file tail $path] eq "command.log"} {
        error "$path: command bench without a cpu_seconds line"
    }
    if {[llength $values] == 0} {
        if {[regexp -line {^\s*cpu_seconds\M} $text]} {
            error "$path: cpu_seconds line is garbled"
        }
        if {$transient} {
            error "$path: transient run without a cpu_seconds line"
        }
        return ""
    }
    if {[llength $values] > 2} {
        error "$path: cpu_seconds is printed [expr {[llength $values] / 2}] times"
    }

    set value [lindex $values 1]
    if {![string is double -strict $value] || ![regexp {^[-+0-9.eE]+$} $value]
            || $value < 0 || $value > 1.0e6} {
        error "$path: cpu_seconds '$value' is not a CPU time"
    }
    return [expr {$value / 60.0}]
}

# ---------------------------------------------------------------- step counts
# A deck that calls `rusage traniter tranpoints` leaves the Newton iterations
# and time points of its transient in the log. They do not depend on the load
# of the machine, so runs from different machines and hours compare by them.
# A deck without the call gives none, and its counts are shown as "-".
proc cost::read_steps {path} {
    set text [measure::read_text $path]
    set deck [file join [file dirname $path] run.sp]
    set promised [expr {[file exists $deck]
        && [regexp -nocase -line {^\s*rusage\s.*\mtraniter\M} [measure::read_text $deck]]}]

    set counts [dict create]
    foreach {key label} {iterations {Transient iterations} points {Transient timepoints}} {
        set values [regexp -all -inline -line "^$label\\s*=\\s*(\\S*)\\s*\$" $text]
        if {[llength $values] == 0} {
            if {[regexp -line "^$label\\M" $text]} {
                error "$path: '$label' line is garbled"
            }
            if {$promised} {
                error "$path: deck calls rusage but the log has no '$label' line"
            }
            continue
        }
        if {[llength $values] > 2} {
            error "$path: '$label' is printed [expr {[llength $values] / 2}] times"
        }
        set value [lindex $values 1]
        if {![regexp {^[0-9]+$} $value] || $value == 0} {
            error "$path: $label '$value' is not a count"
        }
        dict set counts $key $value
    }
    if {[dict size $counts] == 1} {
        error "$path: only one of the transient iterations and time points is given"
    }
    return $counts
}

# ---------------------------------------------------------------- run folders
# A run folder is .../BENCH/RUN/run.log, or command.log for a command bench,
# which prints the CPU time of its own decks and programs; the path above
# BENCH (configuration, spec or fault) is kept so that equal names from two
# trees stay apart.
proc cost::find_runs {root} {
    if {![file isdirectory $root]} {
        error "$root: no run folders"
    }
    set logs {}
    set pending [list $root]
    while {[llength $pending] > 0} {
        set pending [lassign $pending folder]
        foreach entry [lsort [glob -nocomplain -directory $folder *]] {
            if {[file isdirectory $entry]} {
                lappend pending $entry
            } elseif {[file tail $entry] in {run.log command.log}} {
                lappend logs $entry
            }
        }
    }
    if {[llength $logs] == 0} {
        error "$root: no run.log or command.log below it"
    }

    set runs {}
    set prefix [llength [file split $root]]
    foreach log [lsort $logs] {
        set parts [lrange [file split [file dirname $log]] $prefix end]
        if {[llength $parts] < 2} {
            error "$log: not inside a BENCH/RUN folder"
        }
        set bench [lindex $parts end-1]
        set run   [lindex $parts end]
        set tree  [join [lrange $parts 0 end-2] /]
        set steps [read_steps $log]
        lappend runs [dict create tree $tree bench $bench run $run \
            minutes [read_run $log] \
            iterations [expr {[dict exists $steps iterations] ? [dict get $steps iterations] : ""}] \
            points [expr {[dict exists $steps points] ? [dict get $steps points] : ""}]]
    }
    return $runs
}

# ---------------------------------------------------------------- summary
proc cost::summary {runs} {
    set total 0.0
    set timed 0
    set untimed 0
    set longest {}
    foreach run $runs {
        set minutes [dict get $run minutes]
        if {$minutes eq ""} {
            incr untimed
            continue
        }
        incr timed
        set total [expr {$total + $minutes}]
        if {$longest eq "" || $minutes > [dict get $longest minutes]} {
            set longest $run
        }
    }
    if {$timed == 0} {
        error "no run carries a CPU time"
    }
    return [dict create total $total timed $timed untimed $untimed longest $longest]
}

proc cost::table {runs} {
    variable budget_minutes
    set summary [summary $runs]
    set lines {}
    set format "%-28s %-16s %-24s %9s %11s %9s  %s"
    lappend lines [string trimright [format $format tree bench run CPU-min iterations points ""]]
    foreach run $runs {
        set minutes [dict get $run minutes]
        if {$minutes eq ""} {
            set shown "untimed"
            set note "no transient"
        } else {
            set shown [format %.2f $minutes]
            set note [expr {$minutes > $budget_minutes ? "over [format %g $budget_minutes]" : ""}]
        }
        set iterations [dict get $run iterations]
        set points     [dict get $run points]
        lappend lines [string trimright [format $format [dict get $run tree] \
            [dict get $run bench] [dict get $run run] $shown \
            [expr {$iterations eq "" ? "-" : $iterations}] \
            [expr {$points eq "" ? "-" : $points}] $note]]
    }

    set longest [dict get $summary longest]
    lappend lines ""
    lappend lines [format "%-70s %9.2f" "total of [dict get $summary timed] timed runs" \
        [dict get $summary total]]
    lappend lines [format "%-70s %9.2f" "longest: [dict get $longest bench] [dict get $longest run]" \
        [dict get $longest minutes]]
    if {[dict get $summary untimed] > 0} {
        lappend lines "not timed, no transient: [dict get $summary untimed] runs"
    }
    return [join $lines "\n"]
}

# ---------------------------------------------------------------- command
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/signoff"}]
    if {[catch {puts [cost::table [cost::find_runs $root]]} message]} {
        puts stderr "cost: $message"
        exit 1
    }
}
