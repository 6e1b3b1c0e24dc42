#!/usr/bin/env tclsh
# usage: tclsh benches/flow.tcl

proc read_text {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# the value of NAME from the output of the flow's print-NAME target
proc flow_variable {output name} {
    set lines [regexp -all -line -inline "^$name: (.*)\$" $output]
    if {[llength $lines] != 2} {
        error "the flow printed [expr {[llength $lines] / 2}] values of $name, not one"
    }
    set value [string trim [lindex $lines 1]]
    if {$value eq ""} {
        error "the flow's $name is empty"
    }
    return $value
}

# the count after the detailed router's last pass, from the stage's metrics. A key written twice,
# as after a rerun for antenna repair, counts by its last value, which is what a JSON reader keeps.
proc route_violations {metrics} {
    set matches [regexp -all -inline {"detailedroute__route__drc_errors"\s*:\s*([^,\}\s]*)} $metrics]
    if {[llength $matches] == 0} {
        error "the route metrics hold no violation count"
    }
    set value [lindex $matches end]
    if {![regexp {^[0-9]+$} $value]} {
        error "the violation count '$value' is not a whole number"
    }
    return [scan $value %d]
}

# the worse of setup and hold in ns, from the report of flow/dryref_cal/slack.tcl. An untimed
# design reports INF, and a slack beyond 1 ms could only come from one.
proc worst_slack {report} {
    set units [regexp -all -line -inline {^\s*time\s+(\S+)\s*$} $report]
    if {[llength $units] != 2 || [lindex $units 1] ne "1ns"} {
        error "the timing report does not give its time unit as 1ns"
    }
    set worst ""
    foreach check {max min} {
        set lines [regexp -all -line -inline "^worst slack $check (.*)\$" $report]
        if {[llength $lines] != 2} {
            error "the timing report holds [expr {[llength $lines] / 2}] lines of worst $check slack, not one"
        }
        set value [string trim [lindex $lines 1]]
        if {![regexp {^-?(0|[1-9][0-9]*)\.[0-9]+$} $value] || abs($value) >= 1e6} {
            error "the worst $check slack '$value' is not a timed figure"
        }
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    return $worst
}

proc main {} {
    global env
    set root [file normalize [file join [file dirname [info script]] ..]]
    set flow_home /opt/orfs/flow
    if {[info exists env(FLOW_HOME)] && $env(FLOW_HOME) ne ""} {
        set flow_home $env(FLOW_HOME)
    }
    set makefile [file join $flow_home Makefile]
    if {![file isfile $makefile]} {
        error "no ORFS Makefile at $makefile"
    }
    foreach tool {make openroad} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on the path"
        }
    }

    # make runs in signoff's run folder, or else in build/flow, and never in the installed flow
    set folder [file join $root build flow]
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set folder [file normalize $env(SIGNOFF_DIR)]
    }
    file mkdir $folder
    cd $folder

    # make does not see a changed config.mk, so every run starts from an empty work folder
    set work [file join $folder orfs]
    file delete -force $work
    file mkdir $work

    set env(DRYREF_ROOT) $root
    set make [list make -f $makefile DESIGN_CONFIG=[file join $root flow dryref_cal config.mk] \
        WORK_HOME=$work NUM_CORES=1]

    if {[catch {exec {*}$make -s print-RESULTS_DIR print-LOG_DIR print-SDC_FILE \
            print-SLOW_LIB_FILES print-FAST_LIB_FILES 2>@1} output]} {
        error "the flow cannot read its configuration: $output"
    }
    foreach name {RESULTS_DIR LOG_DIR SDC_FILE SLOW_LIB_FILES FAST_LIB_FILES} {
        set value($name) [flow_variable $output $name]
    }

    set log [file join $folder flow.log]
    if {[catch {exec {*}$make > $log 2>@1}]} {
        error "the flow failed, see $log"
    }
    set violations [route_violations [read_text [file join $value(LOG_DIR) 5_2_route.json]]]

    set env(DRYREF_RESULTS) $value(RESULTS_DIR)
    set env(DRYREF_SDC) $value(SDC_FILE)
    set script [file join $root flow dryref_cal slack.tcl]
    foreach corner {slow fast} {
        set env(DRYREF_LIBERTY) $value([string toupper $corner]_LIB_FILES)
        set report [file join $folder slack_$corner.log]
        if {[catch {exec openroad -no_init -threads 1 -exit $script > $report 2>@1}]} {
            error "timing at the $corner corner failed, see $report"
        }
        set slack($corner) [worst_slack [read_text $report]]
    }

    puts "route_violations = $violations"
    puts "slack_slow_ns = $slack(slow)"
    puts "slack_fast_ns = $slack(fast)"
}

# sourced by its tests, it only defines the procedures
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
