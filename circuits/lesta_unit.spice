* LESTA feedback unit resistor
.subckt lesta_unit a b vss

* 1.000 kohm at tt, 27 C, heads included
* w = 4 keeps the ratio mismatch near 0.56% (head 6.3%/sqrt(w), body 2.06%/sqrt(wl))
xr a b vss sky130_fd_pr__res_high_po w=4 l=11.05

* estimated wire load of the link to the next unit
cw_b b vss 2f
.ends lesta_unit
