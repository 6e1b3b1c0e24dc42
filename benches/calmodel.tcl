#!/usr/bin/env tclsh
# usage: tclsh benches/calmodel.tcl ?-figures FILE?
#
# the transistor half runs benches/calmodel.sp through benches/retry.tcl; with -figures, its
# printed figures are read from FILE instead

set root [file normalize [file join [file dirname [info script]] ..]]

proc read_text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# every 'name = number' line; any other line but an empty one is refused, and so is a name
# printed twice
proc figures_of {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^([a-z_0-9]+) = ([-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?)$} $line -> name value]} {
            error "unexpected line in the transistor figures: $line"
        }
        if {[dict exists $figures $name]} {
            error "$name printed twice"
        }
        dict set figures $name $value
    }
    return $figures
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "the transistor run printed no $name"
    }
    return [dict get $figures $name]
}

# least-squares slope of ys against xs
proc slope {xs ys} {
    set count [llength $xs]
    set mean_x [expr {[::tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[::tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x)**2}]
        set sxy [expr {$sxy + ($x - $mean_x)*($y - $mean_y)}]
    }
    if {$sxx == 0.0} {
        error "the closed-loop readings span one value only"
    }
    return [expr {$sxy / $sxx}]
}

# the second stage trips where the first stage's output d2 - d1 reaches trip_x_v, and below
# the trip that output rises design_gain_v a code; both from make cal-transfer, the
# calibration-state transfer without mismatch at tt (doc/notes/calmodel.md). readings outside
# the window are compressed by the first stage's swing and serve only to bracket the trip
set trip_x_v 0.0906
set design_gain_v 0.0779
set window_low_v -0.8
set window_high_v 0.3

proc in_window {x} {
    global window_low_v window_high_v
    return [expr {$x >= $window_low_v && $x <= $window_high_v}]
}

# the continuous code at which the comparator trips, from the first stage's output at the fixed
# codes: between the two readings that bracket the trip level when both lie in the window,
# otherwise from the reading in the window nearest the trip with the design gain
proc trip_code {codes outputs} {
    global trip_x_v design_gain_v
    set points [lsort -real -index 0 [lmap code $codes x $outputs {list $code $x}]]
    for {set k 1} {$k < [llength $points]} {incr k} {
        lassign [lindex $points [expr {$k - 1}]] code_low x_low
        lassign [lindex $points $k] code_high x_high
        if {$code_high == $code_low || !($x_high > $x_low)} {
            error "the first stage's output does not rise with the code ($code_low: $x_low V, $code_high: $x_high V)"
        }
        if {$x_low <= $trip_x_v && $trip_x_v <= $x_high && [in_window $x_low] && [in_window $x_high]} {
            return [expr {$code_low + ($trip_x_v - $x_low)*($code_high - $code_low)/($x_high - $x_low)}]
        }
    }
    set nearest {}
    foreach point $points {
        lassign $point code x
        if {[in_window $x] && ($nearest eq "" || abs($x - $trip_x_v) < abs([lindex $nearest 1] - $trip_x_v))} {
            set nearest $point
        }
    }
    if {$nearest eq ""} {
        error "no reading of the first stage lies in its window"
    }
    lassign $nearest code x
    return [expr {$code + ($trip_x_v - $x)/$design_gain_v}]
}

# the model's inputs from the sample's readings: the trim step from the closed-loop input
# against the code, the closed-loop offset with the dac balanced, and the calibration-state
# offset from the trip code, where the trim cancels it
proc model_inputs {figures} {
    set codes {}
    set inputs {}
    set vrefs {}
    for {set k 0} {[dict exists $figures loop_code_$k]} {incr k} {
        lappend codes [figure $figures loop_code_$k]
        lappend inputs [expr {[figure $figures loop_input_mv_$k] * 1e-3}]
        lappend vrefs [figure $figures loop_vref_v_$k]
    }
    if {[llength $codes] < 2} {
        error "fewer than two closed-loop points"
    }
    set at16 [lsearch -exact -real $codes 16]
    if {$at16 < 0} {
        error "the closed loop was not read at code 16"
    }
    set step [slope $codes $inputs]
    if {!($step > 0)} {
        error "the closed-loop input does not rise with the code (step $step V)"
    }
    set weight [slope $inputs $vrefs]
    if {!($weight < 0)} {
        error "vref does not fall as the closed-loop input rises (weight $weight)"
    }

    # two or three fixed codes: the end code 31 is printed only where its reading can lie in
    # the window (benches/calmodel.sp)
    set fixed_codes {}
    set fixed_outputs {}
    for {set k 0} {[dict exists $figures fixed_code_$k] || [dict exists $figures fixed_x_v_$k]} {incr k} {
        lappend fixed_codes [figure $figures fixed_code_$k]
        lappend fixed_outputs [figure $figures fixed_x_v_$k]
    }
    if {[llength $fixed_codes] < 2} {
        error "fewer than two fixed-code readings of the first stage"
    }
    set trip [trip_code $fixed_codes $fixed_outputs]
    set closed [expr {[lindex $inputs $at16] - 0.5*$step}]
    set calibrating [expr {-($trip - 15.5)*$step}]
    set inputs_of [dict create \
        step_v $step \
        weight $weight \
        trip_code $trip \
        loop_input_v [lindex $inputs $at16] \
        loop_vref_v [lindex $vrefs $at16] \
        vos_v $calibrating \
        vos_shift_v [expr {$closed - $calibrating}]]
    return $inputs_of
}

proc run_model {root work inputs} {
    source [file join $root model design.tcl]
    set plusargs {}
    dict for {name value} $design_values {
        lappend plusargs +$name=$value
    }
    lappend plusargs +temp_c=27
    foreach name {vos_v vos_shift_v loop_input_v loop_vref_v} {
        lappend plusargs +$name=[dict get $inputs $name]
    }
    lappend plusargs +loop_weight=[dict get $inputs weight]
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend plusargs +trim_bit${bit}_v=[expr {[dict get $inputs step_v] * (1 << $bit)}]
    }

    set sources [list [file join $root model dryref_model.sv] [file join $root rtl dryref_cal.sv] \
        [file join $root benches calmodel_tb.sv]]
    set vvp_file [file join $work calmodel_model.vvp]
    exec iverilog -g2012 -Wall -Wno-timescale -s calmodel_tb -o $vvp_file {*}$sources 2>@1
    set log [exec vvp -n $vvp_file {*}$plusargs 2>@1]
    set file [open [file join $work calmodel_model.log] w]
    puts $file $log
    close $file
    if {[regexp -line {(FATAL|ERROR|Error)} $log]} {
        error "the model run failed:\n$log"
    }
    set results [dict create]
    foreach name {model_units model_load_scale model_weight model_code cal_error_mv} {
        set lines [regexp -all -inline -line "^$name = (\\S+)\$" $log]
        if {[llength $lines] != 2 || ![string is double -strict [lindex $lines 1]]} {
            error "the model run printed no single $name"
        }
        dict set results $name [lindex $lines 1]
    }
    return $results
}

proc main {root arguments} {
    global env
    set work [file join $root build calmodel]
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set work [file normalize $env(SIGNOFF_DIR)]
    }
    file mkdir $work

    if {[llength $arguments] == 2 && [lindex $arguments 0] eq "-figures"} {
        set text [read_text [lindex $arguments 1]]
    } elseif {[llength $arguments] == 0} {
        # a stall in the supply ramp comes at the same time whatever the step limit, so the
        # charge tolerance changes before the limit does; 4e-15 took a quarter fewer points
        # than 1e-15 where both ran through
        set text [exec tclsh [file join $root benches retry.tcl] \
            [file join $root benches calmodel.sp] 500n/1e-14 500n/4e-15 500n/1e-15 200n/1e-14 \
            200n/1e-15 50n/1e-14 50n/1e-15 50n 20n 35n 2>@stderr]
    } else {
        error "usage: tclsh benches/calmodel.tcl ?-figures FILE?"
    }
    set figures [figures_of $text]
    set inputs [model_inputs $figures]
    set results [run_model $root $work $inputs]

    set difference [expr {[dict get $results cal_error_mv] - [figure $figures cal_dc_error_mv]}]
    set codes [expr {[dict get $results model_code] - [figure $figures cal_code]}]
    puts [string trim $text]
    puts "step_mv = [format %.6f [expr {[dict get $inputs step_v] * 1e3}]]"
    puts "weight = [format %.6f [dict get $inputs weight]]"
    puts "trip_code = [format %.4f [dict get $inputs trip_code]]"
    puts "offset_cal_mv = [format %.6f [expr {[dict get $inputs vos_v] * 1e3}]]"
    dict for {name value} $results {
        puts "$name = $value"
    }
    puts "model_code_difference = $codes"
    puts "cal_model_difference_mv = [format %.6f $difference]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $root $argv} message]} {
        puts stderr "calmodel: $message"
        exit 1
    }
}
