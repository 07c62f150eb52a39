LESTA input pair alone

* supplies and bias
vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
.param ibias_dc = 10u
ibias bias_supply ibias {ibias_dc}

* bias block with its replica at the input common mode
.param vx_dc = 0.536
vxcm xcm 0 {vx_dc}
xbias ibias xcm xcm vbp vbl vbc vdd 0 lesta_bias

* stage 1 on its own supply, so that the supply current is the tail's
* The drains are held at the stage-2 gate level, and the controlled loads take the fixed
* loads' gate, so the held sources carry the pair's currents less equal load currents.
.param d1_dc = 0.52
vdd1 vdd1 0 {vdd}
vholdp d1p 0 {d1_dc}
vholdn d1n 0 {d1_dc}
evcmfb vcmfb 0 vbl 0 1
vdiff diff 0 dc 0
exp xp xcm diff 0 0.5
exn xn xcm diff 0 -0.5
xstage1 xp xn d1p d1n vbp vbl vcmfb vdd1 0 lesta_stage1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vdiff -0.4 0.4 1m
let delta_i = i(vholdp) - i(vholdn)
let i_tail = -i(vdd1)
wrdata pair_dc.txt delta_i i_tail
.endc

.end
