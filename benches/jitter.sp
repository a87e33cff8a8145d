figtoa jitter: .noise estimate of sigma-v over the slope at the threshold crossing
* The whole IP (bias + channel) with the code on d[5:0] from logic-level
* sources through 1 kOhm. Both figures are read at the discriminator
* preamplifier's differential output pa_p - pa_n (R1):
*  1. c0, the toggle code, by the binary search of DC operating points in
*     benches/lib/settled.inc: the lowest code at which the preamp's output
*     is negative on the baseline.
*  2. code_noise: c0 or c0 - 1, whichever leaves the preamp nearer balance
*     (D5), as the preamp is at the crossing, with hit at a rail (the
*     comparator off its metastable point; which rail does not move the
*     preamp's noise gain: the hysteresis current is 1.2 uA of the 200 uA tail).
*  3. .noise at code_noise: output noise density of pa_p - pa_n, 10 kHz to
*     20 GHz. The deck also prints the preamp's offset there, the
*     discriminator tail's Vds (D7) and the gain output's baseline.
*  4. .tran of one q = 8 fC pulse into cdet = 3.4 pF at code c0 + N3 (N3 = 15, the
*     trim the logic adds), from 1 ns after the operating point (the record
*     is flat before the pulse), 5 ns long in steps of at most 2 ps: the
*     slope where pa_p - pa_n crosses zero rising, about 1.1 ns after the
*     pulse's start at tt.
* measure.jitter then gives sigma_v_mv, slope_mv_per_ps and jitter_ps.
* This is a .noise estimate: ngspice's transient has no device noise.
.include $ROOT/cells/channel.spice
.include $ROOT/cells/figtoa.spice
.include $ROOT/benches/lib/sensor.inc
* vnom: the supply voltage as a vector of the control language
.csparam vnom={vdd}

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Xdut vdd 0 in hit d5 d4 d3 d2 d1 d0 figtoa
* q (fC) and cdet: the sensor's charge and capacitance, parameters for the
* datasheet's sweeps (`signoff sim ... jitter --at q=3,20 --at cdet=6p`);
* the rows read the defaults, 8 fC into 3.4 pF
.param q=8 cdet=3.4p
Xsen in 0 figtoa_sensor q={q} td=1n cdet={cdet}
.include $ROOT/benches/lib/settled.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* ---- 1. c0, the toggle code: the DC search of benches/lib/settled.inc, run before this section
* ---- 2. the code nearest the preamp's balance (D5): c0 (output below zero) or
* c0 - 1 (above zero), whichever leaves the smaller |pa_p - pa_n|, with hit
* at a rail
let code_noise = c0
if c0 >= 1
  let cm = c0 - 1
  let c = cm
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
  let pdm = 1e3*(v(xdut.xch.xdisc.pa_p) - v(xdut.xch.xdisc.pa_n))
  let hm = v(hit)
  set pdms = "$&pdm"
  set hms = "$&hm"
  setplot const
  destroy all
  let pdm_c = $pdms
  let hm_c = $hms
  echo "preamp_offset_below_mv = $&pdm_c"
end
let c = c0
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
let pd0_c = 1e3*(v(xdut.xch.xdisc.pa_p) - v(xdut.xch.xdisc.pa_n))
set pd0s = "$&pd0_c"
setplot const
destroy all
let pd0_c = $pd0s
if c0 >= 1
  if abs(pdm_c) < abs(pd0_c) and (hm_c < 0.1*vnom or hm_c > 0.9*vnom)
    let code_noise = c0 - 1
  end
end
echo "code_noise = $&code_noise"
* ---- 3. .noise at that code, preamp as near balance as the DAC allows
let c = code_noise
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
let pd_noise_mv = 1e3*(v(xdut.xch.xdisc.pa_p) - v(xdut.xch.xdisc.pa_n))
let hit_at_noise_v = v(hit)
let tail_vds_v = v(xdut.xch.xdisc.tp)
let gout_base_v = v(xdut.xch.gout)
echo "preamp_offset_at_noise_mv = $&pd_noise_mv"
echo "hit_at_noise_v = $&hit_at_noise_v"
echo "tail_vds_v = $&tail_vds_v"
echo "gout_base_v = $&gout_base_v"
* .noise means nothing on the comparator's metastable point: hit must sit at a rail
if hit_at_noise_v > 0.1*vnom and hit_at_noise_v < 0.9*vnom
  echo "Error: jitter: hit sits at neither rail at the noise operating point"
  quit 1
end
noise v(xdut.xch.xdisc.pa_p, xdut.xch.xdisc.pa_n) i.xsen.isig dec 20 10k 20G
* noise leaves the integrated plot current; the spectrum is the one before it
setplot previous
wrdata noise.txt onoise_spectrum
setplot const
destroy all
* ---- 4. .tran of q (8 fC) at c0 + N3: the slope where pa_p - pa_n crosses zero
let code_tran = c0 + n3
echo "code_tran = $&code_tran"
let c = code_tran
let k = 5
while k >= 0
  let bit = floor(c/2^k)
  let c = c - bit*2^k
  let lv = bit*vnom
  set kk = "$&k"
  alter vd$kk dc = $&lv
  let k = k - 1
end
save v(xdut.xch.xdisc.pa_p) v(xdut.xch.xdisc.pa_n) v(hit)
tran 1p 5n 0 2p
let vdiff = v(xdut.xch.xdisc.pa_p) - v(xdut.xch.xdisc.pa_n)
wrdata tran.txt vdiff
.endc
.end
