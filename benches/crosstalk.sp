figtoa2 crosstalk: one channel's large charge and code steps against the other, both settled at their trim codes
* figtoa2 (one bias, two channels) fed from a supply source through a package
* model of 0.5 Ohm and 1 nH (a bond wire) on vdd; vss is the bench's ground.
* Codes on da/db from logic-level sources through 1 kOhm, hit_a and hit_b
* each loaded by a kit buffer (benches/lib/settled2.inc).
*  1. Each channel's toggle code c0 by the binary search of DC operating
*     points in benches/lib/settled2.inc (both channels at once); each DAC
*     then gets its own c0 + N3 (N3 = 15), the logic's trim.
*  2. Short transients, each from its own operating point (a settled
*     baseline), 38 ns in steps of at most 10 ps, every sensor pulse into its
*     pad's 3.4 pF. The victim is channel B and the aggressor A (swap = 1: the
*     roles swapped). The victim's probe is 8 fC at tp = 30 ns:
*       case 0  the probe alone (the victim's lone ToA, its gain, the kick)
*       case 1  100 fC into the aggressor at 5 ns (25 ns before the probe)
*       case 2  20 fC into the aggressor at 5 ns
*       case 3  100 fC into the aggressor at 30 ns (with the probe)
*       case 4  100 fC into the aggressor at 29 ns (1 ns before the probe)
*     Cases 1 and 2 leave the victim quiet from 5 ns to the probe: its hits
*     there, and the largest excursion of its gout - ref from its baseline.
*  3. The aggressor's code stepped as its search steps it (no charge, 90 ns,
*     steps of at most 20 ps): from its trim code to 0 at 10 ns, 0 -> 32 at
*     30 ns (32 units on at once), 32 -> 0 at 50 ns, 0 -> 48 at 70 ns, each
*     edge 1 ns through the 1 kOhm drive: the victim's ref and gout - ref
*     against their settled values, and its hits.
* ToA = the rising edge of hit through VDD/2 less the pulse's start.
* Prints (v: the victim, g: the aggressor)
*   toggle_code_dc_a, toggle_code_dc_b, code_trim_a, code_trim_b
*   toa_lone_ns             the victim's lone 8 fC ToA
*   gain_mv_per_fc          the victim's peak gout - ref for 8 fC over 8 fC (the
*                           chain with its compression at 8 fC), for the fC figures
*   quiet_hits_100fc, quiet_hits_20fc   the victim's rising edges of hit from 5 ns
*                           to 29.9 ns in cases 1 and 2
*   quiet_peak_100fc_mv, quiet_peak_20fc_mv   the victim's largest |gout - ref|
*                           change from its baseline (1 to 4.5 ns) in that window,
*                           signed; _fc: the same over gain_mv_per_fc
*   toa_shift_same_ps, toa_shift_1ns_ps, toa_shift_25ns_ps   the victim's ToA in
*                           cases 3, 4 and 1 less its lone ToA; toa_shift_20fc_ps case 2
*   toa_shift_worst_ps      the one of the three 100 fC shifts with the largest |value|
*   dac_step_mv             the victim's DAC step at its trim code (ref at trim + 1
*                           less ref at trim, DC)
*   spike_ref_mv, spike_ref_lsb   the victim's largest |ref change| while the
*                           aggressor's code steps (case 5), signed; in its steps
*   spike_gout_ref_mv       the victim's largest |gout - ref change| in case 5
*   spike_hits              the victim's rising edges of hit in case 5
*   supply_bounce_mv        the largest |vdd change| at the cell's pins (after the
*                           bond wire) from its value before the charges, cases 1 to 4
* KLU, the sparse solver, as benches/large.sp.
.options klu
.include $ROOT/cells/channel.spice
.include $ROOT/cells/figtoa2.spice
.include $ROOT/benches/lib/sensor.inc
* vnom: the supply voltage as a vector of the control language; swap: 0 = B
* the victim, 1 = A the victim
.param swap=0
.csparam vnom={vdd}
.csparam swapc={swap}

* supply: source, 0.5 Ohm and 1 nH of package and bond wire
Vsup vsup 0 {vdd}
Rsup vsup vpk 0.5
Lsup vpk vdd 1n
Xdut vdd 0 in_a hit_a da5 da4 da3 da2 da1 da0 in_b hit_b db5 db4 db3 db2 db1 db0 figtoa2
* each pad: the sensor (3.4 pF and a pulse source) and a second pulse source of
* the same shape; the control section sets their charge and time with alter
Xsena in_a 0 figtoa_sensor q=0 td=30n cdet=3.4p
Xbiga in_a 0 figtoa_charge q=0 td=5n
Xsenb in_b 0 figtoa_sensor q=0 td=30n cdet=3.4p
Xbigb in_b 0 figtoa_charge q=0 td=5n
.include $ROOT/benches/lib/settled2.inc

.control
set num_threads=1
let half = 0.5*vnom
let tp = 30e-9
let tstop = 38e-9
* roles: v = the victim's channel letter, g = the aggressor's
* (ngspice reads a dot as part of a variable's name, so each probe and
* device name is a whole string)
if swapc = 0
  set v = b
  set vref = "v(xdut.xchb.ref)"
  set vgout = "v(xdut.xchb.gout)"
  set vhit = "v(hit_b)"
  set vd = vdb
  set vsen = "@i.xsenb.isig[pulse]"
  set gbig = "@i.xbiga.isig[pulse]"
  set gt = vta
else
  set v = a
  set vref = "v(xdut.xcha.ref)"
  set vgout = "v(xdut.xcha.gout)"
  set vhit = "v(hit_a)"
  set vd = vda
  set vsen = "@i.xsena.isig[pulse]"
  set gbig = "@i.xbigb.isig[pulse]"
  set gt = vtb
end
echo "crosstalk: the victim is channel $v"
* ---- 1. c0 of each channel: the DC search of benches/lib/settled2.inc
* ---- 2. each channel's trim code c0 + N3 on its DAC
let code_trim_a = c0a + n3
let code_trim_b = c0b + n3
if code_trim_a > 63 or code_trim_b > 63
  echo "Error: crosstalk: a toggle code leaves no room for N3 ($&c0a, $&c0b)"
  quit 1
end
echo "code_trim_a = $&code_trim_a"
echo "code_trim_b = $&code_trim_b"
let ca = code_trim_a
let cb = code_trim_b
let k = 5
while k >= 0
  let bita = floor(ca/2^k)
  let ca = ca - bita*2^k
  let bitb = floor(cb/2^k)
  let cb = cb - bitb*2^k
  let lva = bita*vnom
  let lvb = bitb*vnom
  set kk = "$&k"
  alter vda$kk dc = $&lva
  alter vdb$kk dc = $&lvb
  let k = k - 1
end
* the victim's DAC step at its trim code: ref at trim + 1 less ref at trim (DC)
op
let refv0 = $vref
set s_r0 = "$&refv0"
setplot const
destroy all
if swapc = 0
  let cv = code_trim_b + 1
else
  let cv = code_trim_a + 1
end
let k = 5
while k >= 0
  let bit = floor(cv/2^k)
  let cv = cv - bit*2^k
  let lv = bit*vnom
  set kk = "$&k"
  alter $vd$kk dc = $&lv
  let k = k - 1
end
op
let refv1 = $vref
set s_r1 = "$&refv1"
setplot const
destroy all
let dac_step_mv = 1e3*($s_r1 - $s_r0)
echo "dac_step_mv = $&dac_step_mv"
* the victim back at its trim code
if swapc = 0
  let cv = code_trim_b
else
  let cv = code_trim_a
end
let k = 5
while k >= 0
  let bit = floor(cv/2^k)
  let cv = cv - bit*2^k
  let lv = bit*vnom
  set kk = "$&k"
  alter $vd$kk dc = $&lv
  let k = k - 1
end
* ---- 3. the charge cases
save v(hit_a) v(hit_b) v(xdut.xcha.gout) v(xdut.xcha.ref) v(xdut.xchb.gout) v(xdut.xchb.ref) v(vdd)
let qg = 0*vector(5)
let tg = 0*vector(5)
let qg[1] = 100
let qg[2] = 20
let qg[3] = 100
let qg[4] = 100
let tg[1] = 5e-9
let tg[2] = 5e-9
let tg[3] = 30e-9
let tg[4] = 29e-9
let toa = 0*vector(5)
let qhits = 0*vector(5)
let qpk = 0*vector(5)
let bounce = 0*vector(5)
let ip = 8e-6
alter $vsen = [ 0 $&ip $&tp 0.2n 0.2n 0.8n 1 ]
let k = 0
while k < 5
  let ib = qg[k]*1e-6
  let tb = tg[k]
  alter $gbig = [ 0 $&ib $&tb 0.2n 0.2n 0.8n 1 ]
  tran 10p $&tstop 0 10p
  * a failed meas keeps an old value: each result starts as a flag and is checked
  let m_toa = -1
  let m_hp = -1
  let m_gb = -1
  let m_gmax = -1
  let m_gmin = -1
  let m_vb = -1
  let m_vmax = -1
  let m_vmin = -1
  let gd = $vgout - $vref
  meas tran m_toa WHEN $vhit=$&half RISE=1 FROM=$&tp
  meas tran m_hp FIND $vhit AT=$&tp
  meas tran m_gb AVG gd FROM=1n TO=4.5n
  meas tran m_vb AVG v(vdd) FROM=1n TO=4.5n
  meas tran m_vmax MAX v(vdd) FROM=4.5n TO=$&tstop
  meas tran m_vmin MIN v(vdd) FROM=4.5n TO=$&tstop
  if m_toa < 0
    echo "Error: crosstalk: case $&k: the victim's 8 fC pulse did not fire"
    quit 1
  end
  if m_hp > 0.1*vnom
    echo "Error: crosstalk: case $&k: the victim's hit is high when its pulse starts"
    quit 1
  end
  if k = 0
    * the victim's gain: its 8 fC pulse's peak over its baseline
    meas tran m_gmax MAX gd FROM=$&tp TO=$&tstop
    let gpk = m_gmax - m_gb
    set s_gain = "$&gpk"
  end
  if k = 1 or k = 2
    * the victim is quiet from the aggressor's charge to the probe
    let hv = $vhit gt half
    let n = length(hv)
    let w = (time ge 5n) and (time le 29.9n)
    let up = (hv[1,n-1] - hv[0,n-2]) * w[1,n-1]
    let nh = mean(up gt 0) * (n - 1)
    meas tran m_gmax MAX gd FROM=5n TO=29.9n
    meas tran m_gmin MIN gd FROM=5n TO=29.9n
    let dpos = m_gmax - m_gb
    let dneg = m_gb - m_gmin
    if dpos >= dneg
      let pk = dpos
    else
      let pk = -dneg
    end
    set s_nh = "$&nh"
    set s_pk = "$&pk"
  else
    set s_nh = "0"
    set s_pk = "0"
  end
  let bnc = m_vmax - m_vb
  if m_vb - m_vmin > bnc
    let bnc = m_vmin - m_vb
  end
  set s_toa = "$&m_toa"
  set s_bnc = "$&bnc"
  setplot const
  destroy all
  let toa[k] = $s_toa - tp
  let qhits[k] = $s_nh
  let qpk[k] = $s_pk
  let bounce[k] = $s_bnc
  if k = 0
    let gain_mv_per_fc = 1e3*$s_gain/8
  end
  let k = k + 1
end
let toa_lone_ns = 1e9*toa[0]
let quiet_hits_100fc = qhits[1]
let quiet_hits_20fc = qhits[2]
let quiet_peak_100fc_mv = 1e3*qpk[1]
let quiet_peak_20fc_mv = 1e3*qpk[2]
let quiet_peak_100fc_fc = quiet_peak_100fc_mv / gain_mv_per_fc
let quiet_peak_20fc_fc = quiet_peak_20fc_mv / gain_mv_per_fc
let toa_shift_25ns_ps = 1e12*(toa[1] - toa[0])
let toa_shift_20fc_ps = 1e12*(toa[2] - toa[0])
let toa_shift_same_ps = 1e12*(toa[3] - toa[0])
let toa_shift_1ns_ps = 1e12*(toa[4] - toa[0])
let toa_shift_worst_ps = toa_shift_25ns_ps
if abs(toa_shift_same_ps) > abs(toa_shift_worst_ps)
  let toa_shift_worst_ps = toa_shift_same_ps
end
if abs(toa_shift_1ns_ps) > abs(toa_shift_worst_ps)
  let toa_shift_worst_ps = toa_shift_1ns_ps
end
let bmax = 0
let k = 1
while k < 5
  if abs(bounce[k]) > abs(bmax)
    let bmax = bounce[k]
  end
  let k = k + 1
end
let supply_bounce_mv = 1e3*bmax
echo "toa_lone_ns = $&toa_lone_ns"
echo "gain_mv_per_fc = $&gain_mv_per_fc"
echo "quiet_hits_100fc = $&quiet_hits_100fc"
echo "quiet_hits_20fc = $&quiet_hits_20fc"
echo "quiet_peak_100fc_mv = $&quiet_peak_100fc_mv"
echo "quiet_peak_100fc_fc = $&quiet_peak_100fc_fc"
echo "quiet_peak_20fc_mv = $&quiet_peak_20fc_mv"
echo "quiet_peak_20fc_fc = $&quiet_peak_20fc_fc"
echo "toa_shift_same_ps = $&toa_shift_same_ps"
echo "toa_shift_1ns_ps = $&toa_shift_1ns_ps"
echo "toa_shift_25ns_ps = $&toa_shift_25ns_ps"
echo "toa_shift_20fc_ps = $&toa_shift_20fc_ps"
echo "toa_shift_worst_ps = $&toa_shift_worst_ps"
echo "supply_bounce_mv = $&supply_bounce_mv"
* ---- 4. the aggressor's code stepped as a search steps it, no charge
alter $vsen = [ 0 0 1 0.2n 0.2n 0.8n 1 ]
alter $gbig = [ 0 0 1 0.2n 0.2n 0.8n 1 ]
* Vd<g><k> holds the trim code; Vt<g><k> adds, per bit, what takes the code to
* 0 (10 ns), 32 (30 ns), 0 (50 ns) and 48 (70 ns), 1 ns edges
if swapc = 0
  let ct = code_trim_a
else
  let ct = code_trim_b
end
let k = 5
while k >= 0
  let bt = floor(ct/2^k)
  let ct = ct - bt*2^k
  let b32 = floor(32/2^k) - 2*floor(32/2^(k+1))
  let b48 = floor(48/2^k) - 2*floor(48/2^(k+1))
  * each level as the offset from the trim code's bit
  let l0 = -bt*vnom
  let l32 = (b32 - bt)*vnom
  let l48 = (b48 - bt)*vnom
  set kk = "$&k"
  alter $gt$kk pwl = [ 0 0 10n 0 11n $&l0 30n $&l0 31n $&l32 50n $&l32 51n $&l0 70n $&l0 71n $&l48 90n $&l48 ]
  let k = k - 1
end
tran 20p 90n 0 20p
let m_rb = -1
let m_rmax = -1
let m_rmin = -1
let m_db = -1
let m_dmax = -1
let m_dmin = -1
let gd = $vgout - $vref
meas tran m_rb AVG $vref FROM=1n TO=9n
meas tran m_rmax MAX $vref FROM=9n TO=90n
meas tran m_rmin MIN $vref FROM=9n TO=90n
meas tran m_db AVG gd FROM=1n TO=9n
meas tran m_dmax MAX gd FROM=9n TO=90n
meas tran m_dmin MIN gd FROM=9n TO=90n
let hv = $vhit gt half
let n = length(hv)
let up = hv[1,n-1] - hv[0,n-2]
let nh = mean(up gt 0) * (n - 1)
let rpos = m_rmax - m_rb
let rneg = m_rb - m_rmin
if rpos >= rneg
  let rpk = rpos
else
  let rpk = -rneg
end
let dpos = m_dmax - m_db
let dneg = m_db - m_dmin
if dpos >= dneg
  let dpk = dpos
else
  let dpk = -dneg
end
set s_rpk = "$&rpk"
set s_dpk = "$&dpk"
set s_nh = "$&nh"
setplot const
destroy all
let spike_ref_mv = 1e3*$s_rpk
let spike_ref_lsb = spike_ref_mv / dac_step_mv
let spike_gout_ref_mv = 1e3*$s_dpk
let spike_hits = $s_nh
echo "spike_ref_mv = $&spike_ref_mv"
echo "spike_ref_lsb = $&spike_ref_lsb"
echo "spike_gout_ref_mv = $&spike_gout_ref_mv"
echo "spike_hits = $&spike_hits"
.endc
.end
