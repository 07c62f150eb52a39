* LESTA feedback unit resistor
.subckt lesta_unit a b vss

* 1.000 kohm at tt, 27 C, heads included
* Three 3 kohm strips at the generator's 2.85 um: about 0.16% sigma a unit, so the two
* sides' Rf/Ri at 8 dB match within 0.26% sigma. The wider 5.73 um strips would put about
* 1 pF along the 10 kohm string, a pole near 40 MHz against a 20 MHz crossover.
xra a b vss sky130_fd_pr__res_high_po_2p85 l=25.08
xrb a b vss sky130_fd_pr__res_high_po_2p85 l=25.08
xrc a b vss sky130_fd_pr__res_high_po_2p85 l=25.08
.ends lesta_unit
