figtoa pair: search, a lone 8 fC pulse, then two 8 fC pulses 25 ns apart
* The whole IP with the calibration logic, from a supply ramp (R3). After the
* search (done at 8.60 us): a lone 8 fC pulse at 9.2 us, then a pair at
* 9.6 us and 9.625 us, all into 3.4 pF. measure.hits prints toa_shift_ps, the
* ToA of the pair's second pulse less that of the lone one (R9). The deck
* prints undershoot_mv, how far the gain output sits below its baseline when
* the second pulse arrives (25 ns after the first), and tia_tail_mv, the TIA
* output's distance from its baseline at the same time.
* the clock runs throughout (1e6 cycles, 25 ms)
.param nclk=1000000
.include $ROOT/benches/lib/rig.inc
Xlogic clk rst_n start hitb ovr ci5 ci4 ci3 ci2 ci1 ci0 done err d5 d4 d3 d2 d1 d0 figtoa_logic
Xsen in 0 figtoa_sensor q=8 td=9.2u cdet=3.4p
Xq1 in 0 figtoa_charge q=8 td=9.6u
Xq2 in 0 figtoa_charge q=8 td=9.625u
Rst start low 1k
Rov ovr low 1k
Rc5 ci5 low 1k
Rc4 ci4 low 1k
Rc3 ci3 low 1k
Rc2 ci2 low 1k
Rc1 ci1 low 1k
Rc0 ci0 low 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(hit) v(done) v(xdut.xch.gout) v(xdut.xch.tout)
tran 50p 9.9u 0 1n
meas tran tdone WHEN v(done)=0.9 RISE=1
meas tran gbase AVG v(xdut.xch.gout) FROM=9.55u TO=9.6u
meas tran gnow FIND v(xdut.xch.gout) AT=9.625u
meas tran tbase AVG v(xdut.xch.tout) FROM=9.55u TO=9.6u
meas tran tnow FIND v(xdut.xch.tout) AT=9.625u
let tdone_us = tdone * 1e6
let undershoot_mv = 1e3 * (gbase - gnow)
let tia_tail_mv = 1e3 * (tbase - tnow)
echo "tdone_us = $&tdone_us"
echo "undershoot_mv = $&undershoot_mv"
echo "tia_tail_mv = $&tia_tail_mv"
let hit = v(hit)
wrdata tran.txt hit
echo "vdd $&vnom" > schedule.txt
echo "count_from 9.0e-6" >> schedule.txt
echo "count_to 9.9e-6" >> schedule.txt
echo "window 20e-9" >> schedule.txt
echo "pulses 3" >> schedule.txt
echo "t0 9.2e-6" >> schedule.txt
echo "t1 9.6e-6" >> schedule.txt
echo "t2 9.625e-6" >> schedule.txt
.endc
.end
