figtoa jitter: .noise estimate of sigma-v over the slope at the threshold crossing
* The whole IP (bias + channel) with the code on d[5:0] from logic-level
* sources through 1 kOhm. Both figures are read at the discriminator
* preamplifier's differential output pa_p - pa_n (R1):
*  1. c0, the toggle code, by a binary search of DC operating points: the
*     lowest code at which the preamp's output is negative on the baseline.
*  2. code_noise: c0 or c0 - 1, whichever leaves the preamp nearer balance
*     (D5), as the preamp is at the crossing, with hit at a rail (the
*     comparator off its metastable point; which rail does not move the
*     preamp's noise gain: the hysteresis current is 1.2 uA of the 200 uA tail).
*  3. .noise at code_noise: output noise density of pa_p - pa_n, 10 kHz to
*     20 GHz. The deck also prints the preamp's offset there, the
*     discriminator tail's Vds (D7) and the gain output's baseline.
*  4. .tran of one 8 fC pulse into 3.4 pF at code c0 + N3 (N3 = 15, the
*     trim the logic adds): the slope where pa_p - pa_n crosses zero rising.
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
Xsen in 0 figtoa_sensor q=8 td=20n cdet=3.4p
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
set wr_singlescale
set wr_vecnames
* bookkeeping vectors live in the const plot; each op's plot is read, then dropped
let n3 = 15
* ---- 1. binary search of the toggle code on DC operating points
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
let c0 = reg + 1
echo "toggle_code_dc = $&c0"
if c0 + n3 > 63
  echo "Error: jitter: toggle code $&c0 leaves no room for N3"
  quit 1
end
* ---- 2. the code nearest the preamp's balance (D5): c0 (output below zero) or
* c0 - 1 (above zero), whichever leaves the smaller |pa_p - pa_n|, with hit
* at a rail
let code_noise = c0
if c0 >= 1
  let cm = c0 - 1
  let c = cm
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
* ---- 4. .tran of 8 fC at c0 + N3: the slope where pa_p - pa_n crosses zero
let code_tran = c0 + n3
echo "code_tran = $&code_tran"
let c = code_tran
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
save v(xdut.xch.xdisc.pa_p) v(xdut.xch.xdisc.pa_n) v(hit)
tran 1p 40n 0 2p
let vdiff = v(xdut.xch.xdisc.pa_p) - v(xdut.xch.xdisc.pa_n)
wrdata tran.txt vdiff
.endc
.end
