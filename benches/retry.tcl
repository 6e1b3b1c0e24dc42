#!/usr/bin/env tclsh
# usage: tclsh benches/retry.tcl DECK STEP ?STEP ...?
#        tclsh benches/retry.tcl -seed STOP ?-gmin GMIN? DECK STEP ?STEP ...?
#
# the kit's npn13g2 can stall ngspice ('timestep too small') at one step limit of a transient
# and not at another. this runs DECK with each limit in turn, set through its line
# 'set max_step = ...', until one run ends without an error, and prints that run's figures.
# any other error, or a stall at every limit, fails the run. a limit written STEP/CHGTOL also
# sets chgtol in the deck's .options line for that run
#
# with -seed, the deck runs once as it is. when its operating point fails, which the whole
# circuit's does at some corners from ngspice's own start (the arrays' dummies sit at zero
# bias), the limits belong to a seeding transient: the deck's circuit runs from rest (uic) to
# STOP, its sources following their transient functions; its node voltages are written as
# nodesets, and the deck runs once more with them, with the sparse solver in place of KLU. it
# prints op_seeded (0 or 1)
#
# with -gmin as well, a failed operating point first sends the deck to a second run from
# ngspice's own start with its line 'set gmin_used = ...' set to GMIN, and only a failure there
# to the seed. a failed analysis voids the whole log of its run, so the second gmin cannot be
# tried inside the deck. the runner prints the gmin of the run whose figures it prints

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

# the deck's own include of the top is replaced by signoff's header and cells and the top,
# followed by the lines in extra
proc compose {deck header netlist top step {extra {}} {gmin {}}} {
    set text [read_text $deck]
    if {$gmin ne ""} {
        if {[regexp -all -line {^set gmin_used = \S+$} $text] != 1} {
            error "$deck has no single line 'set gmin_used = ...'"
        }
        regsub -line {^set gmin_used = \S+$} $text "set gmin_used = $gmin" text
    }
    set chgtol ""
    if {[string first / $step] >= 0} {
        lassign [split $step /] step chgtol
        if {![regexp {^[0-9.]+([eE][-+]?[0-9]+)?$} $chgtol]} {
            error "'$chgtol' is not a charge tolerance"
        }
        if {[regexp -all -line {^\.options .*\mchgtol=\S+} $text] != 1} {
            error "$deck has no single .options line with chgtol"
        }
        regsub -line {^(\.options .*\m)chgtol=\S+} $text "\\1chgtol=$chgtol" text
    }
    set include ".include circuits/dryref.sp"
    if {[string first $include $text] < 0} {
        error "$deck does not include circuits/dryref.sp"
    }
    if {$step ne "" && ![regexp -line {^set max_step = \S+$} $text]} {
        error "$deck has no line 'set max_step = ...'"
    }
    set files {}
    foreach path [list $header $netlist $top] {
        lappend files ".include \"$path\""
    }
    set text [string map [list $include [join [concat $files $extra] \n]] $text]
    if {$step ne ""} {
        regsub -line {^set max_step = \S+$} $text "set max_step = $step" text
    }
    return $text
}

# the seeding run: a transient from rest (uic, so that no operating point is sought at the
# sources' dc values), in a control block ahead of the deck's own, which it ends
proc seed_block {stop step} {
    return [join [list .control "tran 20n $stop 0 $step uic" "wrnodev seed.ic" "quit 0" .endc] \n]
}

# wrnodev's '.ic v(node) = value' lines as nodesets; any other line but a comment is refused
proc nodesets {path} {
    set lines {}
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {![regexp {^\.ic v\(([^()\s]+)\) = ([-+]?[0-9.]+([eE][-+]?[0-9]+)?)$} $line -> node value]} {
            error "unexpected line in $path: $line"
        }
        lappend lines ".nodeset v($node)=$value"
    }
    if {[llength $lines] == 0} {
        error "no node voltage in $path"
    }
    return [join $lines \n]
}

# the seeded run's deck without ngspice's KLU solver, which refuses a nodeset on a node whose
# diagonal it did not build ('KLU mode cannot create a new element'); every other line stays
proc without_klu {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\.options\s} $line]} {
            regsub -all {\s+klu(?=\s|$)} $line "" line
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# the value of the deck's own line 'set gmin_used = ...'
proc deck_gmin {deck} {
    if {[regexp -all -line {^set gmin_used = \S+$} [read_text $deck]] != 1} {
        error "$deck has no single line 'set gmin_used = ...'"
    }
    regexp -line {^set gmin_used = (\S+)$} [read_text $deck] -> value
    return $value
}

proc stalled {log} {
    return [regexp -nocase {timestep too small} $log]
}

# ngspice's own message, or the deck's
proc operating_point_failed {log} {
    return [regexp -nocase {operating point could not be simulated|operating point did not converge} $log]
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

# runs one composed deck in folder; returns the exit status and the log
proc run_deck {folder name text} {
    set path [file join $folder $name.sp]
    set logfile [file join $folder $name.log]
    write_text $path $text
    set here [pwd]
    cd $folder
    set status [catch {exec stdbuf -oL ngspice -b [file tail $path] > $logfile 2>@1} message]
    cd $here
    if {![file exists $logfile]} {
        error "ngspice did not run: $message"
    }
    return [list $status [read_text $logfile] $logfile]
}

proc print_figures {log logfile used} {
    set lines [figures $log]
    if {[llength $lines] == 0} {
        error "no figure in $logfile"
    }
    puts $used
    puts [join $lines \n]
}

proc main {arguments} {
    global env
    set seed ""
    if {[lindex $arguments 0] eq "-seed"} {
        set seed [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
        if {![regexp {^[0-9.]+[munp]?$} $seed]} {
            error "-seed needs a stop time, not '$seed'"
        }
    }
    set gmin ""
    if {[lindex $arguments 0] eq "-gmin"} {
        if {$seed eq ""} {
            error "-gmin needs -seed"
        }
        set gmin [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
        if {![regexp {^[0-9.]+[eE]-[0-9]+$} $gmin]} {
            error "-gmin needs a conductance such as 1e-12, not '$gmin'"
        }
    }
    if {[llength $arguments] < 2} {
        error "usage: retry.tcl ?-seed STOP ?-gmin GMIN?? DECK STEP ?STEP ...?"
    }
    if {$seed ne "" && [string first / [lrange $arguments 1 end]] >= 0} {
        error "-seed takes step limits without a charge tolerance"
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

    # with -seed, the deck runs first from ngspice's own start, then with -gmin's value; only a
    # failed operating point sends it on
    set own_gmin ""
    if {$gmin ne ""} {
        set own_gmin [deck_gmin $deck]
    }
    if {$seed ne ""} {
        set runs [list plain $own_gmin]
        if {$gmin ne ""} {
            lappend runs plain_gmin $gmin
        }
        foreach {name value} $runs {
            set text [compose $deck $header $netlist $top "" {} [expr {$name eq "plain" ? "" : $value}]]
            lassign [run_deck $folder $name $text] status log logfile
            if {[operating_point_failed $log]} {
                puts stderr "retry: the operating point failed from ngspice's own start, see $logfile"
                continue
            }
            if {$status || [failed $log]} {
                error "ngspice failed, see $logfile"
            }
            set lines "op_seeded = 0"
            if {$gmin ne ""} {
                append lines "\ngmin_used = $value"
            }
            print_figures $log $logfile $lines
            return
        }
    }

    set attempt 0
    foreach step [lrange $arguments 1 end] {
        incr attempt
        if {$seed eq ""} {
            set text [compose $deck $header $netlist $top $step]
            lassign [run_deck $folder attempt$attempt $text] status log logfile
        } else {
            file delete [file join $folder seed.ic]
            set text [compose $deck $header $netlist $top "" [list [seed_block $seed $step]]]
            lassign [run_deck $folder seed$attempt $text] status log logfile
        }
        if {[stalled $log]} {
            puts stderr "retry: attempt $attempt stalled with a step limit of $step, see $logfile"
            continue
        }
        if {$status || [failed $log]} {
            error "ngspice failed with a step limit of $step, see $logfile"
        }
        lassign [split $step /] limit chgtol
        set used [string map {n e-9} $limit]
        if {$seed eq ""} {
            set lines "max_step_used = $used"
            if {$chgtol ne ""} {
                append lines "\nchgtol_used = $chgtol"
            }
            print_figures $log $logfile $lines
            return
        }
        set seeds [file join $folder seed.nodeset]
        write_text $seeds "[nodesets [file join $folder seed.ic]]\n"
        set text [compose $deck $header $netlist $top "" [list ".include \"$seeds\""]]
        lassign [run_deck $folder seeded [without_klu $text]] status log logfile
        if {$status || [stalled $log] || [failed $log]} {
            error "the seeded run failed, see $logfile"
        }
        set lines "op_seeded = 1\nseed_step_used = $used"
        if {$gmin ne ""} {
            append lines "\ngmin_used = $own_gmin"
        }
        print_figures $log $logfile $lines
        return
    }
    error "every step limit stalled ([lrange $arguments 1 end])"
}

# sourced by its tests, it only defines the procedures
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "retry: $message"
        exit 1
    }
}
