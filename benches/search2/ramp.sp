figtoa2 search2 ramp: both channels' searches from one supply ramp, then 8 fC into each
* figtoa2 (one bias, two channels) with both channels' calibration logic in
* one d_cosim instance (benches/lib/logic2.inc), from a supply that ramps from
* 0 to vdd in 1 us through a package model of 0.5 Ohm and 1 nH (a bond wire)
* on vdd; vss is the bench's ground. The clock, reset and drive are those of
* benches/lib/rig.inc: 40 MHz with 100 ps edges through 50 Ohm, reset
* released at 1.2125 us through 1 kOhm, start, override and code_in low
* through 1 kOhm; hit_a and hit_b each loaded by a kit buffer input
* (sky130_fd_sc_hd__buf_1) and ~100 um of wire. Both searches run at once;
* done rises at about 8.6 us. Then 8 fC into A at 9.2 us and into B at
* 9.3 us (each into its pad's 3.4 pF), and a quiet window to 9.45 us.
* Prints (x = a, b)
*   code_x, err_x, tdone_x_us   each logic's code and err at 9.1 us, and when done rose
*   hits_x                 rising edges of hit_x from 9.0 us to the end (must be 1)
*   toa_x_ns               the ToA of each channel's pulse (hit_x's rising edge less
*                          the pulse's start)
*   power_mw               supply power (at the source) averaged over the idle window
*                          9.0 to 9.2 us, after both searches
*   power_per_channel_mw   power_mw over two
*   idle_vbn_v, idle_tout_x_v, idle_gref_x_mv   vbn, each TIA's output and each
*                          gout - ref at 9.15 us, for the driver's check that its DC
*                          deck simulates the same cell (mismatch draws included)
* Steps of at most 5 ns, as the single-channel ramp benches.
.include $ROOT/cells/channel.spice
.options klu
.include $ROOT/cells/figtoa2.spice
.include $ROOT/benches/lib/sensor.inc
.include $ROOT/benches/lib/logic2.inc
.csparam vnom={vdd}

Vsup vsup 0 PWL(0 0 1u {vdd})
Rsup vsup vpk 0.5
Lsup vpk vdd 1n
Xdut vdd 0 in_a hit_a da5 da4 da3 da2 da1 da0 in_b hit_b db5 db4 db3 db2 db1 db0 figtoa2
Xnexta hit_a 0 0 vdd vdd hitb_a sky130_fd_sc_hd__buf_1
Cw_hit_a hit_a 0 10f
Xnextb hit_b 0 0 vdd vdd hitb_b sky130_fd_sc_hd__buf_1
Cw_hit_b hit_b 0 10f
Xsena in_a 0 figtoa_sensor q=8 td=9.2u cdet=3.4p
Xsenb in_b 0 figtoa_sensor q=8 td=9.3u cdet=3.4p

* clock and reset as benches/lib/rig.inc (reset half a clock from an edge)
Vclk clk_s 0 PULSE(0 {vdd} 0 100p 100p 12.4n 25n 1000000)
Rclk clk_s clk 50
Vrst rst_s 0 PWL(0 0 1.2125u 0 1.213u {vdd})
Rrst rst_s rst_n 1k
Vlow low 0 0
Rst start low 1k
Rova ovr_a low 1k
Rovb ovr_b low 1k
Rca5 cia5 low 1k
Rca4 cia4 low 1k
Rca3 cia3 low 1k
Rca2 cia2 low 1k
Rca1 cia1 low 1k
Rca0 cia0 low 1k
Rcb5 cib5 low 1k
Rcb4 cib4 low 1k
Rcb3 cib3 low 1k
Rcb2 cib2 low 1k
Rcb1 cib1 low 1k
Rcb0 cib0 low 1k
Xlogic clk rst_n start hitb_a ovr_a cia5 cia4 cia3 cia2 cia1 cia0 hitb_b ovr_b cib5 cib4 cib3 cib2 cib1 cib0
+ done_a err_a da5 da4 da3 da2 da1 da0 done_b err_b db5 db4 db3 db2 db1 db0 figtoa_logic2

.control
set num_threads=1
save v(hit_a) v(hit_b) v(done_a) v(done_b) v(err_a) v(err_b) v(da5) v(da4) v(da3) v(da2) v(da1) v(da0)
+ v(db5) v(db4) v(db3) v(db2) v(db1) v(db0) i(vsup) v(xdut.vbn) v(xdut.xcha.tout) v(xdut.xchb.tout)
+ v(xdut.xcha.gout) v(xdut.xcha.ref) v(xdut.xchb.gout) v(xdut.xchb.ref)
tran 50p 9.45u 0 5n
let half = 0.5*vnom
* a failed meas keeps an old value: each result starts as a flag and is checked
let tda = -1
let tdb = -1
let toa_a = -1
let toa_b = -1
meas tran tda WHEN v(done_a)=$&half RISE=1
meas tran tdb WHEN v(done_b)=$&half RISE=1
if tda < 0 or tdb < 0
  echo "Error: search2 ramp: a search did not end (done_a at $&tda, done_b at $&tdb)"
  quit 1
end
meas tran toa_a WHEN v(hit_a)=$&half RISE=1 FROM=9.2u
meas tran toa_b WHEN v(hit_b)=$&half RISE=1 FROM=9.3u
meas tran iavg AVG i(vsup) FROM=9.0u TO=9.2u
meas tran verra FIND v(err_a) AT=9.1u
meas tran verrb FIND v(err_b) AT=9.1u
meas tran vbn_i FIND v(xdut.vbn) AT=9.15u
meas tran touta FIND v(xdut.xcha.tout) AT=9.15u
meas tran toutb FIND v(xdut.xchb.tout) AT=9.15u
let gra = v(xdut.xcha.gout) - v(xdut.xcha.ref)
let grb = v(xdut.xchb.gout) - v(xdut.xchb.ref)
meas tran grefa FIND gra AT=9.15u
meas tran grefb FIND grb AT=9.15u
* each channel's code at 9.1 us, bit by bit
let code_a = 0
let code_b = 0
let k = 5
while k >= 0
  set kk = "$&k"
  meas tran vba FIND v(da$kk) AT=9.1u
  meas tran vbb FIND v(db$kk) AT=9.1u
  let code_a = code_a + 2^k*(vba gt half)
  let code_b = code_b + 2^k*(vbb gt half)
  let k = k - 1
end
* rising edges of each hit from 9.0 us to the end
let w = time ge 9.0u
let hva = v(hit_a) gt half
let hvb = v(hit_b) gt half
let n = length(hva)
let upa = (hva[1,n-1] - hva[0,n-2]) * w[1,n-1]
let upb = (hvb[1,n-1] - hvb[0,n-2]) * w[1,n-1]
let hits_a = mean(upa gt 0) * (n - 1)
let hits_b = mean(upb gt 0) * (n - 1)
let err_a = verra gt half
let err_b = verrb gt half
let tdone_a_us = 1e6*tda
let tdone_b_us = 1e6*tdb
let power_mw = -1e3 * iavg * vnom
let power_per_channel_mw = power_mw / 2
echo "code_a = $&code_a"
echo "code_b = $&code_b"
echo "err_a = $&err_a"
echo "err_b = $&err_b"
echo "tdone_a_us = $&tdone_a_us"
echo "tdone_b_us = $&tdone_b_us"
echo "hits_a = $&hits_a"
echo "hits_b = $&hits_b"
if toa_a > 0
  let toa_a_ns = 1e9*(toa_a - 9.2u)
  echo "toa_a_ns = $&toa_a_ns"
end
if toa_b > 0
  let toa_b_ns = 1e9*(toa_b - 9.3u)
  echo "toa_b_ns = $&toa_b_ns"
end
echo "power_mw = $&power_mw"
echo "power_per_channel_mw = $&power_per_channel_mw"
let idle_gref_a_mv = 1e3*grefa
let idle_gref_b_mv = 1e3*grefb
echo "idle_vbn_v = $&vbn_i"
echo "idle_tout_a_v = $&touta"
echo "idle_tout_b_v = $&toutb"
echo "idle_gref_a_mv = $&idle_gref_a_mv"
echo "idle_gref_b_mv = $&idle_gref_b_mv"
.endc
.end
