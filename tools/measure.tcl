# ------------------------------------------------------------------------------
# measure.tcl        Code, settling and count measurements
# ------------------------------------------------------------------------------

package require Tcl 8.6

namespace eval measure {
    variable figures {}
}

# ---------------------------------------------------------------- script frame
# Every failure is raised as a Tcl error whose message names the file or the
# quantity. A post script runs its body through measure::run, which turns any
# error into a message on stderr and a non-zero exit, so a check that cannot
# be made never prints a figure.
proc measure::run {script body} {
    variable figures
    set figures {}
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "$script: $message"
        exit 1
    }
    foreach {name value} $figures {
        puts [format "%s = %.10g" $name $value]
    }
    exit 0
}

# A command bench runs its body through measure::timed_run, which also
# prints the CPU time of the bench and its simulators, whether the body
# succeeds or not, so that the cost of a failed run is still counted.
proc measure::timed_run {script body} {
    variable figures
    set figures {}
    if {[catch {uplevel #0 $body} message]} {
        puts [format "cpu_seconds = %.1f" [cpu_seconds]]
        puts stderr "$script: $message"
        exit 1
    }
    foreach {name value} $figures {
        puts [format "%s = %.10g" $name $value]
    }
    puts [format "cpu_seconds = %.1f" [cpu_seconds]]
    exit 0
}

proc measure::report {name value} {
    variable figures
    lappend figures $name [number $value "figure $name"]
}

proc measure::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set"
    }
    return $::env($name)
}

proc measure::signoff_file {name} {
    return [file join [environment SIGNOFF_DIR] $name]
}

# ---------------------------------------------------------------- CPU time
# CPU time of this process and of every child it has waited for, in seconds
proc measure::cpu_seconds {} {
    set text [measure::read_text /proc/self/stat]
    set fields [regexp -all -inline {\S+} [string range $text [string last ")" $text] end]]
    set ticks [exec getconf CLK_TCK]
    set total 0
    foreach index {12 13 14 15} {
        incr total [lindex $fields $index]
    }
    return [expr {double($total) / $ticks}]
}

# ---------------------------------------------------------------- plots
proc measure::draw {script picture} {
    file delete -force $picture
    if {[catch {exec gnuplot $script 2>@1} message]} {
        error "gnuplot failed: $message"
    }
    if {![file exists $picture] || [file size $picture] == 0} {
        error "$picture: gnuplot wrote no picture"
    }
}

# ---------------------------------------------------------------- numbers
proc measure::number {text where} {
    if {![string is double -strict $text] || ![regexp {^[-+0-9.eE]+$} $text]} {
        error "$where: '$text' is not a number"
    }
    set value [expr {double($text)}]
    if {abs($value) > 1.0e300} {
        error "$where: '$text' is out of range"
    }
    return $value
}

# ---------------------------------------------------------------- file reading
proc measure::read_text {path} {
    if {![file exists $path]} {
        error "$path: file is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc measure::read_lines {path} {
    set text [read_text $path]

    if {[string trim $text] eq ""} {
        error "$path: file is empty"
    }

    # A record cut short by a killed run ends in the middle of a line.
    if {[string index $text end] ne "\n"} {
        error "$path: truncated, the last line is incomplete"
    }
    return [split [string trimright $text "\n"] "\n"]
}

# Waveforms come from wrdata with wr_singlescale and wr_vecnames set: one
# header line starting with time, then one row of plain numbers a time point.
proc measure::read_wave {path} {
    set lines [read_lines $path]

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        if {[string is double -strict [lindex $names 0]]} {
            error "$path: no header line of vector names (wr_vecnames not set)"
        }
        error "$path: header does not start with time (wr_singlescale not set)"
    }
    if {[llength $names] < 2} {
        error "$path: header names no vector after time"
    }
    foreach name [lrange $names 1 end] {
        if {$name eq "time"} {
            error "$path: time appears more than once (wr_singlescale not set)"
        }
        if {[string is double -strict $name]} {
            error "$path: header field '$name' is a number, not a vector name"
        }
    }

    # Large records are screened as a whole for characters and exponents that
    # no plain number holds; only a rejected record is searched line by line.
    set width [llength $names]
    set body  [lrange $lines 1 end]
    set screened [expr {![regexp {[^-+0-9.eE \t\n]|[eE]\+?[3-9][0-9][0-9]} [join $body "\n"]]}]

    set rows     {}
    set previous -Inf
    set number   1
    foreach line $body {
        incr number
        set row [string trim $line]
        if {!$screened} {
            set row [regexp -all -inline {\S+} $line]
            foreach text $row {
                number $text "$path line $number"
            }
        }
        if {[llength $row] != $width} {
            error "$path: line $number has [llength $row] fields, the header has $width"
        }
        foreach text $row {
            if {![string is double -strict $text]} {
                number $text "$path line $number"
            }
        }
        set time [lindex $row 0]
        if {$time <= $previous} {
            error "$path: line $number, time does not increase"
        }
        set previous $time
        lappend rows $row
    }

    if {[llength $rows] < 2} {
        error "$path: fewer than two time points"
    }
    return [dict create path $path names $names rows $rows]
}

proc measure::column {wave index} {
    set values {}
    foreach row [dict get $wave rows] {
        lappend values [lindex $row $index]
    }
    return $values
}

proc measure::column_index {wave name} {
    set index [lsearch -exact [dict get $wave names] $name]
    if {$index < 0} {
        error "[dict get $wave path]: no column named $name"
    }
    return $index
}

proc measure::require_width {wave width} {
    set names [dict get $wave names]
    if {[llength $names] != $width} {
        error "[dict get $wave path]: [llength $names] columns ([join $names { }]), $width expected"
    }
}

# Value files hold one "name value" line a quantity, as written by an echo
# with redirection; "name = value" from a print is taken as well.
proc measure::read_values {path required} {
    set values [dict create]
    set number 0
    foreach line [read_lines $path] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] == 3 && [lindex $fields 1] eq "="} {
            set fields [lreplace $fields 1 1]
        }
        if {[llength $fields] != 2} {
            error "$path line $number: expected 'name value', found '$line'"
        }
        lassign $fields name text
        if {[dict exists $values $name]} {
            error "$path line $number: $name given twice"
        }
        dict set values $name [number $text "$path line $number ($name)"]
    }

    foreach name $required {
        if {![dict exists $values $name]} {
            error "$path: no value for $name"
        }
    }
    return $values
}

# ---------------------------------------------------------------- waveform access
# Query times must ascend. Values between time points are interpolated.
proc measure::sample {times values queries} {
    set last  [expr {[llength $times] - 1}]
    set start [lindex $times 0]
    set end   [lindex $times end]
    set index 0
    set result {}
    foreach query $queries {
        if {$query < $start || $query > $end} {
            error "sample time $query s lies outside the record ($start to $end s)"
        }
        while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] < $query} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        lappend result [expr {$v0 + ($v1 - $v0) * ($query - $t0) / ($t1 - $t0)}]
    }
    return $result
}

proc measure::rising_edges {times values threshold {after -Inf}} {
    set edges {}
    set count [llength $times]
    for {set k 1} {$k < $count} {incr k} {
        set v0 [lindex $values [expr {$k - 1}]]
        set v1 [lindex $values $k]
        if {$v0 < $threshold && $v1 >= $threshold} {
            set t0   [lindex $times [expr {$k - 1}]]
            set t1   [lindex $times $k]
            set time [expr {$t0 + ($t1 - $t0) * ($threshold - $v0) / ($v1 - $v0)}]
            if {$time > $after} {
                lappend edges $time
            }
        }
    }
    return $edges
}

proc measure::first_reach {times values level} {
    if {[lindex $values 0] >= $level} {
        return [lindex $times 0]
    }
    set edges [rising_edges $times $values $level]
    if {[llength $edges] == 0} {
        error "never reaches $level"
    }
    return [lindex $edges 0]
}

# ---------------------------------------------------------------- codes
# Clock i is sampled at mid-period, t0 + (i + 0.5) period; its code is the
# number of bit columns above vdd/2.
proc measure::clocks_in_record {wave t0 period} {
    set rows  [dict get $wave rows]
    set start [lindex $rows 0 0]
    set end   [lindex $rows end 0]
    if {$t0 + 0.5 * $period < $start} {
        error "[dict get $wave path]: first clock at $t0 s begins before the record"
    }
    return [expr {max(0, int(floor(($end - $t0) / $period - 0.5)) + 1)}]
}

proc measure::codes {wave t0 period vdd first count} {
    set queries {}
    for {set i $first} {$i < $first + $count} {incr i} {
        lappend queries [expr {$t0 + ($i + 0.5) * $period}]
    }

    set times [column $wave 0]
    set codes [lrepeat $count 0]
    set width [llength [dict get $wave names]]
    for {set bit 1} {$bit < $width} {incr bit} {
        set levels [sample $times [column $wave $bit] $queries]
        set i 0
        foreach level $levels {
            if {$level > 0.5 * $vdd} {
                lset codes $i [expr {[lindex $codes $i] + 1}]
            }
            incr i
        }
    }
    return $codes
}

proc measure::triangular_mean {codes} {
    set count [llength $codes]
    if {$count == 0} {
        error "no codes to average"
    }
    set sum    0.0
    set weight 0.0
    for {set i 0} {$i < $count} {incr i} {
        set w [expr {min($i + 1, $count - $i)}]
        set sum    [expr {$sum + $w * [lindex $codes $i]}]
        set weight [expr {$weight + $w}]
    }
    return [expr {$sum / $weight}]
}

# Resistor-ratio transfer: k = 2 + vin Rref / (2 Vref (Rin + Rs)).
proc measure::input_error {k_mean vin vref rin rs rref} {
    foreach {name value} [list vref $vref "rin + rs" [expr {$rin + $rs}] rref $rref] {
        if {$value <= 0} {
            error "$name must be positive, found $value"
        }
    }
    set scale   [expr {2.0 * $vref * ($rin + $rs) / $rref}]
    set k_ideal [expr {2.0 + $vin / $scale}]
    return [dict create k_ideal $k_ideal error_mv [expr {1000.0 * ($k_mean - $k_ideal) * $scale}]]
}

# ---------------------------------------------------------------- code windows
# Settings of a bench that writes codes: the named values, with vdd and
# period positive.
proc measure::code_settings {name required} {
    set settings [read_values [signoff_file $name] [concat vdd period $required]]
    foreach quantity {vdd period} {
        if {[dict get $settings $quantity] <= 0} {
            error "$name: $quantity must be positive, found [dict get $settings $quantity]"
        }
    }
    return $settings
}

# Triangular-weighted mean of count codes after skip clocks from t0; the
# record must hold them all.
proc measure::window_mean {wave t0 period vdd skip count} {
    set clocks [clocks_in_record $wave $t0 $period]
    if {$clocks < $skip + $count} {
        error "[file tail [dict get $wave path]]: $clocks clocks recorded, [expr {$skip + $count}] needed"
    }
    return [triangular_mean [codes $wave $t0 $period $vdd $skip $count]]
}

# A transfer window skips 32 clocks and averages the next 128. error_mv is
# signed.
proc measure::window_error {wave t0 period vdd vin vref rin rs rref} {
    set k_mean [window_mean $wave $t0 $period $vdd 32 128]
    set error  [input_error $k_mean $vin $vref $rin $rs $rref]
    return [dict create code_mean $k_mean error_mv [dict get $error error_mv]]
}

# Windows that open step clocks apart, the first after the 32 settling
# clocks: the mean code and signed error of each, in order, and the error
# of largest magnitude.
proc measure::window_errors {wave t0 period vdd vin vref rin rs rref count step} {
    if {$count < 1 || $step < 1 || $count != int($count) || $step != int($step)} {
        error "windows and window_step must be whole and at least 1, found $count and $step"
    }
    set count [expr {int($count)}]
    set step  [expr {int($step)}]
    set last  [expr {32 + ($count - 1) * $step + 128}]
    set clocks [clocks_in_record $wave $t0 $period]
    if {$clocks < $last} {
        error "[file tail [dict get $wave path]]: $clocks clocks recorded, $last needed"
    }
    set codes  [codes $wave $t0 $period $vdd 0 $last]
    set means  {}
    set errors {}
    set worst  -1.0
    for {set k 0} {$k < $count} {incr k} {
        set first  [expr {32 + $k * $step}]
        set k_mean [triangular_mean [lrange $codes $first [expr {$first + 127}]]]
        set error  [dict get [input_error $k_mean $vin $vref $rin $rs $rref] error_mv]
        lappend means  $k_mean
        lappend errors $error
        if {abs($error) > $worst} {
            set worst  [expr {abs($error)}]
            set signed $error
        }
    }
    return [dict create means $means errors $errors worst_mv $worst worst_signed_mv $signed]
}

# ---------------------------------------------------------------- settling
# Settle time is the moment after which the value stays inside the band of
# tolerance times its final value up to the end of the record, interpolated
# on the band edge it last crossed.
proc measure::settle_time {times values final {tolerance 0.01}} {
    if {$final == 0} {
        error "final value is zero, so a relative band is undefined"
    }
    set band  [expr {abs($final) * $tolerance}]
    set upper [expr {$final + $band}]
    set lower [expr {$final - $band}]

    set last [expr {[llength $values] - 1}]
    set value [lindex $values $last]
    if {$value > $upper || $value < $lower} {
        error "never settles: last point $value is outside 1 % of $final"
    }

    for {set j [expr {$last - 1}]} {$j >= 0} {incr j -1} {
        set value [lindex $values $j]
        if {$value > $upper || $value < $lower} {
            break
        }
    }
    if {$j < 0} {
        return [lindex $times 0]
    }

    set edge [expr {$value > $upper ? $upper : $lower}]
    set t0   [lindex $times $j]
    set t1   [lindex $times [expr {$j + 1}]]
    set v1   [lindex $values [expr {$j + 1}]]
    return [expr {$t0 + ($t1 - $t0) * ($value - $edge) / ($value - $v1)}]
}

# ---------------------------------------------------------------- serial readout
# tm_ctrl raises done and presents the first bit on one rising clk edge, then
# moves sdo one bit a rising edge. A bit is the sdo level an eighth of a
# period before each rising clk edge after done, which keeps the bench's
# clock-to-output delay out of the data.
proc measure::serial_bits {wave clk sdo done threshold period count} {
    set path  [dict get $wave path]
    set times [column $wave 0]

    set rises [rising_edges $times [column $wave $done] $threshold]
    if {[llength $rises] == 0} {
        error "$path: done never rises"
    }
    set start [lindex $rises 0]

    set edges [rising_edges $times [column $wave $clk] $threshold $start]
    if {[llength $edges] < $count} {
        error "$path: [llength $edges] clock edges after done, $count bits needed"
    }

    set queries {}
    foreach edge [lrange $edges 0 [expr {$count - 1}]] {
        lappend queries [expr {$edge - 0.125 * $period}]
    }
    if {[lindex $queries 0] <= $start} {
        error "$path: first bit would be sampled before done rises"
    }

    set bits {}
    foreach level [sample $times [column $wave $sdo] $queries] {
        lappend bits [expr {$level > $threshold ? 1 : 0}]
    }
    return $bits
}

proc measure::unsigned {bits} {
    set value 0
    foreach bit $bits {
        set value [expr {2 * $value + $bit}]
    }
    return $value
}

proc measure::kv_figures {count_a count_b levels} {
    dict with levels {}
    if {$vb == $va} {
        error "tester levels va and vb are equal"
    }
    if {$fclk <= 0} {
        error "fclk must be positive, found $fclk"
    }
    set kv_count  [expr {($count_b - $count_a) * $fclk / (8.0 * 256.0 * ($vb - $va))}]
    set kv_direct [expr {($fb_direct - $fa_direct) / ($vb - $va)}]
    if {$kv_direct == 0} {
        error "direct Kv is zero, fa_direct equals fb_direct"
    }
    return [dict create kv_count $kv_count kv_direct $kv_direct \
        error_pct [expr {100.0 * abs($kv_count - $kv_direct) / abs($kv_direct)}]]
}

# ---------------------------------------------------------------- noise contributions
# A .noise run with one point a summary leaves each source's integrated
# input-referred noise in volts rms, written by "print all" from the noise2
# plot. MOS sources read inoise_total.m.PATH and resistors inoise_total_PATH
# (r.PATH inside a subcircuit); a further suffix names one mechanism of that
# source, of which 1overf and _1overf are the flicker part.
proc measure::read_noise {path} {
    set mechanisms {1overf id igb igd igs rbdb rbpb rbpd rbps rbsb rd rg rs}
    set total   {}
    set sources [dict create]
    set flicker [dict create]
    set number  0
    foreach line [read_lines $path] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\S+) = (\S+)$} [string trim $line] -> name text]} {
            error "$path line $number: expected 'name = value', found '$line'"
        }
        set value [number $text "$path line $number ($name)"]
        if {$value < 0} {
            error "$path line $number: $name is negative"
        }

        if {[string match onoise* $name]} {
            continue
        } elseif {$name eq "inoise_total"} {
            if {$total ne ""} {
                error "$path line $number: inoise_total given twice"
            }
            set total $value
            continue
        } elseif {[regexp {^inoise_total\.[a-z]\.(.+)\.([0-9a-z]+)$} $name -> device mechanism]
                  && $mechanism in $mechanisms} {
            if {$mechanism eq "1overf"} {
                dict set flicker $device $value
            }
            continue
        } elseif {[regexp {^inoise_total\.[a-z]\.(.+)$} $name -> device]} {
        } elseif {[regexp {^inoise_total_(.+)_(1overf|thermal)$} $name -> device mechanism]} {
            regsub {^r\.} $device {} device
            if {$mechanism eq "1overf"} {
                dict set flicker $device $value
            }
            continue
        } elseif {[regexp {^inoise_total_(.+)$} $name -> device]} {
            regsub {^r\.} $device {} device
        } else {
            error "$path line $number: '$name' is not an input noise vector"
        }
        if {[dict exists $sources $device]} {
            error "$path line $number: $device given twice"
        }
        dict set sources $device $value
    }

    if {$total eq ""} {
        error "$path: no inoise_total"
    }
    if {[dict size $sources] == 0} {
        error "$path: no noise source (was the analysis run with one point a summary?)"
    }
    dict for {device value} $flicker {
        if {![dict exists $sources $device]} {
            error "$path: flicker part of $device, which has no total"
        }
    }

    # The sources are uncorrelated, so their powers add up to the total.
    set power 0.0
    dict for {device value} $sources {
        set power [expr {$power + $value * $value}]
    }
    if {abs(sqrt($power) - $total) > 1e-3 * $total} {
        error [format "%s: the sources add up to %.6g V, inoise_total is %.6g V" \
            $path [expr {sqrt($power)}] $total]
    }
    return [dict create total $total sources $sources flicker $flicker]
}

# Sums the noise power of each block. Patterns are tried in order on the
# lower-case source path and the first match takes the source; a source
# that no pattern takes is an error. Returns block {power flicker_power}.
proc measure::noise_blocks {noise patterns} {
    set blocks [dict create]
    foreach {pattern block} $patterns {
        dict set blocks $block {0.0 0.0}
    }
    dict for {device value} [dict get $noise sources] {
        set block ""
        foreach {pattern name} $patterns {
            if {[string match $pattern [string tolower $device]]} {
                set block $name
                break
            }
        }
        if {$block eq ""} {
            error "noise source $device belongs to no block"
        }
        set part 0.0
        if {[dict exists $noise flicker $device]} {
            set part [dict get $noise flicker $device]
        }
        lassign [dict get $blocks $block] power flicker
        dict set blocks $block [list [expr {$power + $value * $value}] \
            [expr {$flicker + $part * $part}]]
    }
    return $blocks
}
