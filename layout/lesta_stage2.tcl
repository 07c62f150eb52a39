# LESTA output stage
source [file join [file dirname [info script]] draw.tcl]
draw::start lesta_stage2
set t0 [::tcl::clock::milliseconds]

# The outp half is drawn left of x = 0 and the outn half is its mirror image. Wiring is painted
# through mirror_rect and mirror_via, so both halves get the same metal by construction.

# Place a device pair: the outn one with its inner edge u from the axis, the outp one mirrored
proc mirror_dev {left right type u y args} {
    set def [draw::dev $right $type $u $y {*}$args]
    lassign [cellname list property $def FIXED_BBOX] x1 y1 x2 y2
    draw::dev $left $type [expr {-$u - ($x2 - $x1)}] $y {*}$args
}

proc cx {r} {draw::cx $r}
proc cy {r} {draw::cy $r}

# Set the floorplan (u is the distance from the axis)
set yn 13.4           ;# base of the NMOS array, the resistors and the MIMs
set u_nmos 2.2
set u_trunk_in 1.2    ;# d1p / d1n
set u_trunk_out 22.4  ;# outp / outn, 1.2 wide
set u_res 23.6
set u_cap 29.2
set rail 1.2
set pitch_p 15.7      ;# PMOS unit, guard rings shared
set pitch_x 4.7       ;# NMOS unit, guard rings shared
set pitch_y 8.76

# Place PMOS sources, three units a side
# The two inner units share their guard ring on the axis, like the units of one side.
set pnames {a b c}
for {set i 0} {$i < 3} {incr i} {
    set n [lindex $pnames $i]
    mirror_dev xm9$n xm10$n sky130_fd_pr__pfet_01v8 [expr {$i * $pitch_p}] 0 \
        w 10.215 l 0.75 nf 14 topc 1 botc 0 viagb 90
}
set edge_pmos [lindex [draw::bbox xm10c] 2]

# Place common-source devices, 4 x 4 units a side
# Neighbouring units overlap on their guard rings. viagb 90 keeps the ring contacts of two
# units 0.58 apart; at 100 they come 0.17 apart at each shared corner (mcon.2).
set letters {a b c d e f g h i j k l m n o p}
for {set r 0} {$r < 4} {incr r} {
    for {set c 0} {$c < 4} {incr c} {
        set n [lindex $letters [expr {$r * 4 + $c}]]
        mirror_dev xm7$n xm8$n sky130_fd_pr__nfet_01v8_lvt [expr {$u_nmos + $c * $pitch_x}] \
            [expr {$yn + $r * $pitch_y}] w 7.5 l 0.6 nf 4 topc 1 botc 0 viagb 90
    }
}

# Place nulling resistors
mirror_dev xrz1 xrz2 sky130_fd_pr__res_high_po_2p85 $u_res $yn l 1.4 viagb 100

# Place Miller capacitors
# The outn one is flipped so that both bottom-plate contact strips face the axis.
draw::dev xcc2 sky130_fd_pr__cap_mim_m3_1 $u_cap $yn w 28.1 l 28.1
lassign [draw::bbox xcc2] -> -> cx2 cy2
select cell xcc2; sideways; select clear
draw::dev xcc1 sky130_fd_pr__cap_mim_m3_1 [expr {-$cx2}] $yn w 28.1 l 28.1
set edge [expr {max($edge_pmos, $cx2)}]
set ytop [expr {max($cy2, [lindex [draw::bbox xm8p] 3])}]
puts "lesta_stage2: [llength [cellname list childinst lesta_stage2]] devices placed"

# Draw supply rails
draw::rect m1 [expr {-$edge}] [expr {-$rail + 0.115}] $edge 0.115
draw::rect m1 [expr {-$edge}] [expr {$yn - $rail + 0.115}] $edge [expr {$yn + 0.115}]

# Wire PMOS units
# Even strips are sources, strapped down to the ring; odd strips are drains on a 1 um metal2 bus.
set ybus 5.585
foreach n $pnames {
    set T [draw::mos xm9$n]
    set sd [dict get $T sd]
    for {set k 0} {$k < [llength $sd]} {incr k} {
        lassign [lindex $sd $k] x1 y1 x2 y2
        if {$k % 2 == 0} {
            mirror_rect m1 $x1 0 $x2 [expr {$y1 + 0.05}]
        } else {
            mirror_via m1 m2 [cx [lindex $sd $k]] $ybus 0.26 0.8
        }
    }
}
set sd [dict get [draw::mos xm9a] sd]
set x_drain_in [expr {[cx [lindex $sd end-1]] + 0.3}]
mirror_rect m2 [expr {-$edge}] [expr {$ybus - 0.5}] $x_drain_in [expr {$ybus + 0.5}]
set gates [dict get [draw::mos xm9c] gtop]
set gy1 [lindex $gates 0 1]; set gy2 [lindex $gates 0 3]
mirror_rect m1 [lindex $gates 0 0] $gy1 0 $gy2

# Tie the PMOS bodies in one n-well
lassign [draw::bbox xm9c] wx1 wy1 wx2 wy2
draw::rect nwell $wx1 $wy1 [expr {-$wx1}] $wy2

# Bring vbp down the axis to the bottom edge
set gyc [expr {($gy1 + $gy2) / 2.0}]
draw::via m1 m2 0 $gyc
draw::rect m2 -0.4 [expr {-$rail + 0.115}] 0.4 [expr {$gyc + 0.2}]

# Wire the NMOS array row by row
for {set r 0} {$r < 4} {incr r} {
    set y0 [expr {$yn + $r * $pitch_y}]
    set row {}
    for {set c 0} {$c < 4} {incr c} {lappend row xm7[lindex $letters [expr {$r * 4 + $c}]]}
    set ydrain [expr {$y0 + 4.225}]
    foreach inst $row {
        set T [draw::mos $inst]
        set sd [dict get $T sd]
        for {set k 0} {$k < [llength $sd]} {incr k} {
            lassign [lindex $sd $k] x1 y1 x2 y2
            if {$k % 2 == 0} {
                mirror_rect m1 $x1 $y0 $x2 [expr {$y1 + 0.05}]
            } else {
                mirror_via m1 m2 [cx [lindex $sd $k]] $ydrain
            }
        }
    }
    set first [draw::mos [lindex $row 0]]
    set last [draw::mos [lindex $row end]]
    set gates [dict get $first gtop]
    set gy1 [lindex $gates 0 1]; set gy2 [lindex $gates 0 3]
    set gyc [expr {($gy1 + $gy2) / 2.0}]

    # join gates and take them to the d1p trunk (row 0 also feeds the resistor)
    # The resistor's top terminal sits below row 0's gate contacts, so carry it up in metal1.
    set x_gate_out [lindex [dict get $last gtop] 0 0]
    if {$r == 0} {
        lassign [lindex [draw::pieces xrz1 m1] 2] rx1 ry1 rx2 ry2
        set x_gate_out [expr {$rx2 - 0.4}]
        mirror_rect m1 $rx1 $ry2 $rx2 $gy2
    }
    mirror_rect m1 $x_gate_out $gy1 [expr {-$u_trunk_in}] $gy2
    mirror_via m1 m2 [expr {-$u_trunk_in}] $gyc
    if {$r == 0} {set y_d1_low [expr {$gyc - 0.25}]}

    # strap the rings on vss across the axis
    set ring [lindex [dict get $last ring] 0]
    mirror_rect m1 [lindex $ring 0] [expr {$y0 - 0.115}] 0 [expr {$y0 + 0.115}]

    # run the drain bus out to the outp trunk
    set sd [dict get $first sd]
    mirror_rect m2 [expr {-$u_trunk_out - 0.6}] [expr {$ydrain - 0.25}] \
        [expr {[cx [lindex $sd end-1]] + 0.25}] [expr {$ydrain + 0.25}]
    set y_drain_top [expr {$ydrain + 0.25}]
}

# Draw vertical trunks: vss on the axis, d1p/d1n beside it, outp/outn between array and resistor
mirror_rect m1 -0.3 $yn 0 [expr {$yn + 3 * $pitch_y + 0.115}]
mirror_rect m2 [expr {-$u_trunk_in - 0.4}] $y_d1_low [expr {-$u_trunk_in + 0.4}] $ytop
mirror_rect m2 [expr {-$u_trunk_out - 0.6}] [expr {$ybus - 0.5}] [expr {-$u_trunk_out + 0.6}] $y_drain_top

# Tie resistor bottom terminal (zp) to the MIM bottom plate in metal3
lassign [draw::pieces xrz1 m1] rring rbot rtop
set xz [cx $rbot]; set yz [cy $rbot]
mirror_via m1 m3 $xz $yz
lassign [lindex [draw::pieces xcc1 m3] 0] px1 py1 px2 py2
mirror_rect m3 [expr {$px2 - 0.1}] [expr {$yz - 0.3}] $xz [expr {$yz + 0.3}]

# Take the MIM top plate (outp) past the bottom plate's lower edge, then down to the drain bus
# The via stack sits 1.35 below the metal3 plate: capm.11 wants 1.34 from the MIM to other metal3.
set plate [lindex [draw::pieces xcc1 m4] 0]
set xt [cx $plate]
set yt [expr {$py1 - 1.6}]
mirror_rect m4 [expr {$xt - 0.5}] [expr {$yt - 0.25}] [expr {$xt + 0.5}] [expr {[lindex $plate 1] + 0.5}]
mirror_via m2 m4 $xt $yt
mirror_rect m2 [expr {$xt - 0.5}] [expr {$ybus - 0.5}] [expr {$xt + 0.5}] [expr {$yt + 0.25}]

puts "lesta_stage2: wiring drawn"

# Label ports
set xp [expr {-$u_trunk_in}]
draw::port d1p m2 [expr {$xp - 0.5}] [expr {$ytop - 1}] [expr {$xp + 0.5}] $ytop 1
draw::port d1n m2 [expr {-$xp - 0.5}] [expr {$ytop - 1}] [expr {-$xp + 0.5}] $ytop 2
draw::port outp m2 [expr {-$edge}] [expr {$ybus - 0.5}] [expr {-$edge + 1}] [expr {$ybus + 0.5}] 3
draw::port outn m2 [expr {$edge - 1}] [expr {$ybus - 0.5}] $edge [expr {$ybus + 0.5}] 4
draw::port vbp m2 -0.5 [expr {-$rail + 0.115}] 0.5 [expr {-$rail + 1.115}] 5
draw::port vdd m1 [expr {-$edge}] [expr {-$rail + 0.115}] $edge 0.115 6
draw::port vss m1 [expr {-$edge}] [expr {$yn - $rail + 0.115}] $edge [expr {$yn + 0.115}] 7

# Check and save
select top cell
puts "BBOX [box values]"
draw::drc_report
save lesta_stage2
puts "RUNTIME_MS [expr {[::tcl::clock::milliseconds] - $t0}]"
quit -noprompt
