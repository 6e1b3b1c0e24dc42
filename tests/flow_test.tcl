#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set work [file join $root build test-flow]
file delete -force $work
file mkdir $work
set passed 0
set failed 0

namespace eval bench {
    source [file join $::root benches flow.tcl]
}

proc case_text {name} {
    return [bench::read_text [file join $::cases $name]]
}

proc expect {name script expected} {
    global passed failed
    if {[catch {uplevel 1 $script} value]} {
        puts "FAIL $name: $value"
        incr failed
    } elseif {![string is double -strict $value] || abs($value - $expected) > 1e-9} {
        puts "FAIL $name: got $value, expected $expected"
        incr failed
    } else {
        incr passed
    }
}

proc expect_text {name script expected} {
    global passed failed
    if {[catch {uplevel 1 $script} value] || $value ne $expected} {
        puts "FAIL $name: got '$value', expected '$expected'"
        incr failed
    } else {
        incr passed
    }
}

proc refused {name script} {
    global passed failed
    if {[catch {uplevel 1 $script} value]} {
        incr passed
    } else {
        puts "FAIL $name: gave $value"
        incr failed
    }
}

# route violations are the final count, never an iteration's, and the last of a repeated key
expect route_clean {bench::route_violations [case_text flow_route_clean.json]} 0
expect route_three {bench::route_violations [case_text flow_route_three.json]} 3
expect route_rerun_down {bench::route_violations [case_text flow_route_rerun_down.json]} 2
expect route_rerun_up {bench::route_violations [case_text flow_route_rerun_up.json]} 7
refused route_missing {bench::route_violations [case_text flow_route_missing.json]}
refused route_garbled {bench::route_violations [case_text flow_route_garbled.json]}
refused route_fraction {bench::route_violations [case_text flow_route_fraction.json]}
refused route_empty {bench::route_violations [case_text flow_route_empty.json]}
refused route_no_file {bench::route_violations [case_text flow_route_none.json]}

# slack: the worse of setup and hold, whichever it is and in either order of the lines
expect slack_hold_worse {bench::worst_slack [case_text flow_slack_hold_worse.log]} 0.4299
expect slack_setup_worse {bench::worst_slack [case_text flow_slack_setup_worse.log]} -0.1250
expect slack_hold_first {bench::worst_slack [case_text flow_slack_hold_first.log]} 0.1808
expect slack_setup_first {bench::worst_slack [case_text flow_slack_setup_first.log]} -0.0300
expect slack_negative_hold {bench::worst_slack [case_text flow_slack_negative_hold.log]} -0.0480
refused slack_picoseconds {bench::worst_slack [case_text flow_slack_picoseconds.log]}
refused slack_no_units {bench::worst_slack [case_text flow_slack_no_units.log]}
refused slack_no_hold {bench::worst_slack [case_text flow_slack_no_hold.log]}
refused slack_untimed {bench::worst_slack [case_text flow_slack_untimed.log]}
refused slack_garbled {bench::worst_slack [case_text flow_slack_garbled.log]}
refused slack_twice {bench::worst_slack [case_text flow_slack_twice.log]}
refused slack_empty {bench::worst_slack ""}

# the flow's own variables
set printed "RESULTS_DIR: /run/results\nSLOW_LIB_FILES: /lib/slow.lib \nFAST_LIB_FILES: \n"
expect_text variable_known {bench::flow_variable $printed RESULTS_DIR} /run/results
expect_text variable_trimmed {bench::flow_variable $printed SLOW_LIB_FILES} /lib/slow.lib
refused variable_empty {bench::flow_variable $printed FAST_LIB_FILES}
refused variable_missing {bench::flow_variable $printed LOG_DIR}
refused variable_twice {bench::flow_variable "$printed$printed" RESULTS_DIR}

# the whole script against a missing flow and stand-ins for it that fail or leave nothing;
# each must exit non-zero and print no figure
proc run_script {name flow_home} {
    global root work
    set dir [file join $work $name]
    file mkdir $dir
    set status [catch {exec env FLOW_HOME=$flow_home SIGNOFF_DIR=$dir \
        tclsh [file join $root benches flow.tcl] 2> [file join $dir stderr.txt]} output]
    return [list $status $output]
}

proc script_refused {name result reason} {
    global passed failed work
    lassign $result status output
    set message [bench::read_text [file join $work $name stderr.txt]]
    if {!$status || [regexp -line {^[a-z_]+ = } $output]} {
        puts "FAIL $name: exit $status with output '$output'"
        incr failed
    } elseif {[string first $reason $message] < 0} {
        puts "FAIL $name: refused for another reason: $message"
        incr failed
    } else {
        incr passed
    }
}

proc stand_in {name makefile} {
    global work cases
    set dir [file join $work $name flow_home]
    file mkdir $dir
    file copy -force [file join $cases $makefile] [file join $dir Makefile]
    return $dir
}

script_refused script_no_flow [run_script script_no_flow [file join $work nowhere]] \
    "no ORFS Makefile"
script_refused script_flow_fails [run_script script_flow_fails [stand_in script_flow_fails flow_fails.mk]] \
    "the flow failed"
script_refused script_flow_empty [run_script script_flow_empty [stand_in script_flow_empty flow_empty.mk]] \
    "5_2_route.json is missing"
script_refused script_no_database \
    [run_script script_no_database [stand_in script_no_database flow_no_database.mk]] \
    "timing at the slow corner failed"

puts "flow: $passed passed, $failed failed"
exit [expr {$failed > 0}]
