* LESTA feedback network
.include lesta_unit.spice

.subckt lesta_fb inp inn xp xn outp outn vss

* input resistors, one unit each
xri1 inp xp vss lesta_unit
xri2 inn xn vss lesta_unit

* feedback resistors, ten units each, crosswise
xrf1a xp f1a vss lesta_unit
xrf1b f1a f1b vss lesta_unit
xrf1c f1b f1c vss lesta_unit
xrf1d f1c f1d vss lesta_unit
xrf1e f1d f1e vss lesta_unit
xrf1f f1e f1f vss lesta_unit
xrf1g f1f f1g vss lesta_unit
xrf1h f1g f1h vss lesta_unit
xrf1i f1h f1i vss lesta_unit
xrf1j f1i outn vss lesta_unit
xrf2a xn f2a vss lesta_unit
xrf2b f2a f2b vss lesta_unit
xrf2c f2b f2c vss lesta_unit
xrf2d f2c f2d vss lesta_unit
xrf2e f2d f2e vss lesta_unit
xrf2f f2e f2f vss lesta_unit
xrf2g f2f f2g vss lesta_unit
xrf2h f2g f2h vss lesta_unit
xrf2i f2h f2i vss lesta_unit
xrf2j f2i outp vss lesta_unit

* estimated wire loads
cw_inp inp vss 10f
cw_inn inn vss 10f
cw_xp xp vss 10f
cw_xn xn vss 10f
cw_outp outp vss 10f
cw_outn outn vss 10f
.ends lesta_fb
