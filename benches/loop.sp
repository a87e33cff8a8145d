figtoa loop bench: TIA loop gain by Tian's method, Cdet = 6, 3.4 and 2 pF
* Signoff supplies the models, .temp, .param vdd and the cells figtoa_bias and
* figtoa_tia (figtoa_tia_amp comes with figtoa_tia in cells/tia.spice).
* One bias feeds three TIA amplifiers (Cdet 6, 3.4 and 2 pF: the datasheet's range is 2
* to 6 pF, and the least Cdet gives the highest crossover, design review G4), each with
* its feedback loop closed through a Tian probe between out and fb: Vi in series (+ at fb, the injection node) and Ii
* from ground into fb. Run 1 injects voltage (Vi ac 1), run 2 current (Ii ac 1).
* With V = v(fb) and I = i(Vi) of each run,
*     D = 2 (I1 V2 - V1 I2) + V1 + I2,    T = D / (1 - D)
* (Tian et al., IEEE Circuits and Devices Magazine, 2001), T being the loop gain,
* positive at low frequency. The phase margin is 180 deg + phase(T) where |T| = 1.
* Each out is loaded by its next stage, the gain stage figtoa_gain (its 3 pF coupling
* MIM into the input device's gate), and ~20 fF of wire; the gain stage's output
* carries the discriminator's input and its wire as an estimated 120 fF.
* open_loop_gain_db: |v(out)/v(in)| of the 6 pF amplifier in run 1 at 10 kHz, where
* the loop is open at the probe (the amplifier's own gain with its real load).
* Headroom of the cascode branch of the 6 pF amplifier (design review R8): R_L
* returns to a quiet node and carries no DC current, so the branch's room is
* v_mo_room_v, from the filtered rail vddf down to o1 (the cascode's PMOS
* source Mo and its degeneration), and v_casc_vds_v, o1 - a across the cascode.

Vsup src 0 {vdd}
Rsup src vdd 1
Xb vdd 0 vbn vbp vcn vbr figtoa_bias

* ---- Cdet = 6 pF ----
Xa6 vdd 0 in6 out6 fb6 vbn vbp vcn vbr figtoa_tia_amp
Vi6 fb6 out6 dc 0 ac 0
Ii6 0 fb6 dc 0 ac 0
Cdet6 in6 0 6p
Xg6 vdd 0 out6 gout6 ref6 vbn vcn figtoa_gain $ the next stage: the gain stage itself
Cwg6 gout6 0 120f $ the gain stage's load: disc input ~100 fF and ~20 fF of wire, estimated
Cw6 out6 0 20f $ estimated wire

* ---- Cdet = 3.4 pF ----
Xa3 vdd 0 in3 out3 fb3 vbn vbp vcn vbr figtoa_tia_amp
Vi3 fb3 out3 dc 0 ac 0
Ii3 0 fb3 dc 0 ac 0
Cdet3 in3 0 3.4p
Xg3 vdd 0 out3 gout3 ref3 vbn vcn figtoa_gain $ the next stage: the gain stage itself
Cwg3 gout3 0 120f $ the gain stage's load: disc input ~100 fF and ~20 fF of wire, estimated
Cw3 out3 0 20f $ estimated wire

* ---- Cdet = 2 pF (the datasheet's least detector capacitance) ----
Xa2 vdd 0 in2 out2 fb2 vbn vbp vcn vbr figtoa_tia_amp
Vi2 fb2 out2 dc 0 ac 0
Ii2 0 fb2 dc 0 ac 0
Cdet2 in2 0 2p
Xg2 vdd 0 out2 gout2 ref2 vbn vcn figtoa_gain $ the next stage: the gain stage itself
Cwg2 gout2 0 120f $ the gain stage's load: disc input ~100 fF and ~20 fF of wire, estimated
Cw2 out2 0 20f $ estimated wire

* unused TIA wrapper, so that signoff finds figtoa_tia instantiated (figtoa_tia_amp lives in its file)
Xt vdd 0 int outt vbn vbp vcn vbr figtoa_tia
Cdett int 0 3.4p
Xgt vdd 0 outt goutt reft vbn vcn figtoa_gain $ the next stage: the gain stage itself
Cwgt goutt 0 120f $ the gain stage's load: disc input ~100 fF and ~20 fF of wire, estimated
Cwt outt 0 20f $ estimated wire

.control
set num_threads=1
op
let v_mo_room = v(xa6.vddf) - v(xa6.o1)
let v_casc_vds = v(xa6.o1) - v(xa6.a)
let vout_dc = v(out6)
echo "v_mo_room_v = $&v_mo_room"
echo "v_casc_vds_v = $&v_casc_vds"
echo "out_dc_v = $&vout_dc"
* run 1: voltage injection
alter vi6 acmag=1
alter vi3 acmag=1
alter vi2 acmag=1
alter ii6 acmag=0
alter ii3 acmag=0
alter ii2 acmag=0
ac dec 40 1k 10g
let v1a = v(fb6)
let i1a = i(vi6)
let v1b = v(fb3)
let i1b = i(vi3)
let v1c = v(fb2)
let i1c = i(vi2)
let aol = v(out6) / v(in6)
* run 2: current injection
alter vi6 acmag=0
alter vi3 acmag=0
alter vi2 acmag=0
alter ii6 acmag=1
alter ii3 acmag=1
alter ii2 acmag=1
ac dec 40 1k 10g
let da = 2 * (ac1.i1a * v(fb6) - ac1.v1a * i(vi6)) + ac1.v1a + i(vi6)
let db6 = 2 * (ac1.i1b * v(fb3) - ac1.v1b * i(vi3)) + ac1.v1b + i(vi3)
let dc2 = 2 * (ac1.i1c * v(fb2) - ac1.v1c * i(vi2)) + ac1.v1c + i(vi2)
let t6 = da / (1 - da)
let t3 = db6 / (1 - db6)
let t2 = dc2 / (1 - dc2)
let t6db = db(t6)
let t3db = db(t3)
let t2db = db(t2)
let t6ph = 180 / pi * cph(t6)
let t3ph = 180 / pi * cph(t3)
let t2ph = 180 / pi * cph(t2)
let aoldb = db(ac1.aol)
let fc6 = -1e30
let fc3 = -1e30
let ph6 = -1e30
let ph3 = -1e30
let fc2 = -1e30
let ph2 = -1e30
let aol_db = -1e30
meas ac fc6 when t6db=0 fall=1
meas ac fc3 when t3db=0 fall=1
meas ac ph6 find t6ph at=$&fc6
meas ac ph3 find t3ph at=$&fc3
meas ac fc2 when t2db=0 fall=1
meas ac ph2 find t2ph at=$&fc2
meas ac aol_db find aoldb at=10k
if fc6 < -1e29 or fc3 < -1e29 or fc2 < -1e29 or ph6 < -1e29 or ph3 < -1e29 or ph2 < -1e29 or aol_db < -1e29
  echo "Error: a measure of the loop bench failed"
  quit 1
end
let phase_margin_deg = 180 + ph6
let phase_margin_3p4_deg = 180 + ph3
let crossover_mhz = fc6 / 1e6
let crossover_3p4_mhz = fc3 / 1e6
let phase_margin_2p_deg = 180 + ph2
let crossover_2p_mhz = fc2 / 1e6
let t0db = t6db[0]
echo "phase_margin_deg = $&phase_margin_deg"
echo "phase_margin_3p4_deg = $&phase_margin_3p4_deg"
echo "crossover_mhz = $&crossover_mhz"
echo "crossover_3p4_mhz = $&crossover_3p4_mhz"
echo "phase_margin_2p_deg = $&phase_margin_2p_deg"
echo "crossover_2p_mhz = $&crossover_2p_mhz"
echo "open_loop_gain_db = $&aol_db"
echo "loop_gain_1khz_db = $&t0db"
.endc
.end
