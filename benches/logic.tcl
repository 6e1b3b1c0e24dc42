#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build logic]
}
file mkdir $work

# the model's design values, at 27 C with no offset and the design's 0.772 mV centre step
source [file join $root model design.tcl]
set params [dict merge $design_values {
    temp_c      27
    vos_v       0
    vos_shift_v 0
    trim_bit0_v 0.772e-3
    trim_bit1_v 1.544e-3
    trim_bit2_v 3.088e-3
    trim_bit3_v 6.176e-3
    trim_bit4_v 12.352e-3
}]

# -drop NAME leaves a parameter out, and plusargs go to vvp
set extra {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set arg [lindex $argv $i]
    if {$arg eq "-drop"} {
        incr i
        set name [lindex $argv $i]
        if {![dict exists $params $name]} {
            puts stderr "logic.tcl: no parameter $name to drop"
            exit 2
        }
        dict unset params $name
    } elseif {[string index $arg 0] eq "+"} {
        lappend extra $arg
    } else {
        puts stderr "logic.tcl: unknown argument $arg"
        exit 2
    }
}

# a table given on the command line replaces the bit steps
if {[lsearch -glob $extra +trim_table=*] >= 0} {
    foreach bit {0 1 2 3 4} {
        dict unset params trim_bit${bit}_v
    }
}

# $value$plusargs takes the first match, so the command line goes first
set plusargs $extra
dict for {name value} $params {
    lappend plusargs +$name=$value
}

set sources [list [file join $root model dryref_model.sv] [file join $root rtl dryref_cal.sv] \
                 [file join $root benches logic_tb.sv]]
set vvp_file [file join $work logic.vvp]
set log_file [file join $work logic.log]

if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -s logic_tb -o $vvp_file {*}$sources 2>@1} output]} {
    puts stderr $output
    puts stderr "logic.tcl: compile failed"
    exit 1
}

set status [catch {exec vvp -n $vvp_file {*}$plusargs >& $log_file} output]
set file [open $log_file]
set log [read $file]
close $file
if {$status} {
    puts stderr $log
    puts stderr "logic.tcl: vvp failed: $output"
    exit 1
}

# vvp reports some run-time errors and carries on
foreach line [split $log \n] {
    if {[string match FAIL* $line]} {
        puts stderr $line
    } elseif {[regexp {(^|\s)(VVP )?(ERROR|error)[:\s]} $line]} {
        puts stderr $log
        puts stderr "logic.tcl: vvp reported an error: $line"
        exit 1
    }
}

# vvp exits 0 whatever the bench found, so the two summary lines decide
set summary {}
foreach name {failures unknown_outputs} {
    set lines [regexp -all -inline -line "^$name = (\\d+)\$" $log]
    if {[llength $lines] != 2} {
        puts stderr "logic.tcl: [expr {[llength $lines] / 2}] lines '$name = N' in $log_file"
        exit 1
    }
    lappend summary "$name = [lindex $lines 1]"
}
puts [join $summary \n]
