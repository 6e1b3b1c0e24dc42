# dryref_qpair: the npn13G2 arrays Q1 and Q2 and their dummies, drawn from the placement in the netlist.
# Run from the project root (make build/layout/dryref_qpair.gds). DRYREF_QPAIR_NETLIST and
# DRYREF_QPAIR_GDS name another netlist and output, for trying other array sizes.
#
# Each unit is the kit's npn13G2 cell, read read-only so that its layers reach the GDS unchanged.
# Units sit on a 6.7 x 7.11 um grid where their pSD boxes abut. Every unit's own substrate ring
# gets contacts and a Metal1 grid on vss, which ties it (LU.b) and joins a 1 um ptap ring around
# the array. A unit in the right half is mirrored left to right and one in the lower half top to
# bottom, so the drawing, wires included, is mirrored about both centre lines like the pattern.
# Wires: in each row five Metal3 strips 0.5 um wide (c1 c2 vbg e1 e2), 0.92 um apart to keep
# their coupling low; each unit drops a Metal2 column from its collector, emitter and base to its
# strip. Metal4 straps over the left and right dummy columns join the strips of each net.
# Dummies are tied to vss in Metal1.

drc off
snap internal
set netlist circuits/dryref_qpair.sp
set out build/layout/dryref_qpair.gds
if {[info exists ::env(DRYREF_QPAIR_NETLIST)]} {set netlist $::env(DRYREF_QPAIR_NETLIST)}
if {[info exists ::env(DRYREF_QPAIR_GDS)]} {set out $::env(DRYREF_QPAIR_GDS)}
file delete -force $out

# placement: the instance name gives kind, row and column; the nodes must be the kind's
array set wanted {q1 {c1 vbg e1 vss} q2 {c2 vbg e2 vss} dummy {vss vss vss vss}}
set rows 0
set cols 0
set file [open $netlist]
foreach line [split [read $file] \n] {
    if {![regexp -nocase {^x(q1|q2|dummy)_r(\d+)c(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+npn13G2\M} $line -> kind r c n1 n2 n3 n4]} {
        if {[regexp -nocase {^x\S*\s.*npn13G2} $line]} {error "$netlist: cannot place '$line'"}
        continue
    }
    set kind [string tolower $kind]
    if {[string tolower "$n1 $n2 $n3 $n4"] ne $wanted($kind)} {error "$netlist: '$line' is not wired as a $kind unit"}
    if {[info exists unit($r,$c)]} {error "$netlist: two units at row $r, column $c"}
    set unit($r,$c) $kind
    set rows [expr {max($rows, $r + 1)}]
    set cols [expr {max($cols, $c + 1)}]
}
close $file
if {[array size unit] != $rows * $cols} {error "$netlist: [array size unit] units do not fill $rows rows by $cols columns"}

# grid: slot centres; row 0 at the bottom, column 0 on the left
set px 6.7
set py 7.11
proc xs {c} {expr {$c * $::px}}
proc ys {r} {expr {$r * $::py}}
# mirror of a unit: fx -1 in the right half, fy -1 in the lower half (a middle row or column stays as drawn)
proc fx {c} {expr {2 * $c + 1 > $::cols ? -1 : 1}}
proc fy {r} {expr {2 * $r + 1 < $::rows ? -1 : 1}}

proc um {v} {format %.3fum $v}
proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}
# a rectangle or a one-cut via in the coordinates of the kit cell, placed as unit (r, c)
proc local {r c layer x1 y1 x2 y2} {
    set x0 [xs $c]
    set y0 [expr {[ys $r] - [fy $r] * 0.225}]
    rect $layer [expr {$x0 + [fx $c] * $x1}] [expr {$y0 + [fy $r] * $y1}] [expr {$x0 + [fx $c] * $x2}] [expr {$y0 + [fy $r] * $y2}]
}
proc cut {r c layer x y} {local $r $c $layer [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]}

# kit cell npn13G2: pSD box x -3.35..3.35, y -3.33..3.78 (its centre at y 0.225), substrate ring
# (Activ) 0.5 um wide at x +-2.65..3.15 and y -3.13..-2.63, 3.08..3.58; collector on Metal1 at
# y 1.01..1.25, base on Metal1 at y -1.26..-1.02, emitter on Metal2 at x +-0.925, y -0.785..0.77.
# A row's strips lie at 1.42 um steps about the slot centre: c1 farthest from the array's middle,
# then c2, vbg, e1, and e2 nearest to it.
array set step {c1 2 c2 1 vbg 0 e1 -1 e2 -2}
proc strip {r net} {expr {[ys $r] + [fy $r] * $::step($net) * 1.42}}
proc column {r c x from net} {
    set to [expr {0.225 + $::step($net) * 1.42}]
    local $r $c metal2 [expr {$x - 0.2}] [expr {min($from, $to) - 0.2}] [expr {$x + 0.2}] [expr {max($from, $to) + 0.2}]
    cut $r $c via2 $x $to
}

gds readonly true
gds rescale false
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load dryref_qpair
array set orientation {1,1 0 1,-1 v -1,1 h -1,-1 180}
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $cols} {incr c} {
        set x [xs $c]
        set y [ys $r]
        box values 0 0 0 0
        getcell npn13G2 $orientation([fx $c],[fy $r]) child 0 0 parent [um $x] [um [expr {$y - [fy $r] * 0.225}]]
        # one row of contacts along the middle of each side of the unit's own substrate ring
        rect psubdiffcont [expr {$x - 2.98}] [expr {$y - 2.3}] [expr {$x - 2.82}] [expr {$y + 2.3}]
        rect psubdiffcont [expr {$x + 2.82}] [expr {$y - 2.3}] [expr {$x + 2.98}] [expr {$y + 2.3}]
        rect psubdiffcont [expr {$x - 2.2}] [expr {$y - 3.185}] [expr {$x + 2.2}] [expr {$y - 3.025}]
        rect psubdiffcont [expr {$x - 2.2}] [expr {$y + 3.025}] [expr {$x + 2.2}] [expr {$y + 3.185}]
        switch $unit($r,$c) {
            dummy {
                # base, emitter and collector joined, and the collector to the ring on the left
                local $r $c metal1 -0.3 -1.26 0.3 1.25
                local $r $c metal1 -2.7 1.01 -0.9 1.25
            }
            default {
                set n [string index $unit($r,$c) 1]
                local $r $c metal1 -2.05 1.01 -0.9 1.25
                cut $r $c via1 -1.9 1.13
                column $r $c -1.9 1.13 c$n
                local $r $c metal1 0.9 -1.26 2.05 -1.02
                cut $r $c via1 1.9 -1.14
                column $r $c 1.9 -1.14 vbg
                column $r $c 0 0 e$n
            }
        }
    }
}

# Metal1 grid over the rings between units, and the ptap ring around the array
set left [expr {[xs 0] - 3.38}]
set right [expr {[xs [expr {$cols - 1}]] + 3.38}]
set bottom [expr {[ys 0] - 3.585}]
set top [expr {[ys [expr {$rows - 1}]] + 3.585}]
for {set c 0} {$c <= $cols} {incr c} {
    set x1 [expr {$c == 0 ? $left - 1 : [xs [expr {$c - 1}]] + 2.65}]
    set x2 [expr {$c == $cols ? $right + 1 : [xs $c] - 2.65}]
    rect metal1 $x1 [expr {$bottom - 1}] $x2 [expr {$top + 1}]
}
for {set r 0} {$r <= $rows} {incr r} {
    set y1 [expr {$r == 0 ? $bottom - 1 : [ys [expr {$r - 1}]] + 2.855}]
    set y2 [expr {$r == $rows ? $top + 1 : [ys $r] - 2.855}]
    rect metal1 [expr {$left - 1}] $y1 [expr {$right + 1}] $y2
}
foreach {layer in} {psubdiff 0 psubdiffcont 0.2} {
    rect $layer [expr {$left - 1 + $in}] [expr {$bottom - 1 + $in}] [expr {$left - $in}] [expr {$top + 1 - $in}]
    rect $layer [expr {$right + $in}] [expr {$bottom - 1 + $in}] [expr {$right + 1 - $in}] [expr {$top + 1 - $in}]
    rect $layer [expr {$left - $in}] [expr {$bottom - 1 + $in}] [expr {$right + $in}] [expr {$bottom - $in}]
    rect $layer [expr {$left - $in}] [expr {$top + $in}] [expr {$right + $in}] [expr {$top + 1 - $in}]
}

# Metal3 strips in every row that holds a Q1 or Q2 unit, Metal4 straps over the outer columns
set x1 [expr {[xs 0] - 3.1}]
set x2 [expr {[xs [expr {$cols - 1}]] + 3.1}]
array set offset {e2 -2.6 e1 -1.3 vbg 0 c2 1.3 c1 2.6}
foreach net {c1 c2 vbg e1 e2} {
    set levels {}
    for {set r 0} {$r < $rows} {incr r} {
        set used 0
        for {set c 0} {$c < $cols} {incr c} {if {$unit($r,$c) ne "dummy"} {set used 1}}
        if {!$used} continue
        set y [strip $r $net]
        lappend levels $y
        rect metal3 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
        foreach x [list [expr {[xs 0] + $offset($net)}] [expr {[xs [expr {$cols - 1}]] - $offset($net)}]] {
            rect via3 [expr {$x - 0.35}] [expr {$y - 0.145}] [expr {$x + 0.35}] [expr {$y + 0.145}]
        }
    }
    set levels [lsort -real $levels]
    set y1 [expr {[lindex $levels 0] - 1.5}]
    set y2 [expr {[lindex $levels end] + 1.5}]
    foreach x [list [expr {[xs 0] + $offset($net)}] [expr {[xs [expr {$cols - 1}]] - $offset($net)}]] {
        rect metal4 [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] $y2
    }
    # port label on the left strap, clear of its vias
    set x [expr {[xs 0] + $offset($net)}]
    box values [um $x] [um [expr {$y2 - 0.5}]] [um $x] [um [expr {$y2 - 0.5}]]
    label $net c metal4
}
# vss on the Metal1 between the ptap ring and the corner unit's ring
box values [um [expr {$left + 0.115}]] [um [expr {$bottom + 0.115}]] [um [expr {$left + 0.115}]] [um [expr {$bottom + 0.115}]]
label vss c metal1

puts "dryref_qpair: $rows rows by $cols columns, [um [expr {$right - $left + 2}]] by [um [expr {$top - $bottom + 2}]]"
gds write $out
quit -noprompt
