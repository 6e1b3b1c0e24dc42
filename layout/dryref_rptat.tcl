set cell dryref_rptat
set netlist circuits/$cell.sp
set output build/layout/$cell.gds
set marker_cell ${cell}_extblock
set marker_file build/layout/$marker_cell.gds

# rppd generator geometry: contact centre past the body end, body spacing,
# and the guard ring centre past the body end
set head 0.28
set spacing 0.48
set ring 0.99

proc microns {value} {
    if {[regexp {^([-+0-9.eE]+)u$} $value -> number]} {
        return [expr {double($number)}]
    }
    if {[string is double -strict $value]} {
        return [expr {$value * 1e6}]
    }
    error "cannot read the size $value"
}

proc snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

# netlist
proc read_subckt {path name} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text
    set ports {}
    set elements {}
    set inside 0
    foreach line [split $text \n] {
        set line [string tolower [string trim [lindex [split $line \$] 0]]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $name} {
            set ports [lrange $words 2 end]
            set inside 1
        } elseif {$inside && [lindex $words 0] eq ".ends"} {
            return [list $ports $elements]
        } elseif {$inside} {
            lappend elements $words
        }
    }
    error "$path holds no complete .subckt $name"
}

# units of one chain, in series order from one node to another
proc series_chain {units from to} {
    set chain {}
    set node $from
    while {$node ne $to} {
        set next {}
        dict for {name ends} $units {
            if {$node in $ends} {
                lappend next $name
            }
        }
        if {[llength $next] != 1} {
            error "node $node joins [llength $next] unused units, so the chain from $from to $to is no series string"
        }
        set name [lindex $next 0]
        set ends [dict get $units $name]
        set node [lindex $ends [expr {[lindex $ends 0] eq $node}]]
        lappend chain $name
        dict unset units $name
    }
    return [list $chain $units]
}

# spread count2 among count1 + count2 places as evenly as the counts allow
proc interleave {count1 count2} {
    set total [expr {$count1 + $count2}]
    set pattern {}
    for {set place 0} {$place < $total} {incr place} {
        set before [expr {int(floor($place * $count2 / double($total) + 0.5))}]
        set after [expr {int(floor(($place + 1) * $count2 / double($total) + 0.5))}]
        lappend pattern [expr {$after > $before ? "r2" : "r1"}]
    }
    return $pattern
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc place_label {text x y layer} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $text c $layer
}

# two cuts from metal1 up to metal2, or on to metal3
proc via_stack {x y top} {
    paint_box m1 [expr {$x - 0.36}] [expr {$y - 0.2}] [expr {$x + 0.36}] [expr {$y + 0.2}]
    paint_box m2 [expr {$x - 0.36}] [expr {$y - 0.2}] [expr {$x + 0.36}] [expr {$y + 0.2}]
    paint_box via1 [expr {$x - 0.305}] [expr {$y - 0.1}] [expr {$x + 0.305}] [expr {$y + 0.1}]
    if {$top eq "m3"} {
        paint_box m3 [expr {$x - 0.36}] [expr {$y - 0.2}] [expr {$x + 0.36}] [expr {$y + 0.2}]
        paint_box via2 [expr {$x - 0.305}] [expr {$y - 0.1}] [expr {$x + 0.305}] [expr {$y + 0.1}]
    }
}

proc gds_record {type {data ""}} {
    return [binary format SS [expr {[string length $data] + 4}] $type]$data
}

proc gds_string {type text} {
    if {[string length $text] % 2} {
        append text "\0"
    }
    return [gds_record $type $text]
}

# Magic writes no EXTBlock (111/0) for rppd, so the marker is written here as
# a GDS cell of its own and read back with 'gds readonly true'.
proc write_marker_gds {path name layer datatype boxes} {
    set zeros [binary format S12 [lrepeat 12 0]]
    set out [gds_record 0x0002 [binary format S 600]]
    append out [gds_record 0x0102 $zeros] [gds_string 0x0206 $name]
    append out [gds_record 0x0305 [binary decode hex 3E4189374BC6A7EF3944B82FA09B5A51]]
    append out [gds_record 0x0502 $zeros] [gds_string 0x0606 $name]
    foreach box $boxes {
        lassign [lmap value $box {expr {round($value * 1000)}}] x1 y1 x2 y2
        append out [gds_record 0x0800] [gds_record 0x0D02 [binary format S $layer]]
        append out [gds_record 0x0E02 [binary format S $datatype]]
        append out [gds_record 0x1003 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]]
        append out [gds_record 0x1100]
    }
    append out [gds_record 0x0700] [gds_record 0x0400]
    set channel [open $path wb]
    puts -nonewline $channel $out
    close $channel
}

proc draw {} {
    global cell netlist output marker_cell marker_file head spacing ring

    # units and their series order
    lassign [read_subckt $netlist $cell] ports elements
    if {$ports ne {e2 e1 vss}} {
        error "$cell has the ports $ports, not e2 e1 vss"
    }
    set units {}
    set sizes {}
    foreach element $elements {
        lassign $element name a b body model
        if {$model ne "rppd" || $body ne "vss"} {
            error "$name is not an rppd unit with its body on vss"
        }
        set size {}
        foreach word [lrange $element 5 end] {
            lassign [split $word =] key value
            dict set size $key [microns $value]
        }
        if {![dict exists $size w] || ![dict exists $size l] || [llength [dict keys $size]] != 2} {
            error "$name is not given as w and l alone"
        }
        lappend sizes $size
        dict set units $name [list $a $b]
    }
    if {[llength [lsort -unique $sizes]] != 1} {
        error "the units of $cell are not all equal: [lsort -unique $sizes]"
    }
    set width [dict get [lindex $sizes 0] w]
    set length [dict get [lindex $sizes 0] l]
    lassign [series_chain $units e2 e1] r1 units
    lassign [series_chain $units e1 vss] r2 units
    if {[dict size $units] > 0} {
        error "units outside r1 and r2: [dict keys $units]"
    }
    puts "r1 [llength $r1] units, r2 [llength $r2] units, w=$width l=$length"

    # row: a dummy at each end around r1 and r2 interleaved
    set pattern [concat dummy [interleave [llength $r1] [llength $r2]] dummy]
    set columns [llength $pattern]
    puts "pattern [string map {r1 1 r2 2 dummy d} [join $pattern {}]]"

    load $cell -silent
    box values 0 0 0 0
    magic::gencell sg13g2::rppd row w $width l $length nx $columns m 1 \
        guard 1 bar 0 vias 0 doports 0
    select cell row
    lassign [box values] left bottom right top
    if {$right - $left < $columns * $width} {
        error "the rppd generator drew a row of [expr {$right - $left}] um for $columns units"
    }
    set x0 [expr {($left + $right) / 2.0}]
    set y0 [expr {($bottom + $top) / 2.0}]
    set pitch [expr {$width + $spacing}]
    set terminal [expr {$length / 2.0 + $head}]
    set guard [expr {$length / 2.0 + $ring}]
    set track [expr {($top - $bottom) / 2.0 + 0.6}]
    select clear

    # r1 runs left to right over its columns, r2 right to left, so both
    # meet at e1 on the right
    set x {}
    set places {}
    foreach use $pattern {
        set column [llength $x]
        lappend x [expr {$x0 + ($column - ($columns - 1) / 2.0) * $pitch}]
        if {$use ne "dummy"} {
            dict lappend places $use $column
        }
    }
    set order [concat [dict get $places r1] [lreverse [dict get $places r2]]]

    # series links: the chain enters even units at the top, odd ones at the bottom
    for {set unit 0} {$unit < [llength $order] - 1} {incr unit} {
        set here [lindex $order $unit]
        set there [lindex $order [expr {$unit + 1}]]
        set side [expr {$unit % 2 ? 1 : -1}]
        set y [expr {$y0 + $side * $terminal}]
        set xa [lindex $x $here]
        set xb [lindex $x $there]
        if {abs($here - $there) == 1} {
            paint_box m1 [expr {$xa - 0.36}] [expr {$y - 0.2}] [expr {$xb + 0.36}] [expr {$y + 0.2}]
            set link [list [expr {($xa + $xb) / 2.0}] $y m1]
        } else {
            # the jumper takes the metal that the units it passes do not use
            set passed [lindex $pattern [expr {min($here, $there) + 1}]]
            set metal [expr {$passed eq "r2" ? "m2" : "m3"}]
            set yt [expr {$y0 + $side * $track}]
            foreach xe [list $xa $xb] {
                via_stack $xe $y $metal
                paint_box $metal [expr {$xe - 0.3}] $y [expr {$xe + 0.3}] $yt
            }
            paint_box $metal [expr {$xa - 0.3}] [expr {$yt - 0.3}] [expr {$xb + 0.3}] [expr {$yt + 0.3}]
            set link [list [expr {($xa + $xb) / 2.0}] $yt $metal]
        }
        if {$here == [lindex [dict get $places r1] end]} {
            set e1 $link
        }
    }

    # ends: e2 on a metal2 stub beyond the jumpers, vss to the guard ring
    set start [lindex $order 0]
    set xs [lindex $x $start]
    set y [expr {$y0 + $terminal}]
    set ye [expr {$y0 + $track + 1.2}]
    via_stack $xs $y m2
    paint_box m2 [expr {$xs - 0.3}] $y [expr {$xs + 0.3}] $ye
    set last [lindex $order end]
    set side [expr {[llength $order] % 2 ? -1 : 1}]
    set straps [list [list [lindex $x $last] $side]]
    foreach column [list 0 [expr {$columns - 1}]] {
        lappend straps [list [lindex $x $column] 1] [list [lindex $x $column] -1]
    }
    foreach strap $straps {
        lassign $strap xv side
        paint_box m1 [expr {$xv - 0.5}] [expr {$y0 + $side * ($terminal - 0.2)}] \
            [expr {$xv + 0.5}] [expr {$y0 + $side * $guard}]
    }

    # port labels on top-cell metal
    place_label e2 $xs [expr {$ye - 0.3}] m2
    place_label e1 {*}$e1
    place_label vss [lindex $x 0] [expr {$y0 + $terminal + 0.3}] m1

    # EXTBlock over every body and head, 0.2 um past the poly
    set reach [expr {$terminal + 0.15 + 0.2}]
    set half [expr {$width / 2.0 + 0.2}]
    set extblock [list [list [snap [expr {[lindex $x 0] - $half}]] [snap [expr {$y0 - $reach}]] \
        [snap [expr {[lindex $x end] + $half}]] [snap [expr {$y0 + $reach}]]]]
    write_marker_gds $marker_file $marker_cell 111 0 $extblock
    gds readonly true
    gds read $marker_file
    load $cell
    box values 0 0 0 0
    getcell $marker_cell child 0 0 parent 0 0

    select top cell
    lassign [box values] left bottom right top
    puts [format "size %.2f x %.2f um" [expr {$right - $left}] [expr {$top - $bottom}]]
    gds write $output
}

drc off
file mkdir build/layout
if {[catch draw message]} {
    puts stderr "dryref_rptat.tcl: $message"
    exit 1
}
quit -noprompt
