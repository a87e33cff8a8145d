figtoa noise: hits per pulse with the circuit's own noise at the sensor (D8)
* ngspice's transient has no device noise, so this bench puts a seeded one in:
* the sensor pad's capacitance returns to ground through a voltage source Vn of
* Gaussian samples held for ts = 400 ps (trrandom, seeded by the run's seed),
* the way the TIA input device's voltage noise enters (it drives the pad's
* capacitance). Its sigma is sized so that the noise of v(gout) - v(ref) in the
* transient equals the circuit's own .noise figure of the same difference.
*  1. c0 by the binary search of DC operating points in
*     benches/lib/settled.inc; the code c0 + N3 goes on d[5:0] from
*     logic-level sources through 1 kOhm.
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
* vnom: the supply voltage as a vector of the control language
.csparam vnom={vdd}
.param sig=0 ts=400p
* ts = 400 ps: the held samples' spectrum, sinc^2(pi f ts), is still 0.85 at
* 560 MHz, the top of the band where gout - ref's noise lies, and the sizing
* below takes it in. The transient takes steps of at most ts/2. With 200 ps
* and 100 ps steps the same counts came at tt (0 twice, 0 missed, 0 outside;
* noise_tran_mv 5.73 against 5.38 of .noise), in 1.4 to 1.9 times the time;
* with 400 ps, noise_tran_mv 5.32.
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
.include $ROOT/benches/lib/settled.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* ---- 1. c0: the DC search of benches/lib/settled.inc, run before this section
let code_run = c0 + n3
echo "code_run = $&code_run"
let c = code_run
let k = 5
while k >= 0
  let bit = floor(c/2^k)
  let c = c - bit*2^k
  let lv = bit*vnom
  set kk = "$&k"
  alter vd$kk dc = $&lv
  let k = k - 1
end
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
tran 20p 1850n 0 200p
let vd = v(xdut.xch.gout) - v(xdut.xch.ref)
meas tran vdm avg vd from=20n to=95n
let vdz = vd - vdm
meas tran vdr rms vdz from=20n to=95n
let noise_tran_mv = 1e3 * vdr
echo "noise_tran_mv = $&noise_tran_mv"
* the source's breakpoints leave repeated time points: put hit on the 20 ps grid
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
