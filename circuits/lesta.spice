* LESTA amplifier
.include lesta_core.spice
.include lesta_fb.spice

.subckt lesta inp inn outp outn vocm ibias vdd vss
xcore xp xn outp outn outp outn vocm ibias vdd vss lesta_core
xfb inp inn xp xn outp outn vss lesta_fb
.ends lesta
