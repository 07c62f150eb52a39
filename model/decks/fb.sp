LESTA feedback network, resistances and noise

* one input resistor, driven at inp and read at xp
* A noiseless 100 kohm load reads it, so inoise is the resistor's own density.
vri inp 0 dc 0.6 ac 1
rread_i xp 0 100k noisy=0

* one feedback string, driven at outp and read at xn
vrf outp 0 dc 0.6 ac 1
rread_f xn 0 100k noisy=0

* the 20 dB tap closed, the other ends float, so their strings carry no current
* The drives sit near the summing nodes' own level, where the tap switch has its working Ron.
vgate gate 0 {vdd}
xfb inp inn xp xn outp outn 0 0 gate 0 gate 0 lesta_fb

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* resistances from the dividers
op
let r_in = 100e3 * (v(inp) - v(xp)) / v(xp)
let r_fb = 100e3 * (v(outp) - v(xn)) / v(xn)
print r_in r_fb

* densities of one resistor and one string
noise v(xp) vri dec 10 1k 100meg
setplot noise1
let s_in = inoise_spectrum^2
wrdata fb_noise_in.txt s_in
noise v(xn) vrf dec 10 1k 100meg
setplot noise3
let s_fb = inoise_spectrum^2
wrdata fb_noise_fb.txt s_fb
.endc

.end
