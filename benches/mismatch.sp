figtoa mismatch: one fixed-seed mismatch sample of the whole channel, trimmed and untrimmed, with the trim's terms
* signoff runs this deck once per sample, with mismatch on every device of
* every block: the gain stage and its replica, DAC, disc, TIA and bias, all
* in the same run as the search that trims them (R4). From the rig's supply
* ramp:
*  1. the search (done at 8.60 us) sets the trim code c0 + N3;
*  2. from 9.0 us, under override, code 0 then the 13 codes c0 - 6 ... c0 + 6
*     around the search's own toggle code, 50 ns each (the threshold bench's
*     sweep, R5): measure.threshold gives the search target, the lowest code
*     at which hit is low at the end of its hold, and toggle_error_lsb =
*     c0 - target (project row toggle_mismatch);
*  3. override drops at 9.7 us and the search's code is back on the DAC: the
*     step, step_mv = (ref at c0 + N3 less ref at c0) / N3, the mean step over
*     the codes that the trim adds;
*  4. from 10.0 us, lone charges of 2.40, 2.45, ... 3.60 fC into 3.4 pF, 200 ns
*     apart: threshold_fc, the least charge that fires (rows
*     threshold_mismatch, threshold_mismatch_margin); the last, 3.60 fC,
*     gives the chain's gain, gain_mv_per_fc, from the gain output's peak
*     above its baseline, as the threshold bench, and the TIA's part of it,
*     tia_mv_per_fc, from the TIA output's dip below its baseline;
*  5. from 14.95 us `fix` puts code UNTRIM = 39 on the DAC, the code that the
*     mismatch-free typical search gives; from 15.1 us lone charges of 2.0,
*     2.1, ... 4.0 fC: threshold_untrimmed_fc (stretch row
*     threshold_sigma_untrimmed).
* The clock stops after 390 cycles (9.75 us), once the sweep has handed the
* DAC back to the search's code; `fix` acts on a multiplexer and needs none.
* Steps of at most 5 ns (1 ns before): on samples 1 to 4 at tt the same
* codes and thresholds, trimmed and untrimmed, in 68 s against 115 s (scratch
* copies of the earlier deck); the threshold bench gave 2.95 fC and a gain of
* 34.5811 against 34.5814 mV/fC.
.param nclk=390
.include $ROOT/benches/lib/rig.inc
.param q0=2.40 dq=0.05 t1=10.0u sp=200n uq0=2.0 udq=0.1 ut1=15.1u
Xsen in 0 figtoa_sensor q={q0} td={t1} cdet=3.4p
Xq01 in 0 figtoa_charge q={q0+1*dq} td={t1+1*sp}
Xq02 in 0 figtoa_charge q={q0+2*dq} td={t1+2*sp}
Xq03 in 0 figtoa_charge q={q0+3*dq} td={t1+3*sp}
Xq04 in 0 figtoa_charge q={q0+4*dq} td={t1+4*sp}
Xq05 in 0 figtoa_charge q={q0+5*dq} td={t1+5*sp}
Xq06 in 0 figtoa_charge q={q0+6*dq} td={t1+6*sp}
Xq07 in 0 figtoa_charge q={q0+7*dq} td={t1+7*sp}
Xq08 in 0 figtoa_charge q={q0+8*dq} td={t1+8*sp}
Xq09 in 0 figtoa_charge q={q0+9*dq} td={t1+9*sp}
Xq10 in 0 figtoa_charge q={q0+10*dq} td={t1+10*sp}
Xq11 in 0 figtoa_charge q={q0+11*dq} td={t1+11*sp}
Xq12 in 0 figtoa_charge q={q0+12*dq} td={t1+12*sp}
Xq13 in 0 figtoa_charge q={q0+13*dq} td={t1+13*sp}
Xq14 in 0 figtoa_charge q={q0+14*dq} td={t1+14*sp}
Xq15 in 0 figtoa_charge q={q0+15*dq} td={t1+15*sp}
Xq16 in 0 figtoa_charge q={q0+16*dq} td={t1+16*sp}
Xq17 in 0 figtoa_charge q={q0+17*dq} td={t1+17*sp}
Xq18 in 0 figtoa_charge q={q0+18*dq} td={t1+18*sp}
Xq19 in 0 figtoa_charge q={q0+19*dq} td={t1+19*sp}
Xq20 in 0 figtoa_charge q={q0+20*dq} td={t1+20*sp}
Xq21 in 0 figtoa_charge q={q0+21*dq} td={t1+21*sp}
Xq22 in 0 figtoa_charge q={q0+22*dq} td={t1+22*sp}
Xq23 in 0 figtoa_charge q={q0+23*dq} td={t1+23*sp}
Xq24 in 0 figtoa_charge q={q0+24*dq} td={t1+24*sp}
Xu00 in 0 figtoa_charge q={uq0+0*udq} td={ut1+0*sp}
Xu01 in 0 figtoa_charge q={uq0+1*udq} td={ut1+1*sp}
Xu02 in 0 figtoa_charge q={uq0+2*udq} td={ut1+2*sp}
Xu03 in 0 figtoa_charge q={uq0+3*udq} td={ut1+3*sp}
Xu04 in 0 figtoa_charge q={uq0+4*udq} td={ut1+4*sp}
Xu05 in 0 figtoa_charge q={uq0+5*udq} td={ut1+5*sp}
Xu06 in 0 figtoa_charge q={uq0+6*udq} td={ut1+6*sp}
Xu07 in 0 figtoa_charge q={uq0+7*udq} td={ut1+7*sp}
Xu08 in 0 figtoa_charge q={uq0+8*udq} td={ut1+8*sp}
Xu09 in 0 figtoa_charge q={uq0+9*udq} td={ut1+9*sp}
Xu10 in 0 figtoa_charge q={uq0+10*udq} td={ut1+10*sp}
Xu11 in 0 figtoa_charge q={uq0+11*udq} td={ut1+11*sp}
Xu12 in 0 figtoa_charge q={uq0+12*udq} td={ut1+12*sp}
Xu13 in 0 figtoa_charge q={uq0+13*udq} td={ut1+13*sp}
Xu14 in 0 figtoa_charge q={uq0+14*udq} td={ut1+14*sp}
Xu15 in 0 figtoa_charge q={uq0+15*udq} td={ut1+15*sp}
Xu16 in 0 figtoa_charge q={uq0+16*udq} td={ut1+16*sp}
Xu17 in 0 figtoa_charge q={uq0+17*udq} td={ut1+17*sp}
Xu18 in 0 figtoa_charge q={uq0+18*udq} td={ut1+18*sp}
Xu19 in 0 figtoa_charge q={uq0+19*udq} td={ut1+19*sp}
Xu20 in 0 figtoa_charge q={uq0+20*udq} td={ut1+20*sp}
* the logic with the sweep around its own toggle code and the fixed-code window
* (benches/lib/sweep.sv); go at 8.99 us, fix from 14.95 us
Xlogic clk rst_n start hitb go fix done err d5 d4 d3 d2 d1 d0 ovr figtoa_logic_sweep
Vgo go_s 0 PWL(0 0 8.99u 0 8.9905u {vdd})
Rgo go_s go 1k
Vfix fix_s 0 PWL(0 0 14.95u 0 14.9505u {vdd})
Rfix fix_s fix 1k
Rst start low 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(hit) v(done) v(err) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.xch.tout) v(xdut.xch.gout) v(xdut.xch.ref)
tran 50p 19.15u 0 5n
meas tran tdone WHEN v(done)=0.9 RISE=1
meas tran vb5 FIND v(d5) AT=8.95u
meas tran vb4 FIND v(d4) AT=8.95u
meas tran vb3 FIND v(d3) AT=8.95u
meas tran vb2 FIND v(d2) AT=8.95u
meas tran vb1 FIND v(d1) AT=8.95u
meas tran vb0 FIND v(d0) AT=8.95u
meas tran verr FIND v(err) AT=8.95u
let half = 0.5 * vnom
let code = 32*(vb5 gt half) + 16*(vb4 gt half) + 8*(vb3 gt half) + 4*(vb2 gt half) + 2*(vb1 gt half) + (vb0 gt half)
let err = verr gt half
let tdone_us = tdone * 1e6
echo "code = $&code"
echo "err = $&err"
echo "tdone_us = $&tdone_us"
* the sweep: code 0 from 9.00 us, then codes first + i (i = 0..12) from 9.05 + 0.05 i us;
* c0 is i = 6, read 2.5 ns before the end of its hold
let first = code - 21
if first < 1
  let first = 1
end
meas tran ref_c0 FIND v(xdut.xch.ref) AT=9.3975u
* the trim code back on from 9.70 us: ref settled over 9.85 to 9.95 us
meas tran ref_trim AVG v(xdut.xch.ref) FROM=9.85u TO=9.95u
let step_mv = 1e3 * (ref_trim - ref_c0) / 15
echo "step_mv = $&step_mv"
* the chain's gain: the 3.60 fC pulse (the last of the trimmed staircase, at 14.8 us)
meas tran gbase AVG v(xdut.xch.gout) FROM=14.7u TO=14.8u
meas tran gpeak MAX v(xdut.xch.gout) FROM=14.8u TO=14.83u
meas tran tbase AVG v(xdut.xch.tout) FROM=14.7u TO=14.8u
meas tran tmin MIN v(xdut.xch.tout) FROM=14.8u TO=14.83u
let gain_mv_per_fc = 1e3 * (gpeak - gbase) / 3.60
let tia_mv_per_fc = 1e3 * (tbase - tmin) / 3.60
echo "gain_mv_per_fc = $&gain_mv_per_fc"
echo "tia_mv_per_fc = $&tia_mv_per_fc"
let hit = v(hit)
wrdata tran.txt hit
echo "vdd $&vnom" > schedule.txt
echo "t_first 10.0e-6" >> schedule.txt
echo "spacing 200e-9" >> schedule.txt
echo "window 30e-9" >> schedule.txt
echo "pulses 25" >> schedule.txt
echo "q0_fc 2.40" >> schedule.txt
echo "dq_fc 0.05" >> schedule.txt
echo "u_t_first 15.1e-6" >> schedule.txt
echo "u_pulses 21" >> schedule.txt
echo "u_q0_fc 2.0" >> schedule.txt
echo "u_dq_fc 0.1" >> schedule.txt
echo "sweep_t0 9.0e-6" >> schedule.txt
echo "sweep_hold 50e-9" >> schedule.txt
echo "sweep_first $&first" >> schedule.txt
echo "sweep_count 13" >> schedule.txt
echo "code $&code" >> schedule.txt
echo "n3 15" >> schedule.txt
.endc
.end
