figtoa channel: supply ramp, settle, calibration search, one 8 fC pulse, quiet window
* The whole IP (bias + channel) with the calibration logic acting on it
* through d_cosim, from a supply ramp of 1 us (R3). After the search ends
* (done at about 8.9 us) the channel idles, one 8 fC pulse into 3.4 pF comes
* at 9.2 us, and a quiet window of 250 ns follows.
* Prints: hits (rising edges of hit from 9.0 us to the end; must be 1),
* toa_ns and tot_ns of the pulse, code and err of the logic, tdone_us, and
* power_mw (supply power averaged over the idle window 9.0 to 9.2 us).
* the clock runs throughout (1e6 cycles, 25 ms). Steps of at most 5 ns (1 ns
* before): at tt the same figures to the last digit printed (code 39, ToA
* 1.84383 ns, ToT 2.3515 ns, 5.75083 mW), in 58 s against 74 s: the clock's
* edges, not the step limit, set most of the steps
.param nclk=1000000
.include $ROOT/benches/lib/rig.inc
Xlogic clk rst_n start hitb ovr ci5 ci4 ci3 ci2 ci1 ci0 done err d5 d4 d3 d2 d1 d0 figtoa_logic
Xsen in 0 figtoa_sensor q=8 td=9.2u cdet=3.4p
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
save v(hit) v(done) v(err) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) i(Vsup)
tran 50p 9.45u 0 5n
meas tran tdone WHEN v(done)=0.9 RISE=1
meas tran iavg AVG i(Vsup) FROM=9.0u TO=9.2u
meas tran vb5 FIND v(d5) AT=9.1u
meas tran vb4 FIND v(d4) AT=9.1u
meas tran vb3 FIND v(d3) AT=9.1u
meas tran vb2 FIND v(d2) AT=9.1u
meas tran vb1 FIND v(d1) AT=9.1u
meas tran vb0 FIND v(d0) AT=9.1u
meas tran verr FIND v(err) AT=9.1u
let half = 0.5 * vnom
let code = 32*(vb5 gt half) + 16*(vb4 gt half) + 8*(vb3 gt half) + 4*(vb2 gt half) + 2*(vb1 gt half) + (vb0 gt half)
let err = verr gt half
let power_mw = -1e3 * iavg * vnom
let tdone_us = tdone * 1e6
echo "code = $&code"
echo "err = $&err"
echo "tdone_us = $&tdone_us"
echo "power_mw = $&power_mw"
let hit = v(hit)
wrdata tran.txt hit
echo "vdd $&vnom" > schedule.txt
echo "count_from 9.0e-6" >> schedule.txt
echo "count_to 9.45e-6" >> schedule.txt
echo "window 20e-9" >> schedule.txt
echo "pulses 1" >> schedule.txt
echo "t0 9.2e-6" >> schedule.txt
.endc
.end
