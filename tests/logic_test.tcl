#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build logic test]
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

# one run of a runner, giving its exit status, printed figures and the bench's log
proc run_bench {name arguments {runner {}}} {
    global work root env
    if {$runner eq ""} {
        set runner [file join $root benches logic.tcl]
    }
    set dir [file join $work $name]
    file mkdir $dir
    set env(SIGNOFF_DIR) $dir
    set status [catch {exec tclsh $runner {*}$arguments 2> [file join $dir stderr.txt]} output]
    unset env(SIGNOFF_DIR)
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^([a-z_]+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    set log ""
    if {[file exists [file join $dir logic.log]]} {
        set log [read_text [file join $dir logic.log]]
    }
    return [list $status $figures $log]
}

proc pass_or_fail {name ok message} {
    global passed failed
    if {$ok} {
        incr passed
    } else {
        puts "FAIL $name: $message"
        incr failed
    }
}

proc expect {name result failures unknown} {
    lassign $result status figures
    set got {}
    foreach key {failures unknown_outputs} {
        lappend got [expr {[dict exists $figures $key] ? [dict get $figures $key] : "missing"}]
    }
    pass_or_fail $name [expr {$status == 0 && $got eq [list $failures $unknown]}] \
        "exit $status, failures and unknown_outputs $got, expected $failures $unknown"
}

proc refused {name result} {
    lassign $result status figures
    pass_or_fail $name [expr {$status != 0 && [dict size $figures] == 0}] \
        "exit $status with figures [dict keys $figures]"
}

proc expect_line {name result pattern} {
    lassign $result status figures log
    pass_or_fail $name [regexp -line $pattern $log] "no line matching '$pattern' in the log"
}

# the bench passes on the RTL and nominal parameters
expect nominal [run_bench nominal {}] 0 0

# a wrong expectation fails every one of the 36 searches, and a forced unknown counts per bit
expect shift_up [run_bench shift_up {+expect_shift=1}] 36 0
expect shift_down [run_bench shift_down {+expect_shift=-1}] 36 0
expect force_trim [run_bench force_trim {+force_unknown=trim}] 0 5
expect force_done [run_bench force_done {+force_unknown=done}] 0 1
expect force_vref [run_bench force_vref {+force_unknown=vref}] 0 1
expect force_error [run_bench force_error {+force_unknown=vref_error}] 0 1
refused force_unknown_name [run_bench force_unknown_name {+force_unknown=clk}]

# an uneven trim table
set table [file join $root tests cases logic_trim_table.txt]
set result [run_bench table [list +trim_table=$table]]
expect table $result 0 0
expect_line table_ends $result {^dryref_model: trim from .*logic_trim_table.txt, code 0 at -11.9400 mV, code 31 at 11.9400 mV$}

# a table that is short, long, garbled, missing, or given beside bit steps must fail
set lines [split [string trimright [read_text $table] \n] \n]
write_text [file join $work short.txt] [join [lrange $lines 0 end-1] \n]\n
write_text [file join $work long.txt] [join [concat $lines 0.0125] \n]\n
write_text [file join $work garbled.txt] [join [lreplace $lines 20 20 0.00038x] \n]\n
refused table_short [run_bench table_short [list +trim_table=[file join $work short.txt]]]
refused table_long [run_bench table_long [list +trim_table=[file join $work long.txt]]]
refused table_garbled [run_bench table_garbled [list +trim_table=[file join $work garbled.txt]]]
refused table_missing [run_bench table_missing [list +trim_table=[file join $work none.txt]]]
refused table_and_bits [run_bench table_and_bits [list +trim_table=$table +trim_bit0_v=0.772e-3]]

# a missing or garbled parameter must stop the model
refused drop_r1 [run_bench drop_r1 {-drop r1_ohm}]
refused drop_shift [run_bench drop_shift {-drop vos_shift_v}]
refused drop_bit [run_bench drop_bit {-drop trim_bit3_v}]
refused drop_beta [run_bench drop_beta {-drop beta2}]
refused garbled_xtb [run_bench garbled_xtb {+xtb=-2,5}]
refused garbled_r1 [run_bench garbled_r1 {+r1_ohm=60e3x}]
refused garbled_nf [run_bench garbled_nf {+nf=abc}]
refused empty_temp [run_bench empty_temp {+temp_c=}]

# a copy of the bench that leaves out a summary line, reports a vvp error or does not compile
# must fail the runner
proc stub_case {name from to} {
    global work root
    set stub [file join $work stub_$name]
    foreach folder {benches model rtl} {
        file mkdir [file join $stub $folder]
    }
    file copy [file join $root benches logic.tcl] [file join $stub benches]
    file copy [file join $root model dryref_model.sv] [file join $stub model]
    file copy [file join $root rtl dryref_cal.sv] [file join $stub rtl]
    set bench [read_text [file join $root benches logic_tb.sv]]
    set changed [string map [list $from $to] $bench]
    pass_or_fail "$name edit" [expr {$changed ne $bench}] "the stand-in bench is unchanged"
    write_text [file join $stub benches logic_tb.sv] $changed
    refused $name [run_bench $name {} [file join $stub benches logic.tcl]]
}
stub_case no_summary_line {$display("unknown_outputs = %0d", unknown_outputs);} {}
stub_case vvp_error "        check_trim_rises();\n" "        check_trim_rises();\n        \$display(\"VVP ERROR: stand-in\");\n"
stub_case no_compile {endmodule} {}

# known answer: the model's vref against a bisection written here, with unequal arrays and
# current gains, a load ratio of 8, a closed-loop shift and uneven bit steps
set known {
    is_a 2.0e-17 nf 1.03 tnf_per_k 2e-4 xti 3.0 eg_ev 1.10 tnom_c 25 temp_c 40
    n1 200 n2 300 beta1 300 beta2 150 xtb -1.5 r1_ohm 50e3 r2_ohm 45e3 rl1_ohm 25e3 rl2_ohm 200e3 ra_ohm 50e3 rb_ohm 300e3
    tc1_per_k 2e-4 tc2_per_k2 1e-6 vos_v 0 vos_shift_v 0.3e-3
    trim_bit0_v 0.75e-3 trim_bit1_v 1.55e-3 trim_bit2_v 3.1e-3 trim_bit3_v 6.1e-3 trim_bit4_v 12.4e-3
}
set plusargs {}
dict for {name value} $known {
    lappend plusargs +$name=$value
}
set result [run_bench known $plusargs]
expect known $result 0 0
expect_line known_bits $result {^dryref_model: trim from bit steps, code 0 at -11.9500 mV, code 31 at 11.9500 mV$}

proc resistor {nominal celsius} {
    global known
    set delta [expr {$celsius - [dict get $known tnom_c]}]
    return [expr {$nominal * (1 + [dict get $known tc1_per_k] * $delta + [dict get $known tc2_per_k2] * $delta * $delta)}]
}

proc known_vref {input celsius} {
    global known
    dict with known {}
    set kelvin [expr {$celsius + 273.15}]
    set t0 [expr {$tnom_c + 273.15}]
    set vt [expr {8.617333262e-5 * $kelvin}]
    set nf_t [expr {$nf * (1 + $tnf_per_k * ($kelvin - $t0))}]
    set is_t [expr {$is_a * pow(pow($kelvin / $t0, $xti) * exp($eg_ev / $vt * ($kelvin / $t0 - 1)), 1 / $nf)}]
    set r1 [resistor $r1_ohm $celsius]
    set r2 [resistor $r2_ohm $celsius]
    set rl1 [resistor $rl1_ohm $celsius]
    set rl2 [resistor $rl2_ohm $celsius]
    set ra [resistor $ra_ohm $celsius]
    set rb [resistor $rb_ohm $celsius]
    set gain1 [expr {$beta1 * pow($kelvin / $t0, $xtb)}]
    set gain2 [expr {$beta2 * pow($kelvin / $t0, $xtb)}]

    # collector currents i1 and i2 with i2 rl2 - i1 rl1 = input, emitter currents
    # e = i (1 + 1 / beta), and e2 r1 = nf vt ln((e1 / n1) / (e2 / n2))
    set low 1e-7
    set high 1e-5
    for {set i 0} {$i < 200} {incr i} {
        set i2 [expr {($low + $high) / 2}]
        set i1 [expr {($i2 * $rl2 - $input) / $rl1}]
        set e1 [expr {$i1 * (1 + 1 / $gain1)}]
        set e2 [expr {$i2 * (1 + 1 / $gain2)}]
        if {$e2 * $r1 - $nf_t * $vt * log(($e1 / $n1) / ($e2 / $n2)) > 0} {
            set high $i2
        } else {
            set low $i2
        }
    }
    set vbe [expr {$nf_t * $vt * log($e1 / $n1 / $is_t)}]
    set vbg [expr {$vbe + ($e1 + $e2) * $r2}]

    # the base currents leave vbg, so ra carries them on top of rb's current
    return [expr {$vbg * (1 + $ra / $rb) + ($e1 - $i1 + $e2 - $i2) * $ra}]
}

set probes 0
foreach {-> input_mv celsius vref} [regexp -all -inline -line \
        {^probe input_mv=(\S+) temp_c=(\S+) vref_v=(\S+)$} [lindex $result 2]] {
    set expected [known_vref [expr {$input_mv * 1e-3}] $celsius]
    pass_or_fail "known probe $input_mv mV $celsius C" [expr {abs($vref - $expected) < 1e-8}] \
        "vref $vref V, expected [format %.9f $expected] V"
    incr probes
}
pass_or_fail known_probe_count [expr {$probes == 9}] "$probes probe lines, expected 9"

puts "logic: $passed passed, $failed failed"
exit [expr {$failed > 0}]
