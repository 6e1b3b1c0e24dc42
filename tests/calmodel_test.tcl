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

# figures printed by the bench's control block on the stand-in of tests/cases/calmodel_known.cir:
# the input rises 0.5 mV a code and vref falls 0.8 mV a code, so the weight is -1.6; the first
# stage's output rises the design slope a code through the trip level at the trip, 8 codes above the
# closed-loop null (high trip, at 19.5) or 14 codes below it (low trip, at 8.5)
set high [file join $cases calmodel_figures_high_trip.txt]
set figures [run_bench $high]
check high_trip $figures step_mv 0.5 1e-6
check high_trip $figures weight -1.6 1e-6
check high_trip $figures trip_code 19.5 1e-4
check high_trip $figures offset_cal_mv -2.0 1e-4
check high_trip $figures model_weight -1.6 1e-4
check high_trip $figures model_code 19 0
check high_trip $figures model_code_difference 0 0
check high_trip $figures cal_error_mv 1.0 0.01
check high_trip $figures cal_model_difference_mv 0.0 0.01
check high_trip $figures cal_dc_error_mv 1.0 1e-9

set low [file join $cases calmodel_figures_low_trip.txt]
set figures [run_bench $low]
check low_trip $figures trip_code 8.5 1e-4
check low_trip $figures model_code 8 0
check low_trip $figures cal_error_mv 9.8 0.03
check low_trip $figures cal_model_difference_mv 0.0 0.03

# two fixed codes, as the bench prints them when the end code is not read: the same trip from
# code 16 and the design slope
set two [write_case two_fixed [regsub -all -line {^fixed_(code|x_v)_2 = .*$} [read_text $high] ""]]
set figures [run_bench $two]
check two_fixed $figures trip_code 19.5 1e-4
check two_fixed $figures model_code 19 0

# the fitted inputs directly: the balanced closed-loop offset lies half a step below the input
# at code 16, and the calibration-state offset is the trim at the trip code, with its sign
# turned
set inputs [model_inputs [figures_of [read_text $high]]]
check inputs_high $inputs vos_v -2.0e-3 1e-9
check inputs_high $inputs vos_shift_v 4.0e-3 1e-9
set inputs [model_inputs [figures_of [read_text $low]]]
check inputs_low $inputs vos_v 3.5e-3 1e-9
check inputs_low $inputs vos_shift_v -7.0e-3 1e-9

# the trip code: bracketed by two readings in the window, found by the design gain from the
# reading nearest the trip, and beyond the highest and the lowest fixed code
set x $trip_x_v
set g $design_gain_v
check bracketed [dict create trip_code [trip_code {16 8 24} {-0.2 -0.7 0.2}]] trip_code [expr {16 + ($x + 0.2)/0.4*8}] 1e-9
check nearest [dict create trip_code [trip_code {16 8 24} {-0.0640 -0.6280 0.46}]] trip_code [expr {16 + ($x + 0.064)/$g}] 1e-9
check above [dict create trip_code [trip_code {16 8 24} {-0.7 -0.85 -0.1345}]] trip_code [expr {24 + ($x + 0.1345)/$g}] 1e-9
check below [dict create trip_code [trip_code {16 8 24} {0.5 0.1475 0.6}]] trip_code [expr {8 + ($x - 0.1475)/$g}] 1e-9
check order [dict create trip_code [trip_code {24 16 8} {0.2 -0.2 -0.7}]] trip_code [expr {16 + ($x + 0.2)/0.4*8}] 1e-9
check low_end [dict create trip_code [trip_code {16 8 0} {0.6 0.43 -0.1345}]] trip_code [expr {($x + 0.1345)/$g}] 1e-9
check high_end [dict create trip_code [trip_code {16 24 31} {-0.85 -0.3 0.2}]] trip_code [expr {24 + ($x + 0.3)/0.5*7}] 1e-9
foreach {name codes outputs} {
    falling {16 8 24} {0.2 0.3 -0.1}
    saturated {16 8 24} {0.5 0.45 0.6}
    repeated {16 16 24} {-0.2 -0.2 0.2}
} {
    if {[catch {trip_code $codes $outputs}]} {
        incr passed
    } else {
        puts "FAIL $name: the trip code was found"
        incr failed
    }
}

# broken figures
set text [read_text $high]
expect_failure missing_vref [write_case missing_vref [regsub -line {^loop_vref_v_2 = .*$} $text ""]]
expect_failure missing_fixed [write_case missing_fixed [regsub -line {^fixed_x_v_2 = .*$} $text ""]]
expect_failure missing_fixed_code [write_case missing_fixed_code [regsub -line {^fixed_code_2 = .*$} $text ""]]
expect_failure one_fixed [write_case one_fixed [regsub -all -line {^fixed_(code|x_v)_[12] = .*$} $text ""]]
expect_failure garbled [write_case garbled [string map {"cal_code = 19" "cal_code = nineteen"} $text]]
expect_failure twice [write_case twice "$text\ncal_code = 19\n"]
expect_failure rising_vref [write_case rising_vref [string map {"loop_vref_v_0 = 1.221" "loop_vref_v_0 = 1.231" "loop_vref_v_1 = 1.2218" "loop_vref_v_1 = 1.2288"} $text]]
expect_failure no_code_16 [write_case no_code_16 [string map {"loop_code_2 = 16" "loop_code_2 = 15"} $text]]
expect_failure one_point [write_case one_point [regsub -all -line {^loop_(code|input_mv|vref_v)_[01] = .*$} $text ""]]
expect_failure no_file {/nonexistent/figures.txt}

puts "calmodel: $passed passed, $failed failed"
exit [expr {$failed > 0}]
