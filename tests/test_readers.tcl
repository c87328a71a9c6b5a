# ------------------------------------------------------------------------------
# test_readers.tcl        Waveform and value file readers
# ------------------------------------------------------------------------------

# ---------------------------------------------------------------- waveforms
set wave [measure::read_wave [write_wave [file join $scratch readers wave.txt] \
    {time v(a) v(b)} {{0 0 1} {1e-9 1.8 -2.5e-3} {3e-9 0.9 4}}]]

check_equal wave_names   {dict get $wave names}                  {time v(a) v(b)}
check_equal wave_rows    {llength [dict get $wave rows]}        3
check_near  wave_value   {lindex [measure::column $wave 2] 1}  -2.5e-3 1e-15
check_near  wave_sample  {measure::sample {0 1 3} {0 1.8 0.9} 2} 1.35 1e-12
check_error wave_outside {measure::sample {0 1 3} {0 1.8 0.9} 3.5} "*outside the record*"
check_equal wave_named   {measure::column_index $wave v(b)}     2
check_error wave_unnamed {measure::column_index $wave v(c)}     "*no column named v(c)*"

check_error wave_missing     {measure::read_wave [file join $cases absent.txt]}         "*absent.txt: file is missing"
check_error wave_empty       {measure::read_wave [file join $cases empty.txt]}          "*empty.txt: file is empty"
check_error wave_truncated   {measure::read_wave [file join $cases truncated.txt]}      "*truncated*"
check_error wave_short_row   {measure::read_wave [file join $cases short_row.txt]}      "*line 4 has 2 fields, the header has 3"
check_error wave_non_numeric {measure::read_wave [file join $cases non_numeric.txt]}    "*line 3*'1.8000000O+00' is not a number"
check_error wave_nan         {measure::read_wave [file join $cases nan.txt]}            "*'nan' is not a number"
check_error wave_no_header   {measure::read_wave [file join $cases no_header.txt]}      "*no header line*"
check_error wave_multiscale  {measure::read_wave [file join $cases multiscale.txt]}     "*wr_singlescale*"
check_error wave_backwards   {measure::read_wave [file join $cases time_backwards.txt]} "*line 4, time does not increase"

# ---------------------------------------------------------------- values
set dc_names {vin vdd t0 period vref rin rs rref}

check_near  values_print   {dict get [measure::read_values [file join $cases values_print.txt] $dc_names] vin} 0.1 1e-15
check_error values_missing {measure::read_values [file join $cases values_missing.txt] $dc_names} "*no value for rref"
check_error values_garbled {measure::read_values [file join $cases values_garbled.txt] $dc_names} "*(vref): '0.5O' is not a number"
check_error values_twice   {measure::read_values [file join $cases values_twice.txt] $dc_names}   "*vin given twice"
check_error values_empty   {measure::read_values [file join $cases empty.txt] $dc_names}          "*file is empty"

# ---------------------------------------------------------------- numbers
foreach {label text} {hex 0x10 infinite Inf underscore 1_0 blank " 1" overflow 1e400 empty ""} {
    check_error number_$label [list measure::number $text test] "test: *"
}
check_near number_exponent {measure::number -1.5E-3 test} -1.5e-3 1e-18
