#!/usr/bin/env tclsh
# tests of benches/retry.tcl on stand-in decks: a stall is a printed message, and the seeded
# operating point is told from a cold start by a bistable node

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

# a limit with a charge tolerance rewrites chgtol in the deck's .options line for that run only
set with_options {"vsource a 0 1" ".options method=gear chgtol=1e-16\nvsource a 0 1"}
proc options_line {name attempt} {
    global work
    regexp -line {^\.options .*$} [read_text [file join $work $name attempt$attempt.sp]] line
    return $line
}
proc expect_line {name attempt expected} {
    global passed failed
    set line [options_line $name $attempt]
    if {$line eq $expected} {
        incr passed
    } else {
        puts "FAIL $name: attempt $attempt has '$line', expected '$expected'"
        incr failed
    }
}
expect chgtol_used [run_case chgtol_used {} {10n/1e-14} 1 $with_options] chgtol_used 1e-14
expect_line chgtol_used 1 ".options method=gear chgtol=1e-14"
expect chgtol_second [run_case chgtol_second $stall_at_10n {10n/1e-14 7n} 1 $with_options] used_s 7e-9
expect_line chgtol_second 1 ".options method=gear chgtol=1e-14"
expect_line chgtol_second 2 ".options method=gear chgtol=1e-16"
refused chgtol_garbled [run_case chgtol_garbled {} {10n/tight} 1 $with_options]
refused chgtol_no_options [run_case chgtol_no_options {} {10n/1e-14}]

# with -seed: the operating point starts from the seeding transient's node voltages
set seed_deck [read_text [file join $root tests cases retry_seed_deck.sp]]

# a stand-in for ngspice that stalls a seeding run at a 10 ns limit and passes the rest on
set real_ngspice [auto_execok ngspice]
if {$real_ngspice eq ""} {
    error "ngspice is not on the path"
}
set fake [file join $work fake]
file mkdir $fake
write_text [file join $fake ngspice] "#!/bin/sh
# stand-in for ngspice: a seeding run with a 10 ns limit prints a stall
if grep -q '^wrnodev' \"\$2\" && grep -q '^tran 20n .* 0 10n uic\$' \"\$2\"; then
  echo 'doAnalyses: TRAN:  Timestep too small; time = 5e-08'
  exit 0
fi
exec $real_ngspice \"\$@\"
"
file attributes [file join $fake ngspice] -permissions 0755

proc run_seed {name arguments {quit {}} {stall 0} {nodeset {}}} {
    global work seed_deck root env fake
    set dir [file join $work $name]
    file mkdir $dir
    write_text [file join $dir deck.sp] [string map [list QUIT $quit NODESET $nodeset] $seed_deck]
    set env(SIGNOFF_HEADER) [file join $work header.spice]
    set env(SIGNOFF_NETLIST) [file join $work cells.spice]
    set env(SIGNOFF_DIR) $dir
    set path $env(PATH)
    if {$stall} {
        set env(PATH) "$fake:$path"
    }
    set arguments [string map [list DECK [file join $dir deck.sp]] $arguments]
    set status [catch {exec tclsh [file join $root benches retry.tcl] {*}$arguments 2> [file join $dir stderr.txt]} output]
    set env(PATH) $path
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^([a-z_0-9]+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return [list $status $figures]
}

# the stand-in's operating point fails from ngspice's own start (x at -1 V) and reads +1 V from
# the seed; with its own nodeset it needs no seed
expect seeded_state [run_seed seeded_state {-seed 100n DECK 10n 7n}] level_v 1
expect seeded_flag [run_seed seeded_flag {-seed 100n DECK 10n 7n}] op_seeded 1
expect plain_state [run_seed plain_state {-seed 100n DECK 10n 7n} {} 0 {.nodeset v(x)=0.9}] level_v 1
expect plain_flag [run_seed plain_flag {-seed 100n DECK 10n 7n} {} 0 {.nodeset v(x)=0.9}] op_seeded 0
refused cold_state [run_seed cold_state {DECK 10n 7n}]
expect seed_step [run_seed seed_step {-seed 100n DECK 10n 7n}] seed_step_used 1e-8
expect seed_second [run_seed seed_second {-seed 100n DECK 10n 7n} {} 1] seed_step_used 7e-9
expect seed_second_state [run_seed seed_second_state {-seed 100n DECK 10n 7n} {} 1] level_v 1
expect seed_other_order [run_seed seed_other_order {-seed 100n DECK 7n 10n} {} 1] seed_step_used 7e-9
expect seed_klu [run_seed seed_klu {-seed 100n DECK 10n 7n} {} 0 {.options klu}] level_v 1
# the seeding transient keeps klu, the seeded operating point runs without it
foreach {file wanted} {seed1.sp 1 seeded.sp 0} {
    set has [regexp -line {^\.options .*\mklu\M} [read_text [file join $work seed_klu $file]]]
    if {$has != $wanted} {
        puts "FAIL seed_klu: $file has klu $has, expected $wanted"
        incr failed
    } else {
        incr passed
    }
}

# a seed that stalls at every limit, a seeded run that fails, another failure of the first run,
# and a bad stop time must fail
refused seed_every_stall [run_seed seed_every_stall {-seed 100n DECK 10n} {} 1]
refused seeded_quits [run_seed seeded_quits {-seed 100n DECK 10n} {quit 1}]
refused plain_error [run_seed plain_error {-seed 100n DECK 10n} {echo "Error: no such vector"} 0 {.nodeset v(x)=0.9}]
refused seed_no_stop [run_seed seed_no_stop {-seed DECK 10n}]
refused seed_bad_stop [run_seed seed_bad_stop {-seed 1x DECK 10n}]
refused seed_chgtol [run_seed seed_chgtol {-seed 100n DECK 10n/1e-14}]

# with -gmin: a failed operating point is tried again from ngspice's own start at the given
# gmin before the seed. the stand-in fails below a gmin_used of 1e-13 and reads -1 V without a
# seed, +1 V from it
set gmin_deck [read_text [file join $root tests cases retry_gmin_deck.sp]]
proc run_gmin {name arguments {nodeset {}}} {
    global gmin_deck seed_deck
    set saved $seed_deck
    set seed_deck $gmin_deck
    set result [run_seed $name $arguments {} 0 $nodeset]
    set seed_deck $saved
    return $result
}
proc expect_text {name result key value} {
    global passed failed
    lassign $result status figures
    if {$status || ![dict exists $figures $key] || [dict get $figures $key] ne $value} {
        puts "FAIL $name: exit $status, $key is [expr {[dict exists $figures $key] ? [dict get $figures $key] : {missing}}], expected $value"
        incr failed
    } else {
        incr passed
    }
}
set result [run_gmin gmin_second {-seed 100n -gmin 1e-12 DECK 10n}]
expect gmin_second_state $result level_v -1
expect gmin_second_flag $result op_seeded 0
expect_text gmin_second_used $result gmin_used 1e-12
set result [run_gmin gmin_own {-seed 100n -gmin 1e-12 DECK 10n} {.nodeset v(x)=0.9}]
expect gmin_own_state $result level_v 1
expect_text gmin_own_used $result gmin_used 1e-15
set result [run_gmin gmin_then_seed {-seed 100n -gmin 1e-14 DECK 10n}]
expect gmin_then_seed_state $result level_v 1
expect gmin_then_seed_flag $result op_seeded 1
expect_text gmin_then_seed_used $result gmin_used 1e-15
expect gmin_absent [run_gmin gmin_absent {-seed 100n DECK 10n}] op_seeded 1
# the second run's deck has the new gmin, the first its own
foreach {file wanted} {plain.sp 1e-15 plain_gmin.sp 1e-12} {
    set value missing
    set path [file join $work gmin_second $file]
    if {[file exists $path]} {
        regexp -line {^set gmin_used = (\S+)$} [read_text $path] -> value
    }
    if {$value ne $wanted} {
        puts "FAIL gmin_second: $file has gmin $value, expected $wanted"
        incr failed
    } else {
        incr passed
    }
}
refused gmin_no_seed [run_gmin gmin_no_seed {-gmin 1e-12 DECK 10n}]
refused gmin_garbled [run_gmin gmin_garbled {-seed 100n -gmin tight DECK 10n}]
refused gmin_no_value [run_gmin gmin_no_value {-seed 100n -gmin DECK 10n}]
refused gmin_no_line [run_seed gmin_no_line {-seed 100n -gmin 1e-12 DECK 10n}]

# the seed file: wrnodev's lines as nodesets; a garbled or empty file must fail
namespace eval runner {
    source [file join $::root benches retry.tcl]
}
proc nodeset_case {name text expected} {
    global work passed failed
    set path [file join $work $name.ic]
    write_text $path $text
    set status [catch {runner::nodesets $path} result]
    if {$expected eq "error"} {
        if {$status} {
            incr passed
        } else {
            puts "FAIL $name: read as '$result'"
            incr failed
        }
    } elseif {$status || $result ne $expected} {
        puts "FAIL $name: '$result', expected '$expected'"
        incr failed
    } else {
        incr passed
    }
}
nodeset_case nodeset_lines "* Intermediate Transient Solution\n.ic v(x) = 1\n.ic v(xb.y) = -2.5e-03\n" ".nodeset v(x)=1\n.nodeset v(xb.y)=-2.5e-03"
nodeset_case nodeset_garbled "* header\n.ic v(x) = 1\n.ic v(y) = nan\n" error
nodeset_case nodeset_other_line "* header\n.ic v(x) = 1\nv(y) 2\n" error
nodeset_case nodeset_empty "* Intermediate Transient Solution\n" error

# the seeded run's deck loses the klu option of its .options lines, and nothing else
proc klu_case {name text expected} {
    global passed failed
    set result [runner::without_klu $text]
    if {$result ne $expected} {
        puts "FAIL $name: '$result', expected '$expected'"
        incr failed
    } else {
        incr passed
    }
}
klu_case klu_first ".options klu method=gear reltol=1e-4\nr1 a 0 1k" ".options method=gear reltol=1e-4\nr1 a 0 1k"
klu_case klu_last ".options method=gear klu\n.end" ".options method=gear\n.end"
klu_case klu_elsewhere "* klu in a comment\nxklu a b kluster\n.options method=gear" "* klu in a comment\nxklu a b kluster\n.options method=gear"

puts "retry: $passed passed, $failed failed"
exit [expr {$failed > 0}]
