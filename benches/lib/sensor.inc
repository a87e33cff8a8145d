* figtoa_sensor: the benches' model of a thin LGAD (UFSD) pad.
* A trapezoidal current of 1.2 ns base (0.2 ns edges, 0.8 ns flat top, so the
* peak is Q / 1.0 ns) flowing into `out`, in parallel with the pad's
* capacitance cdet (3.4 pF; 6 pF for the stability case). AC 1 makes the
* current the input of .noise and .ac.
*   q   charge in fC;  td  start of the pulse
.subckt figtoa_sensor out vss q=8 td=1u cdet=3.4p
Isig vss out PULSE(0 {q*1e-6} {td} 0.2n 0.2n 0.8n 1) AC 1
Cdet out vss {cdet}
.ends figtoa_sensor

* figtoa_charge: one more charge of the same shape from the same pad, for
* benches that send several pulses (the pad's capacitance is in figtoa_sensor).
.subckt figtoa_charge out vss q=8 td=1u
Isig vss out PULSE(0 {q*1e-6} {td} 0.2n 0.2n 0.8n 1)
.ends figtoa_charge
