set cell dryref_inpair
set netlist circuits/$cell.sp
set output build/layout/$cell.gds

# sg13_hv_nmos generator geometry: gate to contact centre along x, gate to
# poly contact centre along y, a finger's diffusion beyond its gate, half the
# tie ring's width, and gate contact centre to ring centre
set gate_to_contact 0.19
set gate_to_pad 0.22
set finger_edge 0.34
set ring_half 0.15
set pad_to_ring 0.37

# diffusion gap to each dummy and to the tie ring
set dummy_gap 0.3
set ring_gap 0.3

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

proc sizes {element} {
    set size {ng 1}
    foreach word [lrange $element 6 end] {
        lassign [split $word =] key value
        dict set size $key [expr {$key eq "ng" ? $value : [microns $value]}]
    }
    return $size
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

# centre a gencell instance on a point
proc centre {instance x y} {
    select cell $instance
    lassign [box values] left bottom right top
    move to [snap [expr {$x - ($right - $left) / 2.0}]] [snap [expr {$y - ($top - $bottom) / 2.0}]]
    select clear
}

proc draw {} {
    global cell netlist output gate_to_contact gate_to_pad finger_edge ring_half pad_to_ring
    global dummy_gap ring_gap

    # the pair and its dummies
    lassign [read_subckt $netlist $cell] ports elements
    if {$ports ne {g1 g2 d1 d2 tail vss}} {
        error "$cell has the ports $ports, not g1 g2 d1 d2 tail vss"
    }
    set pair {}
    set dummies {}
    foreach element $elements {
        lassign $element name drain gate source body model
        if {$model ne "sg13_hv_nmos" || $body ne "vss"} {
            error "$name is not an sg13_hv_nmos with its body on vss"
        }
        if {[lsort -unique [list $drain $gate $source]] eq "vss"} {
            lappend dummies [sizes $element]
        } else {
            dict set pair $drain [list $gate $source [sizes $element]]
        }
    }
    if {[lsort [dict keys $pair]] ne {d1 d2} || [llength $dummies] != 2} {
        error "$cell is not a pair on d1 and d2 with two dummies"
    }
    lassign [dict get $pair d1] g1 tail size
    lassign [dict get $pair d2] g2 tail2 size2
    if {$size ne $size2 || $tail ne "tail" || $tail2 ne "tail" || $g1 ne "g1" || $g2 ne "g2"} {
        error "xm1 and xm2 are not a matched pair from g1 and g2 to tail"
    }
    set fingers [dict get $size ng]
    set length [dict get $size l]
    set finger_w [expr {[dict get $size w] / $fingers}]
    if {$fingers % 2} {
        error "an odd finger count ($fingers) has no ABBA order with shared drains"
    }
    foreach dummy $dummies {
        if {[dict get $dummy w] != $finger_w || [dict get $dummy l] != $length || [dict get $dummy ng] != 1} {
            error "a dummy is not one finger of the pair"
        }
    }

    # finger order: ABBA repeated, so drains of one side share a strip
    set order {}
    for {set group 0} {$group < $fingers / 2} {incr group} {
        lappend order d1 d2 d2 d1
    }
    set count [llength $order]
    puts "order [string map {d1 A d2 B} [join $order {}]]"

    # strip nets: even strips are drains, odd strips the shared tail
    set strips {}
    for {set strip 0} {$strip <= $count} {incr strip} {
        if {$strip % 2} {
            lappend strips tail
        } else {
            set sides [lsort -unique [lrange $order [expr {max($strip - 1, 0)}] [expr {min($strip, $count - 1)}]]]
            if {[llength $sides] != 1} {
                error "strip $strip lies between both devices"
            }
            lappend strips $sides
        }
    }

    set pitch [expr {$length + 2 * $gate_to_contact}]
    set half_core [expr {($count - 1) * $pitch / 2.0 + $length / 2.0 + $finger_edge}]
    set dummy_x [expr {$half_core + $dummy_gap + $length / 2.0 + $finger_edge}]
    set ring_x [expr {$dummy_x + $length / 2.0 + $finger_edge + $ring_gap + $ring_half}]
    set pad_y [expr {$finger_w / 2.0 + $gate_to_pad}]
    set ring_y [expr {$pad_y + $pad_to_ring}]

    load $cell -silent
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_hv_nmos pair w $finger_w l $length nf $count m 1 \
        guard 1 conn_gates 0 gate_ring 0 topc 1 botc 1 doports 0 \
        set_x_to_guard [expr {$ring_x - $half_core}]
    centre pair 0 0
    set side 0
    foreach x [list -$dummy_x $dummy_x] {
        incr side
        box values 0 0 0 0
        magic::gencell sg13g2::sg13_hv_nmos dummy$side w $finger_w l $length nf 1 m 1 \
            guard 0 topc 1 botc 1 viasrc 0 viadrn 0 viagate 0 doports 0
        centre dummy$side $x 0
    }
    select cell pair
    lassign [box values] left bottom right top
    if {$right - $left < 2 * $ring_x} {
        error "the tie ring is narrower than the dummies need"
    }

    # buses on metal3, mirrored about the row: g1 over the top gate contacts,
    # g2 under the bottom ones, d1 above the tail and d2 below it
    set bus_y [dict create g1 $pad_y d1 [expr {$finger_w / 4.0}] tail 0 \
        d2 [expr {-$finger_w / 4.0}] g2 [expr {-$pad_y}]]
    set bus_half [dict create g1 0.25 d1 0.5 tail 0.5 d2 0.5 g2 0.25]
    set x_first [expr {-$count * $pitch / 2.0}]
    set x_last [expr {$count * $pitch / 2.0}]
    dict for {net y} $bus_y {
        set half [dict get $bus_half $net]
        paint_box m3 [expr {$x_first - 0.5}] [expr {$y - $half}] [expr {$x_last + 0.5}] [expr {$y + $half}]
    }

    # via2 from each strip's metal2 to its bus
    for {set strip 0} {$strip <= $count} {incr strip} {
        set x [expr {$x_first + $strip * $pitch}]
        set y [dict get $bus_y [lindex $strips $strip]]
        paint_box via2 [expr {$x - 0.1}] [expr {$y - 0.305}] [expr {$x + 0.1}] [expr {$y + 0.305}]
    }

    # via2 from each gate contact's metal2 to its own bus, top for A and bottom for B
    for {set finger 0} {$finger < $count} {incr finger} {
        set x [expr {$x_first + ($finger + 0.5) * $pitch}]
        set net [expr {[lindex $order $finger] eq "d1" ? "g1" : "g2"}]
        set y [dict get $bus_y $net]
        paint_box via2 [expr {$x - 0.305}] [expr {$y - 0.1}] [expr {$x + 0.305}] [expr {$y + 0.1}]
    }

    # dummies: gate, source and drain under one metal1 plate tied to the ring
    foreach x [list -$dummy_x $dummy_x] {
        set half [expr {$length / 2.0 + $finger_edge}]
        paint_box m1 [expr {$x - $half}] [expr {-$ring_y}] [expr {$x + $half}] $ring_y
    }

    # ports
    dict for {net y} $bus_y {
        place_label $net [expr {$x_first - 0.25}] $y m3
    }
    place_label vss -$dummy_x [expr {$pad_y + 0.2}] m1

    select top cell
    lassign [box values] left bottom right top
    puts [format "size %.2f x %.2f um" [expr {$right - $left}] [expr {$top - $bottom}]]
    gds write $output
}

drc off
file mkdir build/layout
if {[catch draw message]} {
    puts stderr "dryref_inpair.tcl: $message"
    exit 1
}
quit -noprompt
