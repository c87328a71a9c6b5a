# ------------------------------------------------------------------------------
# run.tcl        Runner for the measurement tests
# ------------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tools measure.tcl]

set cases   [file join $root tests cases]
set scratch [file join $root build tests]
file delete -force $scratch
file mkdir $scratch

set passed 0
set failed 0

# ---------------------------------------------------------------- checks
proc pass {name} {
    incr ::passed
}

proc fail {name message} {
    incr ::failed
    puts "FAIL $name: $message"
}

proc check_equal {name script expected} {
    if {[catch {uplevel #0 $script} result]} {
        fail $name "error: $result"
    } elseif {$result ne $expected} {
        fail $name "got '$result', expected '$expected'"
    } else {
        pass $name
    }
}

proc check_near {name script expected tolerance} {
    if {[catch {uplevel #0 $script} result]} {
        fail $name "error: $result"
    } elseif {![string is double -strict $result] || abs($result - $expected) > $tolerance} {
        fail $name "got $result, expected $expected within $tolerance"
    } else {
        pass $name
    }
}

proc check_error {name script pattern} {
    if {![catch {uplevel #0 $script} result]} {
        fail $name "no error, returned '$result'"
    } elseif {![string match -nocase $pattern $result]} {
        fail $name "error '$result' does not match '$pattern'"
    } else {
        pass $name
    }
}

# ---------------------------------------------------------------- fixtures
proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Same layout as ngspice wrdata with wr_singlescale and wr_vecnames.
proc write_wave {path names rows} {
    set text ""
    foreach name $names {
        append text [format " %-15s" $name]
    }
    append text "\n"
    foreach row $rows {
        foreach value $row {
            append text [format " %.8e" $value]
        }
        append text " \n"
    }
    return [write_file $path $text]
}

# Four DAC bits a clock from t0, rotating as the ring scrambles the units,
# with the code of each clock in codes; two rows a clock.
proc write_codes {path names t0 period codes {low 0.0} {high 1.8}} {
    set rows [list {0 0 0 0 0}]
    set i 0
    foreach code $codes {
        set levels {}
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend levels [expr {(($bit - $i) % 4 + 4) % 4 < $code ? $high : $low}]
        }
        foreach fraction {0.05 0.95} {
            lappend rows [list [expr {$t0 + ($i + $fraction) * $period}] {*}$levels]
        }
        incr i
    }
    return [write_wave $path $names $rows]
}

proc write_values {path values} {
    set text ""
    dict for {name value} $values {
        append text "$name $value\n"
    }
    return [write_file $path $text]
}

proc case_folder {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Runs a post script as signoff does and returns its exit status, its figures
# as a dictionary and in printed order (listing), and its standard error.
proc run_post {script folder {vdd 1.8}} {
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) $vdd
    set errors [file join $::scratch stderr.txt]
    set status [catch {
        exec [info nameofexecutable] [file join $::root tools $script] 2> $errors
    } output options]
    if {$status} {
        lassign [dict get $options -errorcode] kind pid code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : 1}]
    }

    set figures [dict create]
    set listing {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
            lappend listing $name $value
        }
    }
    set channel [open $errors r]
    set message [string trim [read $channel]]
    close $channel
    return [dict create status $status figures $figures listing $listing stderr $message]
}

# A code record that is garbled, cut short, empty or missing must be refused.
proc check_broken_codes {name script folder} {
    foreach {label source pattern} {
        non_numeric non_numeric.txt "*codes.txt line 3*not a number"
        truncated   truncated.txt   "*codes.txt: truncated*"
        empty       empty.txt       "*codes.txt: file is empty"
    } {
        file copy -force [file join $::cases $source] [file join $folder codes.txt]
        check_refusal ${name}_$label [list run_post $script $folder] "${name}_post: $pattern"
    }
    file delete [file join $folder codes.txt]
    check_refusal ${name}_missing [list run_post $script $folder] "${name}_post: *codes.txt: file is missing"
}

proc figure {result name} {
    if {[dict get $result status] != 0} {
        error "exit [dict get $result status]: [dict get $result stderr]"
    }
    return [dict get $result figures $name]
}

# A refused run exits non-zero, prints no figure and says why on stderr.
proc check_refusal {name script pattern} {
    if {[catch {uplevel #0 $script} result]} {
        fail $name "error: $result"
    } elseif {[dict get $result status] == 0} {
        fail $name "exit 0 with [dict get $result figures]"
    } elseif {[dict size [dict get $result figures]] != 0} {
        fail $name "printed figures before failing: [dict get $result figures]"
    } elseif {![string match -nocase $pattern [dict get $result stderr]]} {
        fail $name "message '[dict get $result stderr]' does not match '$pattern'"
    } else {
        pass $name
    }
}

# ---------------------------------------------------------------- run
set files [lsort [glob -nocomplain -directory [file join $root tests] test_*.tcl]]
foreach file $files {
    if {[catch {source $file} message]} {
        fail [file tail $file] "could not run: $message"
    }
}

if {[llength $files] == 0} {
    puts "no test files found"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0 ? 1 : 0}]
