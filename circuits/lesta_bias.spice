* LESTA bias
.subckt lesta_bias ibias vbp vbl vbc vdd vss

* reference diode
xmn0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 l=4 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58

* PMOS reference, 10 uA at 0.7 uA/um, the density of the tail and the stage-2 sources
xmn1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 l=4 w=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58
xmp0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=13.7 nf=2 ad=1.986 as=3.973 pd=14.28 ps=28.56

* replica gate level
* An lvt NMOS diode at 1 uA/um sits near the OTA input common mode (0.49 to 0.58 V), so the
* replica tail below works at about the Vsd of the real tail.
xmp1 vrep vbp vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=7.14 nf=1 ad=2.071 as=2.071 pd=14.86 ps=14.86
xmn2 vrep vrep vss vss sky130_fd_pr__nfet_01v8_lvt l=1 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* replica of stage 1
* The fixed loads and the CMFB tails copy these two diodes, so the currents that meet at the
* stage-1 nodes all follow the tail itself, not the PMOS reference, whose Vsd is 0.5 to 0.9 V
* above the tail's. Each branch has its own tail, because at ff_hot the replica pair toward
* the load diode works in triode and would take the other branch's share. Each diode is made of
* the very units that copy it, repeated as instances so that the ratios hold at every corner.

* load branch, one tail unit (70 uA)
* A full tail unit keeps its mismatch with the tail near 0.6%, because every 1% here moves
* the output common mode by about 10 mV.
xmp2a rtail1 vbp vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
xmp3 vbl vrep rtail1 rtail1 sky130_fd_pr__pfet_01v8_lvt l=1 w=200 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4

* load units, five at 14 uA and 3.1 uA/um
xmn3a vbl vbl vss vss sky130_fd_pr__nfet_01v8 l=4 w=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xmn3b vbl vbl vss vss sky130_fd_pr__nfet_01v8 l=4 w=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xmn3c vbl vbl vss vss sky130_fd_pr__nfet_01v8 l=4 w=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xmn3d vbl vbl vss vss sky130_fd_pr__nfet_01v8 l=4 w=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xmn3e vbl vbl vss vss sky130_fd_pr__nfet_01v8 l=4 w=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58

* CMFB branch, 28 uA
xmp2b rtail2 vbp vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmp4 vbc vrep rtail2 rtail2 sky130_fd_pr__pfet_01v8_lvt l=1 w=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* CMFB tail units, two at 14 uA and 0.9 uA/um for Vdsat near 0.15 V
* 7% narrower than the tail units, to make up for their Vds of 0.19 to 0.29 V against their
* 0.68 to 0.75 V and for the CMFB mirror copies, which sit below their diode's Vsd at ss_cold
xmn4a vbc vbc vss vss sky130_fd_pr__nfet_01v8 l=4 w=14.4 nf=1 ad=4.176 as=4.176 pd=29.38 ps=29.38
xmn4b vbc vbc vss vss sky130_fd_pr__nfet_01v8 l=4 w=14.4 nf=1 ad=4.176 as=4.176 pd=29.38 ps=29.38

* estimated wire loads
cw_vbp vbp vss 15f
cw_vbl vbl vss 15f
cw_vbc vbc vss 15f
cw_ibias ibias vss 15f
cw_vrep vrep vss 3f
cw_rtail1 rtail1 vss 3f
cw_rtail2 rtail2 vss 3f
.ends lesta_bias
