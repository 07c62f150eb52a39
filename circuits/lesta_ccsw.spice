* LESTA switched Miller legs
.subckt lesta_ccsw outp outn d1p d1n cca ccb vdd vss

* leg a, 1.3 pF, on at 14 and 8 dB
* With the fixed 1.6 pF it holds the loop's crossover at 14 dB near the 20 dB step's.
xcap outp map sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3
xcan outn man sky130_fd_pr__cap_mim_m3_1 w=25.3 l=25.3

* leg b, 2.1 pF, on at 8 dB
* Two 22.77 um units a side: the kit's generator draws no MIM over 30 um.
xcbp1 outp mbp sky130_fd_pr__cap_mim_m3_1 w=22.77 l=22.77
xcbp2 outp mbp sky130_fd_pr__cap_mim_m3_1 w=22.77 l=22.77
xcbn1 outn mbn sky130_fd_pr__cap_mim_m3_1 w=22.77 l=22.77
xcbn2 outn mbn sky130_fd_pr__cap_mim_m3_1 w=22.77 l=22.77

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

* charge-cancelling dummies, half a series switch
* Each takes back the half of its switch's channel charge that lands on d1 at an edge, which
* halves the common-mode jump when both legs open at tt (28 to 14 mV). A smaller switch would
* still inject, and its resistance would have to come out of the nulling resistor.
xqap d1p open_a d1p vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xqan d1n open_a d1n vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xqbp d1p open_b d1p vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xqbn d1n open_b d1n vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* hold level, one stage-2 unit as a diode
* 60 kohm from vdd gives about 22 uA, near the CS units' current density, so h follows
* Vgs2 over process and temperature and an open leg carries its closed-state charge. The
* resistor's feed leaves h 20 mV below d1 at ss 85 C and 12 mV above it at ff -40 C (20 dB).
* It is drawn as four 30 um segments side by side.
xrh1 vdd rh1 vss sky130_fd_pr__res_high_po_0p69 l=30
xrh2 rh1 rh2 vss sky130_fd_pr__res_high_po_0p69 l=30
xrh3 rh2 rh3 vss sky130_fd_pr__res_high_po_0p69 l=30
xrh4 rh3 h vss sky130_fd_pr__res_high_po_0p69 l=30
xmh h h vss vss sky130_fd_pr__nfet_01v8_lvt l=0.6 w=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74

* hold switches from k to h, 70 kohm at tt
* 36 kohm at ff -40 C 1.98 V to 140 kohm at ss 85 C 1.62 V. Kept high on purpose: an open leg
* then loads the output lightly, and the overlap with the series switch at a closing joins
* d1 to h only through this resistance.
xhap kap open_a h vss sky130_fd_pr__nfet_01v8_lvt l=5 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhan kan open_a h vss sky130_fd_pr__nfet_01v8_lvt l=5 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhbp kbp open_b h vss sky130_fd_pr__nfet_01v8_lvt l=5 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhbn kbn open_b h vss sky130_fd_pr__nfet_01v8_lvt l=5 w=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* leg complements
* A few times minimum width, so the dummies' edge trails the switches' by well under a
* nanosecond; at minimum size d1 dips for 1 ns before the dummy takes its charge back.
xpia open_a cca vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnia open_a cca vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpib open_b ccb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnib open_b ccb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends lesta_ccsw
