figtoa supply: fast supply steps against the threshold (finding D4)
* The whole IP (bias + channel) with the code on d[5:0] from logic-level
* sources through 1 kOhm, fed from a supply source through 0.5 Ohm of package
* and bond wire (as benches/lib/rig.inc):
*  1. c0, the toggle code, by the binary search of DC operating points in
*     benches/lib/settled.inc; the DAC then gets c0 + N3 (N3 = 15), the
*     logic's trim.
*  2. Short transients, each from its own operating point (a settled
*     baseline); a step of the supply source starts at 5 ns with a 1 ns edge:
*       -10 mV and +10 mV, no pulse, 60 ns: supply_peak_mv
*       -10 mV and +10 mV with an 8 fC pulse at 10 ns (5 ns after the step's
*       start), and a lone 8 fC pulse at 10 ns with no step: supply_toa_shift_ps
*       +50 mV and -50 mV, no pulse, 60 ns: supply_false_hits
*     All pulses into 3.4 pF. ToA = the rising edge of hit through VDD/2 less
*     the pulse's start.
* Prints
*   toggle_code_dc, code_trim   the toggle code and the code on the DAC
*   supply_peak_mv           the largest |change of v(gout) - v(ref)| after the
*                            -10 and +10 mV steps (from its value before the step)
*   supply_peak_neg_mv, supply_peak_pos_mv   the same for each sign, signed (the
*                            extreme change of gout - ref)
*   supply_tout_mv           the largest |change of the TIA output tout| after the
*                            +/-10 mV steps: the part that reaches the gain stage's input
*   toa_lone_ns              ToA of the lone 8 fC pulse
*   supply_toa_shift_ps      the ToA shift of the pulse after a 10 mV step (of the
*                            sign that moves it most) against the lone pulse, signed
*   supply_toa_shift_neg_ps, supply_toa_shift_pos_ps   each sign's shift
*   supply_false_hits        rising edges of hit after the +50 and -50 mV steps
* The no-pulse records are 60 ns long: with 1 us records the same deck gave the
* same peaks (1.845 mV at tt, 2.149 at ss_hot, 2.459 at fs 85 C 1.71 V low-ohmic;
* scratch copy, schematic) and no hit, so the peak comes within the first 60 ns
* and the slow paths (the TIA's Cq and rail filter, the coupling) add nothing.
* KLU, the sparse solver: at tt the same figures as the default one, in 2/3
* of the time (87 s against 126 s)
.options klu
.include $ROOT/cells/channel.spice
.include $ROOT/cells/figtoa.spice
.include $ROOT/benches/lib/sensor.inc
* vnom: the supply voltage as a vector of the control language
.csparam vnom={vdd}

* the supply: a step of the source at 5 ns (1 ns edge) that stays; the control
* section sets its height with alter (0 for the lone pulse)
Vsup vsup 0 PULSE({vdd} {vdd} 5n 1n 1n 1 2)
Rsup vsup vdd 0.5
Xdut vdd 0 in hit d5 d4 d3 d2 d1 d0 figtoa
* the 8 fC pulse (with the pad's 3.4 pF); alter moves it out of the record
* (to 1 s) for the cases with no pulse
Xsen in 0 figtoa_sensor q=8 td=10n cdet=3.4p
.include $ROOT/benches/lib/settled.inc

.control
set num_threads=1
let half = 0.5*vnom
let tstep = 5e-9
let tpulse = 10e-9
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
* ---- 3. transients. Case k: step height dv[k] (V), pulse or not, record length
*   0: -10 mV, no pulse   1: +10 mV, no pulse
*   2: -10 mV, pulse      3: +10 mV, pulse      4: no step, pulse (the lone pulse)
*   5: +50 mV, no pulse   6: -50 mV, no pulse
save v(hit) v(xdut.xch.gout) v(xdut.xch.ref) v(xdut.xch.tout)
let dv = 0*vector(7)
let dv[0] = -0.010
let dv[1] = 0.010
let dv[2] = -0.010
let dv[3] = 0.010
let dv[4] = 0
let dv[5] = 0.050
let dv[6] = -0.050
let withpulse = 0*vector(7)
let withpulse[2] = 1
let withpulse[3] = 1
let withpulse[4] = 1
let res = 0*vector(7)
let rtout = 0*vector(7)
let k = 0
while k < 7
  let v1s = vnom + dv[k]
  alter @vsup[pulse] = [ $&vnom $&v1s 5n 1n 1n 1 2 ]
  if withpulse[k] > 0
    let tp = tpulse
    let tstop = 17e-9
    let tmax = 10e-12
  else
    let tp = 1
    let tstop = 60e-9
    let tmax = 50e-12
  end
  alter @i.xsen.isig[pulse] = [ 0 8e-6 $&tp 0.2n 0.2n 0.8n 1 ]
  tran 10p $&tstop 0 $&tmax
  if withpulse[k] > 0
    * a failed meas keeps an old value: the result starts as a flag and is checked
    let m_toa = -1
    meas tran m_toa WHEN v(hit)=$&half RISE=1 FROM=$&tpulse
    if m_toa < 0
      echo "Error: supply: case $&k: the 8 fC pulse did not fire"
      quit 1
    end
    let hb = v(hit) gt half
    let nh = length(hb)
    let hbefore = vecmax(hb[0,nh-1]*(time lt tpulse))
    if hbefore > 0
      echo "Error: supply: case $&k: hit rose before the pulse"
      quit 1
    end
    let rk = m_toa - tpulse
  else
    * the disturbance of gout - ref from its value before the step, and of tout
    let x = v(xdut.xch.gout) - v(xdut.xch.ref)
    let y = v(xdut.xch.tout)
    let pre = time lt tstep
    let npre = mean(pre)*length(pre)
    let x0 = mean(x*pre)*length(x)/npre
    let y0 = mean(y*pre)*length(y)/npre
    let dx = x - x0
    let dxmax = vecmax(dx)
    let dxmin = vecmin(dx)
    let rk = dxmax
    if abs(dxmin) > abs(dxmax)
      let rk = dxmin
    end
    let rtk = vecmax(abs(y - y0))
    set s_rt = "$&rtk"
    * rising edges of hit through VDD/2 in the whole record
    let hb = v(hit) gt half
    let nh = length(hb)
    let ups = (hb[1,nh-1] - hb[0,nh-2]) gt 0
    let nup = mean(ups)*length(ups) + hb[0]
    if k > 4
      let rk = nup
    end
  end
  set s_r = "$&rk"
  setplot const
  destroy all
  let res[k] = $s_r
  if withpulse[k] = 0
    if k < 2
      let rtout[k] = $s_rt
    end
  end
  let k = k + 1
end
let supply_peak_neg_mv = 1e3*res[0]
let supply_peak_pos_mv = 1e3*res[1]
let supply_peak_mv = abs(supply_peak_neg_mv)
if abs(supply_peak_pos_mv) > supply_peak_mv
  let supply_peak_mv = abs(supply_peak_pos_mv)
end
let supply_tout_mv = 1e3*rtout[0]
if rtout[1] > rtout[0]
  let supply_tout_mv = 1e3*rtout[1]
end
let toa_lone_ns = 1e9*res[4]
let supply_toa_shift_neg_ps = 1e12*(res[2] - res[4])
let supply_toa_shift_pos_ps = 1e12*(res[3] - res[4])
let supply_toa_shift_ps = supply_toa_shift_neg_ps
if abs(supply_toa_shift_pos_ps) > abs(supply_toa_shift_neg_ps)
  let supply_toa_shift_ps = supply_toa_shift_pos_ps
end
let supply_false_hits = res[5] + res[6]
echo "supply_peak_mv = $&supply_peak_mv"
echo "supply_peak_neg_mv = $&supply_peak_neg_mv"
echo "supply_peak_pos_mv = $&supply_peak_pos_mv"
echo "supply_tout_mv = $&supply_tout_mv"
echo "toa_lone_ns = $&toa_lone_ns"
echo "supply_toa_shift_ps = $&supply_toa_shift_ps"
echo "supply_toa_shift_neg_ps = $&supply_toa_shift_neg_ps"
echo "supply_toa_shift_pos_ps = $&supply_toa_shift_pos_ps"
echo "supply_false_hits = $&supply_false_hits"
.endc
.end
