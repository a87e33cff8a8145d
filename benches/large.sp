figtoa large: ToA of an 8 fC pulse 25 ns after a large charge (finding D3)
* The whole IP (bias + channel) with the code on d[5:0] from logic-level
* sources through 1 kOhm, as benches/jitter.sp:
*  1. c0, the toggle code, by the jitter bench's binary search of DC operating
*     points (the lowest code at which the preamp's output is negative on the
*     baseline); the DAC then gets c0 + N3 (N3 = 15), the logic's trim.
*  2. Three short transients, each from its own operating point (a settled
*     baseline): a lone 8 fC pulse at 30 ns; 100 fC at 5 ns and 8 fC at 30 ns;
*     40 fC at 5 ns and 8 fC at 30 ns. All into 3.4 pF. ToA = the rising edge
*     of hit through VDD/2 less the pulse's start.
* Prints
*   code_c0, code_trim    the toggle code and the code on the DAC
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
* hit's next stage: a kit buffer input and ~100 um of wire
Xnext hit 0 0 vdd vdd hitb sky130_fd_sc_hd__buf_1
Cw_hit hit 0 10f
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* logic-level code sources, the drive of a small standard cell
Vd5 s5 0 DC 0
Vd4 s4 0 DC 0
Vd3 s3 0 DC 0
Vd2 s2 0 DC 0
Vd1 s1 0 DC 0
Vd0 s0 0 DC 0
Rd5 s5 d5 1k
Rd4 s4 d4 1k
Rd3 s3 d3 1k
Rd2 s2 d2 1k
Rd1 s1 d1 1k
Rd0 s0 d0 1k
* on the baseline below the threshold the comparator's state is hit low; the
* nodeset keeps each operating point off the metastable point of its feedback
.nodeset v(hit)=0

.control
set num_threads=1
let n3 = 15
* probe and large pulse start times (s); a pulse of q fC has a peak current of q uA
let tprobe = 30e-9
let tbig = 5e-9
let tstop = 38e-9
let half = 0.5*vnom
* ---- 1. binary search of the toggle code on DC operating points (as benches/jitter.sp)
let reg = 0
let bitw = 32
while bitw >= 1
  let code = reg + bitw
  let c = code
  let v5 = floor(c/32)*vnom
  let c = c - 32*floor(c/32)
  let v4 = floor(c/16)*vnom
  let c = c - 16*floor(c/16)
  let v3 = floor(c/8)*vnom
  let c = c - 8*floor(c/8)
  let v2 = floor(c/4)*vnom
  let c = c - 4*floor(c/4)
  let v1 = floor(c/2)*vnom
  let c = c - 2*floor(c/2)
  let v0 = c*vnom
  alter vd5 dc = $&v5
  alter vd4 dc = $&v4
  alter vd3 dc = $&v3
  alter vd2 dc = $&v2
  alter vd1 dc = $&v1
  alter vd0 dc = $&v0
  op
  let pd = v(xdut.xch.xdisc.pa_p) - v(xdut.xch.xdisc.pa_n)
  set pds = "$&pd"
  setplot const
  destroy all
  let pdc = $pds
  if pdc > 0
    let reg = code
  end
  let bitw = bitw / 2
end
let code_c0 = reg + 1
echo "code_c0 = $&code_c0"
if code_c0 + n3 > 63
  echo "Error: large: toggle code $&code_c0 leaves no room for N3"
  quit 1
end
* ---- 2. the trim code c0 + N3 on the DAC
let code_trim = code_c0 + n3
echo "code_trim = $&code_trim"
let c = code_trim
let v5 = floor(c/32)*vnom
let c = c - 32*floor(c/32)
let v4 = floor(c/16)*vnom
let c = c - 16*floor(c/16)
let v3 = floor(c/8)*vnom
let c = c - 8*floor(c/8)
let v2 = floor(c/4)*vnom
let c = c - 4*floor(c/4)
let v1 = floor(c/2)*vnom
let c = c - 2*floor(c/2)
let v0 = c*vnom
alter vd5 dc = $&v5
alter vd4 dc = $&v4
alter vd3 dc = $&v3
alter vd2 dc = $&v2
alter vd1 dc = $&v1
alter vd0 dc = $&v0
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
