figtoa burst: search, then 5, 8, 12 and 20 fC 200 ns apart
* The whole IP with the calibration logic, from a supply ramp (R3). After the
* search (done at 8.60 us) one pulse each of 5, 8, 12 and 20 fC into
* 3.4 pF, from 9.2 us, 200 ns apart. measure.hits prints fires (rising edges
* of hit from 9.0 us to the end; each pulse must fire once: 4), the ToA and
* ToT of each pulse, and tot_step_min_ns (ToT must rise with charge).
* the clock runs throughout (1e6 cycles, 25 ms)
.param nclk=1000000
.include $ROOT/benches/lib/rig.inc
Xlogic clk rst_n start hitb ovr ci5 ci4 ci3 ci2 ci1 ci0 done err d5 d4 d3 d2 d1 d0 figtoa_logic
Xsen in 0 figtoa_sensor q=5 td=9.2u cdet=3.4p
Xq1 in 0 figtoa_charge q=8 td=9.4u
Xq2 in 0 figtoa_charge q=12 td=9.6u
Xq3 in 0 figtoa_charge q=20 td=9.8u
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
save v(hit) v(done)
tran 50p 10.0u 0 1n
meas tran tdone WHEN v(done)=0.9 RISE=1
let tdone_us = tdone * 1e6
echo "tdone_us = $&tdone_us"
let hit = v(hit)
wrdata tran.txt hit
echo "vdd $&vnom" > schedule.txt
echo "count_from 9.0e-6" >> schedule.txt
echo "count_to 10.0e-6" >> schedule.txt
echo "window 30e-9" >> schedule.txt
echo "pulses 4" >> schedule.txt
echo "t0 9.2e-6" >> schedule.txt
echo "t1 9.4e-6" >> schedule.txt
echo "t2 9.6e-6" >> schedule.txt
echo "t3 9.8e-6" >> schedule.txt
.endc
.end
