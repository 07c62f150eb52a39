* LESTA OTA core
.include lesta_bias.spice
.include lesta_stage1.spice
.include lesta_stage2.spice
.include lesta_cmfb.spice

.subckt lesta_core xp xn outp outn sensp sensn d1p d1n vocm ibias vdd vss
xbias ibias xp xn vbp vbl vbc vdd vss lesta_bias
xstage1 xp xn d1p d1n vbp vbl vcmfb vdd vss lesta_stage1
xstage2 d1p d1n outp outn vbp vdd vss lesta_stage2
xcmfb sensp sensn vocm vcmfb vbc vdd vss lesta_cmfb

.ends lesta_core
