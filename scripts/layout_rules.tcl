#!/usr/bin/env tclsh
# usage: tclsh scripts/layout_rules.tcl CELL|FILE.gds|FILE.txt ...
# A bare CELL stands for build/layout/CELL.gds, and a .txt file is a rectangle file as
# scripts/layout_dump.py writes it. Exits 1 when a rule is broken, 2 when an input can't be read.

set root [file normalize [file join [file dirname [info script]] ..]]

# layers read from the GDS, by their names in the kit's layer table
set gds_layers {
    Activ 1/0  pSD 14/0  nSD_block 7/21  NWell 31/0  PWell_block 46/21  DigiSub 60/0
    Metal1 8/0  Metal2 10/0  Metal3 30/0  Metal4 50/0  Metal5 67/0  TopMetal2 134/0  IND 27/0
}

# LU.b, maximum distance from N+ to a substrate tie (nm)
set lub_limit 20000

# Wide-line spacing (M1.e, M1.f, Mn.e, Mn.f, TM2.bR), all in nm. A line is wide where it is
# strictly wider than width, and the rule applies to a run strictly longer than run. A space
# below space breaks it. Where window is not zero, every facing run up to that far away is
# counted and its smallest space printed.
set spacing_rules {
    m1_wide     Metal1     300   1000   220  2000
    m1_wide10   Metal1   10000  10000   600     0
    m2_wide     Metal2     390   1000   240  2000
    m2_wide10   Metal2   10000  10000   600     0
    m3_wide     Metal3     390   1000   240  2000
    m3_wide10   Metal3   10000  10000   600     0
    m4_wide     Metal4     390   1000   240  2000
    m4_wide10   Metal4   10000  10000   600     0
    m5_wide     Metal5     390   1000   240  2000
    m5_wide10   Metal5   10000  10000   600     0
    tm2_wide    TopMetal2 5000  50000  5000 10000
}

# reading

proc to_nm {text line_number} {
    if {![string is double -strict $text]} {
        error "line $line_number: '$text' is not a number"
    }
    set nm [expr {round($text * 1000.0)}]
    if {abs($text * 1000.0 - $nm) > 1e-6} {
        error "line $line_number: $text um is off the 1 nm grid"
    }
    return $nm
}

# returns a dict: cell, rects LAYER {{x1 y1 x2 y2} ...}, polygons LAYER {bounding boxes}
proc read_shapes {path} {
    global gds_layers
    if {![file isfile $path]} {
        error "no file $path"
    }
    set file [open $path]
    set text [read $file]
    close $file

    set shapes [dict create cell "" end -1]
    set rects [dict create]
    set polygons [dict create]
    set count 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[dict get $shapes end] >= 0} {
            error "line $line_number: text after the end line"
        }
        set words [regexp -all -inline {\S+} $line]
        set keyword [lindex $words 0]
        if {$keyword eq "cell"} {
            if {[llength $words] != 2 || [dict get $shapes cell] ne ""} {
                error "line $line_number: bad cell line '$line'"
            }
            dict set shapes cell [lindex $words 1]
            continue
        }
        if {[dict get $shapes cell] eq ""} {
            error "line $line_number: no cell line before '$line'"
        }
        set layer [lindex $words 1]
        switch -- $keyword {
            rect {
                if {[llength $words] != 6} {
                    error "line $line_number: a rect needs a layer and four coordinates: '$line'"
                }
                if {![dict exists $gds_layers $layer]} {
                    error "line $line_number: unknown layer '$layer'"
                }
                set box {}
                foreach value [lrange $words 2 end] {
                    lappend box [to_nm $value $line_number]
                }
                lassign $box x1 y1 x2 y2
                if {$x1 >= $x2 || $y1 >= $y2} {
                    error "line $line_number: empty or inverted rect '$line'"
                }
                dict lappend rects $layer $box
                incr count
            }
            polygon {
                set values [lrange $words 2 end]
                if {[llength $values] < 6 || [llength $values] % 2} {
                    error "line $line_number: a polygon needs three or more points: '$line'"
                }
                if {![dict exists $gds_layers $layer]} {
                    error "line $line_number: unknown layer '$layer'"
                }
                set xs {}
                set ys {}
                foreach {x y} $values {
                    lappend xs [to_nm $x $line_number]
                    lappend ys [to_nm $y $line_number]
                }
                set xs [lsort -integer $xs]
                set ys [lsort -integer $ys]
                dict lappend polygons $layer \
                    [list [lindex $xs 0] [lindex $ys 0] [lindex $xs end] [lindex $ys end]]
                incr count
            }
            end {
                if {[llength $words] != 2 || ![string is integer -strict $layer]} {
                    error "line $line_number: bad end line '$line'"
                }
                if {$layer != $count} {
                    error "line $line_number: end line counts $layer shapes, the file holds $count"
                }
                dict set shapes end $count
            }
            default {
                error "line $line_number: cannot parse '$line'"
            }
        }
    }
    if {[dict get $shapes cell] eq ""} {
        error "$path holds no cell line"
    }
    if {[dict get $shapes end] < 0} {
        error "$path has no end line, so it may be cut short"
    }
    if {$count == 0} {
        error "$path holds no shapes on the measured layers"
    }
    dict set shapes rects $rects
    dict set shapes polygons $polygons
    return $shapes
}

proc layer_rects {shapes layer} {
    if {[dict exists $shapes rects $layer]} {
        return [dict get $shapes rects $layer]
    }
    return {}
}

proc layer_polygons {shapes layer} {
    if {[dict exists $shapes polygons $layer]} {
        return [dict get $shapes polygons $layer]
    }
    return {}
}

# bin index of rectangles

proc index_build {name rects size} {
    global index_rects index_size index_bins
    set index_rects($name) $rects
    set index_size($name) $size
    array unset index_bins $name,*
    set id 0
    foreach box $rects {
        lassign $box x1 y1 x2 y2
        for {set i [expr {$x1 / $size}]} {$i <= $x2 / $size} {incr i} {
            for {set j [expr {$y1 / $size}]} {$j <= $y2 / $size} {incr j} {
                lappend index_bins($name,$i,$j) $id
            }
        }
        incr id
    }
}

# ids of the rects that touch or overlap the closed box
proc index_query {name x1 y1 x2 y2} {
    global index_rects index_size index_bins
    set size $index_size($name)
    set found {}
    for {set i [expr {$x1 / $size}]} {$i <= $x2 / $size} {incr i} {
        for {set j [expr {$y1 / $size}]} {$j <= $y2 / $size} {incr j} {
            if {[info exists index_bins($name,$i,$j)]} {
                lappend found {*}$index_bins($name,$i,$j)
            }
        }
    }
    set hits {}
    foreach id [lsort -integer -unique $found] {
        lassign [lindex $index_rects($name) $id] a b c d
        if {$a <= $x2 && $c >= $x1 && $b <= $y2 && $d >= $y1} {
            lappend hits $id
        }
    }
    return $hits
}

proc overlaps {box other} {
    lassign $box x1 y1 x2 y2
    lassign $other a b c d
    return [expr {$a < $x2 && $c > $x1 && $b < $y2 && $d > $y1}]
}

# box minus cutter, as up to four boxes
proc subtract {box cutter} {
    lassign $box x1 y1 x2 y2
    lassign $cutter a b c d
    if {$a >= $x2 || $c <= $x1 || $b >= $y2 || $d <= $y1} {
        return [list $box]
    }
    set parts {}
    if {$b > $y1} {
        lappend parts [list $x1 $y1 $x2 $b]
    }
    if {$d < $y2} {
        lappend parts [list $x1 $d $x2 $y2]
    }
    set bottom [expr {max($y1, $b)}]
    set top [expr {min($y2, $d)}]
    if {$a > $x1} {
        lappend parts [list $x1 $bottom $a $top]
    }
    if {$c < $x2} {
        lappend parts [list $c $bottom $x2 $top]
    }
    return $parts
}

proc cut_by {box index_name} {
    global index_rects
    lassign $box x1 y1 x2 y2
    set parts [list $box]
    foreach id [index_query $index_name $x1 $y1 $x2 $y2] {
        set cutter [lindex $index_rects($index_name) $id]
        set next {}
        foreach part $parts {
            lappend next {*}[subtract $part $cutter]
        }
        set parts $next
    }
    return $parts
}

# LU.b
#
# The layers combine as the kit's own deck derives LU.b. PWell is the layout less NWell and
# PWell:block. An N+ area is Activ without pSD and without nSD:block (which keeps the n implant
# off the npn13G2 base) inside PWell. A substrate tie is Activ under pSD inside PWell. nSD,
# nBuLay and ThickGateOx take no part in the deck's LU.b, so they are not read.
#
# The deck flags an N+ area only when no part of it comes within 20 um of a tie (it sizes the
# ties by 0.5 um octagon steps). Here every point of the area must lie within 20 um,
# measured as a Euclidean distance, which is the rule as written and is never looser.
# DigiSub cuts PWell along its outline in the deck and is refused here.

# distance to the nearest tie, searched ring by ring of bins
proc nearest_tie {x y} {
    global index_rects index_size index_bins tie_bins
    set size $index_size(ties)
    set bin_x [expr {int(floor(double($x) / $size))}]
    set bin_y [expr {int(floor(double($y) / $size))}]
    lassign $tie_bins low_x low_y high_x high_y
    set last [expr {max($bin_x - $low_x, $high_x - $bin_x, $bin_y - $low_y, $high_y - $bin_y)}]
    set best Inf
    for {set ring 0} {$ring <= $last} {incr ring} {
        for {set i [expr {$bin_x - $ring}]} {$i <= $bin_x + $ring} {incr i} {
            set step [expr {abs($i - $bin_x) == $ring || $ring == 0 ? 1 : 2 * $ring}]
            for {set j [expr {$bin_y - $ring}]} {$j <= $bin_y + $ring} {incr j $step} {
                if {![info exists index_bins(ties,$i,$j)]} {
                    continue
                }
                foreach id $index_bins(ties,$i,$j) {
                    lassign [lindex $index_rects(ties) $id] x1 y1 x2 y2
                    set distance [expr {hypot(max($x1 - $x, 0, $x - $x2), max($y1 - $y, 0, $y - $y2))}]
                    if {$distance < $best} {
                        set best $distance
                    }
                }
            }
        }
        if {$best <= $ring * $size} {
            break
        }
    }
    return $best
}

# Largest distance from any point of the boxes to the nearest tie, by branch and bound. The
# distance changes by at most the step taken, and from one tie it is largest at a corner, which
# bounds each box from above.
proc farthest_point {boxes known} {
    global index_rects lub_limit
    set tolerance 0.05
    set best 0.0
    set stack {}
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        foreach {x y} [list $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
            set best [expr {max($best, [nearest_tie $x $y])}]
        }
        set center [nearest_tie [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        set best [expr {max($best, $center)}]
        lappend stack [list $x1 $y1 $x2 $y2 $center]
    }

    while {[llength $stack]} {
        lassign [lindex $stack end] x1 y1 x2 y2 center
        set stack [lrange $stack 0 end-1]
        set radius [expr {hypot($x2 - $x1, $y2 - $y1) / 2.0}]

        # a box that can raise neither this area's largest distance, nor the cell's, nor the
        # far count is dropped
        set bound [expr {$center + $radius}]
        if {$bound > $best + $tolerance} {
            set reach [expr {int(ceil($bound))}]
            foreach id [index_query ties [expr {int(floor($x1)) - $reach}] [expr {int(floor($y1)) - $reach}] \
                            [expr {int(ceil($x2)) + $reach}] [expr {int(ceil($y2)) + $reach}]] {
                lassign [lindex $index_rects(ties) $id] a b c d
                set far [expr {hypot(max($a - $x1, $x2 - $c, 0), max($b - $y1, $y2 - $d, 0))}]
                if {$far < $bound} {
                    set bound $far
                }
            }
        }
        if {$bound <= $best + $tolerance || $radius <= $tolerance
            || ($bound <= $known + $tolerance && ($bound <= $lub_limit || $best > $lub_limit))} {
            continue
        }

        if {$x2 - $x1 >= $y2 - $y1} {
            set middle [expr {($x1 + $x2) / 2.0}]
            set halves [list [list $x1 $y1 $middle $y2] [list $middle $y1 $x2 $y2]]
        } else {
            set middle [expr {($y1 + $y2) / 2.0}]
            set halves [list [list $x1 $y1 $x2 $middle] [list $x1 $middle $x2 $y2]]
        }
        set scored {}
        foreach half $halves {
            lassign $half a b c d
            set value [nearest_tie [expr {($a + $c) / 2.0}] [expr {($b + $d) / 2.0}]]
            set best [expr {max($best, $value)}]
            lappend scored [concat $half $value]
        }
        lappend stack {*}[lsort -real -index 4 $scored]
    }
    return $best
}

proc find_root {parent_name id} {
    upvar $parent_name parent
    while {$parent($id) != $id} {
        set parent($id) $parent($parent($id))
        set id $parent($id)
    }
    return $id
}

# group number of each rect, rects that share an edge or overlap being one group
proc label_groups {rects} {
    index_build groups $rects 5000
    set count [llength $rects]
    for {set id 0} {$id < $count} {incr id} {
        set parent($id) $id
    }
    for {set id 0} {$id < $count} {incr id} {
        lassign [lindex $rects $id] x1 y1 x2 y2
        foreach other [index_query groups $x1 $y1 $x2 $y2] {
            lassign [lindex $rects $other] a b c d
            set overlap_x [expr {min($x2, $c) - max($x1, $a)}]
            set overlap_y [expr {min($y2, $d) - max($y1, $b)}]
            if {$overlap_x > 0 || $overlap_y > 0} {
                set parent([find_root parent $id]) [find_root parent $other]
            }
        }
    }
    set labels {}
    for {set id 0} {$id < $count} {incr id} {
        lappend labels [find_root parent $id]
    }
    return $labels
}

proc group_areas {pieces} {
    set areas [dict create]
    foreach label [label_groups $pieces] piece $pieces {
        dict lappend areas $label $piece
    }
    return [dict values $areas]
}

# returns a dict: areas ties max_nm far
proc lub_measure {shapes} {
    global lub_limit index_rects tie_bins
    if {[llength [layer_rects $shapes DigiSub]] || [llength [layer_polygons $shapes DigiSub]]} {
        error "LU.b: DigiSub is drawn, and its cut of PWell is not modelled"
    }
    foreach box [layer_polygons $shapes Activ] {
        error "LU.b: non-Manhattan Activ within $box (nm)"
    }

    # a bent implant or well shape is harmless unless it reaches Activ
    set activ [layer_rects $shapes Activ]
    index_build activ $activ 5000
    foreach layer {pSD nSD_block NWell PWell_block} {
        foreach box [layer_polygons $shapes $layer] {
            lassign $box x1 y1 x2 y2
            foreach id [index_query activ $x1 $y1 $x2 $y2] {
                if {[overlaps $box [lindex $activ $id]]} {
                    error "LU.b: non-Manhattan $layer over Activ within $box (nm)"
                }
            }
        }
    }

    # N+ areas and ties
    set wells [concat [layer_rects $shapes NWell] [layer_rects $shapes PWell_block]]
    index_build wells $wells 5000
    index_build implants [concat [layer_rects $shapes pSD] [layer_rects $shapes nSD_block] $wells] 5000
    set psd [layer_rects $shapes pSD]
    index_build psd $psd 5000
    set nplus {}
    set ties {}
    foreach box $activ {
        lappend nplus {*}[cut_by $box implants]
        lassign $box x1 y1 x2 y2
        foreach id [index_query psd $x1 $y1 $x2 $y2] {
            lassign [lindex $psd $id] a b c d
            set inner [list [expr {max($x1, $a)}] [expr {max($y1, $b)}] [expr {min($x2, $c)}] [expr {min($y2, $d)}]]
            lassign $inner a b c d
            if {$a < $c && $b < $d} {
                lappend ties {*}[cut_by $inner wells]
            }
        }
    }

    set areas [group_areas $nplus]
    set ties [lsort -unique $ties]
    set tie_groups [llength [lsort -unique [label_groups $ties]]]
    set result [dict create areas [llength $areas] ties $tie_groups max_nm 0.0 far 0]
    if {[llength $areas] == 0} {
        return $result
    }
    if {[llength $ties] == 0} {
        dict set result max_nm Inf
        dict set result far [llength $areas]
        return $result
    }

    set size 2000
    index_build ties $ties $size
    set low_x Inf
    set low_y Inf
    set high_x -Inf
    set high_y -Inf
    foreach box $ties {
        lassign $box x1 y1 x2 y2
        set low_x [expr {min($low_x, $x1 / $size)}]
        set low_y [expr {min($low_y, $y1 / $size)}]
        set high_x [expr {max($high_x, $x2 / $size)}]
        set high_y [expr {max($high_y, $y2 / $size)}]
    }
    set tie_bins [list $low_x $low_y $high_x $high_y]

    set largest 0.0
    set far 0
    foreach area $areas {
        set distance [farthest_point $area $largest]
        set largest [expr {max($largest, $distance)}]
        if {$distance > $lub_limit} {
            incr far
        }
    }
    dict set result max_nm $largest
    dict set result far $far
    return $result
}

# wide-line spacing
#
# Each of the four directions is turned to face right (+x), so one routine serves them all.
# Along each boundary edge with metal on its left, the part beside a wide line is where a
# square wider than the width limit fits inside the metal against the edge (the kit deck's
# shrink and grow). Across that part, the space at each height is the distance to the first
# metal to the right, so nearer metal shields farther metal. A run is a stretch of one space.
# Each facing run is kept as the gap box between the two edges, so a gap between two wide
# lines, seen from both, counts once.

proc turn {rects direction} {
    set turned {}
    foreach box $rects {
        lassign $box x1 y1 x2 y2
        switch $direction {
            right  { lappend turned $box }
            left   { lappend turned [list [expr {-$x2}] $y1 [expr {-$x1}] $y2] }
            top    { lappend turned [list $y1 $x1 $y2 $x2] }
            bottom { lappend turned [list [expr {-$y2}] $x1 [expr {-$y1}] $x2] }
        }
    }
    return $turned
}

proc turn_back {box direction} {
    lassign $box x1 y1 x2 y2
    switch $direction {
        right  { return $box }
        left   { return [list [expr {-$x2}] $y1 [expr {-$x1}] $y2] }
        top    { return [list $y1 $x1 $y2 $x2] }
        bottom { return [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]] }
    }
}

# boundary edges facing right, as {group x bottom top}
proc right_edges {labels} {
    global index_rects
    set edges [dict create]
    foreach box $index_rects(metal) label $labels {
        lassign $box x1 y1 x2 y2
        set free [list [list $y1 $y2]]
        foreach id [index_query metal $x2 $y1 $x2 $y2] {
            lassign [lindex $index_rects(metal) $id] a b c d
            if {$a <= $x2 && $c > $x2 && $b < $y2 && $d > $y1} {
                set next {}
                foreach span $free {
                    lassign $span low high
                    if {$b > $low} {
                        lappend next [list $low [expr {min($high, $b)}]]
                    }
                    if {$d < $high} {
                        lappend next [list [expr {max($low, $d)}] $high]
                    }
                }
                set free {}
                foreach span $next {
                    if {[lindex $span 0] < [lindex $span 1]} {
                        lappend free $span
                    }
                }
            }
        }
        foreach span $free {
            dict lappend edges [list $label $x2] $span
        }
    }
    set merged {}
    dict for {key spans} $edges {
        lassign $key label x
        set spans [lsort -integer -index 0 $spans]
        lassign [lindex $spans 0] low high
        foreach span [lrange $spans 1 end] {
            lassign $span a b
            if {$a <= $high} {
                set high [expr {max($high, $b)}]
            } else {
                lappend merged [list $label $x $low $high]
                set low $a
                set high $b
            }
        }
        lappend merged [list $label $x $low $high]
    }
    return $merged
}

# the parts of edge x, low..high beside a line wider than width, looking only at the edge's
# own group of rects
proc wide_parts {x low high width label labels} {
    global index_rects
    set size [expr {$width + 1}]
    set left [expr {$x - $size}]
    set bottom [expr {$low - $size}]
    set top [expr {$high + $size}]
    set near {}
    set cuts [list $bottom $top]
    foreach id [index_query metal $left $bottom $x $top] {
        if {[lindex $labels $id] != $label} {
            continue
        }
        lassign [lindex $index_rects(metal) $id] a b c d
        if {$a < $x && $c > $left && $b < $top && $d > $bottom} {
            lappend near [list [expr {max($a, $left)}] [expr {max($b, $bottom)}] \
                              [expr {min($c, $x)}] [expr {min($d, $top)}]]
            lappend cuts $b $d
        }
    }
    set cuts [lsort -integer -unique [lmap cut $cuts {expr {min(max($cut, $bottom), $top)}}]]
    set number 0
    foreach cut $cuts {
        set slot($cut) $number
        incr number
    }
    foreach box $near {
        lassign $box a b c d
        for {set slice $slot($b)} {$slice < $slot($d)} {incr slice} {
            lappend spans($slice) [list $a $c]
        }
    }

    # heights at which metal fills the whole depth left of the edge
    set runs {}
    set start ""
    set slice 0
    foreach from [lrange $cuts 0 end-1] to [lrange $cuts 1 end] {
        set reach $left
        if {[info exists spans($slice)]} {
            foreach span [lsort -integer -index 0 $spans($slice)] {
                lassign $span a c
                if {$a > $reach} {
                    break
                }
                set reach [expr {max($reach, $c)}]
            }
        }
        incr slice
        if {$reach >= $x} {
            if {$start eq ""} {
                set start $from
            }
        } elseif {$start ne ""} {
            lappend runs [list $start $from]
            set start ""
        }
    }
    if {$start ne ""} {
        lappend runs [list $start $top]
    }

    set parts {}
    foreach run $runs {
        lassign $run a b
        if {$b - $a >= $size} {
            set a [expr {max($a, $low)}]
            set b [expr {min($b, $high)}]
            if {$a < $b} {
                lappend parts [list $a $b]
            }
        }
    }
    return $parts
}

# facing runs across edge x, low..high, no farther than limit, as {space bottom top}
proc facing_runs {x low high limit} {
    global index_rects
    set near {}
    set cuts [list $low $high]
    foreach id [index_query metal $x $low [expr {$x + $limit}] $high] {
        lassign [lindex $index_rects(metal) $id] a b c d
        if {$a > $x && $a - $x <= $limit && $b < $high && $d > $low} {
            set b [expr {max($b, $low)}]
            set d [expr {min($d, $high)}]
            lappend near [list [expr {$a - $x}] $b $d]
            lappend cuts $b $d
        }
    }
    set cuts [lsort -integer -unique $cuts]
    set number 0
    foreach cut $cuts {
        set slot($cut) $number
        incr number
    }
    foreach item $near {
        lassign $item gap b d
        for {set slice $slot($b)} {$slice < $slot($d)} {incr slice} {
            if {![info exists space($slice)] || $gap < $space($slice)} {
                set space($slice) $gap
            }
        }
    }

    set runs {}
    set current ""
    set slice 0
    foreach from [lrange $cuts 0 end-1] to [lrange $cuts 1 end] {
        if {[info exists space($slice)] && $current ne "" && $space($slice) == [lindex $current 0]} {
            lset current 2 $to
        } else {
            if {$current ne ""} {
                lappend runs $current
                set current ""
            }
            if {[info exists space($slice)]} {
                set current [list $space($slice) $from $to]
            }
        }
        incr slice
    }
    if {$current ne ""} {
        lappend runs $current
    }
    return $runs
}

# returns a dict per rule name: violations runs min_nm
proc spacing_measure {shapes} {
    global spacing_rules
    set layers {}
    foreach {name layer width run space window} $spacing_rules {
        if {$layer ni $layers} {
            lappend layers $layer
        }
    }

    foreach layer $layers {
        set rects [layer_rects $shapes $layer]
        set polygons [layer_polygons $shapes $layer]
        if {[llength $polygons]} {
            error "non-Manhattan $layer within [lindex $polygons 0] (nm)"
        }
        if {$layer eq "TopMetal2" && [llength $rects] && [llength [concat [layer_rects $shapes IND] [layer_polygons $shapes IND]]]} {
            error "IND is drawn, and the TopMetal2 rule's exception inside it is not modelled"
        }
        if {[llength $rects] == 0} {
            continue
        }

        # a group narrower than the width limit in either direction holds no wide line
        set labels [label_groups $rects]
        array unset extent
        foreach label $labels box $rects {
            lassign $box x1 y1 x2 y2
            if {[info exists extent($label)]} {
                lassign $extent($label) a b c d
                set extent($label) [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
            } else {
                set extent($label) $box
            }
        }
        foreach {label box} [array get extent] {
            lassign $box x1 y1 x2 y2
            set breadth($label) [expr {min($x2 - $x1, $y2 - $y1)}]
        }

        foreach direction {right left top bottom} {
            index_build metal [turn $rects $direction] [expr {$layer eq "TopMetal2" ? 20000 : 4000}]
            foreach edge [right_edges $labels] {
                lassign $edge label x low high
                foreach {name rule_layer width run space window} $spacing_rules {
                    if {$rule_layer ne $layer || $breadth($label) <= $width} {
                        continue
                    }
                    set limit [expr {max($space - 1, $window)}]
                    foreach part [wide_parts $x $low $high $width $label $labels] {
                        foreach facing_run [facing_runs $x {*}$part $limit] {
                            lassign $facing_run gap bottom top
                            if {$top - $bottom <= $run} {
                                continue
                            }
                            set key [turn_back [list $x $bottom [expr {$x + $gap}] $top] $direction]
                            if {$gap < $space} {
                                set violations($name,$key) $gap
                            }
                            if {$window && $gap <= $window} {
                                set facing($name,$key) $gap
                            }
                        }
                    }
                }
            }
        }
    }

    set results [dict create]
    foreach {name layer width run space window} $spacing_rules {
        set smallest ""
        foreach {key gap} [array get facing $name,*] {
            if {$smallest eq "" || $gap < $smallest} {
                set smallest $gap
            }
        }
        dict set results $name [dict create violations [llength [array names violations $name,*]] \
            runs [llength [array names facing $name,*]] min_nm $smallest window $window]
    }
    return $results
}

# running

proc um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

# returns {figure lines} {broken rule messages}
proc measure {shapes} {
    global lub_limit
    set cell [dict get $shapes cell]
    set figures {}
    set broken {}

    set lub [lub_measure $shapes]
    lappend figures "$cell.lub_area_count = [dict get $lub areas]"
    lappend figures "$cell.lub_tie_count = [dict get $lub ties]"
    if {[dict get $lub max_nm] != Inf} {
        lappend figures "$cell.lub_max_um = [um [dict get $lub max_nm]]"
    } else {
        lappend broken "LU.b: N+ drawn without any substrate tie"
    }
    lappend figures "$cell.lub_far_count = [dict get $lub far]"
    if {[dict get $lub far]} {
        lappend broken "LU.b: [dict get $lub far] N+ areas beyond [um $lub_limit] um of a tie"
    }

    dict for {name result} [spacing_measure $shapes] {
        lappend figures "$cell.${name}_space_violations = [dict get $result violations]"
        if {[dict get $result window]} {
            lappend figures "$cell.${name}_space_runs = [dict get $result runs]"
            if {[dict get $result min_nm] ne ""} {
                lappend figures "$cell.${name}_space_min_um = [um [dict get $result min_nm]]"
            }
        }
        if {[dict get $result violations]} {
            lappend broken "$name: [dict get $result violations] spaces too narrow beside a wide line"
        }
    }
    return [list $figures $broken]
}

# GDS to rectangle file, through KLayout
proc dump {gds} {
    global root gds_layers
    set cell [file rootname [file tail $gds]]
    if {![file isfile $gds]} {
        error "no file $gds"
    }
    set work [file join $root build rules $cell]
    file mkdir $work
    set out [file join $work shapes.txt]
    file delete $out
    set spec {}
    foreach {name number} $gds_layers {
        lappend spec $name:$number
    }
    set script [file join $root scripts layout_dump.py]
    if {[catch {exec klayout -b -r $script -rd gds=$gds -rd out=$out -rd cell=$cell \
                    -rd layers=[join $spec ,] 2>@1} log]} {
        error "dump of $gds failed: $log"
    }
    return $out
}

proc main {arguments} {
    global root
    if {[llength $arguments] == 0} {
        puts stderr "usage: tclsh scripts/layout_rules.tcl CELL|FILE.gds|FILE.txt ..."
        return 2
    }
    set status 0
    foreach argument $arguments {
        if {[catch {
            switch -glob -- $argument {
                *.txt   { set path $argument }
                *.gds   { set path [dump $argument] }
                */*     { error "neither a cell name nor a .gds or .txt file" }
                default { set path [dump [file join $root build layout $argument.gds]] }
            }
            lassign [measure [read_shapes $path]] figures broken
        } message]} {
            puts stderr "layout_rules: $argument: $message"
            set status 2
            continue
        }
        puts [join $figures \n]
        foreach line $broken {
            puts stderr "layout_rules: $argument: $line"
        }
        if {[llength $broken] && $status == 0} {
            set status 1
        }
    }
    return $status
}

exit [main $argv]
