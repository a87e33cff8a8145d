figtoa pair: ToA of the second of two 8 fC pulses 25 ns apart against a lone one (R9)
* The whole IP (bias + channel), settled at the trim code c0 + N3
* (benches/lib/settled.inc: c0 by the DC search of the toggle code, N3 = 15,
* the code that the logic's search gives at every corner). Two short
* transients, each from that operating point (a settled baseline), in steps
* of at most 10 ps, as benches/large.sp:
*   case 0: a lone 8 fC pulse at 30 ns;
*   case 1: 8 fC at 5 ns and 8 fC at 30 ns, 25 ns later;
* all into 3.4 pF. ToA = the rising edge of hit through VDD/2 less the
* pulse's start.
* Prints
*   toggle_code_dc, code_trim   the toggle code and the code on the DAC
*   toa_lone_ns             ToA of the lone 8 fC pulse
*   toa_second_ns           ToA of the pair's second pulse
*   toa_shift_ps            toa_second less toa_lone (row pair)
*   undershoot_mv           the gain output gout below its baseline when the
*                           second pulse starts (R9: <= 2 mV)
*   tia_tail_mv             the TIA output tout off its baseline at the same
*                           time, positive when below it (R9: <= 0.5 mV)
* A single 480 ns record with 1 ns steps put the ToA 10 to 90 ps off a record
* in 50 ps steps (burst bench, tt), which the 10 ps steps here avoid.
.options klu
.include $ROOT/cells/channel.spice
.include $ROOT/cells/figtoa.spice
.include $ROOT/benches/lib/sensor.inc
* vnom: the supply voltage as a vector of the control language
.csparam vnom={vdd}

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Xdut vdd 0 in hit d5 d4 d3 d2 d1 d0 figtoa
* the second pulse (with the pad's 3.4 pF) and the first, which alter scales
Xsen in 0 figtoa_sensor q=8 td=30n cdet=3.4p
Xfirst in 0 figtoa_charge q=0 td=5n
.include $ROOT/benches/lib/settled.inc

.control
set num_threads=1
let tsecond = 30e-9
let tfirst = 5e-9
let tstop = 38e-9
let half = 0.5*vnom
* the trim code c0 + N3 on the DAC
let code_trim = c0 + n3
echo "code_trim = $&code_trim"
let c = code_trim
let k = 5
while k >= 0
  let bit = floor(c/2^k)
  let c = c - bit*2^k
  let lv = bit*vnom
  set kk = "$&k"
  alter vd$kk dc = $&lv
  let k = k - 1
end
save v(hit) v(xdut.xch.gout) v(xdut.xch.tout)
let toa = 0*vector(2)
let und = 0*vector(2)
let tail = 0*vector(2)
let k = 0
while k < 2
  let ib = 8e-6*k
  let tb = tfirst
  alter @i.xfirst.isig[pulse] = [ 0 $&ib $&tb 0.2n 0.2n 0.8n 1 ]
  tran 10p $&tstop 0 10p
  * a failed meas keeps an old value: each result starts as a flag and is checked
  let m_toa = -1
  let m_h = -1
  let m_gb = -1
  let m_gs = -1
  let m_tb = -1
  let m_ts = -1
  meas tran m_toa WHEN v(hit)=$&half RISE=1 FROM=$&tsecond
  meas tran m_h FIND v(hit) AT=$&tsecond
  meas tran m_gb AVG v(xdut.xch.gout) FROM=1n TO=4.5n
  meas tran m_gs FIND v(xdut.xch.gout) AT=$&tsecond
  meas tran m_tb AVG v(xdut.xch.tout) FROM=1n TO=4.5n
  meas tran m_ts FIND v(xdut.xch.tout) AT=$&tsecond
  if m_toa < 0
    echo "Error: pair: case $&k: the pulse at 30 ns did not fire"
    quit 1
  end
  if m_h > 0.1*vnom
    echo "Error: pair: case $&k: hit is still high when the pulse at 30 ns starts"
    quit 1
  end
  if m_gb < 0 or m_tb < 0
    echo "Error: pair: case $&k: no gout or tout baseline"
    quit 1
  end
  set s_toa = "$&m_toa"
  set s_gb = "$&m_gb"
  set s_gs = "$&m_gs"
  set s_tb = "$&m_tb"
  set s_ts = "$&m_ts"
  setplot const
  destroy all
  let toa[k] = $s_toa - tsecond
  let und[k] = $s_gb - $s_gs
  let tail[k] = $s_tb - $s_ts
  let k = k + 1
end
let toa_lone_ns = 1e9*toa[0]
let toa_second_ns = 1e9*toa[1]
let toa_shift_ps = 1e12*(toa[1] - toa[0])
let undershoot_mv = 1e3*und[1]
let tia_tail_mv = 1e3*tail[1]
echo "toa_lone_ns = $&toa_lone_ns"
echo "toa_second_ns = $&toa_second_ns"
echo "toa_shift_ps = $&toa_shift_ps"
echo "undershoot_mv = $&undershoot_mv"
echo "tia_tail_mv = $&tia_tail_mv"
.endc
.end
