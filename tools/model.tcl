# ------------------------------------------------------------------------------
# model.tcl        Runs of the loop model and their measures
# ------------------------------------------------------------------------------

package require Tcl 8.6
package require math::fourier
source [file join [file dirname [info script]] measure.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    variable clock_hz     64.0e6
    variable full_scale_v 0.5
    variable record       8192
    variable settle       1024
    variable first_bin    3
    variable last_bin     128
    variable dc_settle    32
    variable dc_window    128
}

# ---------------------------------------------------------------- inputs
# Frequencies may carry a k or M suffix (101k, 1.5M).
proc model::frequency_value {text} {
    set scale 1.0
    set number $text
    if {[regexp {^(.*)([kM])$} $text -> number suffix]} {
        set scale [expr {$suffix eq "k" ? 1.0e3 : 1.0e6}]
    }
    set value [expr {[measure::number $number "frequency '$text'"] * $scale}]
    if {$value <= 0} {
        error "frequency '$text' must be positive"
    }
    return $value
}

# Odd bin nearest the frequency in a record of 8192 clocks, so the tone
# holds a whole and coprime number of cycles.
proc model::coherent_bin {frequency} {
    variable clock_hz
    variable record
    set value [frequency_value $frequency]
    set bin [expr {2 * int(floor($value * $record / $clock_hz / 2.0)) + 1}]
    if {$bin >= $record / 2} {
        error "tone at $frequency lies above half the clock"
    }
    return $bin
}

proc model::bin_frequency {bin} {
    variable clock_hz
    variable record
    return [expr {$bin * $clock_hz / $record}]
}

proc model::amplitude {dbfs} {
    variable full_scale_v
    return [expr {$full_scale_v * pow(10.0, [measure::number $dbfs "tone level"] / 20.0)}]
}

# ---------------------------------------------------------------- model runs
# Input is {dc LEVEL} in volts or {tone FREQUENCY DBFS}. A tone is used at
# exactly the frequency given, which should be a coherent one. Each run
# compiles the model afresh into its folder and returns one code a clock.
proc model::run {params folder clocks input {seed 1}} {
    variable root

    if {![file isfile $params]} {
        error "$params: parameter file is missing"
    }
    if {![string is integer -strict $clocks] || $clocks < 1} {
        error "clock count '$clocks' must be a positive whole number"
    }
    if {![string is integer -strict $seed]} {
        error "seed '$seed' must be a whole number"
    }
    switch -- [lindex $input 0] {
        dc {
            if {[llength $input] != 2} {
                error "input '$input' must be {dc LEVEL}"
            }
            set level     [measure::number [lindex $input 1] "dc level"]
            set frequency 0.0
            set peak      0.0
        }
        tone {
            if {[llength $input] != 3} {
                error "input '$input' must be {tone FREQUENCY DBFS}"
            }
            set level     0.0
            set frequency [measure::number [lindex $input 1] "tone frequency"]
            set peak      [amplitude [lindex $input 2]]
        }
        default {
            error "input '$input' is neither {dc LEVEL} nor {tone FREQUENCY DBFS}"
        }
    }

    file mkdir $folder
    set folder [file normalize $folder]
    set params [file normalize $params]
    set binary [file join $folder model.vvp]
    set codes  [file join $folder codes.txt]
    set log    [file join $folder model.log]
    file delete -force $binary $codes $log

    # ---------------------------------------------------------------- compile
    set command [list iverilog -g2012 -o $binary -s model_bench \
        "-DMODEL_PARAMS=\"$params\"" \
        "-Pmodel_bench.CODES=\"$codes\"" \
        -Pmodel_bench.SEED=$seed \
        -Pmodel_bench.CLOCKS=$clocks \
        [format "-Pmodel_bench.VIN_DC=%.17g" $level] \
        [format "-Pmodel_bench.TONE_HZ=%.17g" $frequency] \
        [format "-Pmodel_bench.TONE_V=%.17g" $peak] \
        [file join $root model adc_model.sv] \
        [file join $root model model_bench.sv]]
    if {[catch {exec {*}$command 2>@1} message]} {
        error "model compile failed: $message"
    }

    # ---------------------------------------------------------------- run
    if {[catch {exec vvp -n $binary > $log 2>@1}]} {
        set lines [split [string trim [measure::read_text $log]] "\n"]
        error "model run failed: [join [lrange $lines end-4 end] "\n"]"
    }
    return [read_codes $codes $clocks]
}

proc model::read_codes {path clocks} {
    set codes  {}
    set number 0
    foreach line [measure::read_lines $path] {
        incr number
        if {![regexp {^[0-4]$} $line]} {
            error "$path line $number: '$line' is not a code from 0 to 4"
        }
        lappend codes $line
    }
    if {[llength $codes] != $clocks} {
        error "$path: [llength $codes] codes, $clocks expected"
    }
    return $codes
}

# A figure the model printed in its log, for example its loop coefficient a.
proc model::printed {folder name} {
    set path [file join $folder model.log]
    set values [regexp -all -inline -line "^[string map {. \\.} $name] = (\\S+)\$" \
        [measure::read_text $path]]
    if {[llength $values] != 2} {
        error "$path: $name printed [expr {[llength $values] / 2}] times, once expected"
    }
    return [measure::number [lindex $values 1] "$path ($name)"]
}

# ---------------------------------------------------------------- spectrum
# Power of each bin from 0 to 4096 of a Hann-windowed record of 8192 codes.
# math::fourier transforms a power-of-two length by FFT and any other length
# by the direct sum, which would take minutes here.
proc model::spectrum {codes} {
    variable record
    if {[llength $codes] != $record} {
        error "spectrum needs $record codes, found [llength $codes]"
    }
    set pi 3.14159265358979
    set windowed {}
    set n 0
    foreach code $codes {
        lappend windowed [expr {$code * (0.5 - 0.5 * cos(2.0 * $pi * $n / $record))}]
        incr n
    }
    set powers {}
    foreach value [lrange [math::fourier::dft $windowed] 0 [expr {$record / 2}]] {
        lassign $value re im
        lappend powers [expr {$re * $re + $im * $im}]
    }
    return $powers
}

# Signal in the tone's bin and its two neighbours, noise and distortion in
# bins 3 to 128 (1 MHz) without them, over 8192 codes after 1024 settling
# clocks.
proc model::sndr {codes bin} {
    variable record
    variable settle
    variable first_bin
    variable last_bin

    if {[llength $codes] < $settle + $record} {
        error "SNDR needs [expr {$settle + $record}] codes, found [llength $codes]"
    }
    if {![string is integer -strict $bin] || $bin < 1 || $bin + 1 > $last_bin} {
        error "tone bin '$bin' must lie from 1 to [expr {$last_bin - 1}]"
    }
    set powers [spectrum [lrange $codes $settle [expr {$settle + $record - 1}]]]

    set signal 0.0
    set noise  0.0
    for {set k 0} {$k <= $last_bin} {incr k} {
        if {abs($k - $bin) <= 1} {
            set signal [expr {$signal + [lindex $powers $k]}]
        } elseif {$k >= $first_bin} {
            set noise [expr {$noise + [lindex $powers $k]}]
        }
    }
    if {$signal <= 0 || $noise <= 0} {
        error "SNDR undefined: signal power $signal, noise power $noise"
    }
    return [expr {10.0 * log10($signal / $noise)}]
}

# Tone run at the coherent bin nearest the frequency asked, measured as the
# SNDR row asks. Returns bin, tone_hz, a, sndr_db and the codes.
proc model::tone_sndr {params folder frequency dbfs {seed 1}} {
    variable settle
    variable record
    set bin   [coherent_bin $frequency]
    set tone  [bin_frequency $bin]
    set codes [run $params $folder [expr {$settle + $record}] [list tone $tone $dbfs] $seed]
    return [dict create bin $bin tone_hz $tone a [printed $folder a] \
        sndr_db [sndr $codes $bin] codes $codes]
}

# ---------------------------------------------------------------- DC codes
# The dc bench's window: triangular weights over 128 codes after 32 settling
# clocks.
proc model::mean_code {codes} {
    variable dc_settle
    variable dc_window
    if {[llength $codes] < $dc_settle + $dc_window} {
        error "mean code needs [expr {$dc_settle + $dc_window}] codes, found [llength $codes]"
    }
    return [measure::triangular_mean \
        [lrange $codes $dc_settle [expr {$dc_settle + $dc_window - 1}]]]
}

proc model::dc_mean {params folder level {seed 1}} {
    variable dc_settle
    variable dc_window
    return [mean_code [run $params $folder [expr {$dc_settle + $dc_window}] [list dc $level] $seed]]
}

# Model against transistors at one input, in millivolts at the input, on the
# resistor-ratio scale of the dc bench.
proc model::agreement_mv {model_mean circuit_mean vin vref rin rs rref} {
    set model   [dict get [measure::input_error $model_mean   $vin $vref $rin $rs $rref] error_mv]
    set circuit [dict get [measure::input_error $circuit_mean $vin $vref $rin $rs $rref] error_mv]
    return [expr {abs($model - $circuit)}]
}
