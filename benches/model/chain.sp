figtoa model chain: the DAC's transfer, the chain's small-signal response and its noise, for the model
* The whole IP (bias + channel) with the code on d[5:0] from logic-level
* sources through 1 kOhm (benches/lib/settled.inc, whose DC search gives c0).
* Everything is read at the discriminator's input, gout - ref, where the
* model's comparator sits; the discriminator stays in as gout's and ref's load.
*  1. The DAC's transfer: an operating point at each code 0 to 63, each line
*     "dac <code> <gout - ref, mV> <pa_p - pa_n, mV> <hit, V>".
*  2. The chain's response to 1 fC into 3.4 pF (linear: 1/40 of the trim
*     threshold) at the trim code c0 + N3, from its operating point: pulse at
*     1 ns, 14 ns in steps of at most 5 ps, written to chain.txt
*     (time, gout - ref), and to 30 fC, for the chain's compression, written
*     to chain_big.txt (the discriminator fires on it, as in the channel).
*     Prints "levels <gout V> <ref V>" at the trim code's operating point.
*  3. .noise of gout - ref at c0, 10 kHz to 20 GHz, the density written to
*     noise.txt; prints "noise_total_mv".
.include $ROOT/cells/channel.spice
.include $ROOT/cells/figtoa.spice
.include $ROOT/benches/lib/sensor.inc
.csparam vnom={vdd}

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Xdut vdd 0 in hit d5 d4 d3 d2 d1 d0 figtoa
Xsen in 0 figtoa_sensor q=1 td=1n cdet=3.4p
.include $ROOT/benches/lib/settled.inc

.control
set num_threads=1
set wr_singlescale
* ---- 1. the DAC's transfer at the discriminator's input
let code = 0
while code <= 63
  let c = code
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
  let vdm = 1e3*(v(xdut.xch.gout) - v(xdut.xch.ref))
  let pam = 1e3*(v(xdut.xch.xdisc.pa_p) - v(xdut.xch.xdisc.pa_n))
  let hv = v(hit)
  echo "dac $&code $&vdm $&pam $&hv"
  setplot const
  destroy all
  let code = code + 1
end
* ---- 2. 1 fC at the trim code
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
op
let lg = v(xdut.xch.gout)
let lr = v(xdut.xch.ref)
echo "levels $&lg $&lr"
setplot const
destroy all
save v(xdut.xch.gout) v(xdut.xch.ref)
tran 5p 14n 0 5p
let vd = v(xdut.xch.gout) - v(xdut.xch.ref)
wrdata chain.txt vd
setplot const
destroy all
alter @i.xsen.isig[pulse] = [ 0 30u 1n 0.2n 0.2n 0.8n 1 ]
tran 5p 14n 0 5p
let vd = v(xdut.xch.gout) - v(xdut.xch.ref)
wrdata chain_big.txt vd
setplot const
destroy all
alter @i.xsen.isig[pulse] = [ 0 1u 1n 0.2n 0.2n 0.8n 1 ]
* ---- 3. .noise of gout - ref at c0 (every vector saved again)
save all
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
let hit_at_noise_v = v(hit)
echo "hit_at_noise_v = $&hit_at_noise_v"
noise v(xdut.xch.gout, xdut.xch.ref) i.xsen.isig dec 20 10k 20G
let noise_total_mv = 1e3*onoise_total
echo "noise_total_mv = $&noise_total_mv"
setplot previous
wrdata noise.txt onoise_spectrum
.endc
.end
