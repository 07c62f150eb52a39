* LESTA common-mode feedback
.subckt lesta_cmfb sensp sensn vocm vcmfb vbc vdd vss

* sense resistors, 40 kohm each
* 80 kohm across the outputs is four times the filter's 20 kohm. Drawn at the
* generator's 1.41 um, like the degeneration resistor.
xrs1 sensp sense vss sky130_fd_pr__res_high_po_1p41 l=170.1
xrs2 sensn sense vss sky130_fd_pr__res_high_po_1p41 l=170.1

* sense bypass, 100 fF each
* cancels the pole of 20 kohm with the pair's gate and the wiring on the sense node
xcs1 sensp sense sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs2 sensn sense sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* split tails, two 11 uA units each
xmt5a s1 vbc vss vss sky130_fd_pr__nfet_01v8 l=4 w=15.5 nf=1 ad=4.495 as=4.495 pd=31.58 ps=31.58
xmt5b s1 vbc vss vss sky130_fd_pr__nfet_01v8 l=4 w=15.5 nf=1 ad=4.495 as=4.495 pd=31.58 ps=31.58
xmt6a s2 vbc vss vss sky130_fd_pr__nfet_01v8 l=4 w=15.5 nf=1 ad=4.495 as=4.495 pd=31.58 ps=31.58
xmt6b s2 vbc vss vss sky130_fd_pr__nfet_01v8 l=4 w=15.5 nf=1 ad=4.495 as=4.495 pd=31.58 ps=31.58

* sense pair
* lvt, so the tails keep 0.2 V at ss_cold with the gates at 0.9 V
xm11 c1 sense s1 vss sky130_fd_pr__nfet_01v8_lvt l=1 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm12 c2 vocm s2 vss sky130_fd_pr__nfet_01v8_lvt l=1 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* degeneration, 7.5 kohm
* Lowers the pair's Gm, so the CM loop crosses at 6 to 11 MHz, below the poles on c2 and vcmfb.
* 10 kohm left 21 mV of output common-mode error at fs 85 C with 12 uA of bias; 5 kohm took
* the CM margin to 53 deg at ff_hot before extraction. No DC flows in it at balance.
xrdeg s1 s2 vss sky130_fd_pr__res_high_po_1p41 l=31.3

* PMOS diodes
* lvt, so the pair drains stay 0.23 V above the tails at ss_cold. L = 2 keeps the copies below
* close to the diode although their Vsd moves 0.5 V against its own over the corners, and 5 um
* keeps the pole on c2 well above the CM crossover.
xm13 c1 c1 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=2 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm14 c2 c2 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=2 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* 1:3 copy of the vocm side into the vcmfb diode
* The vocm-side current falls as the output common mode rises, which makes the loop negative.
xm15a vcmfb c2 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=2 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm15b vcmfb c2 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=2 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm15c vcmfb c2 vdd vdd sky130_fd_pr__pfet_01v8_lvt l=2 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* vcmfb diode, six units (66 uA)
* The controlled loads copy it at 1:2, 33 uA a side at balance. Its 0.5 mS keeps the vcmfb
* pole near 45 MHz with about 1.4 pF on the node. xm16f takes its gate from the slow path
* below, which ties it to vcmfb above 0.1 MHz, so it is a diode unit to the CM loop.
xm16a vcmfb vcmfb vss vss sky130_fd_pr__nfet_01v8 l=4 w=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xm16b vcmfb vcmfb vss vss sky130_fd_pr__nfet_01v8 l=4 w=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xm16c vcmfb vcmfb vss vss sky130_fd_pr__nfet_01v8 l=4 w=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xm16d vcmfb vcmfb vss vss sky130_fd_pr__nfet_01v8 l=4 w=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xm16e vcmfb vcmfb vss vss sky130_fd_pr__nfet_01v8 l=4 w=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xm16f vcmfb vslow vss vss sky130_fd_pr__nfet_01v8 l=4 w=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58

* slow path
* An integrating pair trims xm16f's current until the sense node equals vocm within the
* pair's own offset (1.3 mV sigma). The main path alone leaves the ratio errors of every
* mirror from the tail to the controlled loads, 16 mV at 8 dB, sf -40 C, 12 uA, and 7 to
* 9 mV rms over mismatch. Its unit can fall to zero, so it raises the output CM by at most
* 46 mV at 10 uA of bias.

* isolation, about 300 kohm
* Keeps the slow pair's gate off the sense node, where it would cost 2.7 deg of CM margin.
xriso sense senseslow vss sky130_fd_pr__res_high_po_0p35 l=300

* slow pair, 0.2 uA tail
* Weak inversion, 8/4 for its offset. The tail sets the path's crossing near 0.1 MHz with
* the 1.5 pF below, so it costs the CM loop under 1 deg and settles in 2 to 4 us.
xms1 sa senseslow s3 vss sky130_fd_pr__nfet_01v8_lvt l=4 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms2 vslow vocm s3 vss sky130_fd_pr__nfet_01v8_lvt l=4 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmts s3 vbc vss vss sky130_fd_pr__nfet_01v8 l=8 w=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* slow mirror
* lvt, so both pair devices keep 0.37 V or more at -40 C and 1.62 V (a standard pfet_01v8
* diode starves the pair at sf -40 C). The diode sits 0.1 to 0.8 V above vslow, highest at
* 1.98 V, which makes the systematic offset of -0.5 to -6 mV.
xmps1 sa sa vdd vdd sky130_fd_pr__pfet_01v8_lvt l=8 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmps2 vslow sa vdd vdd sky130_fd_pr__pfet_01v8_lvt l=8 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* integrating capacitor, 1.5 pF to vcmfb
xcint vslow vcmfb sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

.ends lesta_cmfb
