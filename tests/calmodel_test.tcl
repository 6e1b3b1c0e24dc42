#!/usr/bin/env tclsh
# the model half of the calmodel bench on figures with known answers; the transistor half's own
# cases are in tests/measure.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set work [file join $root build test-calmodel]
file mkdir $work
source [file join $root benches calmodel.tcl]
set passed 0
set failed 0

proc run_bench {figures_file} {
    global root work env
    set env(SIGNOFF_DIR) $work
    set output [exec tclsh [file join $root benches calmodel.tcl] -figures $figures_file 2>@1]
    return [figures_of $output]
}

proc check {name figures key expected tolerance} {
    global passed failed
    if {![dict exists $figures $key]} {
        puts "FAIL $name: $key not printed"
        incr failed
        return
    }
    set value [dict get $figures $key]
    if {abs($value - $expected) <= $tolerance} {
        incr passed
    } else {
        puts "FAIL $name: $key = $value, expected $expected +- $tolerance"
        incr failed
    }
}

proc expect_failure {name figures_file} {
    global passed failed root
    if {[catch {exec tclsh [file join $root benches calmodel.tcl] -figures $figures_file 2>@1} output]} {
        incr passed
    } else {
        puts "FAIL $name: broken figures gave a result"
        incr failed
    }
}

proc write_case {name text} {
    global work
    set path [file join $work $name.txt]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

# the stand-in of tests/cases/calmodel_known.cir: the input rises 0.5 mV a code and vref falls
# 0.8 mV a code, so the weight is -1.6; the trip sits 8 codes above the closed-loop null (high
# trip, calibration at 19 with 1.0 mV) or 14 codes below it (low trip, at 8 with 9.8 mV)
set high [file join $cases calmodel_figures_high_trip.txt]
set figures [run_bench $high]
check high_trip $figures step_mv 0.5 1e-6
check high_trip $figures weight -1.6 1e-6
check high_trip $figures model_weight -1.6 1e-4
check high_trip $figures model_code 19 0
check high_trip $figures cal_error_mv 1.0 0.01
check high_trip $figures cal_model_difference_mv 0.0 0.01
check high_trip $figures cal_dc_error_mv 1.0 1e-9

set low [file join $cases calmodel_figures_low_trip.txt]
set figures [run_bench $low]
check low_trip $figures model_code 8 0
check low_trip $figures cal_error_mv 9.8 0.03
check low_trip $figures cal_model_difference_mv 0.0 0.03

# the fitted inputs directly: the balanced offset lies half a step below the input at code 16,
# and the calibration-state offset code_difference steps below that
set inputs [model_inputs [figures_of [read_text $high]]]
check inputs_high $inputs vos_v -2.0e-3 1e-9
check inputs_high $inputs vos_shift_v 4.0e-3 1e-9
set inputs [model_inputs [figures_of [read_text $low]]]
check inputs_low $inputs vos_v 3.5e-3 1e-9
check inputs_low $inputs vos_shift_v -7.0e-3 1e-9

# broken figures
set text [read_text $high]
expect_failure missing_vref [write_case missing_vref [regsub -line {^loop_vref_v_3 = .*$} $text ""]]
expect_failure garbled [write_case garbled [string map {"cal_code = 19" "cal_code = nineteen"} $text]]
expect_failure twice [write_case twice "$text\ncal_code = 19\n"]
expect_failure rising_vref [write_case rising_vref [string map {"loop_vref_v_1 = 1.2298" "loop_vref_v_1 = 1.2098" "loop_vref_v_3 = 1.2282" "loop_vref_v_3 = 1.2082" "loop_vref_v_4 = 1.2274" "loop_vref_v_4 = 1.2074"} $text]]
expect_failure first_code [write_case first_code [string map {"loop_code_0 = 16" "loop_code_0 = 15"} $text]]
expect_failure no_file {/nonexistent/figures.txt}

puts "calmodel: $passed passed, $failed failed"
exit [expr {$failed > 0}]
