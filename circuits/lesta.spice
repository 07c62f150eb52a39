* LESTA amplifier
.include lesta_core.spice
.include lesta_fb.spice
.include lesta_ccsw.spice

.subckt lesta inp inn outp outn vocm ibias tap8 tap14 tap20 tap26 cca ccb vdd vss
xcore xp xn outp outn outp outn d1p d1n vocm ibias vdd vss lesta_core
xfb inp inn xp xn outp outn tap8 tap14 tap20 tap26 vdd vss lesta_fb
xccsw outp outn d1p d1n cca ccb vdd vss lesta_ccsw
.ends lesta
