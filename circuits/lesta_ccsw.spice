* LESTA switched Miller legs
.subckt lesta_ccsw outp outn d1p d1n cca ccb vdd vss

* leg a, 1.3 pF, on at 14 and 8 dB
* With the fixed 1.6 pF it holds the loop's crossover at 14 dB near the 20 dB step's.
xcap outp map sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3
xcan outn man sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3

* leg b, 2.1 pF, on at 8 dB
xcbp outp mbp sky130_fd_pr__cap_mim_m3_1 w=32.2 l=32.2
xcbn outn mbn sky130_fd_pr__cap_mim_m3_1 w=32.2 l=32.2

* nulling resistors, 1.65 kohm at 2.85 um
* Sized for gm2 at the step that uses them, not scaled with C. At 8 dB each output sources
* up to 150 uA into the mixer, so the CS devices fall to about 150 uA (1/gm2 near 325 ohm).
* With the switch, each leg is about 1.8 kohm, and sum(R C^2)/Ctot^2 with the fixed leg is
* about 470 ohm at 8 dB and 450 ohm at 14 dB, which keeps the zero in the left half-plane.
xrap map kap vss sky130_fd_pr__res_high_po_2p85 l=13.2
xran man kan vss sky130_fd_pr__res_high_po_2p85 l=13.2
xrbp mbp kbp vss sky130_fd_pr__res_high_po_2p85 l=13.2
xrbn mbn kbn vss sky130_fd_pr__res_high_po_2p85 l=13.2

* series switches at the stage-1 end
* Their sources sit at d1 (0.45 to 0.52 V), so a gate at vdd turns them on at ss_cold.
* The single drain strip faces d1, which must stay light.
xsap d1p cca kap vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xsan d1n cca kan vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xsbp d1p ccb kbp vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xsbn d1n ccb kbn vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* discharge switches across the capacitors
* On while the leg is open (Vsg about 0.9 V), so an open leg neither floats nor carries a
* stale charge into the stage-1 node when it closes again.
xdap map cca outp vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdan man cca outn vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdbp mbp ccb outp vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdbn mbn ccb outn vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
cw_map map vss 5f
cw_man man vss 5f
cw_mbp mbp vss 5f
cw_mbn mbn vss 5f
.ends lesta_ccsw
