#!/usr/bin/env tclsh

set here [file normalize [file dirname [info script]]]
source [file join $here .. benches modeltc.tcl]
set work [file join $root build modeltc test]
file delete -force $work
file mkdir $work
set cases [file join $root tests cases]
set passed 0
set failed 0

proc pass_or_fail {name ok message} {
    global passed failed
    if {$ok} {
        incr passed
    } else {
        puts "FAIL $name: $message"
        incr failed
    }
}

proc close_to {name value expected tolerance} {
    pass_or_fail $name [expr {abs($value - $expected) <= $tolerance * abs($expected)}] \
        "$value, expected $expected"
}

proc refused {name script} {
    set status [catch {uplevel 1 $script} message]
    pass_or_fail $name $status "accepted, gave $message"
}

proc table_text {rows} {
    set lines {}
    foreach row $rows {
        set line {}
        foreach value $row {
            lappend line [format %.10e $value]
        }
        lappend lines " [join $line {  }] "
    }
    return "[join $lines \n]\n"
}

# least squares: a parabola through eight points, exactly
set basis {}
set values {}
foreach x {-3 -2 -1 0 1 2 3 4} {
    lappend basis [list 1.0 $x [expr {$x * $x}]]
    lappend values [expr {3 - 2 * $x + 0.5 * $x * $x}]
}
lassign [least_squares $basis $values] a b c
close_to parabola_constant $a 3 1e-12
close_to parabola_slope $b -2 1e-12
close_to parabola_curve $c 0.5 1e-12
refused singular {least_squares {{1 2} {2 4} {3 6}} {1 2 3}}
refused too_few_points {least_squares {{1 0 0} {1 1 1}} {1 2}}

# resistor law, 60 kohm with the kit's rppd coefficients
set ohms {}
foreach celsius $temperatures {
    set delta [expr {$celsius - 27}]
    lappend ohms [expr {60e3 * (1 + 170e-6 * $delta + 0.4e-6 * $delta * $delta)}]
}
lassign [fit_resistor $temperatures $ohms] r0 tc1 tc2
close_to resistor_r0 $r0 60e3 1e-9
close_to resistor_tc1 $tc1 170e-6 1e-6
close_to resistor_tc2 $tc2 0.4e-6 1e-6

# npn13G2 law and current gains: rows of a known law with unequal arrays and gains
set known [dict create is_a 1.5e-17 nf 1.02 tnf_per_k 1.6e-4 xti 2.5 eg_ev 1.08 n1 256 n2 300 \
               beta1 400 beta2 250 xtb -1.8]
proc known_rows {} {
    global known temperatures
    dict with known {}
    set rows {}
    foreach scale {0.6 1 1.6} {
        foreach celsius $temperatures {
            set ratio [expr {[kelvin $celsius] / [kelvin 27]}]
            set vt [thermal_voltage $celsius]
            set nvt [expr {$nf * (1 + $tnf_per_k * ($celsius - 27)) * $vt}]
            set saturation [expr {$is_a * pow(pow($ratio, $xti) * exp($eg_ev * ($ratio - 1) / $vt), 1 / $nf)}]
            set row [list $celsius [expr {10e-6 * $scale}] [expr {1e-6 * $scale}]]
            foreach emitter [lrange $row 1 2] units [list $n1 $n2] {
                lappend row [expr {$nvt * log($emitter / ($units * $saturation))}]
            }
            foreach emitter [lrange $row 1 2] beta [list $beta1 $beta2] {
                set gain [expr {$beta * pow($ratio, $xtb)}]
                lappend row [expr {$emitter * $gain / (1 + $gain)}]
            }
            lappend rows $row
        }
    }
    return $rows
}
set rows [known_rows]
set fitted [dict merge [fit_npn $rows 256] [fit_gain $rows]]
foreach name {is_a nf tnf_per_k xti eg_ev n2 beta1 beta2 xtb} {
    close_to npn_$name [dict get $fitted $name] [dict get $known $name] 1e-6
}
pass_or_fail npn_n1 [expr {[dict get $fitted n1] == 256}] "n1 [dict get $fitted n1]"

# the arrays' columns swapped must show in n2
set swapped {}
foreach row $rows {
    lassign $row celsius ie1 ie2 vbe1 vbe2 ic1 ic2
    lappend swapped [list $celsius $ie1 $ie2 $vbe2 $vbe1 $ic1 $ic2]
}
set other [fit_npn $swapped 256]
pass_or_fail npn_swapped [expr {abs([dict get $other n2] - 300) > 10}] "n2 [dict get $other n2]"

# a collector current above the emitter's, one current only, no row at the design currents
set broken $rows
lset broken 30 5 11e-6
refused gain_collector_above_emitter {fit_gain $broken}
refused npn_one_current {fit_npn [lrange $rows 26 51] 256}
refused npn_no_design_rows {fit_npn [concat [lrange $rows 0 25] [lrange $rows 52 end]] 256}

# tables: a good one, then short, reordered, garbled, with a missing column or file
set path [file join $work table.txt]
write_text $path [table_text $rows]
set read [read_table $path 6 3]
close_to table_value [lindex $read 27 3] [lindex $rows 27 3] 1e-9
pass_or_fail table_rows [expr {[llength $read] == 78}] "[llength $read] rows"
write_text $path [table_text [lrange $rows 0 end-1]]
refused table_short {read_table $path 6 3}
write_text $path [table_text [concat [lrange $rows 1 25] [lrange $rows 0 0] [lrange $rows 26 end]]]
refused table_reordered {read_table $path 6 3}
set text [table_text $rows]
write_text $path [string map {e-06 x-06} $text]
refused table_garbled {read_table $path 6 3}
refused table_columns {read_table [file join $work table.txt] 7 3}
refused table_missing {read_table [file join $work none.txt] 6 3}
refused table_nan {read_table [file join $cases modeltc_loop_nan.txt] 7 1}

# testbench lines: every temperature in order, a number each
set lines {}
set expected {}
foreach celsius $temperatures {
    set vref [expr {1.22 + 1e-5 * $celsius}]
    lappend expected $vref
    lappend lines [format "model temp_c=%0.3f input_v=%0.6e vref_v=%0.9f" $celsius -2e-4 $vref]
}
set model [read_model [join $lines \n]]
close_to model_first [lindex $model 0] [lindex $expected 0] 1e-12
close_to model_last [lindex $model end] [lindex $expected end] 1e-12
refused model_missing_line {read_model [join [lreplace $lines 10 10] \n]}
refused model_extra_line {read_model [join [concat $lines [lrange $lines end end]] \n]}
refused model_reordered {read_model [join [concat [lrange $lines 1 1] [lrange $lines 0 0] [lrange $lines 2 end]] \n]}
refused model_short {read_model [read_text [file join $cases modeltc_model_short.log]]}
refused model_garbled {read_model [read_text [file join $cases modeltc_model_garbled.log]]}

# worst difference in mV, first or last, above or below
lassign [worst_error {85 27 -40} {1.2200 1.2210 1.2220} {1.2215 1.2212 1.2219}] worst where
close_to worst_first $worst 1.5 1e-9
pass_or_fail worst_first_where [expr {$where == 85}] "at $where C"
lassign [worst_error {85 27 -40} {1.2215 1.2212 1.2219} {1.2200 1.2210 1.2237}] worst where
close_to worst_last $worst 1.8 1e-9
pass_or_fail worst_last_where [expr {$where == -40}] "at $where C"
lassign [worst_error {85 -40} {1.2200 1.2200} {1.2210 1.2185}] worst where
close_to worst_below_last $worst 1.5 1e-9
pass_or_fail worst_below_last_where [expr {$where == -40}] "at $where C"
lassign [worst_error {85 -40} {1.2200 1.2200} {1.2185 1.2210}] worst where
close_to worst_below_first $worst 1.5 1e-9
pass_or_fail worst_below_first_where [expr {$where == 85}] "at $where C"
refused worst_lengths {worst_error {85 27} {1.22 1.22} {1.22}}
refused worst_empty {worst_error {} {} {}}

# unit counts of the arrays
pass_or_fail units_q1 [expr {[count_units [file join $root circuits dryref_qpair.sp] xq1_] == 256}] "not 256"
pass_or_fail units_q2 [expr {[count_units [file join $root circuits dryref_qpair.sp] xq2_] == 256}] "not 256"
refused units_none {count_units [file join $root circuits dryref_rptat.sp] xq1_}

# the runner without its inputs: non-zero exit and no figure
proc runner {name environment arguments} {
    global env work root
    set saved [array get env SIGNOFF_*]
    foreach key [array names env SIGNOFF_*] {
        unset env($key)
    }
    array set env $environment
    set dir [file join $work $name]
    file mkdir $dir
    set env(SIGNOFF_DIR) $dir
    set status [catch {exec tclsh [file join $root benches modeltc.tcl] {*}$arguments 2> [file join $dir stderr.txt]} output]
    foreach key [array names env SIGNOFF_*] {
        unset env($key)
    }
    array set env $saved
    pass_or_fail $name [expr {$status != 0 && ![regexp -line {^\S+ = } $output]}] \
        "exit $status, printed '$output'"
}
runner runner_no_header {} {}
runner runner_missing_netlist [list SIGNOFF_HEADER [file join $cases modeltc_model_short.log] \
                                   SIGNOFF_NETLIST [file join $work none.spice]] {}
runner runner_bad_argument [list SIGNOFF_HEADER [file join $cases modeltc_model_short.log] \
                                SIGNOFF_NETLIST [file join $cases modeltc_model_short.log]] {-fast}

puts "modeltc: $passed passed, $failed failed"
exit [expr {$failed > 0}]
