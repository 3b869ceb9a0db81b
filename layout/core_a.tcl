# core_a layout

drc off
load core_a
set spine {}
set tracks {}
set blocked {}
set y 0.0
set pitch 0.8
set trunk_pitch 1.6

proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc pad {layer x y w {h ""}} {
    if {$h eq ""} { set h $w }
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Vias from metal level lo up to level hi at one point
proc stack {x y lo hi} {
    for {set k $lo} {$k < $hi} {incr k} {
        if {$k == 5} {
            pad metal5 $x $y 1.2
            pad metal6 $x $y 1.7
            pad via5 $x $y 0.62
        } elseif {$k == 1} {
            pad metal1 $x $y 0.26 0.5
            pad metal2 $x $y 0.26 0.6
            pad via1 $x $y 0.2
        } else {
            pad metal$k $x $y 0.4
            pad metal[expr {$k + 1}] $x $y 0.4
            pad via$k $x $y 0.2
        }
        if {$k in {3 4}} { lappend ::blocked [list $x $y] }
    }
}

# Kit generator cells, one for each size
proc device {key gencell args} {
    global cell size
    set cell($key) [magic::gencell_makecell sg13g2::$gencell {*}$args]
    set size($key) [dict create {*}$args]
}

proc place {key x y {turn 0}} {
    global cell
    getcell $cell($key) $turn child 0 0 parent [snap $x]um [snap $y]um
}

# Metal2 stub from a terminal to its net's Metal3 track in a band
proc stub {band net x y {level 2}} {
    global trackY trackX
    set ty [dict get $trackY($band) $net]
    if {$level > 2} { stack $x $y 2 $level }
    if {$level < 2} { stack $x $y $level 2 }
    rect metal2 [expr {$x - 0.1}] [expr {min($y, $ty) - 0.15}] [expr {$x + 0.1}] [expr {max($y, $ty) + 0.15}]
    pad via2 $x $ty 0.2
    lappend trackX($band,$net) $x
}

# Tracks of a band at 0.8 um pitch, first one at y0, going dir (1 up, -1 down)
proc band {name nets y0 dir} {
    global trackY pitch
    set trackY($name) [dict create]
    set k 0
    foreach net $nets {
        dict set trackY($name) $net [expr {$y0 + $dir * $pitch * $k}]
        incr k
    }
    return [expr {$y0 + $dir * $pitch * ($k - 1)}]
}

proc close_band {name} {
    global trackY trackX tracks
    dict for {net ty} $trackY($name) {
        if {![info exists trackX($name,$net)]} continue
        set xs [lsort -real $trackX($name,$net)]
        lappend tracks [list $net $ty [lindex $xs 0] [lindex $xs end] $name]
    }
}

proc unique {items} {
    set out {}
    foreach item $items { if {[lsearch -exact $out $item] < 0} { lappend out $item } }
    return $out
}

# Letters of a pattern mapped to row items
proc pattern {text map} {
    set items {}
    foreach letter [split [string map {" " ""} $text] ""] { lappend items [dict get $map $letter] }
    return $items
}

proc abba {count} {
    set text ""
    for {set i 0} {$i < 2 * $count} {incr i} {
        append text [expr {($i % 4 == 0 || $i % 4 == 3) ? "A" : "B"}]
    }
    return $text
}

# Two devices of count fingers each: AB units of two fingers, ab single fingers in the middle
proc pairs {count} {
    set text [abba [expr {$count / 2}]]
    if {$count % 2} {
        set middle [expr {[string length $text] / 2}]
        set text "[string range $text 0 [expr {$middle - 1}]]ab[string range $text $middle end]"
    }
    return $text
}

# Nets of the two sides mirrored: p nets in a fixed order, then their n partners in reverse,
# so that each net has its partner's neighbours. Below the array's centre the sides swap.
proc mirrored {nets {dir 1}} {
    set p {}
    foreach base {cs1 cf1 trim3 trim2 trim1 trim0} {
        if {"${base}p" in $nets} { lappend p ${base}p }
    }
    set out [concat $p [lmap net [lreverse $p] { string replace $net end end n }]]
    if {$dir < 0} { set out [lmap net $out { string cat [string range $net 0 end-1] [string map {p n n p} [string index $net end]] }] }
    return $out
}

# One row of MOS devices, {key drain gate source} each, in segments with their own tap.
# A two-finger device has its drain in the middle. ORDER, when given, is the order of the
# lower tracks.
proc row {name type segments {order {}}} {
    global size y
    set lower {}
    set upper {}
    set height 0
    foreach {bulk items} $segments {
        lappend lower $bulk
        foreach item $items {
            lassign $item key drain gate source
            lappend lower $drain $source
            lappend upper $gate
            set height [expr {max($height, [dict get $size($key) w])}]
        }
    }
    set upper [unique $upper]

    # Supply tracks between the two sides' tracks, to keep them apart
    set signals {}
    set supplies {}
    foreach net [unique $lower] {
        if {$net in {vss vdda}} { lappend supplies $net } else { lappend signals $net }
    }
    set middle [expr {[llength $signals] / 2}]
    set lower [concat [lrange $signals 0 [expr {$middle - 1}]] $supplies [lrange $signals $middle end]]
    if {[llength $order]} {
        if {[lsort $order] ne [lsort $lower]} { error "row $name: track order $order does not match $lower" }
        set lower $order
    }

    # Place tap, devices and well
    set tapy [expr {$y + 0.6 + $::pitch * [llength $lower]}]
    band $name.s $lower [expr {$y + 0.6}] 1
    set yb [expr {$tapy + 1.2}]
    set x 1.0
    foreach {bulk items} $segments {
        set x0 $x
        set x [expr {$x + 1.4}]
        foreach item $items {
            lassign $item key drain gate source
            set w [dict get $size($key) w]
            set l [dict get $size($key) l]
            set nf [dict get $size($key) nf]
            set p [expr {$l + 0.38}]
            set half [expr {$nf * $p / 2.0 + 0.15}]
            set cx [expr {$x + $half}]
            place $key $cx [expr {$yb + $w / 2.0 + 0.095}]
            for {set i 0} {$i <= $nf} {incr i} {
                set sx [expr {$cx + ($i - $nf / 2.0) * $p}]
                set net [expr {($nf == 1 ? $i == 0 : $i % 2 == 1) ? $drain : $source}]
                if {[dict exists $size($key) viasrc]} {
                    # Contacts too short for Via1: take Metal1 below the channel first
                    rect metal1 [expr {$sx - 0.13}] [expr {$yb - 0.55}] [expr {$sx + 0.13}] [expr {$yb + $w / 2.0}]
                    stub $name.s $net $sx [expr {$yb - 0.35}] 1
                } else {
                    stub $name.s $net $sx [expr {$yb + $w / 2.0}]
                }
            }
            for {set i 0} {$i < $nf} {incr i} {
                lappend gates [list $gate [expr {$cx + ($i - ($nf - 1) / 2.0) * $p}] [expr {$yb + $w + 0.22}]]
            }
            set x [expr {$cx + $half + 0.6}]
        }
        set x1 [expr {$x - 0.3}]
        if {$type eq "n"} {
            rect psd $x0 [expr {$tapy - 0.18}] $x1 [expr {$tapy + 0.18}]
            rect psc [expr {$x0 + 0.1}] [expr {$tapy - 0.08}] [expr {$x1 - 0.1}] [expr {$tapy + 0.08}]
        } else {
            rect nwell [expr {$x0 - 0.4}] [expr {$tapy - 0.6}] [expr {$x1 + 0.4}] [expr {$yb + $height + 0.31}]
            rect nsd $x0 [expr {$tapy - 0.18}] $x1 [expr {$tapy + 0.18}]
            rect nsc [expr {$x0 + 0.1}] [expr {$tapy - 0.08}] [expr {$x1 - 0.1}] [expr {$tapy + 0.08}]
        }
        rect metal1 [expr {$x0 + 0.05}] [expr {$tapy - 0.15}] [expr {$x1 - 0.05}] [expr {$tapy + 0.15}]
        stub $name.s $bulk [expr {$x0 + 0.5}] $tapy 1
        set x [expr {$x + 3.0}]
    }

    # Gates up to the upper band
    set top [band $name.g $upper [expr {$yb + $height + 1.2}] 1]
    foreach gate $gates { stub $name.g {*}$gate }
    close_band $name.s
    close_band $name.g
    set y [expr {$top + 1.2}]
}

# Poly resistors {key one other}, bodies turned horizontal, guard rings on vss
proc resistors {name items} {
    global size y
    set nets {vss}
    set height 0
    foreach item $items {
        lassign $item key one other
        lappend nets $one $other
        set height [expr {max($height, [dict get $size($key) w] + 2.9)}]
    }
    set yb [band $name.s [unique $nets] [expr {$y + 0.6}] 1]
    set yb [expr {$yb + 1.0}]
    set x 1.0
    foreach item $items {
        lassign $item key one other
        set l [dict get $size($key) l]
        set cx [expr {$x + $l / 2.0 + 1.6}]
        set cy [expr {$yb + $height / 2.0}]
        place $key $cx $cy 90
        set head [expr {$l / 2.0 + 0.28}]
        stub $name.s $one [expr {$cx - $head}] $cy
        stub $name.s $other [expr {$cx + $head}] $cy
        stub $name.s vss [expr {$cx - $l / 2.0 - 0.99}] $cy 1
        set x [expr {$cx + $l / 2.0 + 2.6}]
    }
    close_band $name.s
    set y [expr {$yb + $height + 1.0}]
}

# MIM capacitors {key top bottom}; both plates are brought down below the row
proc capacitors {name items} {
    global size y
    set nets {}
    set height 0
    foreach item $items {
        lassign $item key top bottom
        lappend nets $top $bottom
        set height [expr {max($height, [dict get $size($key) w] + 1.2)}]
    }
    set yb [band $name.s [lreverse [unique $nets]] [expr {$y + 0.6}] 1]
    set yb [expr {$yb + 0.6}]
    set x 1.0
    foreach item $items {
        lassign $item key top bottom
        set half [expr {[dict get $size($key) w] / 2.0 + 0.6}]
        set cx [expr {$x + $half}]
        set edge [expr {$yb + 3.5}]
        place $key $cx [expr {$edge + $half}]

        # Bottom plate tab
        rect metal5 [expr {$cx - 1.9}] [expr {$yb + 0.6}] [expr {$cx - 1.1}] $edge
        stub $name.s $bottom [expr {$cx - 1.5}] [expr {$yb + 1.0}] 5

        # Top plate down through TopVia1
        rect metal6 [expr {$cx + 0.65}] [expr {$yb + 0.35}] [expr {$cx + 2.35}] [expr {$edge + $half}]
        stub $name.s $top [expr {$cx + 1.5}] [expr {$yb + 1.2}] 6
        set x [expr {$cx + $half + 2.0}]
    }
    close_band $name.s
    set y [expr {$yb + 3.5 + $height + 1.0}]
}

# Stage-1 array: 8 active columns (sides p n p n n p n p) inside a ring of dummy units
proc unit_node {kind index side k} {
    if {$kind eq "big"} {
        return [expr {($index + $k) % 2 == 0 ? "cs1$side" : "cf1$side"}]
    }
    switch $index {
        0 - 5 { return cf1$side }
        1 - 4 { return trim3$side }
        2 { return [lindex [list trim2$side trim1$side trim0$side trim2$side] $k] }
        3 { return [lindex [list trim2$side "" trim1$side trim2$side] $k] }
    }
}

proc array_rows {} {
    set rows {{dummy top 1}}
    foreach b {0 1} { lappend rows [list big $b 1] }
    foreach s {0 1 2} { lappend rows [list small $s 1] }
    foreach s {3 4 5} { lappend rows [list small $s -1] }
    foreach b {2 3} { lappend rows [list big $b -1] }
    lappend rows {dummy bottom -1}
    return $rows
}

proc short_dummy {cx cy half dir {lx 0}} {
    # Dummy top plate joined to its own bottom plate through a tab and TopVia1
    if {$dir in {left right}} {
        set sign [expr {$dir eq "left" ? -1 : 1}]
        set ex [expr {$cx + $sign * $half}]
        rect metal5 $ex [expr {$cy - 0.6}] [expr {$lx + $sign * 0.3}] [expr {$cy + 0.6}]
        rect metal6 $cx [expr {$cy - 0.85}] [expr {$ex + $sign * 2.45}] [expr {$cy + 0.85}]
        pad via5 [expr {$ex + $sign * 1.6}] $cy 0.62
        stack $lx $cy 4 5
    } else {
        set ey [expr {$cy + $dir * $half}]
        rect metal6 [expr {$cx - 2.85}] $cy [expr {$cx - 1.15}] [expr {$ey + $dir * 2.45}]
        pad via5 [expr {$cx - 2.0}] [expr {$ey + $dir * 1.6}] 0.62
    }
}

# Metal4 plate on vss over a band's tracks, open around each via stack
proc shield_band {name x1 x2} {
    global trackY trackX
    set ys {}
    set holes {}
    set edges [list $x1 $x2]
    dict for {net ty} $trackY($name) {
        if {![info exists trackX($name,$net)]} continue
        lappend ys $ty
        foreach x $trackX($name,$net) {
            lappend holes [list $x $ty]
            lappend edges [expr {$x - 0.5}] [expr {$x + 0.5}]
        }
    }
    set ylow [expr {[tcl::mathfunc::min {*}$ys] - 0.45}]
    set yhigh [expr {[tcl::mathfunc::max {*}$ys] + 0.45}]
    set edges [lsort -real -unique $edges]
    foreach left [lrange $edges 0 end-1] right [lrange $edges 1 end] {
        set mid [expr {($left + $right) / 2.0}]
        set bottom $ylow
        foreach hole [lsort -real -index 1 $holes] {
            lassign $hole hx hy
            if {abs($mid - $hx) > 0.5} continue
            if {$hy - 0.5 > $bottom} { rect metal4 $left $bottom $right [expr {$hy - 0.5}] }
            set bottom [expr {$hy + 0.5}]
        }
        if {$yhigh > $bottom} { rect metal4 $left $bottom $right $yhigh }
    }
}

proc stage1_array {x0} {
    global size y spine
    set pitch 11.2
    set sides {p n p n n p n p}
    set bighalf 5.1
    set smallhalf [expr {[dict get $size(unit_small) w] / 2.0 + 0.6}]
    set rows [array_rows]
    set y [expr {$y + 4.0}]

    # Rows from the bottom up, each with its tracks on its outer side
    set strip {}
    foreach row [lreverse $rows] {
        lassign $row kind index dir
        set key [expr {$kind eq "small" ? "unit_small" : "unit_big"}]
        set half [expr {$kind eq "small" ? $smallhalf : $bighalf}]
        set nets {}
        if {$kind eq "dummy"} {
            set nets {vss}
        } else {
            foreach side $sides k {0 0 1 1 2 2 3 3} {
                set node [unit_node $kind $index $side $k]
                if {$node ne ""} { lappend nets $node }
            }
            set nets [mirrored [unique $nets] $dir]
            if {$kind eq "big" && $index in {0 3}} { lappend nets [expr {$index == 0 ? "sum1p" : "sum1n"}] }
        }
        set count [llength $nets]
        set gap [expr {1.6 + $::pitch * ($count - 1) + ($kind eq "big" && $index in {0 3} ? 1.2 : 0.0)}]
        set offset 0.8
        if {$kind eq "dummy"} {
            set gap 3.8
            set offset 3.0
        }
        if {$dir < 0} {
            band array.$kind$index $nets [expr {$y + $gap - $offset}] -1
            set cy [expr {$y + $gap + $half}]
            set edge [expr {$cy - $half}]
            set next [expr {$cy + $half + ($kind eq "small" && $index == 3 ? 1.0 : 0.0)}]
        } else {
            set cy [expr {$y + $half}]
            set edge [expr {$cy + $half}]
            band array.$kind$index $nets [expr {$edge + $offset}] 1
            set next [expr {$edge + $gap}]
        }
        for {set column 0} {$column < 10} {incr column} {
            set cx [expr {$x0 + $bighalf + $column * $pitch}]
            place $key $cx $cy
            if {$kind eq "dummy"} {
                short_dummy $cx $cy $half $dir
                set ty [dict get $::trackY(array.$kind$index) vss]
                rect metal5 [expr {$cx - 2.6}] [expr {min($edge, $ty) - 0.3}] [expr {$cx - 1.4}] [expr {max($edge, $ty) + 0.3}]
                stack [expr {$cx - 2.0}] $ty 3 5
                lappend ::trackX(array.$kind$index,vss) [expr {$cx - 2.0}]
                continue
            }
            if {$column == 0} {
                short_dummy $cx $cy $half left [expr {$x0 - 2.5}]
                continue
            }
            if {$column == 9} {
                short_dummy $cx $cy $half right [expr {$x0 + 2 * $bighalf + 9 * $pitch + 2.5}]
                continue
            }
            set side [lindex $sides [expr {$column - 1}]]
            set k [lindex {0 0 1 1 2 2 3 3} [expr {$column - 1}]]
            set node [unit_node $kind $index $side $k]
            if {$node eq ""} {
                # Spare slot: bottom plate joined up to its own column strip, so no capacitor is left
                set far [expr {$edge + $dir * 2.2}]
                set near [expr {$edge - $dir * 0.3}]
                rect metal5 [expr {$cx - 0.6}] [expr {min($far, $near)}] [expr {$cx + 0.6}] [expr {max($far, $near)}]
                pad via5 $cx [expr {$edge + $dir * 1.6}] 0.62
                dict lappend strip $side [list $cx $cy $kind]
                continue
            }
            # Tab beside the column strip rather than under it, so every unit sees its strip alike
            set tx [expr {$cx - ($kind eq "small" ? 3.5 : 2.0)}]
            set ty [dict get $::trackY(array.$kind$index) $node]
            rect metal5 [expr {$tx - 0.3}] [expr {min($edge, $ty) - 0.3}] [expr {$tx + 0.3}] [expr {max($edge, $ty) + 0.3}]
            if {$kind eq "small"} {
                rect metal5 [expr {$tx - 0.3}] [expr {min($edge, $edge - $dir * 0.6)}] [expr {$cx - 1.0}] [expr {max($edge, $edge - $dir * 0.6)}]
            }
            stack $tx $ty 3 5
            lappend ::trackX(array.$kind$index,$node) $tx
            dict lappend strip $side [list $cx $cy $kind]
        }

        # Summing-node bus on TopMetal1 along the outer gap
        if {$kind eq "big" && $index in {0 3}} {
            set net [expr {$index == 0 ? "sum1p" : "sum1n"}]
            set ty [dict get $::trackY(array.$kind$index) $net]
            rect metal6 [expr {$x0 - 5.85}] [expr {$ty - 0.85}] [expr {$x0 + $bighalf + 8 * $pitch}] [expr {$ty + 0.85}]
            set bus($net) $ty
        }
        if {$kind eq "small" && $index == 3} { set centre [expr {$cy + $half + 0.5}] }
        lappend bands array.$kind$index
        set y $next
    }

    # Both buses down the left side to the array's centre line, where TopMetal1 lines take them
    # left to their trunks, so the two summing nodes see equal wiring
    set ::xdrop [expr {$x0 - 5.0}]
    set ::sumline [dict create sum1p [expr {$centre + 2.0}] sum1n [expr {$centre - 2.0}]]
    foreach net {sum1p sum1n} {
        set ty [dict get $::sumline $net]
        rect metal6 [expr {$::xdrop - 0.85}] [expr {min($ty, $bus($net)) - 0.85}] [expr {$::xdrop + 0.85}] [expr {max($ty, $bus($net)) + 0.85}]
    }

    # Column strips from each unit's top plate to its side's bus
    for {set column 1} {$column < 9} {incr column} {
        set side [lindex $sides [expr {$column - 1}]]
        set cx [expr {$x0 + $bighalf + $column * $pitch}]
        set ys {}
        foreach unit [dict get $strip $side] {
            lassign $unit ux uy
            if {abs($ux - $cx) < 0.01} { lappend ys $uy }
        }
        set ys [lsort -real $ys]
        if {$side eq "p"} {
            rect metal6 [expr {$cx - 0.85}] [expr {[lindex $ys 0] - 4.3}] [expr {$cx + 0.85}] [expr {$bus(sum1p) + 0.85}]
        } else {
            rect metal6 [expr {$cx - 0.85}] [expr {$bus(sum1n) - 0.85}] [expr {$cx + 0.85}] [expr {[lindex $ys end] + 4.3}]
        }
    }

    # Dummy columns on vss through Metal4 lines down to the dummy rows' tracks
    set ylow [dict get $::trackY(array.dummy[lindex [lindex $rows end] 1]) vss]
    set yhigh [dict get $::trackY(array.dummy[lindex [lindex $rows 0] 1]) vss]
    foreach lx [list [expr {$x0 - 2.5}] [expr {$x0 + 2 * $bighalf + 9 * $pitch + 2.5}]] {
        rect metal4 [expr {$lx - 0.3}] [expr {$ylow - 0.3}] [expr {$lx + 0.3}] [expr {$yhigh + 0.3}]
        foreach ly [list $ylow $yhigh] { pad via3 $lx $ly 0.2 }
        foreach row {array.dummytop array.dummybottom} { lappend ::trackX($row,vss) $lx }
    }

    # Shield plates over the tracks of every unit row, from under the drops to the right dummy line
    foreach name $bands {
        if {[regexp {^array\.(big|small)} $name]} { shield_band $name -0.8 [expr {$x0 + 2 * $bighalf + 9 * $pitch + 2.8}] }
    }
    foreach name $bands { close_band $name }
}

# Device sizes of the schematic, one finger each
device sink  sg13_lv_nmos w 7.5  l 0.75 nf 1 topc 1 botc 0
device out   sg13_lv_nmos w 8.1  l 0.75 nf 1 topc 1 botc 0
device out2  sg13_lv_nmos w 8.1  l 0.75 nf 2 topc 1 botc 0
device casc  sg13_lv_nmos w 9.6  l 0.6  nf 1 topc 1 botc 0
device casc2 sg13_lv_nmos w 9.6  l 0.6  nf 2 topc 1 botc 0
device biasn sg13_lv_nmos w 5.75 l 0.6  nf 1 topc 1 botc 0
device biasn2 sg13_lv_nmos w 5.75 l 0.6 nf 2 topc 1 botc 0
device sw2   sg13_lv_nmos w 2    l 0.13 nf 1 topc 1 botc 0
device sw6   sg13_lv_nmos w 6    l 0.13 nf 1 topc 1 botc 0
device swo   sg13_lv_nmos w 2    l 0.13 nf 1 topc 1 botc 0
device ctl   sg13_lv_nmos w 2    l 0.5  nf 1 topc 1 botc 0
device tsn   sg13_lv_nmos w 0.6  l 0.13 nf 1 topc 1 botc 0
device tinvn sg13_lv_nmos w 0.3  l 0.13 nf 1 topc 1 botc 0 viasrc 0 viadrn 0
device in    sg13_lv_pmos w 10   l 0.3  nf 1 topc 1 botc 0
device in2   sg13_lv_pmos w 10   l 0.3  nf 2 topc 1 botc 0
device tail  sg13_lv_pmos w 9.145 l 0.5 nf 1 topc 1 botc 0
device tail2 sg13_lv_pmos w 9.145 l 0.5 nf 2 topc 1 botc 0
device biasp2 sg13_lv_pmos w 6.25 l 0.5 nf 2 topc 1 botc 0
device load  sg13_lv_pmos w 9.3  l 0.5  nf 1 topc 1 botc 0
device load2 sg13_lv_pmos w 9.3  l 0.5  nf 2 topc 1 botc 0
device src   sg13_lv_pmos w 10   l 4    nf 1 topc 1 botc 0
device src2  sg13_lv_pmos w 10   l 4    nf 2 topc 1 botc 0
device cmsw  sg13_lv_pmos w 6    l 0.13 nf 1 topc 1 botc 0
device cmop  sg13_lv_pmos w 9    l 0.13 nf 1 topc 1 botc 0
device hold  sg13_lv_pmos w 0.6  l 80   nf 1 topc 1 botc 0
device swop  sg13_lv_pmos w 9.6  l 0.13 nf 1 topc 1 botc 0
device tsp   sg13_lv_pmos w 1.2  l 0.13 nf 1 topc 1 botc 0
device tv    sg13_lv_pmos w 0.6  l 0.13 nf 1 topc 1 botc 0
device rbias rppd w 2 l 48 bar 0
device rz    rppd w 1 l 6 bar 0
device cc    cap_cmim w 28.23 l 28.23
device sense cap_cmim w 8.891 l 8.891
device step  cap_cmim w 16.28 l 16.28
device unit_big   cap_cmim w 9.0 l 9.0
device unit_small cap_cmim w 1.15 l 1.15 wmin 1.14 lmin 1.14 cap_surround 0

# The generator keeps TopVia1 0.2 um inside the MIM, which leaves no room for a cut in a
# 1.15 um unit, so the small unit's contact covers the whole MIM (0.36 um enclosure holds).

# Bias device
row bias n [list vss [pattern "D AAAA D" {A {biasn2 vbp nbias biasmid} D {biasn vss vss vss}}]]

# Fold sources in two rows, each mirrored about its middle and the second with the devices
# swapped. One unit of each device is split into single fingers in the middle, so that every
# row holds 13 fingers of both devices and the two share one centroid.
set map {A {src2 xp vbp vdda} B {src2 xn vbp vdda} a {src xp vbp vdda} b {src xn vbp vdda} D {src vdda vdda vdda}}
set sources "ABBAAB ab BAABBA"
row sources_a p [list vdda [pattern "D $sources D" $map]]
row sources_b p [list vdda [pattern "D [string map {A B B A a b b a} $sources] D" $map]]

# Resistors
resistors resistors {{rz xp zp} {rbias biasmid vss} {rz zn xn}}

# Cascodes
row cascodes n [list vss [pattern "D[pairs 15]D" {A {casc2 xp nbias foldp} B {casc2 xn nbias foldn} a {casc xp nbias foldp} b {casc xn nbias foldn} D {casc vss vss vss}}]]

# Fold sinks (common centroid) and output devices
row sinks n [list vss [concat \
    [pattern "D ACBE EBCA D" {A {sink foldp xp vss} B {sink foldp xn vss} C {sink foldn xn vss} E {sink foldn xp vss} D {sink vss vss vss}}] \
    [pattern "D ABBA D" {A {out2 outp xp vss} B {out2 outn xn vss} D {out vss vss vss}}]]]

# Output loads mirrored about the row's middle, single fingers in the middle
row loads p [list vdda [pattern "D ABBA abba ABBA D" {A {load2 outp cmc vdda} B {load2 outn cmc vdda} a {load outp cmc vdda} b {load outn cmc vdda} D {load vdda vdda vdda}}]]

# Compensation and CMFB capacitors
capacitors caps {{cc zp outp} {sense cmc fbp} {step cmb cmp} {step cmb cmn} {sense cmc fbn} {cc zn outn}}

# Sharing switches to Cf, each on a well at its output, the CMFB hold device and CMFB switches
row output_switches p [list \
    fbp [pattern "D AAAAA D" {A {swop cf1p p2b fbp} D {swop fbp fbp fbp}}] \
    vdda {{cmsw cmp p1b vcm} {cmop cmp p2b fbp} {cmop cmp p2b fbp} {hold cmc vss vbp} {cmop cmn p2b fbn} {cmop cmn p2b fbn} {cmsw cmn p1b vcm}} \
    fbn [pattern "D AAAAA D" {A {swop cf1n p2b fbn} D {swop fbn fbn fbn}}]]

# Sharing switches to Cf and CMFB switches, the two sides mirrored
row switches n [list vss {
    {swo cf1p p2 fbp} {swo cf1p p2 fbp} {swo cf1p p2 fbp} {swo cf1p p2 fbp} {sw6 cmp p2 fbp}
    {ctl cmb p2 cmc} {ctl cmb p1 vbp}
    {sw6 cmn p2 fbn} {swo cf1n p2 fbn} {swo cf1n p2 fbn} {swo cf1n p2 fbn} {swo cf1n p2 fbn}
}]

# Tail and bias diode
row tail p [list vdda [pattern "D TTBtT D" {T {tail2 tail vbp vdda} t {tail tail vbp vdda} B {biasp2 vbp vbp vdda} D {tail vdda vdda vdda}}]]

# Input pair on its own well at the tail
row input p [list tail [pattern "D[pairs 9]D" {A {in2 foldp inp tail} B {in2 foldn inn tail} a {in foldp inp tail} b {in foldn inn tail} D {in tail tail tail}}]]

# Input sharing switches and summing-node switches, kept apart from the output nets
row input_switches n [list vss {
    {sw2 inn p1 sum2p} {sw2 inn p2 sum1p} {sw6 sum1p p1e vcmi}
    {sw6 sum1n p1e vcmi} {sw2 inp p2 sum1n} {sw2 inp p1 sum2n}
}]

# Trim switches and inverters, the two sides of each bit side by side so that their tracks
# run alike
set items {}
foreach bit {0 1 2 3} { lappend items [list tsn trim${bit}p trim$bit cs1p] [list tsn trim${bit}n trim$bit cs1n] }
foreach bit {0 1 2 3} { lappend items [list tinvn trimb$bit trim$bit vss] }
set sides [mirrored {cs1p trim0p trim1p trim2p trim3p}]
row trim_n n [list vss $items] [linsert $sides 5 trimb0 trimb1 vss trimb2 trimb3]

set items {}
foreach bit {0 1 2 3} {
    foreach side {p n} {
        lappend items [list tsp trim$bit$side trimb$bit cs1$side] [list tv trim$bit$side trim$bit vcm]
    }
}
foreach bit {0 1 2 3} { lappend items [list tv trimb$bit trim$bit vdda] }
row trim_p p [list vdda $items] [linsert $sides 5 trimb0 trimb1 vcm vdda trimb2 trimb3]

# Stage-1 capacitor array
stage1_array 7.0

# Metal4 trunks join a net's tracks: those of the array's nets left of everything, the others
# over their own rows where no other trunk or via stack is in the way
set ports {cs1p cs1n cf1p cf1n sum2p sum2n outp outn fbp fbn p1 p1b p1e p1eb p2 p2b trim0 trim1 trim2 trim3 vcmi vcm nbias vdda vss}
set nets $ports
foreach t $tracks { lappend nets [lindex $t 0] }
set placed {}
set trunks {}
set spine 0
foreach net [unique $nets] {
    set own [lsearch -all -inline -index 0 $tracks $net]
    if {[llength $own] < 2 && $net ni $ports} continue
    if {$net in {sum1p sum1n}} continue
    set ys {}
    set left {}
    set right {}
    set inarray 0
    foreach t $own {
        lassign $t net ty x1 x2 band
        lappend ys $ty
        lappend left $x1
        lappend right $x2
        if {[string match array.* $band]} { set inarray 1 }
    }
    if {[llength $ys] == 0} { set ys [list [expr {$y + 1.0}] [expr {$y + 2.0}]] }
    set ys [lsort -real $ys]
    set y1 [expr {[lindex $ys 0] - 0.3}]
    set y2 [expr {[lindex $ys end] + 0.3}]
    if {$inarray || [llength $own] == 0} {
        set tx [expr {-1.5 - $trunk_pitch * $spine}]
        incr spine
    } else {
        set want [expr {([tcl::mathfunc::max {*}$left] + [tcl::mathfunc::min {*}$right]) / 2.0}]
        for {set step 0} {1} {incr step} {
            set tx [expr {$want + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * $trunk_pitch}]
            set free [expr {$tx > 0.5}]
            foreach other $placed {
                lassign $other ox oy1 oy2
                if {abs($ox - $tx) < $trunk_pitch - 0.01 && $oy1 < $y2 + 0.5 && $oy2 > $y1 - 0.5} { set free 0 }
            }
            foreach point $::blocked {
                lassign $point px py
                if {abs($px - $tx) < 0.8 && $py > $y1 - 0.5 && $py < $y2 + 0.5} { set free 0 }
            }
            if {$free} break
        }
    }
    lappend placed [list $tx $y1 $y2]
    set trunkx($net) $tx
    foreach t $own {
        lassign $t net ty x1 x2
        rect metal3 [expr {min($tx, $x1) - 0.3}] [expr {$ty - 0.15}] [expr {max($tx, $x2) + 0.3}] [expr {$ty + 0.15}]
        pad via3 $tx $ty 0.2
    }
    rect metal4 [expr {$tx - 0.15}] $y1 [expr {$tx + 0.15}] $y2
    box values [snap $tx]um [snap [expr {$y2 - 0.3}]]um [snap $tx]um [snap [expr {$y2 - 0.3}]]um
    label $net c metal4
    if {$net in $ports} { port make }
    lappend trunks $net
}

# Summing-node trunks outside every other trunk, each between two vss trunks, both of one
# length. TopMetal1 lines over a Metal5 plate on vss join them to the array's drops.
set sumlow 1e9
foreach t $tracks {
    if {[lindex $t 0] in {sum1p sum1n}} { set sumlow [expr {min($sumlow, [lindex $t 1] - 0.3)}] }
}
set sumhigh [expr {max([dict get $sumline sum1p], [dict get $sumline sum1n]) + 0.3}]
set slot(shield) [list $spine [expr {$spine + 2}] [expr {$spine + 4}]]
set slot(sum1p) [expr {$spine + 1}]
set slot(sum1n) [expr {$spine + 3}]
incr spine 5
foreach net {sum1p sum1n} {
    set tx [expr {-1.5 - $trunk_pitch * $slot($net)}]
    set ty [dict get $sumline $net]
    foreach t [lsearch -all -inline -index 0 $tracks $net] {
        lassign $t net ly x1 x2
        rect metal3 [expr {$tx - 0.3}] [expr {$ly - 0.15}] [expr {$x2 + 0.3}] [expr {$ly + 0.15}]
        pad via3 $tx $ly 0.2
    }
    rect metal4 [expr {$tx - 0.15}] $sumlow [expr {$tx + 0.15}] $sumhigh
    stack $tx $ty 4 6
    rect metal6 [expr {$tx - 0.85}] [expr {$ty - 0.85}] [expr {$xdrop + 0.85}] [expr {$ty + 0.85}]
    box values [snap $tx]um [snap [expr {$sumhigh - 0.3}]]um [snap $tx]um [snap [expr {$sumhigh - 0.3}]]um
    label $net c metal4
    lappend trunks $net
}

# Shield trunks on the vss tracks of the trim rows and of the array's lower dummy row
set shieldx [lmap index $slot(shield) { expr {-1.5 - $trunk_pitch * $index} }]
set vsstrunk $trunkx(vss)
foreach x $shieldx { rect metal4 [expr {$x - 0.15}] [expr {$sumlow - 1.0}] [expr {$x + 0.15}] [expr {$sumhigh + 1.0}] }
foreach t $tracks {
    lassign $t net ty x1 x2 band
    if {$net ne "vss" || $band ni {trim_n.s array.dummybottom}} continue
    rect metal3 [expr {[lindex $shieldx end] - 0.3}] [expr {$ty - 0.15}] [expr {$vsstrunk + 0.3}] [expr {$ty + 0.15}]
    foreach x $shieldx { pad via3 $x $ty 0.2 }
}

# Metal5 plate under the TopMetal1 lines, on the vss trunk and the inner shield
set centre [expr {([dict get $sumline sum1p] + [dict get $sumline sum1n]) / 2.0}]
set inner [lindex $shieldx 0]
rect metal5 [expr {$inner - 0.3}] [expr {$centre - 8.5}] [expr {$xdrop + 1.0}] [expr {$centre + 8.5}]
foreach x [list $inner $vsstrunk] { stack $x $centre 4 5 }

foreach t $tracks {
    lassign $t net ty x1 x2
    if {$net ni $trunks} {
        rect metal3 [expr {$x1 - 0.3}] [expr {$ty - 0.15}] [expr {$x2 + 0.3}] [expr {$ty + 0.15}]
    }
}

file mkdir build/layout
gds write build/layout/core_a.gds
puts "core_a: [llength $trunks] trunks, $spine of them left of the rows, top at $y um"
quit -noprompt
