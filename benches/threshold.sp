figtoa threshold: search, code sweep under override, staircase of lone charges
* The whole IP with the calibration logic, from a supply ramp (R3):
*  1. the search (done at about 8.85 us) sets the trim code c0 + N3;
*  2. from 9.0 us, under override, code 0 then codes 18 to 30 for 50 ns each
*     (R5): the search target is the lowest code at which hit is low at the
*     end of its hold; toggle_error_lsb = c0 - target;
*  3. override drops at 9.7 us and the search's code is back on the DAC; from
*     10.0 us lone charges of 2.40, 2.45, ... 3.60 fC into 3.4 pF, 200 ns apart
*     (R5): threshold_fc is the least charge that fires.
* measure.threshold reads hit and the schedule this deck writes. The deck
* also prints gain_mv_per_fc (R6): the gain stage's output peak for the
* 3.60 fC pulse over its charge, above the baseline before it.
.include $ROOT/benches/lib/rig.inc
.param q0=2.40 dq=0.05 t1=10.0u sp=200n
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
* the logic with the code sweep (bench stimulus, benches/lib/sweep.sv); go at 8.99 us
Xlogic clk rst_n start hitb go done err d5 d4 d3 d2 d1 d0 ovr figtoa_logic_sweep
Vgo go_s 0 PWL(0 0 8.99u 0 8.9905u {vdd})
Rgo go_s go 1k
Rst start low 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(hit) v(done) v(err) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.xch.gout)
tran 50p 14.9u 0 1n
meas tran tdone WHEN v(done)=0.9 RISE=1
meas tran vb5 FIND v(d5) AT=8.95u
meas tran vb4 FIND v(d4) AT=8.95u
meas tran vb3 FIND v(d3) AT=8.95u
meas tran vb2 FIND v(d2) AT=8.95u
meas tran vb1 FIND v(d1) AT=8.95u
meas tran vb0 FIND v(d0) AT=8.95u
meas tran verr FIND v(err) AT=8.95u
meas tran gbase AVG v(xdut.xch.gout) FROM=14.7u TO=14.8u
meas tran gpeak MAX v(xdut.xch.gout) FROM=14.8u TO=14.83u
let half = 0.5 * vnom
let code = 32*(vb5 gt half) + 16*(vb4 gt half) + 8*(vb3 gt half) + 4*(vb2 gt half) + 2*(vb1 gt half) + (vb0 gt half)
let err = verr gt half
let tdone_us = tdone * 1e6
let gain_mv_per_fc = 1e3 * (gpeak - gbase) / 3.60
echo "code = $&code"
echo "err = $&err"
echo "tdone_us = $&tdone_us"
echo "gain_mv_per_fc = $&gain_mv_per_fc"
let hit = v(hit)
wrdata tran.txt hit
echo "vdd $&vnom" > schedule.txt
echo "t_first 10.0e-6" >> schedule.txt
echo "spacing 200e-9" >> schedule.txt
echo "window 30e-9" >> schedule.txt
echo "pulses 25" >> schedule.txt
echo "q0_fc 2.40" >> schedule.txt
echo "dq_fc 0.05" >> schedule.txt
echo "sweep_t0 9.0e-6" >> schedule.txt
echo "sweep_hold 50e-9" >> schedule.txt
echo "sweep_first 18" >> schedule.txt
echo "sweep_count 13" >> schedule.txt
echo "code $&code" >> schedule.txt
echo "n3 15" >> schedule.txt
.endc
.end
