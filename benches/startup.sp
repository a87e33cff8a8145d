figtoa startup bench: bias reference from supply ramps of 100 ns and of 100 us
* Signoff supplies the models, .temp, .param vdd and the cell figtoa_bias.
* Two copies of the bias (suffix f: 0 -> vdd in 100 ns; suffix s: 0 -> vdd in 100 us),
* both ramps starting at t = 0, each through 1 Ohm of source impedance, each with its
* own representative load, as the blocks mirror the interface:
*   vbn/vcn: a 4/1 nfet copy under a 4/1 vcn cascode (the measured Iref copy, its
*            drain to the supply through an ammeter), 8/1 and 24/1 copies under
*            their own cascodes;
*   vbp:     a 12/1 pfet copy into a 4/1 nfet diode, and a 24/1 pfet copy;
*   about 1 pF of estimated wire on each of vbn, vbp and vcn.
* iref: current of the 4/1 copy averaged over the last 10 us of the run (150-160 us);
* startup_us: when the slow copy's Iref first reaches 90% of that final value, from t = 0.
* ibias_total_ua: the slow copy's own supply current (its vdd pin) at the end.

* ---- fast ramp: 0 -> vdd in 100 ns ----
Vsupf srcf 0 PWL(0 0 100n {vdd})
Rsupf srcf vddf 1
Vibf vddf vddbf 0
Xbf vddbf 0 vbnf vbpf vcnf figtoa_bias
Vcpf vddf dcpf 0
XLn1f nc1f vbnf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XLc1f dcpf vcnf nc1f 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XLn2f nc2f vbnf 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
XLc2f vddf vcnf nc2f 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
XLn3f nc3f vbnf 0 0 sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=49.16 ps=49.16
XLc3f vddf vcnf nc3f 0 sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=49.16 ps=49.16
XLp1f npf vbpf vddf vddf sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=25.16 ps=25.16
XLndf npf npf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XLp2f 0 vbpf vddf vddf sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=49.16 ps=49.16
Cwnf vbnf 0 1p $ estimated wire
Cwpf vbpf 0 1p $ estimated wire
Cwcf vcnf 0 1p $ estimated wire

* ---- slow ramp: 0 -> vdd in 100 us ----
Vsups srcs 0 PWL(0 0 100u {vdd})
Rsups srcs vdds 1
Vibs vdds vddbs 0
Xbs vddbs 0 vbns vbps vcns figtoa_bias
Vcps vdds dcps 0
XLn1s nc1s vbns 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XLc1s dcps vcns nc1s 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XLn2s nc2s vbns 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
XLc2s vdds vcns nc2s 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=17.16 ps=17.16
XLn3s nc3s vbns 0 0 sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=49.16 ps=49.16
XLc3s vdds vcns nc3s 0 sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=49.16 ps=49.16
XLp1s nps vbps vdds vdds sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=25.16 ps=25.16
XLnds nps nps 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XLp2s 0 vbps vdds vdds sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=49.16 ps=49.16
Cwns vbns 0 1p $ estimated wire
Cwps vbps 0 1p $ estimated wire
Cwcs vcns 0 1p $ estimated wire

.control
* each measure starts from -1e30, so a failed one (which keeps its old value) stops the deck with an error
set num_threads=1
save vbnf vbpf vcnf vbns vbps vcns i(vcpf) i(vcps) i(vibf) i(vibs) vddf vdds
tran 20n 160u
let iref_fast = -1e30
let iref_slow = -1e30
let t90 = -1e30
let ib_total = -1e30
let vbn_end = -1e30
let vbp_end = -1e30
let vcn_end = -1e30
meas tran iref_fast avg i(vcpf) from=150u to=160u
meas tran iref_slow avg i(vcps) from=150u to=160u
meas tran ib_total avg i(vibs) from=150u to=160u
meas tran vbn_end avg v(vbns) from=150u to=160u
meas tran vbp_end avg v(vbps) from=150u to=160u
meas tran vcn_end avg v(vcns) from=150u to=160u
let i90 = 0.9 * iref_slow
meas tran t90 when i(vcps)=$&i90 rise=1
* an average over a window outside the run reads exactly 0 instead of failing: check the run's end
let tend = time[length(time) - 1]
if tend < 159.9u or iref_fast = 0 or iref_slow = 0 or vbn_end = 0 or vbp_end = 0 or vcn_end = 0
  echo "Error: the run ended before the measure window (150-160 us)"
  quit 1
end
if iref_fast < -1e29 or iref_slow < -1e29 or t90 < -1e29 or ib_total < -1e29 or vbn_end < -1e29 or vbp_end < -1e29 or vcn_end < -1e29
  echo "Error: a measure of the startup bench failed"
  quit 1
end
let iref_lo = iref_fast
if iref_slow < iref_fast
  let iref_lo = iref_slow
end
let iref_ua = iref_lo * 1e6
let startup_us = t90 * 1e6
let iref_fast_ua = iref_fast * 1e6
let iref_slow_ua = iref_slow * 1e6
let ibias_total_ua = ib_total * 1e6
echo "iref_ua = $&iref_ua"
echo "startup_us = $&startup_us"
echo "iref_fast_ua = $&iref_fast_ua"
echo "iref_slow_ua = $&iref_slow_ua"
echo "vbn_v = $&vbn_end"
echo "vbp_v = $&vbp_end"
echo "vcn_v = $&vcn_end"
echo "ibias_total_ua = $&ibias_total_ua"
.endc
.end
