# LESTA OTA core
source [file join [file dirname [info script]] draw.tcl]
draw::start lesta_core
set t0 [::tcl::clock::milliseconds]

# Stack the blocks on the input pair's axis x = 0
# The bias block sits above stage 1, so its replica pair and the real pair share the summing
# nodes over a few microns. The CMFB block sits between the stages, where vcmfb runs straight
# down the axis from the CMFB into the controlled loads.
set y_bias 8.0
set y_cmfb -164.49
set y_stage2 -226.495
draw::block xbias lesta_bias 0 $y_bias
draw::block xstage1 lesta_stage1 0 0
draw::block xcmfb lesta_cmfb 0 $y_cmfb
draw::block xstage2 lesta_stage2 0 $y_stage2
set bias [draw::ports xbias 0 $y_bias]
set stage1 [draw::ports xstage1 0 0]
set cmfb [draw::ports xcmfb 0 $y_cmfb]
set stage2 [draw::ports xstage2 0 $y_stage2]
puts "lesta_core: blocks placed"

# Pad centre of a block port
proc pin {ports name} {
    lassign [dict get $ports $name] layer x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

# Route a net from one metal2 pad to another: metal2 up or down from each pad, metal3 across
proc route {from to y {width 0.6}} {
    lassign $from xa ya
    lassign $to xb yb
    draw::wire m2 $width $xa $ya $xa $y
    draw::wire m2 $width $xb $y $xb $yb
    draw::via m2 m3 $xa $y
    draw::via m2 m3 $xb $y
    draw::wire m3 $width $xa $y $xb $y
}

# Route a net through a side channel: metal3 out to x, metal2 down the channel, metal3 back in
proc route_side {from to x y_from y_to {width 0.6}} {
    lassign $from xa ya
    lassign $to xb yb
    route $from [list $x $y_from] $y_from $width
    draw::wire m2 $width $x $y_from $x $y_to
    route [list $x $y_to] $to $y_to $width
}

# Join the summing nodes to the replica pair
# Both halves take the same path in mirror image, so xp and xn carry equal wiring.
route [pin $stage1 xp] [pin $bias xp] 3.5
route [pin $stage1 xn] [pin $bias xn] 3.5

# Route vbp to stage 1 and down the left channel to stage 2
route [pin $stage1 vbp] [pin $bias vbp] 1.5
route_side [pin $bias vbp] [pin $stage2 vbp] -61.0 1.5 -230.8

# Route vbl down the left channel to the fixed loads
route_side [pin $bias vbl] [pin $stage1 vbl] -63.0 5.5 -124.0

# Route vbc down the right channel to the CMFB tails
route_side [pin $bias vbc] [pin $cmfb vbc] 61.0 7.0 -170.0

# Join vcmfb on the axis
route [pin $stage1 vcmfb] [pin $cmfb vcmfb] -125.0

# Run the stage-1 outputs past the CMFB block to the stage-2 inputs
route [pin $stage1 d1p] [pin $stage2 d1p] -172.0
route [pin $stage1 d1n] [pin $stage2 d1n] -172.0
puts "lesta_core: signals routed"

# Strap the supplies
# vdd runs up a metal4 strap on the left, vss on the right. Each block's metal1 rail is
# carried out to its strap and dropped onto it through a via stack as wide as the strap.
set strap 3.0
set x_vdd -71.0
set x_vss 71.0
set y_low -232.8
set y_high 81.0
draw::rect m4 [expr {$x_vdd - $strap / 2}] $y_low [expr {$x_vdd + $strap / 2}] $y_high
draw::rect m4 [expr {$x_vss - $strap / 2}] $y_low [expr {$x_vss + $strap / 2}] $y_high
foreach ports [list $bias $stage1 $cmfb $stage2] {
    foreach {net x_strap} [list vdd $x_vdd vss $x_vss] {
        lassign [dict get $ports $net] layer x1 y1 x2 y2
        if {$x_strap < 0} {
            draw::rect $layer [expr {$x_strap - $strap / 2}] $y1 $x1 $y2
        } else {
            draw::rect $layer $x2 $y1 [expr {$x_strap + $strap / 2}] $y2
        }
        draw::via [string map {metal m} $layer] m4 $x_strap [expr {($y1 + $y2) / 2.0}] [expr {$strap - 0.8}] [expr {$y2 - $y1 - 0.4}]
    }
}
puts "lesta_core: supplies strapped"

# Label the core's ports on metal of this cell, in the order of the subcircuit
proc label_pad {ports name index} {
    lassign [dict get $ports $name] layer x1 y1 x2 y2
    draw::port $name $layer $x1 $y1 $x2 $y2 $index
}
label_pad $stage1 xp 1
label_pad $stage1 xn 2
label_pad $stage2 outp 3
label_pad $stage2 outn 4
label_pad $cmfb sensp 5
label_pad $cmfb sensn 6
label_pad $stage2 d1p 7
label_pad $stage2 d1n 8
label_pad $cmfb vocm 9
label_pad $bias ibias 10
lassign [dict get $stage1 vdd] layer x1 y1 x2 y2
draw::port vdd $layer [expr {$x_vdd - $strap / 2}] $y1 $x1 $y2 11
lassign [dict get $stage1 vss] layer x1 y1 x2 y2
draw::port vss $layer $x2 $y1 [expr {$x_vss + $strap / 2}] $y2 12

# Check and save
select top cell
puts "BBOX [box values]"
draw::drc_report
save lesta_core
puts "lesta_core: [expr {[::tcl::clock::milliseconds] - $t0}] ms"
quit -noprompt
