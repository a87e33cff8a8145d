figtoa noise: hits per pulse with the circuit's own noise at the sensor (D8)
* ngspice's transient has no device noise, so this bench puts a seeded one in:
* the sensor pad's capacitance returns to ground through a voltage source Vn of
* Gaussian samples held for ts = 200 ps (trrandom, seeded by the run's seed),
* the way the TIA input device's voltage noise enters (it drives the pad's
* capacitance). Its sigma is sized so that the noise of v(gout) - v(ref) in the
* transient equals the circuit's own .noise figure of the same difference.
*  1. c0 by the jitter bench's binary search of DC operating points; the code
*     c0 + N3 goes on d[5:0] from logic-level sources through 1 kOhm.
*  2. .noise of v(gout, ref) with Vn as the input source, 10 kHz to 20 GHz:
*     noise_circuit_mv (the circuit's own rms) and |H(f)| from Vn, whence
*     sigma = noise_circuit / sqrt(integral of |H|^2 2 ts sinc^2(pi f ts) df),
*     the sampled source's one-sided density being 2 sigma^2 ts sinc^2.
*  3. .tran with that sigma: 12 pulses into 3.4 pF, 5 and 8 fC in turn, 150 ns
*     apart from 100 ns. measure.hits --figures noise counts hits per pulse:
*     pulses_fired_twice (a pulse that fires twice is a failure), pulses_missed
*     and hits_outside (edges on the baseline, away from every pulse).
* noise_tran_mv, the rms of v(gout) - v(ref) over the quiet 20 to 95 ns, checks
* the sizing (75 ns of 400 MHz noise: a rough estimate, within about 20%).
.include $ROOT/cells/channel.spice
.include $ROOT/cells/figtoa.spice
.include $ROOT/benches/lib/sensor.inc
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* vnom: the supply voltage as a vector of the control language
.csparam vnom={vdd}
.param sig=0 ts=200p
.csparam tsn={ts}

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Xdut vdd 0 in hit d5 d4 d3 d2 d1 d0 figtoa
* the pad's return: the seeded noise source
Vn nret 0 dc 0 trrandom(2 {ts} 0 {sig} 0) ac 1
Xsen in nret figtoa_sensor q=5 td=100n cdet=3.4p
Xq01 in nret figtoa_charge q=8 td=250n
Xq02 in nret figtoa_charge q=5 td=400n
Xq03 in nret figtoa_charge q=8 td=550n
Xq04 in nret figtoa_charge q=5 td=700n
Xq05 in nret figtoa_charge q=8 td=850n
Xq06 in nret figtoa_charge q=5 td=1000n
Xq07 in nret figtoa_charge q=8 td=1150n
Xq08 in nret figtoa_charge q=5 td=1300n
Xq09 in nret figtoa_charge q=8 td=1450n
Xq10 in nret figtoa_charge q=5 td=1600n
Xq11 in nret figtoa_charge q=8 td=1750n
* hit's next stage: a kit buffer input and ~100 um of wire
Xnext hit 0 0 vdd vdd hitb sky130_fd_sc_hd__buf_1
Cw_hit hit 0 10f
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
.nodeset v(hit)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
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
  echo "Error: noise: toggle code $&c0 leaves no room for N3"
  quit 1
end
let code_run = c0 + n3
echo "code_run = $&code_run"
let c = code_run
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
* ---- 2. the circuit's noise of gout - ref, and the gain from Vn (the
* sensor's signal source carries AC 1 for other benches: off here)
alter i.xsen.isig acmag = 0
noise v(xdut.xch.gout, xdut.xch.ref) vn dec 20 10k 20G
let ntot = onoise_total
set ntots = "$&ntot"
setplot previous
let f = frequency
let nf = length(f)
let h2 = (onoise_spectrum / inoise_spectrum)^2
let x = pi * f * tsn
let s2 = (sin(x) / x)^2
let y = h2 * 2 * tsn * s2
let ya = y[0,nf-2]
let yb = y[1,nf-1]
let fa = f[0,nf-2]
let fb = f[1,nf-1]
let kk = mean(0.5 * (ya + yb) * (fb - fa)) * (nf - 1)
set kks = "$&kk"
setplot const
destroy all
let ntot = $ntots
let kk = $kks
if kk <= 0
  echo "Error: noise: no gain from the noise source to gout - ref"
  quit 1
end
let sig_v = ntot / sqrt(kk)
let noise_circuit_mv = 1e3 * ntot
let noise_src_mv = 1e3 * sig_v
echo "noise_circuit_mv = $&noise_circuit_mv"
echo "noise_src_mv = $&noise_src_mv"
* ---- 3. the transient with the sized source
alterparam sig = $&sig_v
reset
* reset restores the code sources: put code c0 + N3 back
let c = code_run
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
save v(hit) v(xdut.xch.gout) v(xdut.xch.ref)
tran 10p 1850n 0 100p
let vd = v(xdut.xch.gout) - v(xdut.xch.ref)
meas tran vdm avg vd from=20n to=95n
let vdz = vd - vdm
meas tran vdr rms vdz from=20n to=95n
let noise_tran_mv = 1e3 * vdr
echo "noise_tran_mv = $&noise_tran_mv"
* the source's breakpoints leave repeated time points: put hit on the 10 ps grid
linearize v(hit)
let hit = v(hit)
wrdata tran.txt hit
echo "vdd $&vnom" > schedule.txt
echo "count_from 10e-9" >> schedule.txt
echo "count_to 1850e-9" >> schedule.txt
echo "window 30e-9" >> schedule.txt
echo "pulses 12" >> schedule.txt
echo "t0 100e-9" >> schedule.txt
echo "t1 250e-9" >> schedule.txt
echo "t2 400e-9" >> schedule.txt
echo "t3 550e-9" >> schedule.txt
echo "t4 700e-9" >> schedule.txt
echo "t5 850e-9" >> schedule.txt
echo "t6 1000e-9" >> schedule.txt
echo "t7 1150e-9" >> schedule.txt
echo "t8 1300e-9" >> schedule.txt
echo "t9 1450e-9" >> schedule.txt
echo "t10 1600e-9" >> schedule.txt
echo "t11 1750e-9" >> schedule.txt
.endc
.end
