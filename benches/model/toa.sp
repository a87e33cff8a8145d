figtoa model toa: the transistors' ToA and ToT over 6 to 20 fC, for the model's comparison
* The whole IP (bias + channel) as benches/large.sp: the code on d[5:0] from
* logic-level sources through 1 kOhm; c0, the toggle code, by the DC search of
* benches/lib/settled.inc; the DAC at c0 + N3 (N3 = 15, the logic's trim).
* One short transient per charge, each from its own operating point (a settled
* baseline): Q = 6, 8, 10, 12, 15, 20 fC into 3.4 pF, the pulse at 1 ns.
* ToA = the rising edge of hit through VDD/2 less the pulse's start; ToT = the
* falling edge less the rising one. Each record is written to toa_q<Q>.txt
* (time, hit, gout - ref) for the model's plots.
* Prints toggle_code_dc, code_trim, toa_q<Q>_ns and tot_q<Q>_ns.
.options klu
.include $ROOT/cells/channel.spice
.include $ROOT/cells/figtoa.spice
.include $ROOT/benches/lib/sensor.inc
.csparam vnom={vdd}

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Xdut vdd 0 in hit d5 d4 d3 d2 d1 d0 figtoa
Xsen in 0 figtoa_sensor q=8 td=1n cdet=3.4p
.include $ROOT/benches/lib/settled.inc

.control
set num_threads=1
set wr_singlescale
let tpulse = 1e-9
let half = 0.5*vnom
* ---- the trim code c0 + N3 on the DAC (c0 from benches/lib/settled.inc)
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
save v(hit) v(xdut.xch.gout) v(xdut.xch.ref)
let qs = vector(6)
let qs[0] = 6
let qs[1] = 8
let qs[2] = 10
let qs[3] = 12
let qs[4] = 15
let qs[5] = 20
let k = 0
while k < 6
  let q = qs[k]
  let ip = q*1e-6
  alter @i.xsen.isig[pulse] = [ 0 $&ip 1n 0.2n 0.2n 0.8n 1 ]
  tran 2p 9n 0 5p
  let m_r = -1
  let m_f = -1
  meas tran m_r WHEN v(hit)=$&half RISE=1 FROM=$&tpulse
  meas tran m_f WHEN v(hit)=$&half FALL=1 FROM=$&tpulse
  if m_r < 0
    echo "Error: model toa: $&q fC did not fire"
    quit 1
  end
  if m_f < m_r
    echo "Error: model toa: the hit of $&q fC did not end within the record"
    quit 1
  end
  let vd = v(xdut.xch.gout) - v(xdut.xch.ref)
  set qq = "$&q"
  wrdata toa_q{$qq}.txt v(hit) vd
  let toa_ns = 1e9*(m_r - tpulse)
  let tot_ns = 1e9*(m_f - m_r)
  echo "toa_q{$qq}_ns = $&toa_ns"
  echo "tot_q{$qq}_ns = $&tot_ns"
  setplot const
  destroy all
  let k = k + 1
end
.endc
.end
