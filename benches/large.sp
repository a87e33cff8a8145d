figtoa large: ToA of an 8 fC pulse 25 ns after a large charge (finding D3)
* The whole IP (bias + channel) with the code on d[5:0] from logic-level
* sources through 1 kOhm, as benches/jitter.sp:
*  1. c0, the toggle code, by the binary search of DC operating points in
*     benches/lib/settled.inc (the lowest code at which the preamp's output is
*     negative on the baseline); the DAC then gets c0 + N3 (N3 = 15), the
*     logic's trim.
*  2. Three short transients, each from its own operating point (a settled
*     baseline): a lone 8 fC pulse at 30 ns; 100 fC at 5 ns and 8 fC at 30 ns;
*     40 fC at 5 ns and 8 fC at 30 ns. All into 3.4 pF. ToA = the rising edge
*     of hit through VDD/2 less the pulse's start.
* Prints
*   toggle_code_dc, code_trim    the toggle code and the code on the DAC
*   gout_base_v           the gain output's baseline before the first pulse (D7)
*   toa_lone_ns           ToA of the lone 8 fC pulse
*   toa_shift_100fc_ps    ToA of the 8 fC pulse 25 ns after 100 fC, less toa_lone
*   toa_shift_40fc_ps     the same after 40 fC
*   tot_100fc_ns, tot_40fc_ns   ToT of the large pulses (each must end before 30 ns)
*   undershoot_100fc_mv, undershoot_40fc_mv   gout below its baseline at 30 ns
*   tia_tail_100fc_mv, tia_tail_40fc_mv       the TIA output (tout) off its baseline at
*                         30 ns, positive when above it (the part of the shift that the
*                         gain stage does not make)
* KLU, the sparse solver: at tt the same figures as the default one, in 2/3
* of the time (84 s against 124 s)
.options klu
.include $ROOT/cells/channel.spice
.include $ROOT/cells/figtoa.spice
.include $ROOT/benches/lib/sensor.inc
* vnom: the supply voltage as a vector of the control language
.csparam vnom={vdd}

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Xdut vdd 0 in hit d5 d4 d3 d2 d1 d0 figtoa
* the probe pulse (8 fC, with the pad's 3.4 pF) and the large charge before it;
* the control section moves and scales them with alter
Xsen in 0 figtoa_sensor q=8 td=30n cdet=3.4p
Xbig in 0 figtoa_charge q=0 td=5n
.include $ROOT/benches/lib/settled.inc

.control
set num_threads=1
* probe and large pulse start times (s); a pulse of q fC has a peak current of q uA
let tprobe = 30e-9
let tbig = 5e-9
let tstop = 38e-9
let half = 0.5*vnom
* ---- 1. c0: the DC search of benches/lib/settled.inc, run before this section
* ---- 2. the trim code c0 + N3 on the DAC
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
* ---- 3. transients: case 0 lone 8 fC, case 1 after 100 fC, case 2 after 40 fC
save v(hit) v(xdut.xch.gout) v(xdut.xch.tout)
let qbig = 0*vector(3)
let qbig[1] = 100
let qbig[2] = 40
let toa = 0*vector(3)
let tot = 0*vector(3)
let und = 0*vector(3)
let tail = 0*vector(3)
let k = 0
while k < 3
  let ib = qbig[k]*1e-6
  let tb = tbig
  alter @i.xbig.isig[pulse] = [ 0 $&ib $&tb 0.2n 0.2n 0.8n 1 ]
  tran 10p $&tstop 0 10p
  * a failed meas keeps an old value: each result starts as a flag and is checked
  let m_probe = -1
  let m_hprobe = -1
  let m_gb = -1
  let m_gp = -1
  let m_tb = -1
  let m_tp = -1
  meas tran m_probe WHEN v(hit)=$&half RISE=1 FROM=$&tprobe
  meas tran m_hprobe FIND v(hit) AT=$&tprobe
  meas tran m_gb AVG v(xdut.xch.gout) FROM=1n TO=4.5n
  meas tran m_gp FIND v(xdut.xch.gout) AT=$&tprobe
  meas tran m_tb AVG v(xdut.xch.tout) FROM=1n TO=4.5n
  meas tran m_tp FIND v(xdut.xch.tout) AT=$&tprobe
  if m_probe < 0
    echo "Error: large: case $&k: the 8 fC pulse did not fire"
    quit 1
  end
  if m_hprobe > 0.1*vnom
    echo "Error: large: case $&k: hit is still high when the 8 fC pulse starts"
    quit 1
  end
  if m_gb < 0
    echo "Error: large: case $&k: no gout baseline"
    quit 1
  end
  set s_toa = "$&m_probe"
  set s_und = "$&m_gb"
  set s_undp = "$&m_gp"
  set s_tb = "$&m_tb"
  set s_tp = "$&m_tp"
  if k > 0
    * ToT of the large pulse: its rising edge after tbig and the falling edge after it
    let m_br = -1
    let m_bf = -1
    meas tran m_br WHEN v(hit)=$&half RISE=1 FROM=$&tbig
    meas tran m_bf WHEN v(hit)=$&half FALL=1 FROM=$&tbig
    if m_br < 0
      echo "Error: large: case $&k: the large pulse did not fire"
      quit 1
    end
    if m_bf < m_br
      echo "Error: large: case $&k: the large pulse's hit did not end"
      quit 1
    end
    let totb = m_bf - m_br
    set s_tot = "$&totb"
  else
    set s_tot = "0"
  end
  setplot const
  destroy all
  let toa[k] = $s_toa - tprobe
  let tot[k] = $s_tot
  let und[k] = $s_und - $s_undp
  let tail[k] = $s_tp - $s_tb
  if k = 0
    let gout_base_v = $s_und
  end
  let k = k + 1
end
let toa_lone_ns = 1e9*toa[0]
let toa_shift_100fc_ps = 1e12*(toa[1] - toa[0])
let toa_shift_40fc_ps = 1e12*(toa[2] - toa[0])
let tot_100fc_ns = 1e9*tot[1]
let tot_40fc_ns = 1e9*tot[2]
let undershoot_100fc_mv = 1e3*und[1]
let undershoot_40fc_mv = 1e3*und[2]
let tia_tail_100fc_mv = 1e3*tail[1]
let tia_tail_40fc_mv = 1e3*tail[2]
echo "gout_base_v = $&gout_base_v"
echo "toa_lone_ns = $&toa_lone_ns"
echo "toa_shift_100fc_ps = $&toa_shift_100fc_ps"
echo "toa_shift_40fc_ps = $&toa_shift_40fc_ps"
echo "tot_100fc_ns = $&tot_100fc_ns"
echo "tot_40fc_ns = $&tot_40fc_ns"
echo "undershoot_100fc_mv = $&undershoot_100fc_mv"
echo "undershoot_40fc_mv = $&undershoot_40fc_mv"
echo "tia_tail_100fc_mv = $&tia_tail_100fc_mv"
echo "tia_tail_40fc_mv = $&tia_tail_40fc_mv"
.endc
.end
