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

# least space between metal3 buses
set bus_space 0.3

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
    global dummy_gap ring_gap bus_space

    # the pair, its separators and its dummies
    lassign [read_subckt $netlist $cell] ports elements
    if {$ports ne {g1 g2 d1 d2 s1 s2 vss}} {
        error "$cell has the ports $ports, not g1 g2 d1 d2 s1 s2 vss"
    }
    set pair {}
    set separators {}
    set dummies {}
    foreach element $elements {
        lassign $element name drain gate source body model
        if {$model ne "sg13_hv_nmos" || $body ne "vss"} {
            error "$name is not an sg13_hv_nmos with its body on vss"
        }
        if {[lsort -unique [list $drain $gate $source]] eq "vss"} {
            lappend dummies [sizes $element]
        } elseif {$gate eq "vss"} {
            if {[lsort [list $drain $source]] ne {s1 s2}} {
                error "$name has its gate on vss but does not join s1 and s2"
            }
            lappend separators [sizes $element]
        } else {
            dict set pair $drain [list $gate $source [sizes $element]]
        }
    }
    if {[lsort [dict keys $pair]] ne {d1 d2} || [llength $dummies] != 2 || [llength $separators] != 4} {
        error "$cell is not a pair on d1 and d2 with four separators and two dummies"
    }
    lassign [dict get $pair d1] g1 s1 size
    lassign [dict get $pair d2] g2 s2 size2
    if {$size ne $size2 || $g1 ne "g1" || $g2 ne "g2" || $s1 ne "s1" || $s2 ne "s2"} {
        error "xm1 and xm2 are not a matched pair from g1 to s1 and from g2 to s2"
    }
    set fingers [dict get $size ng]
    set length [dict get $size l]
    set finger_w [expr {[dict get $size w] / $fingers}]
    if {$fingers % 8} {
        error "$fingers fingers a device leave a group of the order with a drain at its end"
    }
    foreach device [concat $separators $dummies] {
        if {[dict get $device w] != $finger_w || [dict get $device l] != $length || [dict get $device ng] != 1} {
            error "a separator or dummy is not one finger of the pair"
        }
    }

    # finger order: groups of ng/4, ng/2, ng/2, ng/2 and ng/4 fingers, A and B
    # in turn with a separator between groups, each group from a source strip
    # to a source strip
    set quarter [expr {$fingers / 4}]
    set groups [list d1 $quarter d2 [expr {2 * $quarter}] d1 [expr {2 * $quarter}] \
        d2 [expr {2 * $quarter}] d1 $quarter]
    set source_of [dict create d1 s1 d2 s2]
    set order {}
    set strips {}
    foreach {drain count} $groups {
        if {[llength $order]} {
            lappend order separator
        }
        lappend strips [dict get $source_of $drain]
        for {set finger 1} {$finger <= $count} {incr finger} {
            lappend order $drain
            lappend strips [expr {$finger % 2 ? $drain : [dict get $source_of $drain]}]
        }
    }
    set count [llength $order]
    for {set finger 0} {$finger < $count} {incr finger} {
        if {[lindex $order $finger] eq "separator"
            && [lsort [lrange $strips $finger [expr {$finger + 1}]]] ne {s1 s2}} {
            error "separator finger $finger does not lie between s1 and s2"
        }
    }
    puts "order [string map {d1 A d2 B separator |} [join $order {}]]"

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

    # metal3 buses, mirrored about the row: g1 over the top gate contacts,
    # g2 under the bottom ones, and the strip buses evenly spaced between them
    set gate_half 0.25
    set strip_half 0.5
    set inner [expr {$pad_y - $gate_half}]
    set gap [expr {(2 * $inner - 8 * $strip_half) / 5.0}]
    if {$gap < $bus_space} {
        error "fingers of $finger_w um leave [format %.2f $gap] um between the buses"
    }
    set d_y [expr {$inner - $gap - $strip_half}]
    set s_y [expr {$gap / 2.0 + $strip_half}]
    set bus_y [dict create g1 $pad_y d1 $d_y s1 $s_y s2 -$s_y d2 -$d_y g2 -$pad_y]
    set bus_half [dict create g1 $gate_half d1 $strip_half s1 $strip_half \
        s2 $strip_half d2 $strip_half g2 $gate_half]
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

    # gate contacts: via2 to g1 at the top for A and to g2 at the bottom for
    # B, metal1 to the ring at both ends for a separator
    for {set finger 0} {$finger < $count} {incr finger} {
        set x [expr {$x_first + ($finger + 0.5) * $pitch}]
        switch [lindex $order $finger] {
            d1 {
                set y [dict get $bus_y g1]
                paint_box via2 [expr {$x - 0.305}] [expr {$y - 0.1}] [expr {$x + 0.305}] [expr {$y + 0.1}]
            }
            d2 {
                set y [dict get $bus_y g2]
                paint_box via2 [expr {$x - 0.305}] [expr {$y - 0.1}] [expr {$x + 0.305}] [expr {$y + 0.1}]
            }
            separator {
                paint_box m1 [expr {$x - 0.3}] [expr {-$ring_y}] [expr {$x + 0.3}] [expr {-$pad_y}]
                paint_box m1 [expr {$x - 0.3}] $pad_y [expr {$x + 0.3}] $ring_y
            }
        }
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
