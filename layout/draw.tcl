# Layout drawing procedures
namespace eval draw {
    # .mag types that carry each routing layer (contacts belong to both of their layers)
    variable carries
    array set carries {
        li   {locali viali ndiffc pdiffc polycont psubdiffcont nsubdiffcont xpolycontact}
        m1   {metal1 viali via1}
        m2   {metal2 via1 via2}
        m3   {metal3 via2 via3}
        m4   {metal4 via3 via4 mimcapcontact}
        m5   {metal5 via4}
        poly {poly polycont}
        capm {mimcap mimcapcontact}
    }
}

# Start a fresh cell
# Delete an old CELL.mag first, because load would read it and draw a second copy on top.
proc draw::start {cell} {
    units microns
    snap internal
    drc off
    if {[file exists $cell.mag]} {file delete $cell.mag}
    load $cell
    catch {cellname delete (UNNAMED)}
}

# Paint one rectangle: draw::rect m1 x1 y1 x2 y2 (any Magic layer name: m1 m2 via1 nwell ntap nsc ...)
proc draw::rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# Place a kit device with its lower-left corner (the generator's FIXED_BBOX) at x y.
# draw::dev XM1 sky130_fd_pr__nfet_01v8 0 0 w 4.5 l 4 nf 1   -> returns the generated cell name
proc draw::dev {inst type x y args} {
    box $x $y $x $y
    magic::gencell sky130::$type $inst {*}$args
    set def [instance list celldef $inst]
    # write only this generated cell, once, so draw::pieces can read it (writing it again later
    # prints a harmless "Magic error: writing out-of-date timestamp")
    variable written
    if {![info exists written($def)]} {writeall force $def; set written($def) 1}
    return $def
}

# Microns per .mag file unit: 0.01 * a / b from "magscale a b" (a file without that line is at 0.01)
proc draw::_unit {text} {
    if {[regexp -line {^magscale (\d+) (\d+)} $text -> a b]} {return [expr {0.01 * $a / $b}]}
    return 0.01
}

proc draw::_root {i} {upvar up up; while {$up($i) != $i} {set i $up($i)}; return $i}

# Bounding boxes of the connected pieces of one layer inside an unrotated instance,
# in the parent's microns, sorted left to right then bottom to top.
# layer: li m1 m2 m3 m4 m5 poly capm
proc draw::pieces {inst layer} {
    variable carries
    set def [instance list celldef $inst]
    set f [open $def.mag]; set text [read $f]; close $f
    set cur ""; set rects {}; set all {}
    set u [draw::_unit $text]
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> cur]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            if {$cur ne "checkpaint"} {lappend all [list $a $b $c $d]}
            if {[lsearch -exact $carries($layer) $cur] >= 0} {lappend rects [list $a $b $c $d]}
        }
    }
    # the cell's paint bbox, in file units
    set bx1 1e9; set by1 1e9
    foreach r $all {lassign $r a b; if {$a < $bx1} {set bx1 $a}; if {$b < $by1} {set by1 $b}}
    select cell $inst
    lassign [box values] ix1 iy1
    select clear
    set dx [expr {$ix1 - $bx1 * $u}]; set dy [expr {$iy1 - $by1 * $u}]
    # merge touching rectangles (union-find)
    set n [llength $rects]
    for {set i 0} {$i < $n} {incr i} {set up($i) $i}
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $rects $i] a1 b1 c1 d1
        for {set j [expr {$i+1}]} {$j < $n} {incr j} {
            lassign [lindex $rects $j] a2 b2 c2 d2
            if {$a1 <= $c2 && $a2 <= $c1 && $b1 <= $d2 && $b2 <= $d1} {
                # touching along an edge or overlapping (corner-only contact does not connect)
                if {($a1 < $c2 && $a2 < $c1) || ($b1 < $d2 && $b2 < $d1)} {
                    set ri [_root $i]; set rj [_root $j]; if {$ri != $rj} {set up($ri) $rj}
                }
            }
        }
    }
    foreach i [lsort -integer [array names up]] {
        set r [_root $i]
        lassign [lindex $rects $i] a b c d
        if {![info exists bb($r)]} {set bb($r) [list $a $b $c $d]} else {
            lassign $bb($r) e f g h
            set bb($r) [list [expr {min($a,$e)}] [expr {min($b,$f)}] [expr {max($c,$g)}] [expr {max($d,$h)}]]
        }
    }
    set out {}
    foreach r [array names bb] {
        lassign $bb($r) a b c d
        lappend out [list [expr {round(($a*$u+$dx)*1000)/1000.0}] [expr {round(($b*$u+$dy)*1000)/1000.0}] \
                          [expr {round(($c*$u+$dx)*1000)/1000.0}] [expr {round(($d*$u+$dy)*1000)/1000.0}]]
    }
    return [lsort -real -index 0 [lsort -real -index 1 $out]]
}

# Instance bounding box in microns (paint, which may stick out of the generator's FIXED_BBOX)
proc draw::bbox {inst} {
    select cell $inst; set b [box values]; select clear; return $b
}

# A via stack centred at x y between two routing layers: draw::via m1 m2 x y [w h]
# Each via is painted at least at its minimum size (mcon 0.17, via1 0.26, via2 0.28, via3 0.32,
# via4 1.18 um square) and both metals get 0.06 um of extra surround (m3/m4 pads at least 0.5 um
# square, for their minimum area); Magic draws the cuts itself.
proc draw::via {from to x y {w 0} {h 0}} {
    set order {li m1 m2 m3 m4 m5}
    set vias  {mcon via1 via2 via3 via4}
    set mins  {0.17 0.26 0.28 0.32 1.18}
    set i [lsearch $order $from]; set j [lsearch $order $to]
    if {$i > $j} {set t $i; set i $j; set j $t}
    for {set k $i} {$k < $j} {incr k} {
        set m [lindex $mins $k]
        set vw [expr {max($w, $m)/2.0}]; set vh [expr {max($h, $m)/2.0}]
        foreach metal [list [lindex $order $k] [lindex $order [expr {$k+1}]]] {
            set g [expr {$k == 4 ? 0.31 : 0.06}]
            # metal3 and metal4 need 0.24 um2 of area: make their landing pads 0.5 um square
            if {$metal in {m3 m4}} {set g [expr {max($g, 0.25 - min($vw, $vh))}]}
            box [expr {$x-$vw-$g}] [expr {$y-$vh-$g}] [expr {$x+$vw+$g}] [expr {$y+$vh+$g}]
            paint $metal
        }
        box [expr {$x-$vw}] [expr {$y-$vh}] [expr {$x+$vw}] [expr {$y+$vh}]
        paint [lindex $vias $k]
    }
}

# A port label on metal in the top cell: draw::port NAME layer x1 y1 x2 y2 [index]
# The metal is painted under the label too, so the label sits on the top cell's own shape.
# Inside namespace draw, `port` would call draw::port, and Magic refuses "::port": use magic::port.
proc draw::port {name layer x1 y1 x2 y2 {index ""}} {
    box $x1 $y1 $x2 $y2
    paint $layer
    label $name c $layer
    if {$index eq ""} {magic::port make} else {magic::port make $index}
}

# DRC in batch: returns the error count and prints each error with its boxes (microns)
proc draw::drc_report {{cell ""}} {
    if {$cell ne ""} {load $cell}
    select top cell
    drc on
    drc euclidean on
    drc style drc(full)      ;# as signoff runs it (the default style is drc(fast))
    box grow c 10um          ;# markers of the outermost shapes lie outside the cell
    drc check
    drc catchup
    set total [drc list count total]
    puts "DRC_COUNT $total"
    set why [drc listall why]
    foreach {text boxes} $why {
        foreach b $boxes {puts "DRC_ERROR $text :: $b"}
    }
    return $total
}

# The metal1 terminals of a MOS instance drawn by the kit's generator (unrotated), as a dict:
#   sd   : source/drain strips, left to right (index 0,2,4.. = one side, 1,3,5.. = the other;
#          Magic's generator puts the "drain" on strips 0,2,4..); each {x1 y1 x2 y2}
#   gtop : gate-contact strips above the channel, one per finger (empty with topc 0)
#   gbot : gate-contact strips below (empty with botc 0)
#   ring : metal1 on the guard ring (only where viagb/viagt/viagl/viagr > 0)
# The generator does NOT strap fingers together: join sd strips and gate strips yourself.
# Needs metal1 on the strips (viasrc/viadrn/viagate at their default 100).
proc draw::mos {inst} {
    set def [instance list celldef $inst]
    set w [dict get [cellname list property $def parameters] w]
    set sd {}; set other {}
    foreach p [draw::pieces $inst m1] {
        lassign $p x1 y1 x2 y2
        set pw [expr {$x2-$x1}]; set ph [expr {$y2-$y1}]
        if {$ph >= $pw && $ph < $w + 0.5} {lappend sd $p} else {lappend other $p}
    }
    set sd [lsort -real -index 0 $sd]
    set lo [lindex $sd 0 0]; set hi [lindex $sd end 2]
    set ymid [expr {([lindex $sd 0 1] + [lindex $sd 0 3]) / 2.0}]
    set gtop {}; set gbot {}; set ring {}
    foreach p $other {
        lassign $p x1 y1 x2 y2
        if {$x1 < $lo - 0.001 || $x2 > $hi + 0.001} {lappend ring $p} \
        elseif {$y1 > $ymid} {lappend gtop $p} else {lappend gbot $p}
    }
    return [dict create sd $sd gtop [lsort -real -index 0 $gtop] gbot [lsort -real -index 0 $gbot] ring $ring]
}

# centre of a rectangle {x1 y1 x2 y2}
proc draw::cx {r} {expr {([lindex $r 0] + [lindex $r 2]) / 2.0}}
proc draw::cy {r} {expr {([lindex $r 1] + [lindex $r 3]) / 2.0}}

# A Manhattan wire of width w through the points x1 y1 x2 y2 ... (segments must be horizontal
# or vertical); each segment is extended by w/2 at both ends so corners are filled.
proc draw::wire {layer w args} {
    set h [expr {$w / 2.0}]
    foreach {xa ya} [lrange $args 0 end-2] {xb yb} [lrange $args 2 end] {
        if {$xb eq ""} break
        box [expr {min($xa,$xb)-$h}] [expr {min($ya,$yb)-$h}] [expr {max($xa,$xb)+$h}] [expr {max($ya,$yb)+$h}]
        paint $layer
    }
}

# A substrate or well tap strip filling the box: type p (ptap, psubdiff) or n (ntap, nsubdiff).
# Draws diffusion, contacts (inset 0.12), li, mcon and metal1 over the whole box.
# The box must be at least 0.41 um on its short side. An ntap must sit in nwell (0.18 margin).
proc draw::tap {type x1 y1 x2 y2} {
    set diff [expr {$type eq "n" ? "nsubdiff" : "psubdiff"}]
    set cont [expr {$type eq "n" ? "nsubdiffcont" : "psubdiffcont"}]
    draw::rect $diff $x1 $y1 $x2 $y2
    draw::rect li $x1 $y1 $x2 $y2
    draw::rect m1 $x1 $y1 $x2 $y2
    draw::rect $cont [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}]
    draw::rect viali [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}]
}

# Place a block cell (a .mag drawn by its own script) with its origin at x y, as instance inst.
# The block's folder must be on Magic's search path first: addpath ../blocks
proc draw::block {inst cell x y} {
    box $x $y $x $y
    # getcell returns nothing when the block's subcells had timestamp mismatches to process,
    # so the new instance is found as the one the parent did not have before.
    set top [cellname list self]
    set before [cellname list childinst $top]
    getcell $cell child 0 0 parent $x $y
    set i [lindex [lmap c [cellname list childinst $top] {expr {$c in $before ? [continue] : $c}}] 0]
    select cell $i
    identify $inst
    select clear
    return $inst
}

# The port labels of a placed block, as a dict NAME {layer x1 y1 x2 y2} in the parent's microns.
# It reads the block's .mag (found on the search path), so the block must be saved first.
proc draw::ports {inst x y} {
    set def [instance list celldef $inst]
    set path ""
    foreach d [concat . [path search]] {if {[file exists $d/$def.mag]} {set path $d/$def.mag; break}}
    set f [open $path]; set text [read $f]; close $f
    set out [dict create]
    set u [draw::_unit $text]
    foreach line [split $text "\n"] {
        if {[regexp {^flabel (\S+) \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> l a b c d name] ||
            [regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> l a b c d name]} {
            dict set out $name [list $l [expr {round(($a*$u+$x)*1000)/1000.0}] [expr {round(($b*$u+$y)*1000)/1000.0}] \
                                        [expr {round(($c*$u+$x)*1000)/1000.0}] [expr {round(($d*$u+$y)*1000)/1000.0}]]
        }
    }
    return $out
}

# Device bookkeeping for the block scripts
# These live outside the namespace, because the stage-1 and bias scripts call them unqualified
# and keep every placed device's terminals in the array M.

# Place a device and keep its terminals
proc dev {inst type x y args} {
    draw::dev $inst $type $x $y {*}$args
    set ::M($inst) [draw::mos $inst]
}

# Source/drain strips of one parity (0 even, 1 odd)
proc sd {inst parity} {
    set out {}; set i 0
    foreach s [dict get $::M($inst) sd] {
        if {$i % 2 == $parity} {lappend out $s}
        incr i
    }
    return $out
}

# Run strips in metal1 up or down to height y
proc reach {strips y} {
    foreach s $strips {
        lassign $s x1 y1 x2 y2
        draw::rect m1 $x1 [expr {min($y, $y1)}] $x2 [expr {max($y, $y2)}]
    }
}

# Drop a via1 on each strip at height y
proc land {strips y} {
    foreach s $strips {draw::via m1 m2 [draw::cx $s] $y}
}

# Gate strips of a device, left to right
proc gates {inst} {concat [dict get $::M($inst) gtop] [dict get $::M($inst) gbot]}

# Paint a rectangle or a via stack and its mirror image about x = 0 (the blocks drawn as two
# mirrored halves paint all their wiring through these)
proc mirror_rect {layer x1 y1 x2 y2} {
    draw::rect $layer $x1 $y1 $x2 $y2
    draw::rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}
proc mirror_via {from to x y {w 0} {h 0}} {
    draw::via $from $to $x $y $w $h
    draw::via $from $to [expr {-$x}] $y $w $h
}
