LESTA Miller legs alone, both closed: their equivalent nulling resistance and capacitance

.include ../circuits/lesta_ccsw.spice

* The legs sit between the outputs, driven in antiphase at vocm, and the stage-1 nodes, held
* at their level near 0.5 V by zero-volt current probes. With both legs closed (8 dB), the
* impedance from outp into d1p is Req + 1/(j w C) with Req = sum(R C^2)/C^2 and C = sum(C),
* which at 1 MHz (w R C about 0.02) is the low-frequency limit within 0.1%.
vdd vdd 0 {vdd}
vop outp 0 dc {vocm} ac 0.5
von outn 0 dc {vocm} ac -0.5
vd1 d1 0 0.5
vip d1 d1p 0
vin d1 d1n 0
vcca cca 0 {vdd}
vccb ccb 0 {vdd}
xdut outp outn d1p d1n cca ccb vdd 0 lesta_ccsw

.control
set num_threads=1
save outp vip#branch vin#branch
op
ac lin 1 1meg 1meg
let zp = -0.5 / i(vip)
let zn = 0.5 / i(vin)
* the lesser side's resistance, and the outp side's capacitance
let rzp = real(zp)
let rzn = real(zn)
let rz = rzp
if rzn < rzp
  let rz = rzn
end
let cz = -1e12 / (2 * pi * 1e6 * imag(zp))
echo "legs_rz_ohm = $&rz"
echo "legs_rz_p_ohm = $&rzp"
echo "legs_rz_n_ohm = $&rzn"
echo "legs_c_pf = $&cz"
.endc
.end
