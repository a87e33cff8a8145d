figtoa mismatch: one fixed-seed mismatch sample of the whole channel, trimmed and untrimmed
* signoff runs this deck once per sample, with mismatch on every device of
* every block: the gain stage and its replica, DAC, disc, TIA and bias, all
* in the same run as the search that trims them (R4). From a supply ramp:
*  1. the search (done at 8.60 us) sets the trim code c0 + N3;
*  2. from 9.2 us, lone charges of 2.40, 2.45, ... 3.60 fC into 3.4 pF,
*     200 ns apart: threshold_fc, the least charge that fires (row
*     threshold_mismatch);
*  3. from 14.1 us, override puts code UNTRIM on the DAC, the code that the
*     mismatch-free typical search gives; from 14.3 us lone charges of 2.0,
*     2.1, ... 4.0 fC: threshold_untrimmed_fc (row threshold_sigma_untrimmed).
* the clock stops after 360 cycles (9.0 us), once the search is done; the
* override at 14.1 us needs none
.param nclk=360
.include $ROOT/benches/lib/rig.inc
Xlogic clk rst_n start hitb ovr ci5 ci4 ci3 ci2 ci1 ci0 done err d5 d4 d3 d2 d1 d0 figtoa_logic
.param q0=2.40 dq=0.05 t1=9.2u sp=200n uq0=2.0 udq=0.1 ut1=14.3u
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
* override and code_in from logic-level sources through 1 kOhm: code UNTRIM = 39
* (100111) from 14.1 us; code_in is ignored while override is low
Vov ovs 0 PWL(0 0 14.1u 0 14.1002u {vdd})
Rov ovs ovr 1k
Vhi hi 0 {vdd}
Rc5 ci5 hi 1k
Rc4 ci4 low 1k
Rc3 ci3 low 1k
Rc2 ci2 hi 1k
Rc1 ci1 hi 1k
Rc0 ci0 hi 1k
Rst start low 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(hit) v(done) v(err) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 50p 18.35u 0 1n
meas tran tdone WHEN v(done)=0.9 RISE=1
meas tran vb5 FIND v(d5) AT=9.0u
meas tran vb4 FIND v(d4) AT=9.0u
meas tran vb3 FIND v(d3) AT=9.0u
meas tran vb2 FIND v(d2) AT=9.0u
meas tran vb1 FIND v(d1) AT=9.0u
meas tran vb0 FIND v(d0) AT=9.0u
meas tran verr FIND v(err) AT=9.0u
let half = 0.5 * vnom
let code = 32*(vb5 gt half) + 16*(vb4 gt half) + 8*(vb3 gt half) + 4*(vb2 gt half) + 2*(vb1 gt half) + (vb0 gt half)
let err = verr gt half
let tdone_us = tdone * 1e6
echo "code = $&code"
echo "err = $&err"
echo "tdone_us = $&tdone_us"
let hit = v(hit)
wrdata tran.txt hit
echo "vdd $&vnom" > schedule.txt
echo "t_first 9.2e-6" >> schedule.txt
echo "spacing 200e-9" >> schedule.txt
echo "window 30e-9" >> schedule.txt
echo "pulses 25" >> schedule.txt
echo "q0_fc 2.40" >> schedule.txt
echo "dq_fc 0.05" >> schedule.txt
echo "u_t_first 14.3e-6" >> schedule.txt
echo "u_pulses 21" >> schedule.txt
echo "u_q0_fc 2.0" >> schedule.txt
echo "u_dq_fc 0.1" >> schedule.txt
.endc
.end
