# ------------------------------------------------------------------------------
# rtl.tcl        Icarus runs and their printed figures
# ------------------------------------------------------------------------------

package require Tcl 8.6
source [file join [file dirname [info script]] measure.tcl]

namespace eval rtl {}

# ---------------------------------------------------------------- tools
# Runs a command with its output in a log, bounded by a time-out. A non-zero
# exit, a time-out or a missing tool raises an error holding the log's tail.
proc rtl::execute {what log seconds args} {
    if {[auto_execok [lindex $args 0]] eq ""} {
        error "$what: [lindex $args 0] is not installed"
    }
    set status [catch {exec timeout $seconds {*}$args > $log 2>@1} message options]
    if {$status} {
        set code 1
        lassign [dict get $options -errorcode] kind pid code
        if {$kind eq "CHILDSTATUS" && $code == 124} {
            error "$what: stopped after $seconds s"
        }
        set tail ""
        if {[file exists $log]} {
            set tail [join [lrange [split [string trim [measure::read_text $log]] "\n"] end-9 end] "\n"]
        }
        error "$what failed (exit $code):\n$tail"
    }
    return [measure::read_text $log]
}

# ---------------------------------------------------------------- figures
# A bench prints each figure once as "name = integer or decimal", and its end
# line last. A run without the end line did not finish, whatever it printed.
proc rtl::read_figures {text names finished} {
    set lines [split [string trimright $text "\n"] "\n"]
    if {[lsearch -exact $lines $finished] < 0} {
        error "the bench did not finish (no line '$finished')"
    }

    set figures [dict create]
    foreach line $lines {
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> name text]} {
            continue
        }
        if {[lsearch -exact $names $name] < 0} {
            continue
        }
        if {[dict exists $figures $name]} {
            error "$name is printed twice"
        }
        dict set figures $name [measure::number [string trim $text] $name]
    }

    foreach name $names {
        if {![dict exists $figures $name]} {
            error "no figure $name in the bench's output"
        }
    }
    return $figures
}

# A count must be a whole number that is not negative.
proc rtl::count {figures name} {
    set value [dict get $figures $name]
    if {$value < 0 || $value != floor($value)} {
        error "$name = $value is not a count"
    }
    return [expr {entier($value)}]
}
