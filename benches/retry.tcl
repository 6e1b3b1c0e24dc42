#!/usr/bin/env tclsh
# usage: tclsh benches/retry.tcl DECK STEP ?STEP ...?
#
# the kit's npn13g2 can stall ngspice ('timestep too small') at one step limit of a transient
# and not at another. this runs DECK with each limit in turn, set through its line
# 'set max_step = ...', until one run ends without an error, and prints that run's figures.
# any other error, or a stall at every limit, fails the run

proc read_text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc write_text {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# the deck's own include of the top is replaced by signoff's header and cells and the top
proc compose {deck header netlist top step} {
    set text [read_text $deck]
    set include ".include circuits/dryref.sp"
    if {[string first $include $text] < 0} {
        error "$deck does not include circuits/dryref.sp"
    }
    if {![regexp -line {^set max_step = \S+$} $text]} {
        error "$deck has no line 'set max_step = ...'"
    }
    set files {}
    foreach path [list $header $netlist $top] {
        lappend files ".include \"$path\""
    }
    set text [string map [list $include [join $files \n]] $text]
    regsub -line {^set max_step = \S+$} $text "set max_step = $step" text
    return $text
}

proc stalled {log} {
    return [regexp -nocase {timestep too small} $log]
}

proc failed {log} {
    return [regexp -line -nocase {^\s*error|error:|simulation\(s\) aborted|^\s*fatal} $log]
}

proc figures {log} {
    set lines {}
    foreach line [split $log \n] {
        if {[regexp {^([a-z][a-z_0-9]*) = ([-+]?[0-9.]+([eE][-+]?[0-9]+)?)$} [string trim $line] -> name value]} {
            lappend lines "$name = $value"
        }
    }
    return $lines
}

proc main {arguments} {
    global env
    if {[llength $arguments] < 2} {
        error "usage: retry.tcl DECK STEP ?STEP ...?"
    }
    set root [file normalize [file join [file dirname [info script]] ..]]
    set deck [file normalize [lindex $arguments 0]]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set header [file normalize $env(SIGNOFF_HEADER)]
    set netlist [file normalize $env(SIGNOFF_NETLIST)]
    set top [file join $root circuits dryref.sp]
    foreach path [list $deck $header $netlist $top] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    set folder [file normalize $env(SIGNOFF_DIR)]
    file mkdir $folder

    set attempt 0
    foreach step [lrange $arguments 1 end] {
        incr attempt
        set path [file join $folder attempt$attempt.sp]
        set logfile [file join $folder attempt$attempt.log]
        write_text $path [compose $deck $header $netlist $top $step]
        set here [pwd]
        cd $folder
        set status [catch {exec stdbuf -oL ngspice -b [file tail $path] > $logfile 2>@1} message]
        cd $here
        if {![file exists $logfile]} {
            error "ngspice did not run: $message"
        }
        set log [read_text $logfile]
        if {[stalled $log]} {
            puts stderr "retry: attempt $attempt stalled with a step limit of $step, see $logfile"
            continue
        }
        if {$status || [failed $log]} {
            error "ngspice failed with a step limit of $step, see $logfile"
        }
        set lines [figures $log]
        if {[llength $lines] == 0} {
            error "no figure in $logfile"
        }
        puts "max_step_used = [string map {n e-9} $step]"
        puts [join $lines \n]
        return
    }
    error "every step limit stalled ([lrange $arguments 1 end])"
}

if {[catch {main $argv} message]} {
    puts stderr "retry: $message"
    exit 1
}
