#!/usr/bin/env tclsh
# tests of benches/retry.tcl on a stand-in deck whose stall is a printed message

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build test-retry]
file delete -force $work
file mkdir $work
set passed 0
set failed 0

proc write_text {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

proc read_text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

write_text [file join $work header.spice] ".param vdd=3.3\n"
write_text [file join $work cells.spice] "* no cells\n"
set deck [read_text [file join $root tests cases retry_deck.sp]]

# one case: the stall block and the step list; returns exit status and printed figures
proc run_case {name stall steps {environment 1} {replace {}}} {
    global work deck root env
    set dir [file join $work $name]
    file mkdir $dir
    set text [string map [list STALL $stall] [string map $replace $deck]]
    write_text [file join $dir deck.sp] $text
    foreach name_env {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        unset -nocomplain env($name_env)
    }
    if {$environment} {
        set env(SIGNOFF_HEADER) [file join $work header.spice]
        set env(SIGNOFF_NETLIST) [file join $work cells.spice]
        set env(SIGNOFF_DIR) $dir
    }
    set status [catch {exec tclsh [file join $root benches retry.tcl] [file join $dir deck.sp] {*}$steps 2> [file join $dir stderr.txt]} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^([a-z_0-9]+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return [list $status $figures]
}

proc expect {name result key value} {
    global passed failed
    lassign $result status figures
    if {$status} {
        puts "FAIL $name: the runner failed"
        incr failed
    } elseif {![dict exists $figures $key] || abs([dict get $figures $key] - $value) > 1e-12} {
        puts "FAIL $name: $key is [expr {[dict exists $figures $key] ? [dict get $figures $key] : {missing}}], expected $value"
        incr failed
    } else {
        incr passed
    }
}

proc refused {name result} {
    global passed failed
    lassign $result status figures
    if {$status && [dict size $figures] == 0} {
        incr passed
    } else {
        puts "FAIL $name: exit $status with figures [dict keys $figures]"
        incr failed
    }
}

set stall_at_10n {if used gt 9e-9 and used lt 1.1e-8
  echo "doAnalyses: TRAN:  Timestep too small; time = 5e-08"
end}
set stall_at_7n {if used gt 6e-9 and used lt 8e-9
  echo "doAnalyses: TRAN:  Timestep too small; time = 5e-08"
end}

# the first limit that runs through is used, in either order of the list
expect first_runs [run_case first_runs {} {10n 7n}] used_s 1e-8
expect first_runs_level [run_case first_runs_level {} {10n 7n}] level_v 1
expect second_runs [run_case second_runs $stall_at_10n {10n 7n 13n}] used_s 7e-9
expect other_order [run_case other_order $stall_at_7n {7n 10n}] used_s 1e-8
expect used_printed [run_case used_printed $stall_at_10n {10n 7n}] max_step_used 7e-9

# a stall at every limit, another error, a missing environment, deck or set line must fail
refused every_stall [run_case every_stall {echo "Timestep too small"} {10n 7n}]
refused other_error [run_case other_error {echo "Error: no such vector"} {10n 7n}]
refused deck_quits [run_case deck_quits {quit 1} {10n 7n}]
refused no_environment [run_case no_environment {} {10n} 0]
refused no_set_line [run_case no_set_line {} {10n} 1 {"set max_step = 10n" "set other = 10n"}]
refused no_include [run_case no_include {} {10n} 1 {".include circuits/dryref.sp" ""}]
refused no_steps [run_case no_steps {} {}]
refused no_figures [run_case no_figures {} {10n} 1 {"echo \"used_s" "echo \"used s" "echo \"level_v" "echo \"level v"}]

puts "retry: $passed passed, $failed failed"
exit [expr {$failed > 0}]
