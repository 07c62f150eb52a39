* LESTA feedback network
.include lesta_unit.spice

.subckt lesta_fb inp inn xp xn outp outn tap8 tap14 tap20 tap26 vdd vss

* input resistors, one unit each
xri1 inp xp vss lesta_unit
xri2 inn xn vss lesta_unit

* tapped string from outn to the xp taps
* Each 2.5 kohm segment is two units and a pair of units in parallel.
xrfp01 outn fa1p vss lesta_unit
xrfp02 fa1p fa2p vss lesta_unit
xrfp03 fa2p t8p vss lesta_unit
xrfp04 fa2p t8p vss lesta_unit
xrfp05 t8p fb1p vss lesta_unit
xrfp06 fb1p fb2p vss lesta_unit
xrfp07 fb2p t14p vss lesta_unit
xrfp08 fb2p t14p vss lesta_unit
xrfp09 t14p fc1p vss lesta_unit
xrfp10 fc1p fc2p vss lesta_unit
xrfp11 fc2p fc3p vss lesta_unit
xrfp12 fc3p fc4p vss lesta_unit
xrfp13 fc4p t20p vss lesta_unit
xrfp14 t20p fd1p vss lesta_unit
xrfp15 fd1p fd2p vss lesta_unit
xrfp16 fd2p fd3p vss lesta_unit
xrfp17 fd3p fd4p vss lesta_unit
xrfp18 fd4p fd5p vss lesta_unit
xrfp19 fd5p fd6p vss lesta_unit
xrfp20 fd6p fd7p vss lesta_unit
xrfp21 fd7p fd8p vss lesta_unit
xrfp22 fd8p fd9p vss lesta_unit
xrfp23 fd9p t26p vss lesta_unit

* tapped string from outp to the xn taps
* Each 2.5 kohm segment is two units and a pair of units in parallel.
xrfn01 outp fa1n vss lesta_unit
xrfn02 fa1n fa2n vss lesta_unit
xrfn03 fa2n t8n vss lesta_unit
xrfn04 fa2n t8n vss lesta_unit
xrfn05 t8n fb1n vss lesta_unit
xrfn06 fb1n fb2n vss lesta_unit
xrfn07 fb2n t14n vss lesta_unit
xrfn08 fb2n t14n vss lesta_unit
xrfn09 t14n fc1n vss lesta_unit
xrfn10 fc1n fc2n vss lesta_unit
xrfn11 fc2n fc3n vss lesta_unit
xrfn12 fc3n fc4n vss lesta_unit
xrfn13 fc4n t20n vss lesta_unit
xrfn14 t20n fd1n vss lesta_unit
xrfn15 fd1n fd2n vss lesta_unit
xrfn16 fd2n fd3n vss lesta_unit
xrfn17 fd3n fd4n vss lesta_unit
xrfn18 fd4n fd5n vss lesta_unit
xrfn19 fd5n fd6n vss lesta_unit
xrfn20 fd6n fd7n vss lesta_unit
xrfn21 fd7n fd8n vss lesta_unit
xrfn22 fd8n fd9n vss lesta_unit
xrfn23 fd9n t26n vss lesta_unit

* tap switches, lvt NMOS at L = 0.15
* Each is sized for Ron within 1% of its Rf at ss_hot and 1.62 V (24, 47, 86 and 165 ohm),
* no wider: the open switches' drains cost the 20 dB loop 2.3 deg at sf -40 C. The narrow
* side faces the summing node.
xs8p xp tap8 t8p vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=128 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
xs8n xn tap8 t8n vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=128 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
xs14p xp tap14 t14p vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=56 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9
xs14n xn tap14 t14n vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=56 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9
xs20p xp tap20 t20p vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=28 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
xs20n xn tap20 t20n vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=28 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
xs26p xp tap26 t26p vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=14 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xs26n xn tap26 t26n vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=14 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
.ends lesta_fb
