#!/usr/bin/env tclsh
# known-answer tests of the measurements in the benches: each case runs a bench's own
# control code against a circuit of ideal sources whose figures are known

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build test-measure]
file mkdir $work
set passed 0
set failed 0

proc read_file {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# the .control block of a bench, taken from the file as committed
proc control_of {bench} {
    set text [read_file $bench]
    set start [string first ".control" $text]
    set stop [string first ".endc" $text]
    if {$start < 0 || $stop < 0} {
        error "$bench has no control block"
    }
    return [string range $text $start [expr {$stop + 4}]]
}

# a case: circuit text, parameter overrides, the control text; returns figures or an error
proc run_case {name circuit overrides control} {
    global work
    set dir [file join $work $name]
    file mkdir $dir
    foreach {param value} $overrides {
        regsub -line "^(\\.param.*\[ \])$param=\[^ \]+" $circuit "\\1$param=$value" circuit
    }
    set deck [file join $dir deck.sp]
    set file [open $deck w]
    puts $file "$circuit\n$control\n.end"
    close $file
    # the decks write their curves (wrdata) into the folder they run in
    set here [pwd]
    cd $dir
    set status [catch {exec timeout 120 ngspice -b $deck 2>@1} log]
    cd $here
    set file [open [file join $dir run.log] w]
    puts $file $log
    close $file
    if {$status || [regexp -line {^Error} $log]} {
        return -code error "ngspice failed in $name"
    }
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^([a-z_0-9]+) *= *([-+0-9.eE]+)\s*$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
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

proc expect_failure {name script} {
    global passed failed
    if {[catch {uplevel 1 $script}]} {
        incr passed
    } else {
        puts "FAIL $name: a broken input gave figures"
        incr failed
    }
}

set cases [file join $root tests cases]
set settle_circuit [read_file [file join $cases settle_known.cir]]
set settle_control ".include [file join $root benches settle.inc]"

# settling: the later of done and the last excursion, in both orders
set figures [run_case settle_ring_last $settle_circuit {tout 150u tdone 120u pk1 1.3 pk2 1.4} $settle_control]
check settle_ring_last $figures settle_us 150.2 0.3
check settle_ring_last $figures code 19 0
check settle_ring_last $figures iavdd_ua 30 0.05
check settle_ring_last $figures vce_peak_v 1.4 1e-6
check settle_ring_last $figures vref_v 1.22 0.0002
set figures [run_case settle_done_last $settle_circuit {tout 150u tdone 180u pk1 1.45 pk2 1.35} $settle_control]
check settle_done_last $figures settle_us 180 0.05
check settle_done_last $figures vce_peak_v 1.45 1e-6

# settling: a peak on the bias block's npn13g2 outranks the core's, in both groups
set figures [run_case settle_bias_peak $settle_circuit {pk3 1.6} $settle_control]
check settle_bias_peak $figures vce_peak_v 1.5 1e-6
set figures [run_case settle_xq3_peak $settle_circuit {pk4 1.47} $settle_control]
check settle_xq3_peak $figures vce_peak_v 1.47 1e-6

# settling: done never rises, so the figure is far over any limit
set never [string map {"vdone done 0 pwl(0 0 {tdone} 0 {tdone+10n} 1.2)" "vdone done 0 0"} $settle_circuit]
set figures [run_case settle_never_done $never {} $settle_control]
if {[dict exists $figures settle_us] && [dict get $figures settle_us] > 1e5} {
    incr passed
} else {
    puts "FAIL settle_never_done: settle_us is not far over the limit"
    incr failed
}

# settling: a run that stops before its end must give no figures
set drifting [string map {"400u 1.2200)" "400u 1.2240)"} $settle_circuit]
expect_failure settle_still_moving {run_case settle_still_moving $drifting {} $settle_control}
set short [string map {"tran 100n 400u" "tran 100n 200u"} $settle_circuit]
expect_failure settle_cut_short {run_case settle_cut_short $short {} $settle_control}

# settling: a missing node must stop the run
set missing [string map {"vdone done 0 pwl(0 0 {tdone} 0 {tdone+10n} 1.2)" ""} $settle_circuit]
expect_failure settle_missing_done {run_case settle_missing_done $missing {} $settle_control}

# loop gain: the reference answer of tests/cases/loop_known.cir, from its transfer function on a
# fine grid with every crossing refined by bisection
proc loop_value {f a0 f2 b fr q} {
    set share [expr {100e3 / (100e3 + 10e3)}]
    # h1 = 1/(1 + j f/1k), h2 = 1/(1 + j f/f2), hbp = (j x/q)/(1 - x^2 + j x/q) with x = f/fr
    set d1 [expr {1.0 + ($f / 1e3) ** 2}]
    set h1r [expr {1.0 / $d1}]
    set h1i [expr {-($f / 1e3) / $d1}]
    set d2 [expr {1.0 + ($f / $f2) ** 2}]
    set h2r [expr {1.0 / $d2}]
    set h2i [expr {-($f / $f2) / $d2}]
    set x [expr {$f / $fr}]
    set dr [expr {1.0 - $x * $x}]
    set di [expr {$x / $q}]
    set dd [expr {$dr * $dr + $di * $di}]
    set bpr [expr {$di * $di / $dd}]
    set bpi [expr {$di * $dr / $dd}]
    set sr [expr {$a0 * $h2r + $b * $bpr}]
    set si [expr {$a0 * $h2i + $b * $bpi}]
    set tr [expr {$share * ($h1r * $sr - $h1i * $si)}]
    set ti [expr {$share * ($h1r * $si + $h1i * $sr)}]
    return [list $tr $ti]
}

proc loop_answer {a0 f2 b fr q} {
    set pi [expr {acos(-1)}]
    set crossings 0
    set margin 1e9
    set phase_margin_f 0
    set gain_margin 1e9
    set previous {}
    for {set k 0} {$k <= 32000} {incr k} {
        set f [expr {10.0 * 10 ** ($k / 4000.0)}]
        lassign [loop_value $f $a0 $f2 $b $fr $q] tr ti
        set point [list $f $tr $ti]
        if {$previous ne {}} {
            lassign $previous f0 r0 i0
            # 0 dB crossing
            if {(hypot($r0, $i0) - 1) * (hypot($tr, $ti) - 1) < 0} {
                set low $f0
                set high $f
                for {set i 0} {$i < 60} {incr i} {
                    set middle [expr {sqrt($low * $high)}]
                    lassign [loop_value $middle $a0 $f2 $b $fr $q] mr mi
                    if {(hypot($r0, $i0) - 1) * (hypot($mr, $mi) - 1) > 0} {set low $middle} else {set high $middle}
                }
                lassign [loop_value $low $a0 $f2 $b $fr $q] mr mi
                set pm [expr {180 + atan2($mi, $mr) * 180 / $pi}]
                set pm [expr {$pm - 360 * floor(($pm + 180) / 360.0)}]
                incr crossings
                if {$pm < $margin} {
                    set margin $pm
                    set phase_margin_f $low
                }
            }
            # -180 degrees: the imaginary part changes sign on the negative real axis
            if {$i0 * $ti < 0 && $tr < 0} {
                set gm [expr {-20 * log10(hypot($tr, $ti))}]
                if {$gm < $gain_margin} {set gain_margin $gm}
            }
        }
        set previous $point
    }
    # no -180 degree crossing: the margin at the top of the sweep, as the bench reads it
    if {$gain_margin > 1e8} {
        lassign [loop_value 1e9 $a0 $f2 $b $fr $q] tr ti
        set gain_margin [expr {-20 * log10(hypot($tr, $ti))}]
    }
    return [list $crossings $margin $phase_margin_f $gain_margin]
}

set loop_circuit [read_file [file join $cases loop_known.cir]]
set loop_control ".include [file join $root benches loopgain.inc]"

# loop gain: a two-pole loop with source and load impedance, one crossing
lassign [loop_answer 1000.0 1e6 0 5e6 2] crossings margin f gain_margin
set figures [run_case loop_two_pole $loop_circuit {} $loop_control]
check loop_two_pole $figures crossings 1 0
check loop_two_pole $figures ugf_hz $f [expr {0.01 * $f}]
check loop_two_pole $figures pm_deg $margin 0.5
check loop_two_pole $figures dc_gain_db [expr {20 * log10(1000 * 100e3 / 110e3)}] 0.05

# loop gain: the same loop with its second pole ten times lower
lassign [loop_answer 1000.0 1e5 0 5e6 2] crossings margin f gain_margin
set figures [run_case loop_low_pole $loop_circuit {f2 100k} $loop_control]
check loop_low_pole $figures pm_deg $margin 0.5

# loop gain: a band-pass at 20 MHz lifts the gain over 0 dB again, so the worst margin lies at
# the last of three crossings
lassign [loop_answer 1000.0 1e7 60000.0 2e7 5] crossings margin f gain_margin
set figures [run_case loop_bump_late $loop_circuit {f2 10meg b 60000 fr 20meg q 5} $loop_control]
check loop_bump_late $figures crossings 3 0
check loop_bump_late $figures crossings $crossings 0
check loop_bump_late $figures pm_deg $margin 2.0
check loop_bump_late $figures ugf_hz $f [expr {0.03 * $f}]
check loop_bump_late $figures gm_db $gain_margin 0.5

# loop gain: a milder band-pass above a poorer first crossing, so the worst margin comes first
lassign [loop_answer 1000.0 3e5 20000.0 2e7 1] crossings margin f gain_margin
set figures [run_case loop_bump_early $loop_circuit {f2 300k b 20000 fr 20meg q 1} $loop_control]
check loop_bump_early $figures crossings 3 0
check loop_bump_early $figures pm_deg $margin 2.0
check loop_bump_early $figures ugf_hz $f [expr {0.03 * $f}]

# loop gain: a missing probe node must stop the run
set broken [string map {"vz vref vdrive" "vz vref vother" "iz 0 vdrive" "iz 0 vother" "rs drive vdrive" "rs drive vother"} $loop_circuit]
expect_failure loop_missing_drive {run_case loop_missing_drive $broken {} $loop_control}

# load step: the larger extreme of each edge, the opposite peak after it, in both orders
set step_circuit [read_file [file join $cases loadstep_known.cir]]
set step_control [control_of [file join $root benches loadstep.sp]]
set figures [run_case loadstep_second_rings $step_circuit {} $step_control]
check loadstep_second_rings $figures ring_ratio 0.4 0.01
check loadstep_second_rings $figures peak_dev_mv 3.0 0.01
check loadstep_second_rings $figures load_settle_us 0.87 0.015
set figures [run_case loadstep_first_rings $step_circuit {first1 -2m opposite1 0.8m first2 3m opposite2 -0.6m} $step_control]
check loadstep_first_rings $figures ring_ratio 0.4 0.01
check loadstep_first_rings $figures peak_dev_mv 3.0 0.01
check loadstep_first_rings $figures load_settle_us 0.87 0.015
set figures [run_case loadstep_damped $step_circuit {opposite1 0 opposite2 0} $step_control]
check loadstep_damped $figures ring_ratio 0 0.001

# load step: vref must be still where the levels are read; 3 uV of drift over the last 5 us
# passes and is read, 10 uV there or before the first edge stops the run
set figures [run_case loadstep_small_drift $step_circuit {tail 3u} $step_control]
check loadstep_small_drift $figures drift_uv 2.94 0.05
check loadstep_small_drift $figures ring_ratio 0.4 0.01
expect_failure loadstep_drift_end {run_case loadstep_drift_end $step_circuit {tail 10u} $step_control}
expect_failure loadstep_drift_before {run_case loadstep_drift_before $step_circuit {lead 10u} $step_control}

# load step: a missing node or a short run must stop it
set broken [string map {"vref vref 0" "vref vother 0"} $step_circuit]
expect_failure loadstep_missing_vref {run_case loadstep_missing_vref $broken {} $step_control}
set short [string map {"tran 10n 65.1u" "tran 10n 60u"} $step_control]
expect_failure loadstep_run_short {run_case loadstep_run_short $step_circuit {} $short}

# trim: the largest step and the smaller span, with the odd step at either end
set trim_circuit [read_file [file join $cases trim_known.cir]]
set trim_control [control_of [file join $root benches trim.sp]]
set figures [run_case trim_low_end $trim_circuit {bump 0.03 low 1} $trim_control]
check trim_low_end $figures step_mv 0.81 0.0005
check trim_low_end $figures span_mv [expr {0.78 * 15.5}] 0.0005
check trim_low_end $figures weight [expr {2.86 / 0.78}] 0.001
set figures [run_case trim_high_end $trim_circuit {bump 0.03 low 0} $trim_control]
check trim_high_end $figures step_mv 0.81 0.0005
check trim_high_end $figures span_mv [expr {0.78 * 15.5}] 0.0005
set figures [run_case trim_flat $trim_circuit {bump 0 low 1} $trim_control]
check trim_flat $figures step_mv 0.78 0.0005
check trim_flat $figures step_min_mv 0.78 0.0005

# trim: a trip point still moving at the end of each code must stop the run, and so must a
# missing node
expect_failure trim_unsettled {run_case trim_unsettled $trim_circuit {tau 3u} $trim_control}
set broken [string map {"rlag ideal inn 1k" "rlag ideal other 1k" "clag inn 0" "clag other 0"} $trim_circuit]
expect_failure trim_missing_inn {run_case trim_missing_inn $broken {} $trim_control}
set short [string map {"tran 20n 297u" "tran 20n 200u"} $trim_control]
expect_failure trim_run_short {run_case trim_run_short $trim_circuit {} $short}

# temperature coefficient: search result, box and vce peak
set tc_circuit [read_file [file join $cases tc_known.cir]]
set tc_control [control_of [file join $root benches tc.sp]]
set vref27 [expr {1.22 - 1e-6 * 49}]
set figures [run_case tc_parabola $tc_circuit {} $tc_control]
check tc_parabola $figures code 19 0
check tc_parabola $figures tc_ppm [expr {(1.22 - (1.22 - 1e-6 * 65 * 65)) / $vref27 / 125 * 1e6}] 0.05
check tc_parabola $figures vce_max_v 1.285 1e-6
check tc_parabola $figures vbg_v 1.04 1e-6
set figures [run_case tc_low_code $tc_circuit {trip 6.4} $tc_control]
check tc_low_code $figures code 6 0
set figures [run_case tc_top_code $tc_circuit {trip 40} $tc_control]
check tc_top_code $figures code 31 0
set swapped [string map {"bc1 c1 0 v = 1.2 + 1e-3*temper" "vc1 c1 0 1.25" "vc2 c2 0 1.25" "bc2 c2 0 v = 1.2 + 1e-3*temper"} $tc_circuit]
set figures [run_case tc_c2_peak $swapped {} $tc_control]
check tc_c2_peak $figures vce_max_v 1.285 1e-6
set figures [run_case tc_bias_peak $tc_circuit {bias_slope 0.0035} $tc_control]
check tc_bias_peak $figures vce_max_v 1.2975 1e-6
set broken [string map {"bref vref 0" "bref vnone 0"} $tc_circuit]
expect_failure tc_missing_vref {run_case tc_missing_vref $broken {} $tc_control}
set broken [string map {"vdvdd dvdd 0" "vdvdd other 0"} $tc_circuit]
expect_failure tc_missing_dvdd {run_case tc_missing_dvdd $broken {} $tc_control}
set short [string map {"tran 20n 90.1u" "tran 20n 72u"} $tc_control]
expect_failure tc_run_short {run_case tc_run_short $tc_circuit {} $short}
expect_failure tc_cold_fails {run_case tc_cold_fails $tc_circuit {broken 1} $tc_control}
if {[regexp -line {^tc_ppm} [read_file [file join $work tc_cold_fails run.log]]]} {
    puts "FAIL tc_cold_fails: a run with failed analyses printed tc_ppm"
    incr failed
} else {
    incr passed
}

# calibration on transistors: the decisions, the fixed codes and the closed-loop null, in both
# orders of trip and null, at the ends, and refused runs
set calmodel_circuit [read_file [file join $cases calmodel_known.cir]]
set calmodel_control [control_of [file join $root benches calmodel.sp]]
set figures [run_case calmodel_high_trip $calmodel_circuit {} $calmodel_control]
check calmodel_high_trip $figures cal_code 19 0
check calmodel_high_trip $figures null_code 11 0
check calmodel_high_trip $figures code_difference 8 0
check calmodel_high_trip $figures precal_error_mv 3.4 0.0005
check calmodel_high_trip $figures cal_dc_error_mv 1.0 0.0005
check calmodel_high_trip $figures fixed_code_0 16 0
check calmodel_high_trip $figures fixed_x_v_0 [expr {0.0906 - 3.5*0.0779}] 1e-5
check calmodel_high_trip $figures fixed_code_1 24 0
check calmodel_high_trip $figures fixed_x_v_1 [expr {0.0906 + 4.5*0.0779}] 1e-5
# the end code 31 lies past the model's window for a calibration code under 26, and is not read
foreach key {fixed_code_2 fixed_x_v_2} {
    if {[dict exists $figures $key]} {
        puts "FAIL calmodel_high_trip: $key printed for calibration code 19"
        incr failed
    } else {
        incr passed
    }
}
check calmodel_high_trip $figures loop_code_0 19 0
check calmodel_high_trip $figures loop_input_mv_0 3.75 0.0005
check calmodel_high_trip $figures loop_vref_v_0 1.221 1e-6
check calmodel_high_trip $figures loop_code_1 18 0
check calmodel_high_trip $figures loop_input_mv_1 3.25 0.0005
check calmodel_high_trip $figures loop_code_2 16 0
check calmodel_high_trip $figures loop_vref_v_2 1.2234 1e-6
set figures [run_case calmodel_low_trip $calmodel_circuit {trip 8.5 null 22.5} $calmodel_control]
check calmodel_low_trip $figures cal_code 8 0
check calmodel_low_trip $figures null_code 22 0
check calmodel_low_trip $figures code_difference -14 0
check calmodel_low_trip $figures cal_dc_error_mv 9.8 0.0005
check calmodel_low_trip $figures loop_code_1 9 0
check calmodel_low_trip $figures fixed_code_1 8 0
check calmodel_low_trip $figures fixed_x_v_1 [expr {0.0906 - 0.5*0.0779}] 1e-5
check calmodel_low_trip $figures fixed_code_2 0 0
check calmodel_low_trip $figures fixed_x_v_2 [expr {0.0906 - 8.5*0.0779}] 1e-5
# either side of code 26, from which the end code 31 is read
set figures [run_case calmodel_high_end $calmodel_circuit {trip 26.5 null 20.5} $calmodel_control]
check calmodel_high_end $figures cal_code 26 0
check calmodel_high_end $figures fixed_code_1 24 0
check calmodel_high_end $figures fixed_code_2 31 0
check calmodel_high_end $figures fixed_x_v_2 [expr {0.0906 + 4.5*0.0779}] 1e-5
set figures [run_case calmodel_below_end $calmodel_circuit {trip 25.5 null 20.5} $calmodel_control]
check calmodel_below_end $figures cal_code 25 0
check calmodel_below_end $figures fixed_x_v_1 [expr {0.0906 - 1.5*0.0779}] 1e-5
if {[dict exists $figures fixed_code_2] || [dict exists $figures fixed_x_v_2]} {
    puts "FAIL calmodel_below_end: the end code was read for calibration code 25"
    incr failed
} else {
    incr passed
}
set figures [run_case calmodel_ends $calmodel_circuit {trip 40 null -1} $calmodel_control]
check calmodel_ends $figures cal_code 31 0
check calmodel_ends $figures null_code 0 0
check calmodel_ends $figures fixed_code_2 31 0
check calmodel_ends $figures cal_dc_error_mv -8.6 0.0005
set figures [run_case calmodel_top $calmodel_circuit {trip -1 null 40} $calmodel_control]
check calmodel_top $figures cal_code 0 0
check calmodel_top $figures null_code 31 0
check calmodel_top $figures code_difference -31 0

# the null next to the calibration code, on either side, from the sign change between the code
# and its neighbour; at code 16 the third code is the other neighbour
set figures [run_case calmodel_null_same $calmodel_circuit {trip 12.5 null 12.5} $calmodel_control]
check calmodel_null_same $figures cal_code 12 0
check calmodel_null_same $figures null_code 12 0
check calmodel_null_same $figures loop_code_1 13 0
set figures [run_case calmodel_null_below $calmodel_circuit {trip 13.5 null 12.5} $calmodel_control]
check calmodel_null_below $figures cal_code 13 0
check calmodel_null_below $figures null_code 12 0
check calmodel_null_below $figures code_difference 1 0
set figures [run_case calmodel_at_16 $calmodel_circuit {trip 16.5 null 16.5} $calmodel_control]
check calmodel_at_16 $figures cal_code 16 0
check calmodel_at_16 $figures null_code 16 0
check calmodel_at_16 $figures loop_code_1 17 0
check calmodel_at_16 $figures loop_code_2 15 0
check calmodel_at_16 $figures precal_error_mv 3.4 0.0005

expect_failure calmodel_unsettled {run_case calmodel_unsettled $calmodel_circuit {tau 3u} $calmodel_control}
set broken [string map {"bd2 d2 0" "bd2 other 0"} $calmodel_circuit]
expect_failure calmodel_missing_d2 {run_case calmodel_missing_d2 $broken {} $calmodel_control}
set broken [string map {"bout out 0" "bout other 0"} $calmodel_circuit]
expect_failure calmodel_missing_out {run_case calmodel_missing_out $broken {} $calmodel_control}
set broken [string map {"vdvdd dvdd 0" "vdvdd other 0"} $calmodel_circuit]
expect_failure calmodel_missing_dvdd {run_case calmodel_missing_dvdd $broken {} $calmodel_control}
set broken [string map {"rlag ideal inn 1k" "rlag ideal other 1k" "clag inn 0" "clag other 0"} $calmodel_circuit]
expect_failure calmodel_missing_inn {run_case calmodel_missing_inn $broken {} $calmodel_control}
set falling [string map {"2.3 - (1 - v(calon))" "2.3 + (1 - v(calon))"} $calmodel_circuit]
expect_failure calmodel_input_falls {run_case calmodel_input_falls $falling {} $calmodel_control}
set short [string map {"tran 20n 128.1u" "tran 20n 120u"} $calmodel_control]
expect_failure calmodel_run_short {run_case calmodel_run_short $calmodel_circuit {} $short}

# trim DAC: bit weights, the code 15 to 16 step and the steering sign from known bit currents
set dac_circuit [read_file [file join $cases dac_known.cir]]
set dac_control [control_of [file join $root benches dac.sp]]
set figures [run_case dac_binary $dac_circuit {} $dac_control]
check dac_binary $figures diff_code_0_na -310 0.01
check dac_binary $figures diff_code_8_na -150 0.01
check dac_binary $figures diff_code_16_na 10 0.01
check dac_binary $figures bit_1_units 2 1e-4
check dac_binary $figures bit_4_units 16 1e-4
check dac_binary $figures unit_na 10 1e-3
check dac_binary $figures msb_step_units 1 1e-4
check dac_binary $figures weight_error_pct 0 1e-3
check dac_binary $figures steer_sign 1 0
set figures [run_case dac_msb_short $dac_circuit {w4 8} $dac_control]
check dac_msb_short $figures bit_4_units 8 1e-4
check dac_msb_short $figures msb_step_units -7 1e-4
check dac_msb_short $figures weight_error_pct 50 1e-3
check dac_msb_short $figures diff_code_15_na 70 0.01
check dac_msb_short $figures diff_code_16_na -70 0.01
check dac_msb_short $figures steer_sign 1 0
set figures [run_case dac_uneven $dac_circuit {unit 20n w2 4.4} $dac_control]
check dac_uneven $figures bit_2_units 4.4 1e-4
check dac_uneven $figures weight_error_pct 10 1e-3
check dac_uneven $figures msb_step_units 0.6 1e-4
check dac_uneven $figures unit_na 20 1e-3
check dac_uneven $figures diff_code_4_na -452 0.01

# trim DAC: every bit reversed, then bit 3 alone
set figures [run_case dac_swapped $dac_circuit {swap 1} $dac_control]
check dac_swapped $figures steer_sign -1 0
check dac_swapped $figures unit_na -10 1e-3
check dac_swapped $figures diff_code_0_na 310 0.01
check dac_swapped $figures bit_3_units 8 1e-4
check dac_swapped $figures msb_step_units 1 1e-4
set figures [run_case dac_bit3_reversed $dac_circuit {w3 -8} $dac_control]
check dac_bit3_reversed $figures steer_sign -1 0
check dac_bit3_reversed $figures bit_3_units -8 1e-4

# trim DAC: a reading still moving, a bias that moved during the walk, a missing source and a
# short run must stop it
expect_failure dac_unsettled {run_case dac_unsettled $dac_circuit {tau 0.3u} $dac_control}
expect_failure dac_bias_moved {run_case dac_bias_moved $dac_circuit {shift 1n} $dac_control}
set broken [string map {"vd2 d2 0 0" "vsense d2 0 0"} $dac_circuit]
expect_failure dac_missing_d2 {run_case dac_missing_d2 $broken {} $dac_control}
set short [string map {"tran 0.1u 56u" "tran 0.1u 50u"} $dac_control]
expect_failure dac_run_short {run_case dac_run_short $dac_circuit {} $short}

# calibration-state transfer: the trip level and the slope near it, a trip that never comes,
# and a run cut short
set transfer_circuit [read_file [file join $cases cal_transfer_known.cir]]
set transfer_control [control_of [file join $root benches cal_transfer.sp]]
set figures [run_case transfer_known $transfer_circuit {} $transfer_control]
check transfer_known $figures trip_x_v 0.077 0.0005
check transfer_known $figures gain_v 0.0705 0.0005
check transfer_known $figures x_v_8 [expr {0.077 + 0.0705*(8 - 17.4)}] 1e-4
check transfer_known $figures x_v_24 [expr {0.077 + 0.0705*(24 - 17.4)}] 1e-4
set figures [run_case transfer_steep $transfer_circuit {gain 0.14 trip 10.6 tau 1.5u} $transfer_control]
check transfer_steep $figures gain_v 0.14 0.001
check transfer_steep $figures trip_x_v 0.077 0.0005
expect_failure transfer_no_trip {run_case transfer_no_trip $transfer_circuit {trip 30} $transfer_control}
set short [string map {"tran 20n 176.1u" "tran 20n 150u"} $transfer_control]
expect_failure transfer_run_short {run_case transfer_run_short $transfer_circuit {} $short}

puts "measure: $passed passed, $failed failed"
exit [expr {$failed > 0}]
