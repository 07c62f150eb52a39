# LESTA common-mode feedback
source [file join [file dirname [info script]] draw.tcl]
set t0 [::tcl::clock::milliseconds]
draw::start lesta_cmfb

# Place a kit device centred on x = cx, with its generator box bottom at y
proc unit {inst type cx y args} {
    draw::dev $inst $type 0 $y {*}$args
    lassign [draw::bbox $inst] x1 y1 x2 y2
    set dx [expr {$cx - ($x1 + $x2) / 2.0}]
    select cell $inst
    if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
    select clear
}

# Join a diode's drain strip to its gate strip
proc diode {sd gate} {
    lassign $sd sx1 sy1 sx2 sy2
    lassign $gate gx1 gy1 gx2 gy2
    if {$gy1 > $sy2} {
        set ya [expr {$sy2 - 0.3}]; set yb $gy2
    } else {
        set ya $gy1; set yb [expr {$sy1 + 0.3}]
    }
    if {$sx2 < $gx1} {
        draw::rect m1 $sx1 $ya [expr {$gx1 + 0.3}] $yb
    } else {
        draw::rect m1 [expr {$gx2 - 0.3}] $ya $sx2 $yb
    }
}

# Stretch a strip in metal1 to the level y
proc extend {sd y} {
    lassign $sd x1 y1 x2 y2
    draw::rect m1 $x1 [expr {min($y, $y1)}] $x2 [expr {max($y, $y2)}]
}

set xl -56.0
set xr 56.0
set xmain 36.5
set nmos sky130_fd_pr__nfet_01v8
set res sky130_fd_pr__res_high_po_1p41

# rails
# They span both wings; the vcmfb diodes' vss straps stay on the main section's edge at +-36.5.
set vss_top 0.0
set vdd_bot 33.4
set vdd_top 34.7
draw::rect m1 $xl -1.3 $xr $vss_top
draw::rect m1 $xl $vdd_bot $xr $vdd_top

# tails and degeneration
# Mirrored about x = 0: xmt5a and xmt5b on the s1 side, xmt6b and xmt6a on the s2 side, and
# xrdeg on the axis as two 15.65 um segments joined at the bottom.
set tailargs {w 15.5 l 4 nf 1 topc 1 botc 0 viagb 100}
foreach {inst cx} {XMT5A -12.15 XMT5B -5.85 XMT6B 5.85 XMT6A 12.15} {
    unit $inst $nmos $cx 0 {*}$tailargs
    set T($inst) [draw::mos $inst]
}
unit XRDEG $res 0 0 l 15.65 nx 2 viagb 100

# sense pair
# Mirrored about x = 0 above its own tails; sources on the outer strips of each nf = 2 device.
set ypair 18.3
unit XM11 sky130_fd_pr__nfet_01v8_lvt -6.5 $ypair w 5 l 1 nf 2 topc 1 botc 0 guard 0
unit XM12 sky130_fd_pr__nfet_01v8_lvt 6.5 $ypair w 5 l 1 nf 2 topc 1 botc 0 guard 0
foreach i {XM11 XM12} {set T($i) [draw::mos $i]}

# PMOS row
# xm13 and xm14 sit at -3.2 and +3.2, the three copies at -6.4, 0 and +6.4. The row ends are
# dummies with gate, source and drain on vdd, so the outer copies see the same neighbours.
set ypmos 27.2
set pitch 3.2
set prow {XDUML XM15A XM13 XM15B XM14 XM15C XDUMR}
set k -3
foreach i $prow {
    unit $i sky130_fd_pr__pfet_01v8_lvt [expr {$k * $pitch}] $ypmos w 5 l 2 nf 1 guard 0 topc 0 botc 1
    set T($i) [draw::mos $i]
    incr k
}

# vcmfb diodes, three a side
set yx 26.9
foreach {inst cx} {XM16A -19.58 XM16B -25.88 XM16C -32.18 XM16D 19.58 XM16E 25.88 XM16F 32.18} {
    unit $inst $nmos $cx $yx w 4.5 l 4 nf 1 topc 1 botc 0 viagb 100
    set T($inst) [draw::mos $inst]
}

# sense resistors
# xrs1 and xrs2 are the same nine-segment array, mirrored about x = 0; LVS merges the
# 18.9 um segments in series back into 170.1 um.
unit XRS1 $res -25.7 0 l 18.9 nx 9 viagb 100
unit XRS2 $res 25.7 0 l 18.9 nx 9 viagb 100

# bypass capacitors
# They sit over the resistors: their plates and the via stacks beside them are the block's
# only metal3 and metal4. xcs2 is flipped so both bottom-plate contacts face the axis.
set capw 8.78
set caph 7.32
set ycap 16.6
set xcap1 [expr {-16.6 - 0.5 - $capw}]
draw::dev XCS1 sky130_fd_pr__cap_mim_m3_1 $xcap1 $ycap w 6.92 l 6.92
draw::dev XCS2 sky130_fd_pr__cap_mim_m3_1 0 $ycap w 6.92 l 6.92
select cell XCS2
sideways
lassign [box values] x1
move e [expr {-$xcap1 - $capw - $x1}]
select clear

# isolation resistor in the left wing
# Twelve 25 um segments of the 0.35 um generator, which LVS merges back into 300 um.
unit XRISO sky130_fd_pr__res_high_po_0p35 -46.25 0 l 25 nx 12 viagb 100

# slow pair, tail and mirror in the right wing
# Matching is set here. xms2 over xmps2 and xms1 over xmps1 form two columns, 9.2 um apart,
# mirror images about x = 46.25. Every device has its drain on the left strip, so both halves
# of each pair carry their current the same way.
set xslow 46.25
set xa [expr {$xslow - 4.6}]
set xb [expr {$xslow + 4.6}]
set ypair_slow 3.5
set ymirror 22.0
unit XMTS $nmos $xslow 0 w 0.65 l 8 nf 1 topc 1 botc 0 viagb 100
foreach {inst cx} [list XMS2 $xa XMS1 $xb] {
    unit $inst sky130_fd_pr__nfet_01v8_lvt $cx $ypair_slow w 8 l 4 nf 1 topc 1 botc 0
}
foreach {inst cx} [list XMPS2 $xa XMPS1 $xb] {
    unit $inst sky130_fd_pr__pfet_01v8_lvt $cx $ymirror w 8 l 8 nf 1 guard 0 topc 0 botc 1
}
foreach i {XMTS XMS1 XMS2 XMPS1 XMPS2} {set T($i) [draw::mos $i]}

# integrating capacitor over the middle
# vslow takes the top plate and vcmfb the bottom plate, which shields vslow from the wiring
# below. Flipped so that vslow leaves on the right over the bottom plate's contact strip, now
# on the left; capm keeps 1.34 um to the bypass capacitors' metal3 on both sides.
draw::dev XCINT sky130_fd_pr__cap_mim_m3_1 0 1.4 w 27.4 l 27.4
select cell XCINT
sideways
lassign [box values] x1
move e [expr {-15.0 - $x1}]
select clear
puts "lesta_cmfb: devices placed"

# tail sources and vbc bar
set ygate [lindex [dict get $T(XMT5A) gtop] 0 1]
set yvbc [expr {$ygate + 0.25}]
set xgap 15.87
foreach {inst src drn} {XMT5A 0 1 XMT5B 0 1 XMT6B 1 0 XMT6A 1 0} {
    extend [lindex [dict get $T($inst) sd] $src] 0
    set dx($inst) [draw::cx [lindex [dict get $T($inst) sd] $drn]]
}
draw::rect m1 [expr {-$xgap - 0.2}] $ygate [lindex [dict get $T(XMT6A) gtop] 0 2] [expr {$ygate + 0.5}]

# s1 and s2 buses
set ys 17.5
set rd [draw::pieces XRDEG m1]
lassign $rd - rdlb rdlt rdrb rdrt
draw::rect m1 [lindex $rdlb 0] [lindex $rdlb 1] [lindex $rdrb 2] [lindex $rdlb 3]
foreach {tails pair top} [list {XMT5A XMT5B} XM11 $rdlt {XMT6B XMT6A} XM12 $rdrt] {
    set xs {}
    foreach i $tails {
        draw::via m1 m2 $dx($i) 15.6
        draw::wire m2 0.3 $dx($i) 15.6 $dx($i) $ys
        lappend xs $dx($i)
    }
    foreach k {0 2} {
        set s [lindex [dict get $T($pair) sd] $k]
        extend $s $ys
        draw::via m1 m2 [draw::cx $s] $ys
        lappend xs [draw::cx $s]
    }
    set xt [draw::cx $top]
    set yt [draw::cy $top]
    draw::via m1 m2 $xt $yt
    draw::wire m2 0.3 $xt $yt $xt $ys
    lappend xs $xt
    set xs [lsort -real $xs]
    draw::wire m2 0.38 [lindex $xs 0] $ys [lindex $xs end] $ys
}

# c1 and c2
# Each pair drain hops over its gate bar in metal2, then runs up to its PMOS diode in metal1.
set yhop 24.5
foreach {pair diode} {XM11 XM13 XM12 XM14} {
    set g [dict get $T($pair) gtop]
    draw::rect m1 [lindex $g 0 0] [lindex $g 0 1] [lindex $g 1 2] [lindex $g 0 3]
    set xd [draw::cx [lindex [dict get $T($pair) sd] 1]]
    draw::via m1 m2 $xd 22.9
    draw::wire m2 0.3 $xd 22.9 $xd $yhop
    draw::via m1 m2 $xd $yhop
    set gd [lindex [dict get $T($diode) gbot] 0]
    draw::wire m1 0.4 $xd $yhop [draw::cx $gd] $yhop [draw::cx $gd] [draw::cy $gd]
}

# PMOS sources, diodes and c2 bar
set ytap $vdd_bot
set yb 26.3
set xw [expr {3 * $pitch + 1.47}]
draw::rect nwell -$xw $ypmos $xw [expr {$ytap + 0.7}]
draw::tap n [expr {-$xw + 0.27}] $ytap [expr {$xw - 0.27}] [expr {$ytap + 0.5}]
set yvc 32.15
set vcx {}
foreach {inst role drn} {XDUML dummy 0 XM15A copy 0 XM13 diode 0 XM15B copy 0 XM14 diode 1 XM15C copy 1 XDUMR dummy 1} {
    set sd $T($inst)
    set d [lindex [dict get $sd sd] $drn]
    set s [lindex [dict get $sd sd] [expr {1 - $drn}]]
    set g [lindex [dict get $sd gbot] 0]
    extend $s $ytap
    switch $role {
        dummy {extend $d $ytap; diode $d $g}
        diode {diode $d $g}
        copy {
            draw::via m1 m2 [draw::cx $d] $yvc
            lappend vcx [draw::cx $d]
            draw::wire m1 0.4 [draw::cx $g] [draw::cy $g] [draw::cx $g] $yb
            draw::via m1 m2 [draw::cx $g] $yb
        }
    }
}
set g14 [lindex [dict get $T(XM14) gbot] 0]
draw::via m1 m2 [draw::cx $g14] $yb
draw::wire m2 0.38 [draw::cx [lindex [dict get $T(XM15A) gbot] 0]] $yb [draw::cx [lindex [dict get $T(XM15C) gbot] 0]] $yb

# vcmfb diodes and their vss bars
# Each bar reaches the bottom rail through a metal1 strap on the block edge; without it these
# sources would meet vss only through the substrate, which LVS refuses.
foreach {group drn xo} [list {XM16A XM16B XM16C} 0 -$xmain {XM16D XM16E XM16F} 1 $xmain] {
    set diodes [lsearch -all -inline -not -exact $group XM16F]
    foreach i $group {
        set d [lindex [dict get $T($i) sd] $drn]
        set g [lindex [dict get $T($i) gtop] 0]
        if {$i in $diodes} {diode $d $g}
        extend [lindex [dict get $T($i) sd] [expr {1 - $drn}]] $yx
    }
    set ga [lindex [dict get $T([lindex $diodes 0]) gtop] 0]
    set gc [lindex [dict get $T([lindex $diodes end]) gtop] 0]
    draw::rect m1 [expr {min([lindex $ga 0], [lindex $gc 0])}] [lindex $ga 1] [expr {max([lindex $ga 2], [lindex $gc 2])}] [lindex $ga 3]
    draw::via m1 m2 [draw::cx $ga] $yvc
    lappend vcx [draw::cx $ga]
    set ring [lindex [dict get $T([lindex $group 0]) ring] 0]
    set xi [expr {$xo < 0 ? [lindex $ring 2] : [lindex $ring 0]}]
    set xs [expr {$xo < 0 ? $xo + 1.0 : $xo - 1.0}]
    draw::rect m1 [expr {min($xo, $xi)}] [expr {$yx - 0.5}] [expr {max($xo, $xi)}] [lindex $ring 3]
    draw::rect m1 [expr {min($xo, $xs)}] -1.3 [expr {max($xo, $xs)}] [lindex $ring 3]
}

# xm16f drain onto the vcmfb bar
# Its gate leaves the bar and goes to vslow, so the drain climbs to the bar in metal2.
set d16f [lindex [dict get $T(XM16F) sd] 1]
draw::via m1 m2 [draw::cx $d16f] [draw::cy $d16f]
draw::wire m2 0.3 [draw::cx $d16f] [draw::cy $d16f] [draw::cx $d16f] $yvc
lappend vcx [draw::cx $d16f]
set vcx [lsort -real $vcx]
draw::wire m2 0.38 [lindex $vcx 0] $yvc [lindex $vcx end] $yvc

# sense resistor segments in series
# From the outer bottom pad (sensp, sensn) to the inner top pad (sense).
set ysense 25.2
foreach {inst sign} {XRS1 1 XRS2 -1} {
    set p [lrange [draw::pieces $inst m1] 1 end]
    set seg {}
    for {set j 0} {$j < 9} {incr j} {
        set k [expr {$sign > 0 ? $j : 8 - $j}]
        lappend seg [list [lindex $p [expr {2*$k}]] [lindex $p [expr {2*$k+1}]]]
    }
    for {set j 0} {$j < 8} {incr j} {
        set end [expr {$j % 2 == 0 ? 1 : 0}]
        set a [lindex $seg $j $end]; set b [lindex $seg [expr {$j+1}] $end]
        draw::rect m1 [expr {min([lindex $a 0], [lindex $b 0])}] [lindex $a 1] [expr {max([lindex $a 2], [lindex $b 2])}] [lindex $a 3]
    }
    set outpad($inst) [lindex $seg 0 0]
    set inpad($inst) [lindex $seg 8 1]
}

# sense bar
# The via2 onto each bottom plate sits between the capm edge and the plate's metal4 strip.
set ycapc [expr {$ycap + $caph / 2.0}]
foreach inst {XRS1 XRS2} {
    set x [draw::cx $inpad($inst)]
    draw::via m1 m2 $x [draw::cy $inpad($inst)]
    draw::via m2 m3 $x $ycapc
    draw::wire m2 0.3 $x $ycapc $x $ysense
    lappend xsense $x
}
set g [lindex [dict get $T(XM11) gtop] 0]
set xg [expr {[lindex $g 0] + 0.2}]
draw::rect m1 [lindex $g 0] [lindex $g 1] [expr {[lindex $g 0] + 0.4}] $ysense
draw::via m1 m2 $xg $ysense
draw::wire m2 0.4 [lindex $xsense 0] $ysense [lindex $xsense 1] $ysense

# sensp and sensn pads
# Each top plate leaves through a metal4 tab on the outer side. Its metal3 landing sits 1.55 um
# from the capm edge, because capm.11 wants 1.34 um to metal3 of another net.
foreach {inst name idx sign} {XRS1 sensp 1 1 XRS2 sensn 2 -1} {
    set x [draw::cx $outpad($inst)]
    draw::via m1 m2 $x [draw::cy $outpad($inst)]
    set xt [expr {-$sign * (-$xcap1 + 1.6)}]
    set xp [expr {-$sign * (-$xcap1 - 0.395 - 0.5)}]
    draw::rect m4 [expr {min($xt, $xp) - 0.5}] [expr {$ycapc - 0.5}] [expr {max($xt, $xp)}] [expr {$ycapc + 0.5}]
    draw::via m2 m4 $xt $ycapc
    draw::wire m2 0.3 $xt $ycapc $x $ycapc $x -1.15
    draw::port $name m2 [expr {$x - 0.5}] -1.3 [expr {$x + 0.5}] -0.3 $idx
}

# vocm and vbc pads
set g [lindex [dict get $T(XM12) gtop] 1]
set yo [expr {[lindex $g 1] + 0.15}]
draw::rect m1 [expr {[lindex $g 2] - 0.3}] [lindex $g 1] $xgap [expr {$yo + 0.15}]
draw::via m1 m2 $xgap $yo
draw::wire m2 0.4 $xgap $yo $xgap -1.1
draw::port vocm m2 [expr {$xgap - 0.5}] -1.3 [expr {$xgap + 0.5}] -0.3 3
draw::via m1 m2 -$xgap $yvbc
draw::wire m2 0.4 -$xgap $yvbc -$xgap -1.1
draw::port vbc m2 [expr {-$xgap - 0.5}] -1.3 [expr {-$xgap + 0.5}] -0.3 5

# vcmfb pad
draw::wire m2 0.4 0 $yvc 0 [expr {$vdd_top - 0.2}]
draw::port vcmfb m2 -0.5 [expr {$vdd_top - 1.0}] 0.5 $vdd_top 4

# Wiring in the right wing
# The core's d1n wire crosses this wing in metal2 at x = 46, so the wing's own metal2 keeps
# off x = 45.4 to 46.6.

# isolation resistor in series
# From the rightmost top pad (sense) to the leftmost top pad (senseslow).
set p [lrange [draw::pieces XRISO m1] 1 end]
for {set j 0} {$j < 11} {incr j} {
    set end [expr {$j % 2 == 0 ? 0 : 1}]
    set a [lindex $p [expr {2*$j + $end}]]; set b [lindex $p [expr {2*$j + 2 + $end}]]
    draw::rect m1 [lindex $a 0] [lindex $a 1] [lindex $b 2] [lindex $a 3]
}
set riso_sense [lindex $p 23]
set riso_slow [lindex $p 1]

# sense out to the isolation resistor
set x [draw::cx $riso_sense]
set y [draw::cy $riso_sense]
draw::via m1 m2 $x $y
draw::wire m2 0.4 [lindex $xsense 0] $ysense $x $ysense $x $y

# senseslow over the vdd rail to xms1
set ytop 34.0
set g [lindex [dict get $T(XMS1) gtop] 0]
draw::via m1 m3 [draw::cx $riso_slow] [draw::cy $riso_slow]
draw::wire m3 0.3 [draw::cx $riso_slow] [draw::cy $riso_slow] [draw::cx $riso_slow] $ytop \
    [draw::cx $g] $ytop [draw::cx $g] [draw::cy $g]
draw::via m1 m3 [draw::cx $g] [draw::cy $g]

# vbc and vocm under the capacitor
set yvbc3 -1.05
set yvocm3 0.0
set g [lindex [dict get $T(XMTS) gtop] 0]
set xt [expr {$xslow - 2.25}]
draw::via m2 m3 -$xgap $yvbc3
draw::wire m3 0.3 -$xgap $yvbc3 $xt $yvbc3 $xt [draw::cy $g]
draw::via m1 m3 $xt [draw::cy $g]
set g [lindex [dict get $T(XMS2) gtop] 0]
draw::via m2 m3 $xgap $yvocm3
draw::wire m3 0.3 $xgap $yvocm3 [draw::cx $g] $yvocm3 [draw::cx $g] [draw::cy $g]
draw::via m1 m3 [draw::cx $g] [draw::cy $g]

# slow tail and s3 bus
set ys3 [expr {$ypair_slow - 0.85}]
extend [lindex [dict get $T(XMTS) sd] 0] 0
set d [lindex [dict get $T(XMTS) sd] 1]
set xj [expr {[lindex $d 2] + 0.5}]
draw::rect m1 [lindex $d 0] [lindex $d 1] $xj [lindex $d 3]
draw::rect m1 [expr {$xj - 0.4}] [lindex $d 1] $xj [expr {$ys3 + 0.2}]
foreach i {XMS2 XMS1} {extend [lindex [dict get $T($i) sd] 1] [expr {$ys3 - 0.2}]}
draw::rect m1 [lindex [dict get $T(XMS2) sd] 1 0] [expr {$ys3 - 0.2}] [lindex [dict get $T(XMS1) sd] 1 2] [expr {$ys3 + 0.2}]

# mirror well, sources and sa gate bar
set xw1 [lindex [draw::bbox XMPS2] 0]
set xw2 [lindex [draw::bbox XMPS1] 2]
draw::rect nwell $xw1 $ymirror $xw2 [expr {$ytap + 0.7}]
draw::tap n [expr {$xw1 + 0.27}] $ytap [expr {$xw2 - 0.27}] [expr {$ytap + 0.5}]
foreach i {XMPS2 XMPS1} {extend [lindex [dict get $T($i) sd] 1] $ytap}
set g2 [lindex [dict get $T(XMPS2) gbot] 0]
set g1 [lindex [dict get $T(XMPS1) gbot] 0]
draw::rect m1 [lindex $g2 0] [lindex $g2 1] [lindex $g1 2] [lindex $g2 3]
diode [lindex [dict get $T(XMPS1) sd] 0] $g1

# sa from xms1 over its gate to the bar
set d [lindex [dict get $T(XMS1) sd] 0]
set yd [expr {[lindex $d 3] - 0.4}]
draw::via m1 m2 [draw::cx $d] $yd
draw::wire m2 0.3 [draw::cx $d] $yd [draw::cx $d] [draw::cy $g1]
draw::via m1 m2 [draw::cx $d] [draw::cy $g1]

# vslow from xms2 to xmps2, xm16f's gate and the capacitor
set d [lindex [dict get $T(XMS2) sd] 0]
set pd [lindex [dict get $T(XMPS2) sd] 0]
set yh 25.0
draw::via m1 m2 [draw::cx $d] $yd
draw::wire m2 0.3 [draw::cx $d] $yd [draw::cx $d] $yh [draw::cx $pd] $yh
draw::via m1 m2 [draw::cx $pd] $yh
set gf [lindex [dict get $T(XM16F) gtop] 0]
extend $pd [lindex $gf 3]
draw::rect m1 [lindex $gf 0] [lindex $gf 1] [lindex $pd 2] [lindex $gf 3]
set yslow 28.5
lassign [draw::bbox XCINT] cx1 cy1 cx2 cy2
draw::via m1 m4 [draw::cx $pd] $yslow
draw::wire m4 0.6 [expr {$cx2 - 1.0}] $yslow [draw::cx $pd] $yslow

# capacitor bottom plate onto the vcmfb bar
draw::wire m3 1.0 0 [expr {$cy2 - 0.5}] 0 $yvc
draw::via m2 m3 0 $yvc

# supply labels
draw::port vdd m1 $xl $vdd_bot $xr $vdd_top 6
draw::port vss m1 $xl -1.3 $xr $vss_top 7

# check and write
puts "lesta_cmfb: wired"
draw::drc_report
select top cell
puts "lesta_cmfb: bbox [box values], [expr {[::tcl::clock::milliseconds] - $t0}] ms"
save lesta_cmfb
quit -noprompt
