figtoa model disc: the discriminator's trip points and its delay against overdrive, for the model
* figtoa_bias (its vbn and vbp) and seven copies of figtoa_disc, each with
* its inputs as the channel presents them, in one run:
*   inn  the threshold as ref presents it: vref (the trim code's ref, from the
*        chain bench) behind ~2.5 kOhm (res_high_po, R_D of the replica) with
*        0.97 pF (cap_mim_m3_1) to vdd on the pin, as the gain stage's XCRF
*   inp  the gain stage's output: a source behind ~2.5 kOhm (res_high_po, R_D)
*   hit  one sky130_fd_sc_hd__buf_1 input and 10 fF of wire, as in the channel
* The sources come from pwl.inc, which the model bench writes:
*   vt   copy 0: inp - inn at the trim code's baseline, then a slow triangle
*        through the hysteresis window (20 uV/ns inside -3 to +4.5 mV)
*   v1..v6  copies 1 to 6: the model chain's own pulse (its fitted response)
*        for six charges, on the trim code's baseline, the pulse at 1 ns
* Run 1 (triangle, 0.9 us): trip points of inp - inn at the pins of copy 0,
*   where hit crosses VDD/2 rising and falling: "trip <rise mV> <fall mV>".
* Run 2 (pulses, 12 ns): for each copy, "pulse <k> <t_up> <t_hit_rise>
*   <t_dn> <t_hit_fall> <peak mV>", t_up where inp - inn at the pins crosses
*   the rising trip point upwards, t_dn where it crosses the falling one
*   downwards, times in ns, peak the largest inp - inn; the records of
*   inp - inn at the pins of copies 1 to 6 go to disc_pulses.txt.
.include pwl.inc
.csparam vnom={vdd}
.csparam vbase_c={vbase}

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Xbias vdd 0 vbn vbp vcn vbr figtoa_bias
Cw_vbn vbn 0 50f
Cw_vbp vbp 0 50f

Vinn vinns 0 {vref}
.subckt model_disc_copy vdd vss vsrc vinns vbn vbp hit
XRP vsrc inp vss sky130_fd_pr__res_high_po w=1 l=6.7 $ ~2.5 kOhm: the gain stage's output, R_D
XRN vinns inn vss sky130_fd_pr__res_high_po w=1 l=6.7 $ ~2.5 kOhm: the replica's R_D
XCN inn vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ Cref 0.97 pF to vdd
Cw_gout inp vss 20f
Cw_ref inn vss 30f
Xd vdd vss inp inn hit vbn vbp figtoa_disc
Xnext hit vss vss vdd vdd hitb sky130_fd_sc_hd__buf_1
Cw_hit hit vss 10f
.ends model_disc_copy
X0 vdd 0 vt vinns vbn vbp h0 model_disc_copy
X1 vdd 0 v1 vinns vbn vbp h1 model_disc_copy
X2 vdd 0 v2 vinns vbn vbp h2 model_disc_copy
X3 vdd 0 v3 vinns vbn vbp h3 model_disc_copy
X4 vdd 0 v4 vinns vbn vbp h4 model_disc_copy
X5 vdd 0 v5 vinns vbn vbp h5 model_disc_copy
X6 vdd 0 v6 vinns vbn vbp h6 model_disc_copy
.nodeset v(h0)=0 v(h1)=0 v(h2)=0 v(h3)=0 v(h4)=0 v(h5)=0 v(h6)=0

.control
set num_threads=1
let half = 0.5*vnom
* ---- run 1: the triangle on copy 0
save v(x0.inp) v(x0.inn) v(h0)
tran 0.1n 0.9u 0 0.5n
let vd = v(x0.inp) - v(x0.inn)
let t_r = -1
let t_f = -1
meas tran t_r WHEN v(h0)=$&half RISE=1
meas tran t_f WHEN v(h0)=$&half FALL=1
if t_r < 0 or t_f < 0
  echo "Error: model disc: hit did not cross VDD/2 on both ramps"
  quit 1
end
meas tran trip_r FIND vd AT=$&t_r
meas tran trip_f FIND vd AT=$&t_f
let trip_r_mv = 1e3*trip_r
let trip_f_mv = 1e3*trip_f
echo "trip $&trip_r_mv $&trip_f_mv"
set s_tr = "$&trip_r"
set s_tf = "$&trip_f"
setplot const
destroy all
let vup = $s_tr
let vdn = $s_tf
* ---- run 2: the pulses on copies 1 to 6
save all
tran 2p 12n 0 2p
let vd1 = v(x1.inp) - v(x1.inn)
let vd2 = v(x2.inp) - v(x2.inn)
let vd3 = v(x3.inp) - v(x3.inn)
let vd4 = v(x4.inp) - v(x4.inn)
let vd5 = v(x5.inp) - v(x5.inn)
let vd6 = v(x6.inp) - v(x6.inn)
wrdata disc_pulses.txt vd1 vd2 vd3 vd4 vd5 vd6
let k = 1
while k <= 6
  set kk = "$&k"
  let vd = v(x{$kk}.inp) - v(x{$kk}.inn)
  let m_u = -1
  let m_r = -1
  let m_d = -1
  let m_f = -1
  meas tran m_u WHEN vd=$&vup RISE=1 FROM=0.5n
  meas tran m_r WHEN v(h{$kk})=$&half RISE=1 FROM=0.5n
  meas tran m_d WHEN vd=$&vdn FALL=1 FROM=0.5n
  meas tran m_f WHEN v(h{$kk})=$&half FALL=1 FROM=0.5n
  meas tran m_pk MAX vd
  if m_u < 0 or m_r < 0 or m_d < 0 or m_f < 0
    echo "Error: model disc: copy $&k did not fire and end within the record"
    quit 1
  end
  let tu = 1e9*m_u
  let tr = 1e9*m_r
  let td = 1e9*m_d
  let tf = 1e9*m_f
  let pk = 1e3*m_pk
  echo "pulse $&k $&tu $&tr $&td $&tf $&pk"
  let k = k + 1
end
.endc
.end
