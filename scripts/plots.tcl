#!/usr/bin/env tclsh
# usage: tclsh scripts/plots.tcl SPEC NOISE OUT
#
# the datasheet's curves from the data files that the benches write into their run folders:
# SPEC holds the runs of `signoff run signoff/dryref.toml` (build/signoff/dryref/spec), NOISE
# the noise run of datasheet/dryref_datasheet.toml; the pictures go to OUT

proc read_text {path} {
    if {![file isfile $path]} {
        error "missing data file $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# a wrdata table: every line holds columns numbers, and there is at least one line
proc check_table {path columns} {
    set count 0
    foreach line [split [read_text $path] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != $columns} {
            error "$path: [llength $fields] columns, expected $columns: $line"
        }
        foreach value $fields {
            if {![string is double -strict $value]} {
                error "$path: not a number: $line"
            }
        }
        incr count
    }
    if {$count < 2} {
        error "$path holds no curve"
    }
    return $path
}

# the step_K figures of a trim run's log, as a table of code and step
proc trim_steps {log out} {
    set rows {}
    for {set k 0} {$k < 31} {incr k} {
        if {![regexp -line "^step_$k = (\\S+)\$" [read_text $log] -> value] || ![string is double -strict $value]} {
            error "$log holds no step_$k"
        }
        lappend rows "[expr {$k + 0.5}] $value"
    }
    set file [open $out w]
    puts $file [join $rows \n]
    close $file
    return $out
}

proc gnuplot {script} {
    set status [catch {exec gnuplot << $script 2>@1} output]
    if {$status} {
        error "gnuplot failed: $output"
    }
}

proc main {spec noise out} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not on the path"
    }
    file mkdir $out
    set corners {tt slow_cold fast_hot}
    set head "set terminal pngcairo size 640,400 font ',10'\nset grid\nset key top right\n"

    # reference against temperature, trim frozen at the 27 C code
    set lines {}
    foreach corner $corners {
        set table [check_table [file join $spec tc $corner tc_curve.txt] 2]
        lappend lines "'$table' using 1:(\$2*1000) with lines lw 2 title '$corner' noenhanced"
    }
    gnuplot "$head
set output '[file join $out vref_temperature.png]'
set xlabel 'temperature (C)'
set ylabel 'vref (mV)'
set xrange \[-40:85\]
set key bottom left
plot [join $lines {, }]
"

    # supply rejection
    set lines {}
    foreach corner $corners {
        set table [check_table [file join $spec psrr $corner psrr_curve.txt] 2]
        lappend lines "'$table' using 1:2 with lines lw 2 title '$corner' noenhanced"
    }
    gnuplot "$head
set output '[file join $out psrr.png]'
set logscale x
set format x '10^{%L}'
set xlabel 'frequency (Hz)'
set ylabel 'rejection of avdd ripple (dB)'
set key bottom left
plot [join $lines {, }]
"

    # loop gain and phase at tt
    set table [check_table [file join $spec loop tt loop_curve.txt] 4]
    gnuplot "$head
set output '[file join $out loop_gain.png]'
set logscale x
set format x '10^{%L}'
set xlabel 'frequency (Hz)'
set ylabel 'loop gain (dB)'
set y2label 'phase (degrees)'
set ytics nomirror
set y2tics
plot '$table' using 1:2 with lines lw 2 title 'gain', '$table' using 3:4 axes x1y2 with lines lw 2 title 'phase'
"

    # calibration after a 10 us ramp, and start-up after a 1 ms ramp, at tt
    foreach {bench picture} {cal calibration.png startup startup.png} {
        set table [check_table [file join $spec $bench tt settle_curve.txt] 6]
        gnuplot "$head
set output '[file join $out $picture]'
set xlabel 'time (us)'
set ylabel 'vref (V)'
set y2label 'avdd (V)'
set ytics nomirror
set y2tics
set key bottom right
plot '$table' using (\$1*1e6):2 with lines lw 2 title 'vref', '$table' using (\$3*1e6):4 axes x1y2 with lines title 'avdd', '$table' using (\$5*1e6):(\$6/1.2*0.2) with steps title 'done (scaled)'
"
    }

    # 2 uA load step on vref at tt
    set table [check_table [file join $spec loadstep tt loadstep_curve.txt] 2]
    gnuplot "$head
set output '[file join $out loadstep.png]'
set xlabel 'time (us)'
set ylabel 'vref (mV)'
plot \[20:65\] '$table' using (\$1*1e6):(\$2*1000) with lines lw 2 title 'vref'
"

    # the 31 trim steps at tt
    set table [trim_steps [file join $spec trim tt command.log] [file join $out trim_steps.txt]]
    gnuplot "$head
set output '[file join $out trim_steps.png]'
set xlabel 'code'
set ylabel 'input-referred step (mV)'
set xrange \[0:31\]
set yrange \[0:1\]
set style fill solid 0.5
plot '$table' using 1:2 with boxes title 'step', 0.8 with lines lw 2 title 'limit'
"
    file delete $table

    # output noise density at tt
    set table [check_table [file join $noise noise tt noise_curve.txt] 2]
    gnuplot "$head
set output '[file join $out noise.png]'
set logscale xy
set format x '10^{%L}'
set format y '10^{%L}'
set xlabel 'frequency (Hz)'
set ylabel 'output noise (V/sqrt(Hz))'
plot '$table' using 1:2 with lines lw 2 title 'vref'
"
}

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh scripts/plots.tcl SPEC NOISE OUT"
    exit 2
}
if {[catch {main {*}$argv} message]} {
    puts stderr "plots: $message"
    exit 1
}
