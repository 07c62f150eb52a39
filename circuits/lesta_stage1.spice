* LESTA input stage
.subckt lesta_stage1 xp xn d1p d1n vbp vbl vcmfb vdd vss

* tail, 280 uA
* Four 100 um units at 0.7 uA/um give Vdsat about 0.14 V, inside the 0.28 V left at ss_cold.
xmt1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xmt2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xmt3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xmt4 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5

* input pair, 140 uA a side, well tied to the tail
* 400 um a side sets Vov near 0.09 V, gm 1.8 mS at tt and 1.6 mS at ss_hot. The square law
* gives HD3 = (Vd/Vov)^2/32 (Notes for the Analog Electronics course, section 7.4.1), so the
* 1.3 mV that the pair sees at 400 mVpp and 1 MHz makes -103 dBc, and -63 dBc at 10 MHz.
* A lower Vov would cost that margin, a higher one noise and tail headroom at ss_cold.
* pfet_01v8 would leave the tail no headroom at all. Two units a side for a common centroid.
xm1a d1p xp tail tail sky130_fd_pr__pfet_01v8_lvt l=1 w=200 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
xm1b d1p xp tail tail sky130_fd_pr__pfet_01v8_lvt l=1 w=200 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
xm2a d1n xn tail tail sky130_fd_pr__pfet_01v8_lvt l=1 w=200 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
xm2b d1n xn tail tail sky130_fd_pr__pfet_01v8_lvt l=1 w=200 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4

* fixed loads, seven 14 uA units (98 uA) a side
* L = 4 for flicker noise; Vov 0.3 V keeps gmN/gm1 near 0.3
xm3a d1p vbl vss vss sky130_fd_pr__nfet_01v8 l=4 w=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xm3b d1p vbl vss vss sky130_fd_pr__nfet_01v8 l=4 w=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xm3c d1p vbl vss vss sky130_fd_pr__nfet_01v8 l=4 w=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xm3d d1p vbl vss vss sky130_fd_pr__nfet_01v8 l=4 w=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xm3e d1p vbl vss vss sky130_fd_pr__nfet_01v8 l=4 w=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xm3f d1p vbl vss vss sky130_fd_pr__nfet_01v8 l=4 w=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xm3g d1p vbl vss vss sky130_fd_pr__nfet_01v8 l=4 w=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xm4a d1n vbl vss vss sky130_fd_pr__nfet_01v8 l=4 w=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xm4b d1n vbl vss vss sky130_fd_pr__nfet_01v8 l=4 w=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xm4c d1n vbl vss vss sky130_fd_pr__nfet_01v8 l=4 w=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xm4d d1n vbl vss vss sky130_fd_pr__nfet_01v8 l=4 w=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xm4e d1n vbl vss vss sky130_fd_pr__nfet_01v8 l=4 w=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xm4f d1n vbl vss vss sky130_fd_pr__nfet_01v8 l=4 w=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xm4g d1n vbl vss vss sky130_fd_pr__nfet_01v8 l=4 w=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58

* CMFB-controlled loads, three units (42 uA) a side
xm5a d1p vcmfb vss vss sky130_fd_pr__nfet_01v8 l=4 w=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xm5b d1p vcmfb vss vss sky130_fd_pr__nfet_01v8 l=4 w=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xm5c d1p vcmfb vss vss sky130_fd_pr__nfet_01v8 l=4 w=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xm6a d1n vcmfb vss vss sky130_fd_pr__nfet_01v8 l=4 w=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xm6b d1n vcmfb vss vss sky130_fd_pr__nfet_01v8 l=4 w=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xm6c d1n vcmfb vss vss sky130_fd_pr__nfet_01v8 l=4 w=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58

* estimated wire loads
cw_tail tail vss 10f
cw_d1p d1p vss 10f
cw_d1n d1n vss 10f
.ends lesta_stage1
