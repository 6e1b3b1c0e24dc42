#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches retry.tcl]

set boltzmann_over_q 8.617333262e-5
set celsius_zero 273.15
set tnom_c 27

# every deck sweeps 85 C down to -40 C in 5 C steps
set temperatures {}
for {set celsius 85} {$celsius >= -40} {incr celsius -5} {
    lappend temperatures $celsius
}

# wrdata table: a temperature column and columns more, repeated for each sweep of the deck
proc read_table {path columns sweeps} {
    global temperatures
    if {![file readable $path]} {
        error "no table $path"
    }
    set rows {}
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != $columns + 1} {
            error "$path: [llength $row] columns, expected [expr {$columns + 1}]: $line"
        }
        foreach value $row {
            if {![regexp {^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $value]} {
                error "$path: not a number: $line"
            }
        }
        lappend rows $row
    }
    set expected [expr {[llength $temperatures] * $sweeps}]
    if {[llength $rows] != $expected} {
        error "$path: [llength $rows] rows, expected $expected"
    }
    for {set i 0} {$i < $expected} {incr i} {
        set celsius [lindex $temperatures [expr {$i % [llength $temperatures]}]]
        if {abs([lindex $rows $i 0] - $celsius) > 1e-6} {
            error "$path: row [expr {$i + 1}] is at [lindex $rows $i 0] C, expected $celsius C"
        }
    }
    return $rows
}

# gaussian elimination with partial pivoting
proc solve {matrix vector} {
    set size [llength $vector]
    for {set col 0} {$col < $size} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $col]) > abs([lindex $matrix $pivot $col])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $col] == 0} {
            error "singular system"
        }
        if {$pivot != $col} {
            set swap [lindex $matrix $col]
            lset matrix $col [lindex $matrix $pivot]
            lset matrix $pivot $swap
            set swap [lindex $vector $col]
            lset vector $col [lindex $vector $pivot]
            lset vector $pivot $swap
        }
        for {set row [expr {$col + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $col] / [lindex $matrix $col $col]}]
            for {set k $col} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $col $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $col]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# least squares through the normal equations; each row of basis holds one point's terms
proc least_squares {basis values} {
    set size [llength [lindex $basis 0]]
    if {[llength $basis] < $size || [llength $basis] != [llength $values]} {
        error "least squares: [llength $basis] points, [llength $values] values, $size unknowns"
    }
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set vector [lrepeat $size 0.0]
    foreach terms $basis value $values {
        for {set i 0} {$i < $size} {incr i} {
            lset vector $i [expr {[lindex $vector $i] + [lindex $terms $i] * $value}]
            for {set j 0} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $terms $i] * [lindex $terms $j]}]
            }
        }
    }
    return [solve $matrix $vector]
}

# R(T) = R (1 + tc1 dT + tc2 dT^2)
proc fit_resistor {celsius_list ohms} {
    global tnom_c
    set basis {}
    foreach celsius $celsius_list {
        set delta [expr {$celsius - $tnom_c}]
        lappend basis [list 1.0 $delta [expr {$delta * $delta}]]
    }
    lassign [least_squares $basis $ohms] r0 slope curve
    return [list $r0 [expr {$slope / $r0}] [expr {$curve / $r0}]]
}

proc kelvin {celsius} {
    global celsius_zero
    return [expr {$celsius + $celsius_zero}]
}

proc thermal_voltage {celsius} {
    global boltzmann_over_q
    return [expr {$boltzmann_over_q * [kelvin $celsius]}]
}

# the npn13G2 law of the model, fitted to both arrays at once from rows of
# {celsius ie1 ie2 vbe1 vbe2 ic1 ic2}. nf(T) comes from the slope of vbe against ln(ie) at each
# temperature. is(T) is taken at the design currents and not from the slopes' intercepts, which
# left vbe 0.1 mV off there, with opposite signs in the two arrays
proc fit_npn {rows units} {
    global tnom_c
    set groups [dict create]
    foreach row $rows {
        dict lappend groups [lindex $row 0] $row
    }

    set basis {}
    set emission {}
    dict for {celsius group} $groups {
        if {[llength $group] < 2} {
            error "fewer than two currents at $celsius C"
        }
        set vt [thermal_voltage $celsius]
        foreach array {0 1} {
            set terms {}
            set voltages {}
            foreach row $group {
                lappend terms [list 1.0 [expr {log([lindex $row [expr {1 + $array}]])}]]
                lappend voltages [lindex $row [expr {3 + $array}]]
            }
            lappend basis [list 1.0 [expr {$celsius - $tnom_c}]]
            lappend emission [expr {[lindex [least_squares $terms $voltages] 1] / $vt}]
        }
    }
    lassign [least_squares $basis $emission] nf slope
    set tnf [expr {$slope / $nf}]

    # nf ln is(T) = nf ln is(T0) + xti ln(T/T0) + eg (T/T0 - 1) / vt
    set basis {}
    set values {}
    set nominal [nominal_rows $rows]
    foreach row $nominal {
        set celsius [lindex $row 0]
        set vt [thermal_voltage $celsius]
        set ratio [expr {[kelvin $celsius] / [kelvin $tnom_c]}]
        set nvt [expr {$nf * (1 + $tnf * ($celsius - $tnom_c)) * $vt}]
        foreach array {0 1} {
            set current [lindex $row [expr {1 + $array}]]
            set vbe [lindex $row [expr {3 + $array}]]
            lappend basis [list [expr {$array == 0}] [expr {$array == 1}] [expr {log($ratio)}] \
                              [expr {($ratio - 1) / $vt}]]
            lappend values [expr {$nf * (log($current) - $vbe / $nvt)}]
        }
    }
    lassign [least_squares $basis $values] log1 log2 xti eg
    set is_a [expr {exp($log1 / $nf) / $units}]
    set n2 [expr {exp($log2 / $nf) / $is_a}]
    return [dict create is_a $is_a nf $nf tnf_per_k $tnf xti $xti eg_ev $eg n1 $units n2 $n2]
}

# rows at the design currents, 10 and 1 uA
proc nominal_rows {rows} {
    set nominal {}
    foreach row $rows {
        if {abs([lindex $row 1] - 10e-6) < 1e-12 && abs([lindex $row 2] - 1e-6) < 1e-13} {
            lappend nominal $row
        }
    }
    if {[llength $nominal] == 0} {
        error "no rows at the design currents"
    }
    return $nominal
}

# each array's collector current over its base current, ic / (ie - ic), at the design currents:
# ln beta = ln beta(T0) + xtb ln(T/T0), one xtb for both
proc fit_gain {rows} {
    global tnom_c
    set basis {}
    set values {}
    foreach row [nominal_rows $rows] {
        set ratio [expr {[kelvin [lindex $row 0]] / [kelvin $tnom_c]}]
        foreach array {0 1} {
            set emitter [lindex $row [expr {1 + $array}]]
            set collector [lindex $row [expr {5 + $array}]]
            if {!($collector > 0 && $collector < $emitter)} {
                error "array [expr {$array + 1}] at [lindex $row 0] C: collector $collector A, emitter $emitter A"
            }
            lappend basis [list [expr {$array == 0}] [expr {$array == 1}] [expr {log($ratio)}]]
            lappend values [expr {log($collector / ($emitter - $collector))}]
        }
    }
    lassign [least_squares $basis $values] log1 log2 xtb
    return [dict create beta1 [expr {exp($log1)}] beta2 [expr {exp($log2)}] xtb $xtb]
}

proc column {rows index} {
    set values {}
    foreach row $rows {
        lappend values [lindex $row $index]
    }
    return $values
}

# lines 'model temp_c=T input_v=V vref_v=V' of the testbench, one for each temperature in order
proc read_model {log} {
    global temperatures
    set vrefs {}
    foreach line [split $log \n] {
        if {![string match "model temp_c=*" $line]} {
            continue
        }
        set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
        if {![regexp "^model temp_c=($number) input_v=$number vref_v=($number)\$" $line -> celsius vref]} {
            error "unreadable model line: $line"
        }
        if {[llength $vrefs] == [llength $temperatures]} {
            error "more model lines than temperatures: $line"
        }
        set expected [lindex $temperatures [llength $vrefs]]
        if {abs($celsius - $expected) > 1e-6} {
            error "model line at $celsius C, expected $expected C"
        }
        lappend vrefs $vref
    }
    if {[llength $vrefs] != [llength $temperatures]} {
        error "[llength $vrefs] model lines, expected [llength $temperatures]"
    }
    return $vrefs
}

# largest |model - transistors| in mV and its temperature
proc worst_error {celsius_list transistors model} {
    if {[llength $transistors] == 0 || [llength $transistors] != [llength $model]
        || [llength $celsius_list] != [llength $model]} {
        error "worst error: [llength $celsius_list] temperatures, [llength $transistors] and [llength $model] values"
    }
    set worst -1
    foreach celsius $celsius_list measured $transistors modelled $model {
        set error_mv [expr {abs($modelled - $measured) * 1e3}]
        if {$error_mv > $worst} {
            set worst $error_mv
            set where $celsius
        }
    }
    return [list $worst $where]
}

proc count_units {path prefix} {
    set count [regexp -all -line "^$prefix\\S* c\[12\] vbg e\[12\] vss npn13G2 Nx=1\$" [read_text $path]]
    if {$count == 0} {
        error "no $prefix units in $path"
    }
    return $count
}

proc run_spice {folder name deck header netlist top extra} {
    lassign [run_deck $folder $name [compose $deck $header $netlist $top "" $extra]] status log logfile
    if {$status || [failed $log]} {
        error "ngspice failed, see $logfile"
    }
    return $log
}

proc main {arguments} {
    global env root temperatures tnom_c
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set header [file normalize $env(SIGNOFF_HEADER)]
    set netlist [file normalize $env(SIGNOFF_NETLIST)]
    set top [file join $root circuits dryref.sp]
    foreach path [list $header $netlist $top] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    set folder [file normalize $env(SIGNOFF_DIR)]
    file mkdir $folder
    foreach name {loop qpair rptat load} {
        file delete [file join $folder modeltc_$name.txt]
    }

    # plusargs from the command line go first, so that they take precedence
    set extra {}
    foreach arg $arguments {
        if {[string index $arg 0] ne "+"} {
            error "unknown argument $arg"
        }
        lappend extra $arg
    }

    # transistors, trim held at the deck's code
    set deck [file join $root benches modeltc.sp]
    if {![regexp -line {^\.param code=(\d+)$} [read_text $deck] -> code]} {
        error "no '.param code=N' line in $deck"
    }
    set log [run_spice $folder loop $deck $header $netlist $top {}]
    if {![regexp -line {^gmin_used = (\S+)$} $log -> gmin] || ![string is double -strict $gmin]} {
        error "no gmin_used in the closed-loop log"
    }
    set loop [read_table [file join $folder modeltc_loop.txt] 7 1]

    # blocks alone, at the gmin of the closed-loop sweep
    set options [list ".options gmin=$gmin"]
    foreach name {qpair rptat load} {
        run_spice $folder $name [file join $root benches modeltc_$name.sp] $header $netlist $top $options
    }
    set qpair [read_table [file join $folder modeltc_qpair.txt] 6 3]
    set rptat [read_table [file join $folder modeltc_rptat.txt] 2 1]
    set load [read_table [file join $folder modeltc_load.txt] 4 1]

    # fits
    set units [count_units [file join $root circuits dryref_qpair.sp] xq1_]
    if {[count_units [file join $root circuits dryref_qpair.sp] xq2_] != $units} {
        error "the arrays differ in unit count"
    }
    set params [fit_npn $qpair $units]
    set params [dict merge $params [fit_gain $qpair]]
    foreach {name rows index} {r1 rptat 1 r2 rptat 2 rl1 load 1 rl2 load 2 ra load 3 rb load 4} {
        lassign [fit_resistor $temperatures [column [set $rows] $index]] r0 tc1 tc2
        dict set params ${name}_ohm $r0
        if {$name eq "r1"} {
            dict set params tc1_per_k $tc1
            dict set params tc2_per_k2 $tc2
        }
    }
    dict set params tnom_c $tnom_c
    dict set params temp_c [lindex $loop 0 0]
    dict set params vos_v [lindex $loop 0 2]
    dict set params vos_shift_v 0
    foreach bit {0 1 2 3 4} {
        dict set params trim_bit${bit}_v 0
    }

    # model, fed the closed-loop input of each temperature
    set table [file join $folder modeltc_input.txt]
    set lines {}
    foreach row $loop {
        lappend lines "[lindex $row 0] [lindex $row 2]"
    }
    write_text $table "[join $lines \n]\n"
    set plusargs [concat $extra [list +loop_table=$table]]
    set text {}
    dict for {name value} $params {
        lappend plusargs +$name=$value
        lappend text "$name $value"
    }
    write_text [file join $folder modeltc_params.txt] "[join $text \n]\n"

    set sources [list [file join $root model dryref_model.sv] [file join $root rtl dryref_cal.sv] \
                     [file join $root benches modeltc_tb.sv]]
    set vvp_file [file join $folder modeltc.vvp]
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -s modeltc_tb -o $vvp_file {*}$sources 2>@1} output]} {
        error "compile failed: $output"
    }
    set log_file [file join $folder modeltc_model.log]
    set status [catch {exec vvp -n $vvp_file {*}$plusargs >& $log_file} output]
    set log [read_text $log_file]
    if {$status || [regexp -line {(^|\s)(VVP )?(ERROR|error|FATAL)[:\s]} $log]} {
        error "vvp failed, see $log_file"
    }
    set model [read_model $log]

    set transistors [column $loop 1]
    lassign [worst_error $temperatures $transistors $model] worst where
    set lines [list "temp_c vref_transistors_v vref_model_v difference_mv input_mv"]
    foreach celsius $temperatures measured $transistors modelled $model row $loop {
        lappend lines [format "%6.1f %.6f %.6f %7.3f %7.4f" $celsius $measured $modelled \
                           [expr {($modelled - $measured) * 1e3}] [expr {[lindex $row 2] * 1e3}]]
    }
    write_text [file join $folder modeltc_table.txt] "[join $lines \n]\n"
    puts stderr [join $lines \n]
    puts "code_used = $code"
    puts "gmin_used = $gmin"
    puts "model_error_temp_c = $where"
    puts [format "model_error_mv = %.4f" $worst]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "modeltc: $message"
        exit 1
    }
}
