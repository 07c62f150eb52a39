* LESTA output stage
.subckt lesta_stage2 d1p d1n outp outn vbp vdd vss

* common-source devices, 400 uA a side
* lvt and 80 um keep Vgs2 near 0.62 V, so the pair drain stays saturated at the fast hot corners.
* gm2 near 5 mS holds the stage gain against 216 uS of load and feedback network.
xm7a outp d1p vss vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xm7b outp d1p vss vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xm7c outp d1p vss vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xm7d outp d1p vss vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xm8a outn d1n vss vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xm8b outn d1n vss vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xm8c outn d1n vss vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xm8d outn d1n vss vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* PMOS sources at the tail density, 400 uA a side
xm9a outp vbp vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=143 nf=14 ad=20.74 as=23.71 pd=146.9 ps=167.8
xm9b outp vbp vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=143 nf=14 ad=20.74 as=23.71 pd=146.9 ps=167.8
xm9c outp vbp vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=143 nf=14 ad=20.74 as=23.71 pd=146.9 ps=167.8
xm9d outp vbp vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=143 nf=14 ad=20.74 as=23.71 pd=146.9 ps=167.8
xm10a outn vbp vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=143 nf=14 ad=20.74 as=23.71 pd=146.9 ps=167.8
xm10b outn vbp vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=143 nf=14 ad=20.74 as=23.71 pd=146.9 ps=167.8
xm10c outn vbp vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=143 nf=14 ad=20.74 as=23.71 pd=146.9 ps=167.8
xm10d outn vbp vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=143 nf=14 ad=20.74 as=23.71 pd=146.9 ps=167.8

* Miller compensation, 1.6 pF
* GBW near 160 MHz at tt and 130 MHz at ss_hot, so the bandwidth stays above 14 MHz
xcc1 outp zp sky130_fd_pr__cap_mim_m3_1 w=28.1 l=28.1
xcc2 outn zn sky130_fd_pr__cap_mim_m3_1 w=28.1 l=28.1

* nulling resistors, 430 ohm
* between 1/gm2 and 2/gm2 at every corner, so the zero stays in the left half-plane
xrz1 zp d1p vss sky130_fd_pr__res_high_po w=2 l=1.42
xrz2 zn d1n vss sky130_fd_pr__res_high_po w=2 l=1.42

* estimated wire loads
cw_outp outp vss 30f
cw_outn outn vss 30f
cw_zp zp vss 5f
cw_zn zn vss 5f
.ends lesta_stage2
