# LESTA feedback network
source [file join [file dirname [info script]] draw.tcl]
draw::start lesta_fb
set t0 [::tcl::clock::milliseconds]

# Array geometry
# Three rows of 53 res_high_po_2p85 strips at the generator's 3.33 um pitch, abutted on their
# guard rings. Column c (-26 to 26) sits at x = 3.33 c, row r (-1, 0, 1) at y = 30.37 (r + 1).
set pitch 3.33
set row_pitch 30.37
set ncol 53
set strip_l 25.08
proc colx {c} {expr {$::pitch * $c}}
proc rowy {r} {expr {$::row_pitch * ($r + 1)}}
proc head_bot {r} {expr {[rowy $r] + 1.6475}}
proc head_top {r} {expr {[rowy $r] + 28.7225}}

# Lay the strips
foreach r {-1 0 1} name {xrow_bot xrow_mid xrow_top} {
    draw::dev $name sky130_fd_pr__res_high_po_2p85 [expr {-$pitch * $ncol / 2.0 - 0.325}] [rowy $r] \
        l $strip_l nx $ncol viagl 90 viagr 90
}
set x_ring [expr {$pitch * $ncol / 2.0 + 0.325}]
puts "lesta_fb: strips placed"

# Units of the two strings
# Each unit is a cell of three strips side by side in one row, their heads joined by metal1
# bars. Cell j of row r spans columns 3j-1 to 3j+1; Ri's strips hold columns -1 to 1.
# Matching: every segment's cells (the 2.5k, 2.5k, 5k and 10k segments of the outn string)
# have their centroid on the array's centre in both axes, where Ri's is, so each tap's ratio
# shares one centroid; the outp string is the mirror image (cell j to -j), so both sides
# share it too. Cells +-2 of row 0 are dummies, and columns +-26 end the rows. Among such
# orders, scripts/fb_array.py found this one, with the least wiring between the cells.
#   segment, cells of the element (a unit, or a pair of units in parallel), side on which the
#   element meets the string's earlier part (T top heads, B bottom heads); in series order
set cells {
    a {4 1} B
    a {3 1} T
    a {-4 -1 -3 -1} B
    b {-2 -1} T
    b {-1 -1} B
    b {2 1 1 1} B
    c {5 1} T
    c {5 -1} T
    c {-1 0} B
    c {-3 0} T
    c {-6 0} B
    d {-7 0} T
    d {-8 -1} T
    d {-7 -1} B
    d {-6 -1} T
    d {-5 0} B
    d {4 0} T
    d {8 0} B
    d {8 1} B
    d {7 1} T
    d {6 1} B
}
set spare_cells {-2 0 2 0}

# Check the centroids
foreach {seg element entry} $cells {
    foreach {j r} $element {dict incr sum_j $seg $j; dict incr sum_r $seg $r}
}
foreach seg {a b c d} {
    if {[dict get $sum_j $seg] != 0 || [dict get $sum_r $seg] != 0} {
        error "segment $seg is off the centre: [dict get $sum_j $seg] cells, [dict get $sum_r $seg] rows"
    }
}
puts "lesta_fb: every segment centred on the array"

# Name the string's nets in series order
# The outn string runs from outn through each segment to the segment's tap: t8, t14, t20, t26.
array set tap_of {a 8 b 14 c 20 d 26}
set n 0
foreach {seg element entry} $cells {incr n; set last($seg) $n}
set n 0
set previous outn
foreach {seg element entry} $cells {
    incr n
    set exit [expr {$entry eq "T" ? "B" : "T"}]
    lappend terms($previous) [list $element $entry]
    set previous [expr {$last($seg) == $n ? "t$tap_of($seg)" : "s$n"}]
    lappend terms($previous) [list $element $exit]
}
foreach name [array names terms] {if {[string match s* $name]} {lappend inner $name}}

# Strip x of a cell column and its head heights
proc cellx {j {k 0}} {colx [expr {3 * $j + $k}]}
proc head_y {r side} {expr {$side eq "T" ? [head_top $r] : [head_bot $r]}}

# Bar the heads of each cell, and of neighbouring cells on one net
# A group is a run of cells in one row joined on one side: {row side first-cell last-cell}.
# Its geometry is the outn string's, drawn with its mirror image for the outp string.
proc bar {r side j1 j2} {
    set y [head_y $r $side]
    mirror_rect m1 [expr {[cellx $j1 -1] - 1.405}] [expr {$y - 1.0225}] \
        [expr {[cellx $j2 1] + 1.405}] [expr {$y + 1.0225}]
}
foreach name [array names terms] {
    set groups {}
    foreach term $terms($name) {
        lassign $term element side
        foreach {j r} $element {lappend groups [list $r $side $j $j]}
    }
    # merge neighbours of one row and side into runs
    set merged 1
    while {$merged} {
        set merged 0
        set n [llength $groups]
        for {set i 0} {$i < $n && !$merged} {incr i} {
            for {set k [expr {$i + 1}]} {$k < $n && !$merged} {incr k} {
                lassign [lindex $groups $i] r1 s1 a1 b1
                lassign [lindex $groups $k] r2 s2 a2 b2
                if {$r1 == $r2 && $s1 eq $s2 && $a1 * $a2 > 0 && \
                    ($a2 == $b1 + 1 || $a1 == $b2 + 1 || ($a2 >= $a1 && $a2 <= $b1))} {
                    set g [list $r1 $s1 [expr {min($a1, $a2)}] [expr {max($b1, $b2)}]]
                    set groups [lreplace [lreplace $groups $k $k] $i $i $g]
                    set merged 1
                }
            }
        }
    }
    set run($name) $groups
    foreach g $groups {lassign $g r side j1 j2; bar $r $side [expr {min($j1, $j2)}] [expr {max($j1, $j2)}]}
}
puts "lesta_fb: heads barred"

# Join the runs of each net
# Every run drops a via stack from its heads to metal4, which runs up or down to a metal3 track
# of the net's own in one row's body. A top-head run takes its leftmost strip and a bottom-head
# run its rightmost, moved 0.9 um toward the axis in the top row and away from it in the bottom
# row, so no two nets share a metal4 x on either side.
proc run_x {g} {
    lassign $g r side j1 j2
    set lo [expr {min($j1, $j2)}]; set hi [expr {max($j1, $j2)}]
    set x [expr {$side eq "T" ? [cellx $lo -1] : [cellx $hi 1]}]
    expr {$x - 0.9 * $r * ($x > 0 ? 1 : -1)}
}
array set band_next {-1 2.45 0 2.45 1 2.45}
set track_pitch 0.9
proc band_y {r} {
    set y [expr {[rowy $r] + $::band_next($r)}]
    set ::band_next($r) [expr {$::band_next($r) + $::track_pitch}]
    if {$::band_next($r) - $::track_pitch > 27.92} {error "row $r has no track left"}
    return $y
}
foreach name [concat [lsort $inner] t8 t14 t20] {
    if {[llength $run($name)] < 2} continue
    # the track goes in the body that needs the least metal4
    set best ""
    foreach r {-1 0 1} {
        set yb [expr {[rowy $r] + 15.0}]
        set len 0
        foreach g $run($name) {set len [expr {$len + abs([head_y [lindex $g 0] [lindex $g 1]] - $yb)}]}
        if {$best eq "" || $len < [lindex $best 1]} {set best [list $r $len]}
    }
    # the outp string's copy takes the next track of the same body
    set ys [list [band_y [lindex $best 0]] [band_y [lindex $best 0]]]
    set xs {}
    foreach g $run($name) {
        set x [run_x $g]
        set yh [head_y [lindex $g 0] [lindex $g 1]]
        foreach sign {1 -1} y $ys {
            draw::via m1 m4 [expr {$sign * $x}] $yh
            draw::wire m4 0.3 [expr {$sign * $x}] $yh [expr {$sign * $x}] $y
            draw::via m3 m4 [expr {$sign * $x}] $y
        }
        lappend xs $x
    }
    set xs [lsort -real $xs]
    foreach sign {1 -1} y $ys {
        draw::wire m3 0.3 [expr {$sign * [lindex $xs 0]}] $y [expr {$sign * [lindex $xs end]}] $y
    }
}
puts "lesta_fb: string links drawn"

# Tie the dummies to the rings
# Both heads of a dummy strip go to the ring beside them in li, so LVS drops it as shorted.
proc tie_dummy {c r} {
    set x [colx $c]
    draw::rect li [expr {$x - 0.6}] [expr {[rowy $r] + 29.805}] [expr {$x + 0.6}] [expr {[rowy $r] + 30.455}]
    draw::rect li [expr {$x - 0.6}] [expr {[rowy $r] - 0.085}] [expr {$x + 0.6}] [expr {[rowy $r] + 0.565}]
}
foreach c {-26 26} {foreach r {-1 0 1} {tie_dummy $c $r}}
foreach {j r} $spare_cells {foreach k {-1 0 1} {tie_dummy [expr {3 * $j + $k}] $r}}
foreach {c r} {-1 -1 0 0 1 1} {tie_dummy $c $r}

# Input resistors in the middle block
# Ri of each side is three strips, one in each row, at columns -1, 0 and +1 with their column
# sum zero; the xn side is the xp side turned by 180 degrees about the array's centre, and
# the three strips on the diagonal are dummies. So Ri, every tap's Rf and both sides share
# one centroid. Each strip's top head is on its summing node and its bottom head on its input.
# Four metal2 lanes a column take the heads out of the array, up to the summing nodes and
# down to the inputs, without crossing another strip's via. Each side has one strip a row, so
# xp and xn get lanes of equal length; extracted, they carry 62.6 and 63.3 fF with their
# switches' wiring, against the 10 fF that the schematic estimated, and the string's inner
# nodes about 10 fF against 2.
#   column row summing input  up-lane down-lane
set ri {
    -1  1  xp  inp  0 1
    -1  0  xn  inn  2 3
     0  1  xn  inn  0 1
     0 -1  xp  inp  2 3
     1  0  xp  inp  0 1
     1 -1  xn  inn  2 3
}
set y_xp 93.0
set y_xn 94.2
set y_inp -2.0
set y_inn -3.2
array set y_sum [list xp $y_xp xn $y_xn inp $y_inp inn $y_inn]
foreach {c r sum in up down} $ri {
    set xu [expr {[colx $c] - 1.05 + 0.7 * $up}]
    set xd [expr {[colx $c] - 1.05 + 0.7 * $down}]
    draw::via m1 m2 $xu [head_top $r]
    draw::via m1 m2 $xd [head_bot $r]
    draw::wire m2 0.38 $xu [head_top $r] $xu $y_sum($sum)
    draw::wire m2 0.38 $xd [head_bot $r] $xd $y_sum($in)
    draw::via m2 m3 $xu $y_sum($sum)
    draw::via m2 m3 $xd $y_sum($in)
    lappend ends($sum) $xu
    lappend ends($in) $xd
}
set x_sum 6.0
draw::wire m3 0.4 -$x_sum $y_xp [tcl::mathfunc::max {*}$ends(xp)] $y_xp
draw::wire m3 0.4 [tcl::mathfunc::min {*}$ends(xn)] $y_xn $x_sum $y_xn
foreach in {inp inn} {
    draw::wire m3 0.4 [expr {[colx -1] - 1.5}] $y_sum($in) [expr {[colx 1] + 1.5}] $y_sum($in)
}
puts "lesta_fb: input resistors wired"

# Place the tap switches
# Mirrored rows on the summing-node side, the widest switch next to the axis, 1 um apart.
# Drains (the fewer, inner strips) face a metal2 bus
# on the summing node, sources a bus on the tap below it.
set y_sw 105.5
set x_in 7.0
set taps {8 {8 16} 14 {7 8} 20 {7 4} 26 {7 2}}
set xr $x_in
foreach {tap size} $taps {
    lassign $size w nf
    set def [draw::dev s${tap}n sky130_fd_pr__nfet_01v8_lvt $xr $y_sw w $w l 0.15 nf $nf topc 1 botc 0 viagb 0 viagl 90 viagr 90]
    lassign [cellname list property $def FIXED_BBOX] fx1 fy1 fx2 fy2
    set width [expr {$fx2 - $fx1}]
    draw::dev s${tap}p sky130_fd_pr__nfet_01v8_lvt [expr {-$xr - $width}] $y_sw w $w l 0.15 nf $nf topc 1 botc 0 viagb 0 viagl 90 viagr 90
    set xr [expr {$xr + $width + 1.0}]
}
set x_sw_out $xr
puts "lesta_fb: switches placed"

# Wire the switches
set y_sbus [expr {$y_sw + 2.0}]
set y_dbus [expr {$y_sw + 6.0}]
set y_gate [expr {$y_sw + 11.0}]
set k 0
foreach {tap size} $taps {
    foreach side {p n} {
        set inst s$tap$side
        set T [draw::mos $inst]
        set sd [dict get $T sd]
        set i 0
        foreach s $sd {
            if {$i % 2} {draw::via m1 m2 [draw::cx $s] $y_dbus} else {draw::via m1 m2 [draw::cx $s] $y_sbus}
            incr i
        }
        draw::wire m2 0.5 [draw::cx [lindex $sd 0]] $y_sbus [draw::cx [lindex $sd end]] $y_sbus
        set g [dict get $T gtop]
        set gy [draw::cy [lindex $g 0]]
        draw::rect m1 [lindex $g 0 0] [lindex $g 0 1] [lindex $g end 2] [lindex $g end 3]
        set xg [expr {([lindex $g 0 0] + [lindex $g end 2]) / 2.0}]
        draw::rect m1 [expr {$xg - 0.2}] $gy [expr {$xg + 0.2}] [expr {$gy + 0.8}]
        draw::via m1 m3 $xg [expr {$gy + 0.6}]

        # At l = 0.15 the generator puts every other finger's contact below the channel. The
        # lower strap's via sits low, over the ring's li, to keep clear of the strips.
        set g [dict get $T gbot]
        set yb [lindex $g 0 1]
        draw::rect m1 [expr {min([lindex $g 0 0], $xg - 0.2)}] [expr {$yb - 0.19}] \
            [expr {max([lindex $g end 2], $xg + 0.2)}] [lindex $g end 3]
        draw::via m1 m3 $xg $yb
        draw::wire m3 0.4 $xg $yb $xg [expr {$gy + 0.6}]
        draw::wire m2 0.4 $xg [expr {$gy + 0.6}] $xg [expr {$y_gate + 1.2 * $k}]
        draw::via m2 m3 $xg [expr {$y_gate + 1.2 * $k}]
        foreach ring [dict get $T ring] {
            draw::rect m1 [lindex $ring 0] [expr {$y_sw - 0.6}] [lindex $ring 2] [lindex $ring 3]
        }
        # the tap climbs in the gap on the switch's outer side, clear of the gate's vias
        lassign [draw::bbox $inst] bx1 by1 bx2 by2
        set xsrc($tap$side) [expr {$side eq "p" ? $bx1 - 0.235 : $bx2 + 0.235}]
        draw::wire m2 0.5 [draw::cx [lindex $sd 0]] $y_sbus $xsrc($tap$side) $y_sbus
        set xgate($tap$side) $xg
    }
    draw::wire m3 0.4 $xgate(${tap}p) [expr {$y_gate + 1.2 * $k}] $xgate(${tap}n) [expr {$y_gate + 1.2 * $k}]
    incr k
}
foreach side {p n} sign {-1 1} {
    draw::wire m2 0.5 [expr {$sign * $x_sum}] $y_dbus [expr {$sign * ($x_sw_out - 0.5)}] $y_dbus
}
draw::wire m2 0.4 -$x_sum $y_xp -$x_sum $y_dbus
draw::wire m2 0.4 $x_sum $y_xn $x_sum $y_dbus
draw::via m2 m3 -$x_sum $y_xp
draw::via m2 m3 $x_sum $y_xn

# Bring each tap up to its switch
# From the tap's run nearest the axis, metal4 rises to a metal3 route of its own, which runs
# to the switch, and metal2 climbs to the source bus.
set y_route 95.4
foreach tap {8 14 20 26} {
    set best ""
    foreach g $run(t$tap) {
        if {$best eq "" || abs([run_x $g]) < abs([run_x $best])} {set best $g}
    }
    set yh [head_y [lindex $best 0] [lindex $best 1]]
    foreach side {p n} sign {1 -1} {
        set xl [expr {$sign * [run_x $best]}]
        draw::via m1 m4 $xl $yh
        draw::wire m4 0.3 $xl $yh $xl $y_route
        draw::via m3 m4 $xl $y_route
        draw::wire m3 0.4 $xl $y_route $xsrc($tap$side) $y_route
        draw::via m2 m3 $xsrc($tap$side) $y_route
        draw::wire m2 0.4 $xsrc($tap$side) $y_route $xsrc($tap$side) $y_sbus
        set y_route [expr {$y_route + 1.2}]
    }
}
puts "lesta_fb: taps routed"

# Tie vss
# The rows' rings carry metal1 on their outer sides, which rise to a rail under the switches;
# the switches' rings drop onto it from their sides.
set y_vss $y_sw
foreach sign {-1 1} {
    draw::rect m1 [expr {$sign * $x_ring - 0.115}] 0 [expr {$sign * $x_ring + 0.115}] [expr {$y_vss - 0.2}]
}
draw::rect m1 -$x_ring [expr {$y_vss - 0.6}] $x_ring [expr {$y_vss - 0.2}]

# Label ports
# The outputs' run drops in metal4 below the array.
set g [lindex $run(outn) 0]
set yh [head_y [lindex $g 0] [lindex $g 1]]
foreach name {outn outp} sign {1 -1} index {6 5} {
    set xo [expr {$sign * [run_x $g]}]
    draw::via m1 m4 $xo $yh
    draw::wire m4 0.3 $xo $yh $xo -4.5
    draw::port $name m4 [expr {$xo - 0.15}] -4.5 [expr {$xo + 0.15}] -4.0 $index
}
set xi [expr {[colx -1] - 1.5}]
draw::port inp m3 $xi [expr {$y_inp - 0.2}] [expr {$xi + 0.4}] [expr {$y_inp + 0.2}] 1
draw::port inn m3 $xi [expr {$y_inn - 0.2}] [expr {$xi + 0.4}] [expr {$y_inn + 0.2}] 2
draw::port xp m2 [expr {-$x_sum - 0.25}] [expr {$y_dbus - 0.25}] [expr {-$x_sum + 0.25}] [expr {$y_dbus + 0.25}] 3
draw::port xn m2 [expr {$x_sum - 0.25}] [expr {$y_dbus - 0.25}] [expr {$x_sum + 0.25}] [expr {$y_dbus + 0.25}] 4
set k 0
foreach tap {8 14 20 26} {
    set y [expr {$y_gate + 1.2 * $k}]
    draw::port tap$tap m3 -0.2 [expr {$y - 0.2}] 0.2 [expr {$y + 0.2}] [expr {7 + $k}]
    incr k
}
draw::port vdd m1 [expr {-$x_ring}] [expr {$y_gate + 6}] [expr {-$x_ring + 1}] [expr {$y_gate + 7}] 11
draw::port vss m1 [expr {-$x_ring - 0.115}] 1.0 [expr {-$x_ring + 0.115}] 2.0 12

# Check and save
select top cell
puts "BBOX [box values]"
draw::drc_report
save lesta_fb
puts "RUNTIME_MS [expr {[::tcl::clock::milliseconds] - $t0}]"
quit -noprompt
