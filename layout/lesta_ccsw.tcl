# LESTA switched Miller legs
source [file join [file dirname [info script]] draw.tcl]
draw::start lesta_ccsw
set t0 [::tcl::clock::milliseconds]

proc cx {r} {draw::cx $r}
proc cy {r} {draw::cy $r}

# Move a placed instance by dx dy
proc shift {inst dx dy} {
    select cell $inst
    if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
    if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [expr {-$dy}]}
    select clear
}

# Flip an instance left to right in place
proc flip {inst} {
    select cell $inst
    sideways
    select clear
}

# The outp half is drawn left of x = 0 and the outn half is its mirror image. Wiring is painted
# through mirror_rect and mirror_via, and each outn device is the flipped copy of its outp twin,
# so both halves get the same metal by construction.
proc mirror_wire {layer w args} {
    draw::wire $layer $w {*}$args
    set m {}
    foreach {x y} $args {lappend m [expr {-$x}] $y}
    draw::wire $layer $w {*}$m
}

# A via1 pair on a strip of an outp device and on its outn twin
proc via_on {strip y} {mirror_via m1 m2 [cx $strip] $y}

# Terminals of an unrotated device: draw::mos for a MOS, the metal1 pieces of anything else
proc terms {inst} {
    if {[string match *fet* [instance list celldef $inst]]} {return [draw::mos $inst]}
    return [dict create m1 [draw::pieces $inst m1]]
}

# Place a device pair: the outp one with its generator box's lower-left corner at x y, the outn
# one on the mirrored box and flipped, so that it is the outp one's mirror image
proc mirror_dev {left right type x y args} {
    set def [draw::dev $left $type $x $y {*}$args]
    set ::M($left) [terms $left]
    lassign [cellname list property $def FIXED_BBOX] x1 y1 x2 y2
    draw::dev $right $type [expr {-$x - ($x2 - $x1)}] $y {*}$args
    lassign [draw::bbox $left] a1 b1 a2 b2
    lassign [draw::bbox $right] c1 d1 c2 d2
    if {abs($c1 + $a2) > 0.001 || abs($c2 + $a1) > 0.001} {puts "Error: $right is not the mirror of $left"}
    flip $right
}

# Place a MIM with its metal3 plate's lower-left corner at x y
proc place_mim {inst x y args} {
    draw::dev $inst sky130_fd_pr__cap_mim_m3_1 0 0 {*}$args
    lassign [lindex [draw::pieces $inst m3] 0] x1 y1
    shift $inst [expr {$x - $x1}] [expr {$y - $y1}]
}

# Set the floorplan (left half)
# The MIMs fill a 47.5 um row; the legs' devices sit in one row under xcap, their rings on the vss
# rail, and the hold level and the complements on the axis. Generator boxes: 3.98 um for the
# 2p85 resistor, 2.1 for a series switch, 1.58 for a dummy and 6.43 for a hold switch.
set nlvt sky130_fd_pr__nfet_01v8_lvt
set gap_mim 1.3          ;# between the metal3 plates of two MIMs
set x_axis_mim 3.25      ;# inner MIM plate edge from the axis
set w_ca 27.16           ;# xcap's plate, 25.3 um MIM with its contact strip
set w_cb 24.63           ;# xcbp's plates, two 22.77 um MIMs
set h_cb 47.54
set h_cbu 23.17          ;# one unit of xcbp
set h_ca 25.7
set x_ca [expr {-$x_axis_mim - $w_ca}]
set x_cb [expr {$x_ca - $gap_mim - $w_cb}]
set y_ca [expr {$h_cb - $h_ca}]

# Place Miller capacitors
# xcbp is 2.1 pF, over the generator's 30 um limit: two 22.77 um units in one array (ny 2), whose
# plates the generator joins, as the schematic lists them.
# Both outp plates face each other on their plain sides, so their top plates join across the gap;
# the contact strips of the bottom plates face the axis (xcap) and the block's edge (xcbp).
place_mim xcap $x_ca $y_ca w 25.3 l 25.3
place_mim xcan [expr {-$x_ca - $w_ca}] $y_ca w 25.3 l 25.3
flip xcan
place_mim xcbp $x_cb 0 w 22.77 l 22.77 ny 2
flip xcbp
place_mim xcbn [expr {-$x_cb - $w_cb}] 0 w 22.77 l 22.77 ny 2

# Place the legs
# Matching is set here: the legs (MIM and nulling resistor), their series switches, their
# charge-cancelling dummies and their hold switches are mirrored about the axis x = 0, the axis
# of stage 2, each outn device the flipped image of its outp twin. Left to right: xrbp by its
# MIM, xsbp, the two dummies, xsap, xrap, then the hold switches, so that d1p meets one drain
# strip of each switch and both strips of each dummy within 6 um. A resistor and a MOS of
# another height keep their own rings, 0.8 um apart (shared rings of unequal length overlap
# partly, which Magic refuses between subcells).
set sep 0.8
set xr_b -31.4
set xs_b [expr {$xr_b + 3.98 + $sep}]
set xq_b [expr {$xs_b + 2.1}]
set xq_a [expr {$xq_b + 1.58}]
set xs_a [expr {$xq_a + 1.58}]
set xr_a [expr {$xs_a + 2.1 + $sep}]
set xh [expr {$xr_a + 3.98 + $sep}]
set yh_b 3.5
mirror_dev xrbp xrbn sky130_fd_pr__res_high_po_2p85 $xr_b 0 l 13.2 viagb 100
# The four share their rings; the outer two carry the ring contacts at the bottom, which would
# come 0.17 um apart at a shared corner (mcon.2) if all four did.
mirror_dev xsbp xsbn $nlvt $xs_b 0 w 10 l 0.15 nf 2 viagb 100
mirror_dev xqbp xqbn $nlvt $xq_b 0 w 10 l 0.15 nf 1
mirror_dev xqap xqan $nlvt $xq_a 0 w 10 l 0.15 nf 1
mirror_dev xsap xsan $nlvt $xs_a 0 w 10 l 0.15 nf 2 viagb 100
mirror_dev xrap xran sky130_fd_pr__res_high_po_2p85 $xr_a 0 l 13.2 viagb 100
mirror_dev xhap xhan $nlvt $xh 0 w 0.42 l 5 nf 1 viagb 100
mirror_dev xhbp xhbn $nlvt $xh $yh_b w 0.42 l 5 nf 1 viagb 100

# Place the hold level and the complements on the axis
# xrh is 120 um of the 0.69 um resistor in four 30 um segments side by side (nx 4), joined in
# series in metal1 so that both ends (vdd and h) come out at the bottom, over xmh, as the
# schematic lists them. A single strip would take a 126 um column or end 60 um from the axis.
set x_inv [expr {$xh + 6.43 + $sep}]
set y_pinv 4.4
draw::dev xmh $nlvt -2.35 0 w 7.5 l 0.6 nf 4 topc 1 botc 0 viagb 100
set M(xmh) [draw::mos xmh]
draw::dev xrh sky130_fd_pr__res_high_po_0p69 -2.665 [expr {8.76 + $sep}] l 30 nx 4 viagl 100 viagr 100
set M(xrh) [terms xrh]
mirror_dev xnia xnib sky130_fd_pr__nfet_01v8 $x_inv 0 w 1.5 l 0.15 nf 1 botc 0 viagb 100
mirror_dev xpia xpib sky130_fd_pr__pfet_01v8 $x_inv $y_pinv w 3 l 0.15 nf 1 topc 0 viagt 100
puts "lesta_ccsw: [llength [cellname list childinst lesta_ccsw]] devices placed"

# Set the wiring levels
set rail 1.2
set y_d1 1.4          ;# d1p strap over the switch drains and the dummies (metal2)
set y_ka 2.4          ;# kap from xsap's sources to xrap (metal2)
set y_kb 6.5          ;# kbp from xsbp's sources to xrbp and xhbp (metal2)
set y_vdd 10.6        ;# metal3 buses across the axis
set y_h 11.8
set y_cca 12.6
set y_ccb 13.4
set y_oa 14.2
set y_ob 15.0
set x_edge [expr {-$x_cb}]
set y_vss [expr {-$rail + 0.115}]     ;# vss rail under the rings, vdd rail below it
set y_vdd0 [expr {$y_vss - 0.3 - $rail}]
set y_port [expr {$y_vdd0 + 0.8}]

# Draw the supply rails across the block, as stage 2's
draw::rect m1 [expr {-$x_edge}] $y_vss $x_edge 0.115
draw::rect m1 [expr {-$x_edge}] $y_vdd0 $x_edge [expr {$y_vdd0 + $rail}]

# Join each series switch's fingers
# At l = 0.15 the generator puts the two gate contacts on opposite ends; a poly bar over the
# drain's end joins the first finger to the second's top contact, 0.085 um clear of diffusion.
foreach i {xsbp xsap} {
    lassign [lindex [dict get $M($i) gtop] 0] gx1
    lassign [lindex [dict get $M($i) sd] 1] dx1 dy1 dx2 dy2
    mirror_rect poly [expr {$dx1 - 0.2}] [expr {$dy2 + 0.085}] [expr {$gx1 + 0.1}] [expr {$dy2 + 0.235}]
}

# Grow the gate contacts left unused (metal1 area)
foreach i {xsbp xqbp xqap xsap} {
    lassign [lindex [dict get $M($i) gbot] 0] x1 y1 x2 y2
    mirror_rect m1 $x1 0.265 $x2 $y2
}

# Wire d1p: the switches' single drain strips and both strips of each dummy
# Extracted, d1p and d1n carry 13 fF each, 3.7 of it to ground and the rest to the legs' k
# nets; the schematic estimated none there.
via_on [lindex [dict get $M(xsbp) sd] 1] $y_d1
via_on [lindex [dict get $M(xsap) sd] 1] $y_d1
foreach i {xqbp xqap} {
    lassign [dict get $M($i) sd] a b
    mirror_rect m1 [lindex $a 0] [expr {$y_d1 - 0.19}] [lindex $b 2] [expr {$y_d1 + 0.19}]
    mirror_via m1 m2 [expr {([lindex $a 0] + [lindex $b 2]) / 2.0}] $y_d1
}
set xd0 [expr {[cx [lindex [dict get $M(xsbp) sd] 1]] - 0.19}]
set xd1 [expr {[cx [lindex [dict get $M(xsap) sd] 1]] + 0.19}]
mirror_rect m2 $xd0 [expr {$y_d1 - 0.19}] $xd1 [expr {$y_d1 + 0.19}]
set x_d1 $xq_a
mirror_rect m2 [expr {$x_d1 - 0.4}] $y_vdd0 [expr {$x_d1 + 0.4}] [expr {$y_d1 + 0.19}]

# Wire kap: xsap's sources, xrap's bottom pad and xhap's k strip
lassign [dict get $M(xsap) sd] s0 - s2
lassign [lindex [dict get $M(xrap) m1] 1] px1 py1 px2 py2
set xra [expr {($px1 + $px2) / 2.0}]
via_on $s0 $y_ka
via_on $s2 $y_ka
mirror_via m1 m2 $xra $y_ka
mirror_wire m2 0.38 [cx $s0] $y_ka $xra $y_ka
lassign [lindex [dict get $M(xhap) sd] 0] kx1 ky1 kx2 ky2
mirror_rect m1 [expr {$px2 - 0.05}] $ky1 $kx2 $ky2

# Wire kbp: xsbp's sources, xrbp's bottom pad and xhbp's k strip
lassign [dict get $M(xsbp) sd] s0 - s2
lassign [lindex [dict get $M(xrbp) m1] 1] px1 py1 px2 py2
set xrb [expr {($px1 + $px2) / 2.0}]
set ykb_pad [expr {$py1 + 1.0}]
set kb [lindex [dict get $M(xhbp) sd] 0]
via_on $s0 $y_kb
via_on $s2 $y_kb
mirror_via m1 m2 $xrb $ykb_pad
via_on $kb [cy $kb]
mirror_wire m2 0.38 $xrb $ykb_pad $xrb $y_kb [cx $kb] $y_kb [cx $kb] [cy $kb]

# Wire the hold switches' h strips up to the h bus, and tie xhbp's ring down to the rail
set ha [lindex [dict get $M(xhap) sd] 1]
set hb [lindex [dict get $M(xhbp) sd] 1]
set x_h [cx $ha]
via_on $ha [cy $ha]
via_on $hb [cy $hb]
mirror_wire m2 0.3 $x_h [cy $ha] $x_h $y_h
mirror_via m2 m3 $x_h $y_h
lassign [lindex [dict get $M(xhbp) ring] 0] rx1 ry1 rx2 ry2
mirror_rect m1 [expr {$rx2 - 0.125}] 0 [expr {$rx2 + 0.105}] $ry2

# Wire the hold switches' gates up to open_a and open_b
set x_ga [expr {[lindex [dict get $M(xhap) gtop] 0 0] + 0.95}]
set x_gb [expr {[lindex [dict get $M(xhbp) gtop] 0 0] + 2.45}]
set ga [cy [lindex [dict get $M(xhap) gtop] 0]]
set gb [cy [lindex [dict get $M(xhbp) gtop] 0]]
mirror_via m1 m2 $x_ga $ga
mirror_wire m2 0.3 $x_ga $ga $x_ga $y_oa
mirror_via m2 m3 $x_ga $y_oa
mirror_via m1 m2 $x_gb $gb
mirror_wire m2 0.3 $x_gb $gb $x_gb $y_ob
mirror_via m2 m3 $x_gb $y_ob

# Wire the cluster's gates up to their buses
foreach {i y} [list xsbp $y_ccb xqbp $y_ob xqap $y_oa xsap $y_cca] {
    lassign [lindex [dict get $M($i) gtop] 0] x1 y1 x2 y2
    mirror_rect m1 $x1 $y1 $x2 [expr {$y + 0.19}]
    mirror_via m1 m3 [expr {($x1 + $x2) / 2.0}] $y
    set xg($i) [expr {($x1 + $x2) / 2.0}]
}

# Draw the gate buses in metal3 across the axis
foreach {i y} [list xsbp $y_ccb xqbp $y_ob xqap $y_oa xsap $y_cca] {
    mirror_rect m3 [expr {$xg($i) - 0.25}] [expr {$y - 0.2}] 0 [expr {$y + 0.2}]
}

# Tie the MIM bottom plates to the resistors' top pads
# xrbp's pad reaches xcbp's plate in metal3 4.9 um below xcap's MIM (capm.11 wants 1.34);
# xrap's pad rises straight into xcap's plate above it.
lassign [lindex [dict get $M(xrbp) m1] 2] px1 py1 px2 py2
set yt [expr {($py1 + $py2) / 2.0}]
mirror_via m1 m3 $xrb $yt
mirror_rect m3 [expr {$x_cb + $w_cb - 0.2}] [expr {$yt - 0.3}] [expr {$xrb + 0.25}] [expr {$yt + 0.3}]
mirror_via m1 m3 $xra $yt
mirror_rect m3 [expr {$xra - 0.3}] [expr {$yt - 0.25}] [expr {$xra + 0.3}] [expr {$y_ca + 0.2}]

# Join the top plates (outp) across the gap between the two MIMs
# They overlap both plates' metal4 over the upper unit of xcbp.
set y4a [expr {$h_cb - $h_cbu + 0.395 + 0.2}]
set y4b [expr {$h_cb - 0.395 - 0.2}]
mirror_rect m4 [expr {$x_cb + $w_cb - 0.6}] $y4a [expr {$x_ca + 0.6}] $y4b

# Take outp out through the top edge
# The via stack's metal3 pad stays 1.5 um clear of the MIM (capm.11 wants 1.34 to other metal3).
set x_out [expr {$x_ca + $w_ca / 2.0 - 1.0}]
set y_out [expr {$h_cb + 1.56}]
mirror_rect m4 [expr {$x_out - 0.5}] [expr {$h_cb - 1.0}] [expr {$x_out + 0.5}] [expr {$y_out + 0.25}]
mirror_via m2 m4 $x_out $y_out

# Wire the hold level
# xmh: sources strapped down to the ring, drains to the gate bar through metal2, the gate bar up
# to the h end of xrh (its fourth segment), which the resistor's ring leaves free of metal1.
set sd [dict get $M(xmh) sd]
foreach k {0 2 4} {
    lassign [lindex $sd $k] x1 y1 x2 y2
    draw::rect m1 $x1 0 $x2 [expr {$y1 + 0.05}]
}
set g [dict get $M(xmh) gtop]
set gy1 [lindex $g 0 1]; set gy2 [lindex $g 0 3]
draw::rect m1 [lindex $g 0 0] $gy1 [lindex $g end 2] $gy2
set y_md 7.3
foreach k {1 3} {draw::via m1 m2 [cx [lindex $sd $k]] $y_md}
draw::wire m2 0.38 [cx [lindex $sd 1]] $y_md [cx [lindex $sd 3]] $y_md
draw::rect m1 -0.19 $gy1 0.19 [expr {$gy2 + 0.73}]
draw::via m1 m2 0 [expr {$gy2 + 0.54}]
draw::wire m2 0.3 0 $y_md 0 [expr {$gy2 + 0.54}]
# xrh's metal1, left to right: the ring's left side, each segment's bottom and top pads, the right side
lassign [dict get $M(xrh) m1] ringl s1b s1t s2b s2t s3b s3t s4b s4t ringr
draw::rect m1 [lindex $s1t 0] [lindex $s1t 1] [lindex $s2t 2] [lindex $s1t 3]
draw::rect m1 [lindex $s2b 0] [lindex $s2b 1] [lindex $s3b 2] [lindex $s2b 3]
draw::rect m1 [lindex $s3t 0] [lindex $s3t 1] [lindex $s4t 2] [lindex $s3t 3]
draw::rect m1 [expr {[lindex $g end 2] - 0.23}] $gy1 [lindex $g end 2] [expr {[lindex $s4b 1] + 0.1}]
draw::via m1 m3 [cx $s4b] $y_h
draw::via m1 m3 [cx $s1b] $y_vdd

# Tie xrh's ring down to the rail on both sides; its bottom side carries no metal1, so h crosses it
foreach r [list $ringl $ringr] {
    draw::rect m1 [lindex $r 0] 0 [lindex $r 2] [expr {[lindex $r 1] + 0.3}]
}
draw::wire m3 0.4 [expr {-$x_h}] $y_h $x_h $y_h

# Wire the complements
# Sources: the NMOS strap down to its ring, the PMOS up to its n-tap ring, which is on vdd.
# Drains: through metal2 up to open_a (left) and open_b (right). Gates: one metal1 strap
# between the two gate contacts, fed from cca (left) and ccb (right) on metal2.
lassign [dict get $M(xnia) sd] ns nd
lassign [dict get $M(xpia) sd] ps pd
mirror_rect m1 [lindex $ns 0] 0 [lindex $ns 2] [expr {[lindex $ns 1] + 0.05}]
set pr [lindex [dict get $M(xpia) ring] 0]
mirror_rect m1 [lindex $ps 0] [expr {[lindex $ps 3] - 0.05}] [lindex $ps 2] [lindex $pr 3]
set x_dr [expr {[lindex $nd 2] + 0.075}]
set y_nd [cy $nd]
set y_pd [cy $pd]
mirror_via m1 m2 $x_dr $y_nd
mirror_via m1 m2 $x_dr $y_pd
set gn [lindex [dict get $M(xnia) gtop] 0]
set gp [lindex [dict get $M(xpia) gbot] 0]
mirror_rect m1 [lindex $gn 0] [lindex $gn 1] [lindex $gn 2] [lindex $gp 3]
set x_in [expr {[lindex $pr 0] - 0.4}]
set y_in [expr {([lindex $gn 3] + [lindex $gp 1]) / 2.0}]
mirror_rect m1 $x_in [expr {$y_in - 0.15}] [lindex $gn 2] [expr {$y_in + 0.15}]
mirror_via m1 m2 $x_in $y_in
draw::wire m2 0.3 $x_dr $y_nd $x_dr $y_oa
draw::via m2 m3 $x_dr $y_oa
draw::wire m2 0.3 [expr {-$x_dr}] $y_nd [expr {-$x_dr}] $y_ob
draw::via m2 m3 [expr {-$x_dr}] $y_ob
draw::wire m2 0.3 $x_in [expr {$y_vdd0 + 0.15}] $x_in $y_cca
draw::via m2 m3 $x_in $y_cca
draw::wire m2 0.3 [expr {-$x_in}] [expr {$y_vdd0 + 0.15}] [expr {-$x_in}] $y_ccb
draw::via m2 m3 [expr {-$x_in}] $y_ccb

# Wire vdd: both n-tap rings and xrh's first segment on a metal3 bus, down to the vdd rail
set x_vr [expr {[lindex $pr 0] + 0.225}]
set y_vr [expr {[lindex $pr 3] + 0.075}]
mirror_via m1 m3 $x_vr $y_vr
mirror_wire m3 0.4 $x_vr $y_vr $x_vr $y_vdd
draw::wire m3 0.4 $x_vr $y_vdd [expr {-$x_vr}] $y_vdd
set x_vp -3.6
set y_vp [expr {$y_vdd0 + $rail / 2.0}]
mirror_wire m3 0.4 $x_vp $y_vdd $x_vp $y_vp
mirror_via m1 m3 $x_vp $y_vp 0.6 0.6

puts "lesta_ccsw: wiring drawn"

# Label ports
draw::port outp m2 [expr {$x_out - 0.5}] [expr {$y_out - 0.5}] [expr {$x_out + 0.5}] [expr {$y_out + 0.5}] 1
draw::port outn m2 [expr {-$x_out - 0.5}] [expr {$y_out - 0.5}] [expr {-$x_out + 0.5}] [expr {$y_out + 0.5}] 2
draw::port d1p m2 [expr {$x_d1 - 0.4}] $y_vdd0 [expr {$x_d1 + 0.4}] $y_port 3
draw::port d1n m2 [expr {-$x_d1 - 0.4}] $y_vdd0 [expr {-$x_d1 + 0.4}] $y_port 4
draw::port cca m2 [expr {$x_in - 0.4}] $y_vdd0 [expr {$x_in + 0.4}] $y_port 5
draw::port ccb m2 [expr {-$x_in - 0.4}] $y_vdd0 [expr {-$x_in + 0.4}] $y_port 6
draw::port vdd m1 [expr {-$x_edge}] $y_vdd0 $x_edge [expr {$y_vdd0 + $rail}] 7
draw::port vss m1 [expr {-$x_edge}] $y_vss $x_edge 0.115 8

# Check and save
select top cell
puts "BBOX [box values]"
draw::drc_report
save lesta_ccsw
puts "RUNTIME_MS [expr {[::tcl::clock::milliseconds] - $t0}]"
quit -noprompt
