* figtoa_settled: what the benches that start settled at a code share
* (burst, pair, jitter, large, noise, supply). Their rows are about the
* signal path at the trim code, not about start-up or the search, so they
* start from an operating point instead of the rig's supply ramp and 8.6 us
* search; the channel, threshold, mismatch and start-up benches keep those.
*  - d5..d0 from logic-level sources through 1 kOhm, the drive of a small
*    standard cell; hit loaded by its next stage, a kit buffer input
*    (sky130_fd_sc_hd__buf_1, whose subcircuit signoff takes from the kit
*    under $PDK_ROOT into each run's cells) and ~100 um of wire.
*  - A .control section that runs before the bench's own: c0, the toggle code,
*    by a binary search of DC operating points, the lowest code at which the
*    discriminator's preamp output pa_p - pa_n is negative on the baseline.
*    The logic's search finds the same code (threshold bench: toggle error 0
*    at every corner). It prints toggle_code_dc and leaves c0 and n3 (15, the
*    logic's trim) in the const plot; the bench puts c0 + n3 on the DAC.
* The bench supplies Xdut (figtoa: vdd 0 in hit d5..d0), its supply, its
* sensor, and `.csparam vnom={vdd}`; it sets a code with the loop
*   let c = CODE
*   let k = 5
*   while k >= 0 ... (as below: bit k of c onto Vdk)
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
Xnext hit 0 0 vdd vdd hitb sky130_fd_sc_hd__buf_1
Cw_hit hit 0 10f
* on the baseline below the threshold the comparator's state is hit low; the
* nodeset keeps each operating point off the metastable point of its feedback
.nodeset v(hit)=0

.control
set num_threads=1
* bookkeeping vectors live in the const plot; each op's plot is read, then dropped
let n3 = 15
let reg = 0
let bitw = 32
while bitw >= 1
  let c = reg + bitw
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
  let pd = v(xdut.xch.xdisc.pa_p) - v(xdut.xch.xdisc.pa_n)
  set pds = "$&pd"
  setplot const
  destroy all
  let pdc = $pds
  if pdc > 0
    let reg = reg + bitw
  end
  let bitw = bitw / 2
end
let c0 = reg + 1
echo "toggle_code_dc = $&c0"
if c0 + n3 > 63
  echo "Error: settled: toggle code $&c0 leaves no room for N3"
  quit 1
end
.endc
