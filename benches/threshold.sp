figtoa threshold: search, code sweep under override, staircase of lone charges
* The whole IP with the calibration logic, from a supply ramp (R3):
*  1. the search (done at about 8.6 us) sets the trim code c0 + N3;
*  2. from 9.0 us, under override, code 0 then the 13 codes c0 - 6 ... c0 + 6
*     around the search's own toggle code (18 to 30 for c0 = 24), 50 ns each
*     (R5): the search target is the lowest code at which hit is low at the
*     end of its hold; toggle_error_lsb = c0 - target;
*  3. override drops at 9.7 us and the search's code is back on the DAC; from
*     t1 = 10.0 us, 37 lone charges into 3.4 pF, sp = 200 ns apart (R5):
*     1.8 to 2.4 fC in steps of 0.1, 2.45 to 3.55 fC in steps of 0.05 and
*     3.6 to 4.2 fC in steps of 0.1, so the staircase spans the rows' whole
*     window, 1.8 to 4.2 fC (D5), finely where the typical row binds;
*     threshold_fc is the least charge that fires.
* measure.threshold reads hit and the schedule this deck writes. The deck
* also prints gain_mv_per_fc (R6): the gain stage's output peak for the
* 3.60 fC pulse over its charge, above the baseline before it.
* sp is a parameter: `signoff sim ... --at sp=400n` makes the run with double
* spacing of design review R5.
* the clock stops after 392 cycles (9.8 us), once the sweep has handed the DAC
* back to the search's code. Steps of at most 5 ns (1 ns before): at tt the
* same search, sweep and threshold (code 39, target 24, 2.95 fC) and a gain
* of 34.5811 against 34.5814 mV/fC, in 55 s against 126 s
.param nclk=392
.include $ROOT/benches/lib/rig.inc
.param t1=10.0u sp=200n
.param q00=1.80 q01=1.90 q02=2.00 q03=2.10 q04=2.20 q05=2.30 q06=2.40 q07=2.45
.param q08=2.50 q09=2.55 q10=2.60 q11=2.65 q12=2.70 q13=2.75 q14=2.80 q15=2.85
.param q16=2.90 q17=2.95 q18=3.00 q19=3.05 q20=3.10 q21=3.15 q22=3.20 q23=3.25
.param q24=3.30 q25=3.35 q26=3.40 q27=3.45 q28=3.50 q29=3.55 q30=3.60 q31=3.70
.param q32=3.80 q33=3.90 q34=4.00 q35=4.10 q36=4.20
.csparam spc={sp}
.csparam tstop={t1+37*sp+100n}
.csparam tq={t1+30*sp}
Xsen in 0 figtoa_sensor q={q00} td={t1} cdet=3.4p
Xq01 in 0 figtoa_charge q={q01} td={t1+1*sp}
Xq02 in 0 figtoa_charge q={q02} td={t1+2*sp}
Xq03 in 0 figtoa_charge q={q03} td={t1+3*sp}
Xq04 in 0 figtoa_charge q={q04} td={t1+4*sp}
Xq05 in 0 figtoa_charge q={q05} td={t1+5*sp}
Xq06 in 0 figtoa_charge q={q06} td={t1+6*sp}
Xq07 in 0 figtoa_charge q={q07} td={t1+7*sp}
Xq08 in 0 figtoa_charge q={q08} td={t1+8*sp}
Xq09 in 0 figtoa_charge q={q09} td={t1+9*sp}
Xq10 in 0 figtoa_charge q={q10} td={t1+10*sp}
Xq11 in 0 figtoa_charge q={q11} td={t1+11*sp}
Xq12 in 0 figtoa_charge q={q12} td={t1+12*sp}
Xq13 in 0 figtoa_charge q={q13} td={t1+13*sp}
Xq14 in 0 figtoa_charge q={q14} td={t1+14*sp}
Xq15 in 0 figtoa_charge q={q15} td={t1+15*sp}
Xq16 in 0 figtoa_charge q={q16} td={t1+16*sp}
Xq17 in 0 figtoa_charge q={q17} td={t1+17*sp}
Xq18 in 0 figtoa_charge q={q18} td={t1+18*sp}
Xq19 in 0 figtoa_charge q={q19} td={t1+19*sp}
Xq20 in 0 figtoa_charge q={q20} td={t1+20*sp}
Xq21 in 0 figtoa_charge q={q21} td={t1+21*sp}
Xq22 in 0 figtoa_charge q={q22} td={t1+22*sp}
Xq23 in 0 figtoa_charge q={q23} td={t1+23*sp}
Xq24 in 0 figtoa_charge q={q24} td={t1+24*sp}
Xq25 in 0 figtoa_charge q={q25} td={t1+25*sp}
Xq26 in 0 figtoa_charge q={q26} td={t1+26*sp}
Xq27 in 0 figtoa_charge q={q27} td={t1+27*sp}
Xq28 in 0 figtoa_charge q={q28} td={t1+28*sp}
Xq29 in 0 figtoa_charge q={q29} td={t1+29*sp}
Xq30 in 0 figtoa_charge q={q30} td={t1+30*sp}
Xq31 in 0 figtoa_charge q={q31} td={t1+31*sp}
Xq32 in 0 figtoa_charge q={q32} td={t1+32*sp}
Xq33 in 0 figtoa_charge q={q33} td={t1+33*sp}
Xq34 in 0 figtoa_charge q={q34} td={t1+34*sp}
Xq35 in 0 figtoa_charge q={q35} td={t1+35*sp}
Xq36 in 0 figtoa_charge q={q36} td={t1+36*sp}
* the logic with the code sweep (bench stimulus, benches/lib/sweep.sv); go at 8.99 us;
* fix, the fixed-code window of the mismatch bench, stays low
Xlogic clk rst_n start hitb go fix done err d5 d4 d3 d2 d1 d0 ovr figtoa_logic_sweep
Vgo go_s 0 PWL(0 0 8.99u 0 8.9905u {vdd})
Rgo go_s go 1k
Rfix fix low 1k
Rst start low 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(hit) v(done) v(err) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.xch.gout)
tran 50p $&tstop 0 5n
meas tran tdone WHEN v(done)=0.9 RISE=1
meas tran vb5 FIND v(d5) AT=8.95u
meas tran vb4 FIND v(d4) AT=8.95u
meas tran vb3 FIND v(d3) AT=8.95u
meas tran vb2 FIND v(d2) AT=8.95u
meas tran vb1 FIND v(d1) AT=8.95u
meas tran vb0 FIND v(d0) AT=8.95u
meas tran verr FIND v(err) AT=8.95u
let tb0 = tq - 100n
let tq1 = tq + 30n
meas tran gbase AVG v(xdut.xch.gout) FROM=$&tb0 TO=$&tq
meas tran gpeak MAX v(xdut.xch.gout) FROM=$&tq TO=$&tq1
let half = 0.5 * vnom
let code = 32*(vb5 gt half) + 16*(vb4 gt half) + 8*(vb3 gt half) + 4*(vb2 gt half) + 2*(vb1 gt half) + (vb0 gt half)
let err = verr gt half
let tdone_us = tdone * 1e6
* the sweep's first code: c0 - 6, as benches/lib/sweep.sv takes it (floored at 1)
let first = code - 21
if first < 1
  let first = 1
end
let gain_mv_per_fc = 1e3 * (gpeak - gbase) / 3.60
echo "code = $&code"
echo "err = $&err"
echo "tdone_us = $&tdone_us"
echo "gain_mv_per_fc = $&gain_mv_per_fc"
let hit = v(hit)
wrdata tran.txt hit
echo "vdd $&vnom" > schedule.txt
echo "t_first 10.0e-6" >> schedule.txt
echo "spacing $&spc" >> schedule.txt
echo "window 30e-9" >> schedule.txt
echo "pulses 37" >> schedule.txt
echo "q_0 1.80" >> schedule.txt
echo "q_1 1.90" >> schedule.txt
echo "q_2 2.00" >> schedule.txt
echo "q_3 2.10" >> schedule.txt
echo "q_4 2.20" >> schedule.txt
echo "q_5 2.30" >> schedule.txt
echo "q_6 2.40" >> schedule.txt
echo "q_7 2.45" >> schedule.txt
echo "q_8 2.50" >> schedule.txt
echo "q_9 2.55" >> schedule.txt
echo "q_10 2.60" >> schedule.txt
echo "q_11 2.65" >> schedule.txt
echo "q_12 2.70" >> schedule.txt
echo "q_13 2.75" >> schedule.txt
echo "q_14 2.80" >> schedule.txt
echo "q_15 2.85" >> schedule.txt
echo "q_16 2.90" >> schedule.txt
echo "q_17 2.95" >> schedule.txt
echo "q_18 3.00" >> schedule.txt
echo "q_19 3.05" >> schedule.txt
echo "q_20 3.10" >> schedule.txt
echo "q_21 3.15" >> schedule.txt
echo "q_22 3.20" >> schedule.txt
echo "q_23 3.25" >> schedule.txt
echo "q_24 3.30" >> schedule.txt
echo "q_25 3.35" >> schedule.txt
echo "q_26 3.40" >> schedule.txt
echo "q_27 3.45" >> schedule.txt
echo "q_28 3.50" >> schedule.txt
echo "q_29 3.55" >> schedule.txt
echo "q_30 3.60" >> schedule.txt
echo "q_31 3.70" >> schedule.txt
echo "q_32 3.80" >> schedule.txt
echo "q_33 3.90" >> schedule.txt
echo "q_34 4.00" >> schedule.txt
echo "q_35 4.10" >> schedule.txt
echo "q_36 4.20" >> schedule.txt
echo "sweep_t0 9.0e-6" >> schedule.txt
echo "sweep_hold 50e-9" >> schedule.txt
echo "sweep_first $&first" >> schedule.txt
echo "sweep_count 13" >> schedule.txt
echo "code $&code" >> schedule.txt
echo "n3 15" >> schedule.txt
.endc
.end
