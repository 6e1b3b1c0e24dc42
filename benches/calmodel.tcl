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

# the model's inputs from the sample's closed-loop readings: the trim step from the input
# against the code, the offset with the dac balanced, and the calibration-state offset one
# code_difference of steps away from the closed loop's
proc model_inputs {figures} {
    set codes {}
    set inputs {}
    set vrefs {}
    for {set k 0} {$k < 6} {incr k} {
        lappend codes [figure $figures loop_code_$k]
        lappend inputs [expr {[figure $figures loop_input_mv_$k] * 1e-3}]
        lappend vrefs [figure $figures loop_vref_v_$k]
    }
    if {[lindex $codes 0] != 16} {
        error "the first closed-loop code is [lindex $codes 0], not 16"
    }
    set step [slope $codes $inputs]
    if {!($step > 0)} {
        error "the closed-loop input does not rise with the code (step $step V)"
    }
    set weight [slope $inputs $vrefs]
    if {!($weight < 0)} {
        error "vref does not fall as the closed-loop input rises (weight $weight)"
    }
    set difference [figure $figures code_difference]
    set balanced [expr {[lindex $inputs 0] - 0.5*$step}]
    set inputs_of [dict create \
        step_v $step \
        weight $weight \
        loop_input_v [lindex $inputs 0] \
        loop_vref_v [lindex $vrefs 0] \
        vos_v [expr {$balanced - $difference*$step}] \
        vos_shift_v [expr {$difference*$step}]]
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
        set text [exec tclsh [file join $root benches retry.tcl] \
            [file join $root benches calmodel.sp] 50n 20n 35n 2>@stderr]
    } else {
        error "usage: tclsh benches/calmodel.tcl ?-figures FILE?"
    }
    set figures [figures_of $text]
    set inputs [model_inputs $figures]
    set results [run_model $root $work $inputs]

    set difference [expr {[dict get $results cal_error_mv] - [figure $figures cal_dc_error_mv]}]
    puts [string trim $text]
    puts "step_mv = [format %.6f [expr {[dict get $inputs step_v] * 1e3}]]"
    puts "weight = [format %.6f [dict get $inputs weight]]"
    dict for {name value} $results {
        puts "$name = $value"
    }
    puts "cal_model_difference_mv = [format %.6f $difference]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $root $argv} message]} {
        puts stderr "calmodel: $message"
        exit 1
    }
}
