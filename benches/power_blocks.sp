figtoa power_blocks: supply current by block at the trim code, from one operating point
* The whole IP (bias + channel) settled at code c0 + N3 with no charge: the
* idle state in which the channel bench averages its power_mw (9.0 to
* 9.2 us, after the search). The code comes from the DC search of
* benches/lib/settled.inc (c0, the toggle code; the logic's search finds the
* same), as in the jitter bench.
*  1. op at c0 + N3 with `.options savecurrents`: every device's terminal
*     currents as vectors (@m...[id], [is], [ig], [ib], @r...[i], @d...[id]).
*  2. power_mw: the supply's current at that point times vdd, the whole
*     deck's (IP and hit's buffer), the channel bench's figure without its
*     clock and logic.
*  3. write op.raw (ASCII) with every vector; measure.power_blocks then
*     reads the run's netlist (run.sp and cells.spice in the run folder),
*     finds every device terminal on the supply net vdd, adds their
*     currents by the block that holds them (xdut.xbias, xdut.xch.xtia,
*     .xgain, .xdac, .xdisc) and prints power_<block>_mw, power_ip_mw, their
*     sum, and power_other_mw (hit's buffer, the bench's own).
* No device is moved or added inside the IP: each block's current is the sum
* of the currents that its own devices draw from vdd.
.include $ROOT/cells/channel.spice
.include $ROOT/cells/figtoa.spice
.include $ROOT/benches/lib/sensor.inc
* vnom: the supply voltage as a vector of the control language
.csparam vnom={vdd}
.options savecurrents

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Xdut vdd 0 in hit d5 d4 d3 d2 d1 d0 figtoa
Xsen in 0 figtoa_sensor q=8 td=1n cdet=3.4p
.include $ROOT/benches/lib/settled.inc

.control
set num_threads=1
set filetype=ascii
* ---- 1. the trim code c0 + N3 on the DAC, as the logic leaves it
let code_op = c0 + n3
echo "code_op = $&code_op"
let c = code_op
let k = 5
while k >= 0
  let bit = floor(c/2^k)
  let c = c - bit*2^k
  let lv = bit*vnom
  set kk = "$&k"
  alter vd$kk dc = $&lv
  let k = k - 1
end
op
* ---- 2. the supply's power at that point
let power_mw = -1e3 * i(vsup) * vnom
let hit_v = v(hit)
echo "power_mw = $&power_mw"
echo "hit_v = $&hit_v"
* ---- 3. every vector of the operating point for measure.power_blocks
write op.raw
.endc
.end
