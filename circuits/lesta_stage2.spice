* LESTA output stage
.subckt lesta_stage2 d1p d1n outp outn vbp vdd vss

* common-source devices, 400 uA a side
* lvt and 480 um in moderate inversion keep Vgs2 low, so the input pair keeps its Vsd at
* fs 85 C and 1.62 V; with l=0.6 the higher gm2 and ro hold the DC gain at the hot fast corners.
xm7a outp d1p vss vss sky130_fd_pr__nfet_01v8_lvt l=0.6 w=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xm7b outp d1p vss vss sky130_fd_pr__nfet_01v8_lvt l=0.6 w=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xm7c outp d1p vss vss sky130_fd_pr__nfet_01v8_lvt l=0.6 w=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xm7d outp d1p vss vss sky130_fd_pr__nfet_01v8_lvt l=0.6 w=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xm7e outp d1p vss vss sky130_fd_pr__nfet_01v8_lvt l=0.6 w=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xm7f outp d1p vss vss sky130_fd_pr__nfet_01v8_lvt l=0.6 w=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xm7g outp d1p vss vss sky130_fd_pr__nfet_01v8_lvt l=0.6 w=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xm7h outp d1p vss vss sky130_fd_pr__nfet_01v8_lvt l=0.6 w=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xm7i outp d1p vss vss sky130_fd_pr__nfet_01v8_lvt l=0.6 w=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xm7j outp d1p vss vss sky130_fd_pr__nfet_01v8_lvt l=0.6 w=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xm7k outp d1p vss vss sky130_fd_pr__nfet_01v8_lvt l=0.6 w=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xm7l outp d1p vss vss sky130_fd_pr__nfet_01v8_lvt l=0.6 w=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xm7m outp d1p vss vss sky130_fd_pr__nfet_01v8_lvt l=0.6 w=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xm7n outp d1p vss vss sky130_fd_pr__nfet_01v8_lvt l=0.6 w=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xm7o outp d1p vss vss sky130_fd_pr__nfet_01v8_lvt l=0.6 w=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xm7p outp d1p vss vss sky130_fd_pr__nfet_01v8_lvt l=0.6 w=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xm8a outn d1n vss vss sky130_fd_pr__nfet_01v8_lvt l=0.6 w=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xm8b outn d1n vss vss sky130_fd_pr__nfet_01v8_lvt l=0.6 w=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xm8c outn d1n vss vss sky130_fd_pr__nfet_01v8_lvt l=0.6 w=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xm8d outn d1n vss vss sky130_fd_pr__nfet_01v8_lvt l=0.6 w=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xm8e outn d1n vss vss sky130_fd_pr__nfet_01v8_lvt l=0.6 w=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xm8f outn d1n vss vss sky130_fd_pr__nfet_01v8_lvt l=0.6 w=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xm8g outn d1n vss vss sky130_fd_pr__nfet_01v8_lvt l=0.6 w=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xm8h outn d1n vss vss sky130_fd_pr__nfet_01v8_lvt l=0.6 w=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xm8i outn d1n vss vss sky130_fd_pr__nfet_01v8_lvt l=0.6 w=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xm8j outn d1n vss vss sky130_fd_pr__nfet_01v8_lvt l=0.6 w=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xm8k outn d1n vss vss sky130_fd_pr__nfet_01v8_lvt l=0.6 w=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xm8l outn d1n vss vss sky130_fd_pr__nfet_01v8_lvt l=0.6 w=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xm8m outn d1n vss vss sky130_fd_pr__nfet_01v8_lvt l=0.6 w=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xm8n outn d1n vss vss sky130_fd_pr__nfet_01v8_lvt l=0.6 w=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xm8o outn d1n vss vss sky130_fd_pr__nfet_01v8_lvt l=0.6 w=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xm8p outn d1n vss vss sky130_fd_pr__nfet_01v8_lvt l=0.6 w=30 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74

* PMOS sources, 400 uA a side
* l=0.75 against the bias block's l=1 diode: each unit copies about 133 uA from vbp.
xm9a outp vbp vdd vdd sky130_fd_pr__pfet_01v8 l=0.75 w=143 nf=14 ad=20.74 as=23.71 pd=146.9 ps=167.8
xm9b outp vbp vdd vdd sky130_fd_pr__pfet_01v8 l=0.75 w=143 nf=14 ad=20.74 as=23.71 pd=146.9 ps=167.8
xm9c outp vbp vdd vdd sky130_fd_pr__pfet_01v8 l=0.75 w=143 nf=14 ad=20.74 as=23.71 pd=146.9 ps=167.8
xm10a outn vbp vdd vdd sky130_fd_pr__pfet_01v8 l=0.75 w=143 nf=14 ad=20.74 as=23.71 pd=146.9 ps=167.8
xm10b outn vbp vdd vdd sky130_fd_pr__pfet_01v8 l=0.75 w=143 nf=14 ad=20.74 as=23.71 pd=146.9 ps=167.8
xm10c outn vbp vdd vdd sky130_fd_pr__pfet_01v8 l=0.75 w=143 nf=14 ad=20.74 as=23.71 pd=146.9 ps=167.8

* Miller compensation, 1.6 pF
* GBW near 200 MHz at tt and 165 MHz at ss_hot, so the bandwidth stays above 20 MHz
xcc1 outp zp sky130_fd_pr__cap_mim_m3_1 w=28.1 l=28.1
xcc2 outn zn sky130_fd_pr__cap_mim_m3_1 w=28.1 l=28.1

* nulling resistors, 300 ohm, drawn at the generator's 2.85 um
* between 1/gm2 and 2/gm2 at every corner, so the zero stays in the left half-plane
xrz1 zp d1p vss sky130_fd_pr__res_high_po_2p85 l=1.4
xrz2 zn d1n vss sky130_fd_pr__res_high_po_2p85 l=1.4

.ends lesta_stage2
