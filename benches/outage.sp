figtoa outage: a cold start and search, a supply interruption, a second search after it, one 8 fC pulse
* The whole IP (bias + channel; the DAC and the discriminator from their
* extraction) and its calibration logic through d_cosim (40 MHz, start = 0,
* override = 0, n3 = 15), fed through 0.5 Ohm of package and bond wire.
*   0 - 1 us        vdd ramps from 0 V (a cold start, as benches/lib/rig.inc);
*                   rst_n is released at 1.2125 us and the search ends at about
*                   8.6 us with the cold start's code, code_cold
*   tf = 9.5 us     the IP has sat at its trim code at full supply, settled;
*                   rst_n falls (the logic, on the same supply, is reset) and
*                   vdd falls to 0 V in 100 ns
*   toff            vdd stays at 0 V (the coupling capacitor of the gain stage
*                   keeps its charge)
*   tret            vdd is back, after a 100 ns ramp
*   tret + trel     rst_n is released: the search runs again (T_SETTLE, then
*                   six trials and two confirmations, done about 7.4 us later)
*   + 8 us          one 8 fC pulse into 3.4 pF; 250 ns of record follow
* toff and trel are parameters that the rows' `at` sets (by hand:
*   signoff sim signoff/figtoa_outage.toml outage --corner tt --at toff=50u --at trel=100n).
* Loads as an integrator's: each code bit reaches the IP through a kit
* sky130_fd_sc_hd__buf_2 on the IP's supply with 5 fF of wire; hit drives
* 20 fF of wire and a sky130_fd_sc_hd__buf_1, whose output the logic reads.
* The clock runs while the logic works: from 0 to 9.4 us and from 1 us before
* the second release to the end. While rst_n is low the logic is held in
* reset and the clock reaches nothing else (only the logic's input bridge), so
* stopping it there changes no figure; its edges would only add breakpoints.
* Prints:
*   code_cold, err_cold  the cold start's search (at 9.4 us)
*   code, err, done      the search after the interruption (100 ns before the pulse)
*   code_shift           code - code_cold
*   g_tap_fall_mv        gate g of the gain stage less its bias tap, at tf: the
*                        operating point that the interruption starts from
*   g_tap_trial_mv       the same when the first trial begins (T_SETTLE after
*                        the second release): the baseline that the search sees
*   hits, pulses_missed, pulses_fired_twice, hits_outside (measure.hits,
*                        figures noise): rising edges of hit from 7.5 us after
*                        the second release (the search is done) to the end
.param tf=9.5u
.param tret={tf + 200n + toff}
.param trst={tret + trel}
.param tp={trst + 8u}
.param tend={tp + 250n}
.param tc2={trst - 1u + 12.5n}
.csparam vnom={vdd}
.csparam tf={tf}
.csparam trst={trst}
.csparam tp={tp}
.csparam tend={tend}
.options klu
.include $ROOT/cells/channel.spice
.include $ROOT/cells/figtoa.spice
.include $ROOT/benches/lib/sensor.inc
.include $ROOT/benches/lib/logic.inc
Vlow low 0 0

Vsup vsup 0 PWL(0 0 1u {vdd} {tf} {vdd} {tf + 100n} 0 {tf + 100n + toff} 0 {tret} {vdd})
Rsup vsup vdd 0.5
Xdut vdd 0 in hit d5 d4 d3 d2 d1 d0 figtoa
Xsen in 0 figtoa_sensor q=8 td={tp} cdet=3.4p
Cw_hit hit 0 20f
Xnext hit 0 0 vdd vdd hitb sky130_fd_sc_hd__buf_1

* the logic, its code through kit buffers on the IP's supply
Xlogic clk rst_n start hitb ovr ci5 ci4 ci3 ci2 ci1 ci0 done err q5 q4 q3 q2 q1 q0 figtoa_logic
Xb5 q5 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
Xb4 q4 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
Xb3 q3 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
Xb2 q2 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
Xb1 q1 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
Xb0 q0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
Cw5 d5 0 5f
Cw4 d4 0 5f
Cw3 d3 0 5f
Cw2 d2 0 5f
Cw1 d1 0 5f
Cw0 d0 0 5f
Rst start low 1k
Rov ovr low 1k
Rc5 ci5 low 1k
Rc4 ci4 low 1k
Rc3 ci3 low 1k
Rc2 ci2 low 1k
Rc1 ci1 low 1k
Rc0 ci0 low 1k

* 40 MHz, 100 ps edges through 50 Ohm: 376 cycles for the cold start, then
* from tc2 to the end; tc2 puts the second release half a clock from an edge
Vclk1 clka 0 PULSE(0 {vdd} 0 100p 100p 12.4n 25n 376)
Vclk2 clks clka PULSE(0 {vdd} {tc2} 100p 100p 12.4n 25n {ceil((tend - tc2) / 25n) + 1})
Rclk clks clk 50
Vrst rst_s 0 PWL(0 0 1.2125u 0 1.213u {vdd} {tf} {vdd} {tf + 0.5n} 0 {tret + trel} 0 {tret + trel + 0.5n} {vdd})
Rrst rst_s rst_n 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(hit) v(done) v(err) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) v(xdut.xch.xgain.g) v(xdut.xch.xgain.tap)
tran 50p $&tend 0 5n
let half = 0.5 * vnom
meas tran c5 FIND v(q5) AT=9.4u
meas tran c4 FIND v(q4) AT=9.4u
meas tran c3 FIND v(q3) AT=9.4u
meas tran c2 FIND v(q2) AT=9.4u
meas tran c1 FIND v(q1) AT=9.4u
meas tran c0 FIND v(q0) AT=9.4u
meas tran cerr FIND v(err) AT=9.4u
let code_cold = 32*(c5 gt half) + 16*(c4 gt half) + 8*(c3 gt half) + 4*(c2 gt half) + 2*(c1 gt half) + (c0 gt half)
let err_cold = cerr gt half
let tm = tp - 100n
meas tran b5 FIND v(q5) AT=$&tm
meas tran b4 FIND v(q4) AT=$&tm
meas tran b3 FIND v(q3) AT=$&tm
meas tran b2 FIND v(q2) AT=$&tm
meas tran b1 FIND v(q1) AT=$&tm
meas tran b0 FIND v(q0) AT=$&tm
meas tran berr FIND v(err) AT=$&tm
meas tran bdone FIND v(done) AT=$&tm
let code = 32*(b5 gt half) + 16*(b4 gt half) + 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
let err = berr gt half
let done = bdone gt half
let code_shift = code - code_cold
let gt = v(xdut.xch.xgain.g) - v(xdut.xch.xgain.tap)
meas tran gfall FIND gt AT=$&tf
let ttrial = trst + 3.2u
meas tran gtrial FIND gt AT=$&ttrial
let g_tap_fall_mv = 1e3 * gfall
let g_tap_trial_mv = 1e3 * gtrial
echo "code_cold = $&code_cold"
echo "err_cold = $&err_cold"
echo "code = $&code"
echo "err = $&err"
echo "done = $&done"
echo "code_shift = $&code_shift"
echo "g_tap_fall_mv = $&g_tap_fall_mv"
echo "g_tap_trial_mv = $&g_tap_trial_mv"
let hit = v(hit)
wrdata tran.txt hit
let cfrom = trst + 7.5u
echo "vdd $&vnom" > schedule.txt
echo "count_from $&cfrom" >> schedule.txt
echo "count_to $&tend" >> schedule.txt
echo "window 20e-9" >> schedule.txt
echo "pulses 1" >> schedule.txt
echo "t0 $&tp" >> schedule.txt
.endc
.end
