#!/usr/bin/env tclsh
# known-answer tests of scripts/layout_rules.tcl, mostly on the rectangle files tests/cases/rules_*.txt

set root [file normalize [file join [file dirname [info script]] ..]]
set rules [file join $root scripts layout_rules.tcl]
set cases [file join $root tests cases]
set work [file join $root build rules test]
file mkdir $work
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set passed 0
set failed 0

set rule_names {m1_wide m1_wide10 m2_wide m2_wide10 m3_wide m3_wide10 m4_wide m4_wide10
    m5_wide m5_wide10 tm2_wide}

# runs the script; returns its exit status, its figures as a dict and its whole output
proc run_rules {args} {
    global rules
    set status 0
    if {[catch {exec tclsh $rules {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [list -1 {} $output]
        }
        set status [lindex $code 2]
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures $output]
}

proc report {name problems output} {
    global passed failed
    if {[llength $problems]} {
        incr failed
        puts "FAIL $name: [join $problems {; }]"
        puts "  [join [split [string trim $output] \n] "\n  "]"
    } else {
        incr passed
        puts "pass $name"
    }
}

# a measured case: exit status, figures expected (name value), figures that must be absent
proc check {name arguments cell status expected {absent {}}} {
    global rule_names
    lassign [run_rules {*}$arguments] got figures output
    set problems {}
    if {$got != $status} {
        lappend problems "exit status $got, expected $status"
    }
    foreach {figure value} $expected {
        set key $cell.$figure
        if {![dict exists $figures $key]} {
            lappend problems "no $key"
        } elseif {![string is double -strict [dict get $figures $key]]
                  || abs([dict get $figures $key] - $value) > 0.0005} {
            lappend problems "$key = [dict get $figures $key], expected $value"
        }
    }
    foreach figure $absent {
        if {[dict exists $figures $cell.$figure]} {
            lappend problems "$cell.$figure printed"
        }
    }
    foreach figure [concat {lub_area_count lub_tie_count lub_far_count} \
                        [lmap rule $rule_names {string cat $rule _space_violations}]] {
        if {![dict exists $figures $cell.$figure]} {
            lappend problems "no $cell.$figure"
        }
    }
    report $name $problems $output
}

proc check_case {case status expected {absent {}}} {
    global cases
    check $case [list [file join $cases rules_$case.txt]] $case $status $expected $absent
}

# an input that cannot be measured: exit status 2 and no figure at all
proc check_refused {name arguments} {
    lassign [run_rules {*}$arguments] got figures output
    set problems {}
    if {$got != 2} {
        lappend problems "exit status $got, expected 2"
    }
    if {[dict size $figures]} {
        lappend problems "figures printed: [dict keys $figures]"
    }
    report $name $problems $output
}

# wide-line spacing

check_case m1_space_020 1 {m1_wide_space_violations 1 m1_wide_space_runs 1 m1_wide_space_min_um 0.200}
check_case m1_space_022 0 {m1_wide_space_violations 0 m1_wide_space_runs 1 m1_wide_space_min_um 0.220}
check_case m1_run_090 0 {m1_wide_space_violations 0 m1_wide_space_runs 0} {m1_wide_space_min_um}
check_case m1_run_100 0 {m1_wide_space_violations 0 m1_wide_space_runs 0} {m1_wide_space_min_um}
check_case m1_run_101 1 {m1_wide_space_violations 1 m1_wide_space_min_um 0.200}
check_case m1_width_030 0 {m1_wide_space_violations 0 m1_wide_space_runs 0}
check_case m1_swapped 0 {m1_wide_space_violations 0 m1_wide_space_runs 0}
check_case m1_both_wide 1 {m1_wide_space_violations 1 m1_wide_space_runs 1 m1_wide_space_min_um 0.200}
check_case m1_split_line 1 {m1_wide_space_violations 1 m1_wide_space_min_um 0.200}
check_case m1_horizontal 1 {m1_wide_space_violations 1 m1_wide_space_min_um 0.200}
check_case m2_space_023 1 {m1_wide_space_violations 0 m1_wide_space_min_um 0.230
    m2_wide_space_violations 1 m2_wide_space_min_um 0.230}
check_case m1_min_ab 0 {m1_wide_space_violations 0 m1_wide_space_runs 2 m1_wide_space_min_um 0.250}
check_case m1_min_ba 0 {m1_wide_space_violations 0 m1_wide_space_runs 2 m1_wide_space_min_um 0.250}
check_case m1_wide10 1 {m1_wide10_space_violations 1 m1_wide_space_violations 0 m1_wide_space_min_um 0.500}
check_case m1_wide10_run9 0 {m1_wide10_space_violations 0 m1_wide_space_min_um 0.500}
check_case m1_wide10_width10 0 {m1_wide10_space_violations 0 m1_wide_space_min_um 0.500}
check_case tm2_space_4 1 {tm2_wide_space_violations 1 tm2_wide_space_runs 1 tm2_wide_space_min_um 4.000}
check_case tm2_space_5 0 {tm2_wide_space_violations 0 tm2_wide_space_min_um 5.000}
check_case tm2_run_40 0 {tm2_wide_space_violations 0 tm2_wide_space_runs 0}

# LU.b

check_case lub_25 1 {lub_area_count 1 lub_tie_count 1 lub_max_um 25.000 lub_far_count 1}
check_case lub_15 0 {lub_area_count 1 lub_tie_count 1 lub_max_um 15.000 lub_far_count 0}
check_case lub_diagonal 0 {lub_max_um 18.385 lub_far_count 0}
check_case lub_middle 1 {lub_max_um 22.000 lub_far_count 1}
check_case lub_wells 1 {lub_area_count 3 lub_tie_count 2 lub_max_um 62.000 lub_far_count 1}
check_case lub_max_ab 0 {lub_area_count 2 lub_max_um 17.000 lub_far_count 0}
check_case lub_max_ba 0 {lub_area_count 2 lub_max_um 17.000 lub_far_count 0}
check_case lub_one_area 1 {lub_area_count 1 lub_max_um 29.000 lub_far_count 1}
check_case lub_no_tie 1 {lub_area_count 1 lub_tie_count 0 lub_far_count 1} {lub_max_um}
check_case bent_nsd_clear 0 {lub_max_um 5.000 lub_far_count 0}
check npn13g2 [list [file join $cases rules_npn13g2.txt]] npn13G2 0 {lub_area_count 1 lub_tie_count 1
    lub_max_um 2.100 lub_far_count 0 m1_wide_space_runs 0 m2_wide_space_runs 0}

# inputs that must be refused

check_refused missing_file [list [file join $work no_such_rules.txt]]
foreach case {empty garbled not_number unknown_layer no_end end_count off_grid inverted no_cell
              no_shapes bent_metal bent_nsd_over digisub ind} {
    check_refused $case [list [file join $cases rules_$case.txt]]
}
check_refused no_arguments {}
check_refused missing_gds [list [file join $work nokit.gds]]
set file [open [file join $work garbled.gds] w]
puts $file "not a GDS file"
close $file
check_refused garbled_gds [list [file join $work garbled.gds]]
check_refused missing_cell no_such_cell

# several inputs: the worst status wins, and every measured cell is printed

lassign [run_rules [file join $cases rules_m1_space_022.txt] [file join $cases rules_garbled.txt]] status figures output
report refused_among_good [expr {$status == 2 && [dict exists $figures m1_space_022.m1_wide_space_min_um]
    ? {} : [list "exit status $status, or the good cell not printed"]}] $output
lassign [run_rules [file join $cases rules_m1_space_022.txt] [file join $cases rules_lub_25.txt]] status figures output
report broken_among_good [expr {$status == 1 && [dict exists $figures lub_25.lub_far_count]
    ? {} : [list "exit status $status, or the broken cell not printed"]}] $output

# An 18 x 18 array of the npn13G2 shapes on a 6.3 um pitch, whose rings overlap, beside a bus
# of 200 Metal1 lines 0.5 um wide at 0.25 um spaces, each drawn as 100 abutting pieces. Line 120
# is moved 0.04 um down, which leaves one space of 0.21 um.
set source [open [file join $cases rules_npn13g2.txt]]
set cell_shapes {}
foreach line [split [read $source] \n] {
    if {[regexp {^(rect|polygon) } $line]} {
        lappend cell_shapes $line
    }
}
close $source
set lines {"cell array"}
for {set row 0} {$row < 18} {incr row} {
    for {set column 0} {$column < 18} {incr column} {
        set dx [expr {($column - 9) * 6.3}]
        set dy [expr {($row - 9) * 6.3}]
        foreach line $cell_shapes {
            set points [lassign $line kind layer]
            set moved {}
            foreach {x y} $points {
                lappend moved [format %.3f [expr {$x + $dx}]] [format %.3f [expr {$y + $dy}]]
            }
            lappend lines "$kind $layer $moved"
        }
    }
}
for {set number 0} {$number < 200} {incr number} {
    set y [expr {100 + $number * 0.75 - ($number == 120 ? 0.04 : 0)}]
    for {set piece 0} {$piece < 100} {incr piece} {
        lappend lines [format "rect Metal1 %.3f %.3f %.3f %.3f" [expr {$piece * 1.5}] $y \
                           [expr {($piece + 1) * 1.5}] [expr {$y + 0.5}]]
    }
}
lappend lines "end [expr {[llength $lines] - 1}]"
set file [open [file join $work rules_array.txt] w]
puts $file [join $lines \n]
close $file
check array [list [file join $work rules_array.txt]] array 1 {lub_area_count 324 lub_tie_count 1
    lub_max_um 2.100 lub_far_count 0 m1_wide_space_violations 1 m1_wide_space_runs 199
    m1_wide_space_min_um 0.210}

# Through a GDS file: Magic places the kit's npn13G2 and paints a 0.5 um Metal1 line with a
# 0.16 um line 0.2 um beside it, and the script reads the GDS through KLayout.
set gds_script [file join $work make_gds.tcl]
set file [open $gds_script w]
puts $file [join [list \
    "gds readonly true" \
    [list gds read [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_pr gds sg13g2_pr.gds]] \
    "load rules_gds" \
    "box 0um 0um 0um 0um" \
    "getcell npn13G2" \
    "box 20um 0um 20.5um 2um" \
    "paint metal1" \
    "box 20.7um 0um 20.86um 2um" \
    "paint metal1" \
    [list gds write [file join $work rules_gds.gds]] \
    "quit -noprompt"] \n]
close $file
file delete [file join $work rules_gds.gds]
set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
if {[catch {exec magic -dnull -noconsole -rcfile $magicrc $gds_script < /dev/null > [file join $work make_gds.log] 2>@1} message]
    || ![file isfile [file join $work rules_gds.gds]]} {
    report gds [list "magic could not write the test GDS: $message"] ""
} else {
    check gds [list [file join $work rules_gds.gds]] rules_gds 1 {lub_area_count 1 lub_max_um 2.100
        lub_far_count 0 m1_wide_space_violations 1 m1_wide_space_min_um 0.200}
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
