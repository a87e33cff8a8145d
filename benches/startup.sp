figtoa startup bench: the IP's bias from supply ramps of 100 ns and of 100 us
* Two copies of the whole IP (figtoa: the bias with every load that the channel
* puts on vbn, vbp, vcn and vbr, and the bias lines' wire loads), suffix f:
* 0 -> vdd in 100 ns; suffix s: 0 -> vdd in 100 us, both ramps from t = 0, each
* through 1 Ohm. The code inputs sit at 0 through 1 kOhm, the sensor's 3.4 pF is
* on `in`, hit drives a kit buffer (D5: the bias is loaded as the IP loads it).
* Two probes per copy, each a small mirror with an ammeter in its drain:
*   vbn: a 4/1 nfet copy of the bias diode under a 4/1 vcn cascode (Iref);
*   vbr: one DAC unit (nfet 2.88/8, 1/8 of the vbr diode) under a 4/1 vcn
*        cascode; x 8 it is the load-tracking current.
* iref_ua: the least of the four currents (Iref, and 8 x the vbr unit, of
*   both ramps), averaged over 150-160 us: a reference stuck in its zero
*   state reads nA and fails the row.
* startup_us: when the slow copy's Iref first reaches 90% of its final value.
* ibias_total_ua: the slow copy's whole supply current at the end (the IP's
*   idle current with code 0, not the bias alone).
* KLU, the sparse solver, and steps of up to 500 ns (the error control still
* takes short ones on the ramps): the same figures as the default solver at
* 20 ns steps, in 1/10 of the time (tt: iref_ua 18.5253 both, startup_us
* 69.014 against 69.020; 20 s against 199 s).
.options klu
.include $ROOT/cells/channel.spice
.include $ROOT/cells/figtoa.spice
Vlow low 0 0

* ---- fast ramp: 0 -> vdd in 100 ns ----
Vsupf srcf 0 PWL(0 0 100n {vdd})
Rsupf srcf vddf 1
Vibf vddf vddbf 0
Xipf vddbf 0 inf hitf d5f d4f d3f d2f d1f d0f figtoa
Cdetf inf 0 3.4p
Xnxf hitf 0 0 vddbf vddbf hbf sky130_fd_sc_hd__buf_1
Rf5 d5f low 1k
Rf4 d4f low 1k
Rf3 d3f low 1k
Rf2 d2f low 1k
Rf1 d1f low 1k
Rf0 d0f low 1k
Vcpf vddf dcpf 0
XLn1f nc1f xipf.vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XLc1f dcpf xipf.vcn nc1f 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
Vcrf vddf dcrf 0
XLr1f nr1f xipf.vbr 0 0 sky130_fd_pr__nfet_01v8 w=2.88 l=8 ad=0.84 as=0.84 pd=6.92 ps=6.92
XLr2f dcrf xipf.vcn nr1f 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16

* ---- slow ramp: 0 -> vdd in 100 us ----
Vsups srcs 0 PWL(0 0 100u {vdd})
Rsups srcs vdds 1
Vibs vdds vddbs 0
Xips vddbs 0 ins hits d5s d4s d3s d2s d1s d0s figtoa
Cdets ins 0 3.4p
Xnxs hits 0 0 vddbs vddbs hbs sky130_fd_sc_hd__buf_1
Rs5 d5s low 1k
Rs4 d4s low 1k
Rs3 d3s low 1k
Rs2 d2s low 1k
Rs1 d1s low 1k
Rs0 d0s low 1k
Vcps vdds dcps 0
XLn1s nc1s xips.vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XLc1s dcps xips.vcn nc1s 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
Vcrs vdds dcrs 0
XLr1s nr1s xips.vbr 0 0 sky130_fd_pr__nfet_01v8 w=2.88 l=8 ad=0.84 as=0.84 pd=6.92 ps=6.92
XLr2s dcrs xips.vcn nr1s 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16

.control
* each measure starts from -1e30, so a failed one (which keeps its old value) stops the deck with an error
set num_threads=1
save i(vcpf) i(vcps) i(vcrf) i(vcrs) i(vibs) xips.vbn xips.vbp xips.vcn xips.vbr
tran 20n 160u 0 500n
let iref_fast = -1e30
let iref_slow = -1e30
let ir_fast = -1e30
let ir_slow = -1e30
let t90 = -1e30
let ib_total = -1e30
let vbn_end = -1e30
let vbp_end = -1e30
let vcn_end = -1e30
let vbr_end = -1e30
meas tran iref_fast avg i(vcpf) from=150u to=160u
meas tran iref_slow avg i(vcps) from=150u to=160u
meas tran ir_fast avg i(vcrf) from=150u to=160u
meas tran ir_slow avg i(vcrs) from=150u to=160u
meas tran ib_total avg i(vibs) from=150u to=160u
meas tran vbn_end avg v(xips.vbn) from=150u to=160u
meas tran vbp_end avg v(xips.vbp) from=150u to=160u
meas tran vcn_end avg v(xips.vcn) from=150u to=160u
meas tran vbr_end avg v(xips.vbr) from=150u to=160u
let i90 = 0.9 * iref_slow
meas tran t90 when i(vcps)=$&i90 rise=1
* an average over a window outside the run reads exactly 0 instead of failing: check the run's end
let tend = time[length(time) - 1]
if tend < 159.9u or iref_fast = 0 or iref_slow = 0 or ir_fast = 0 or ir_slow = 0 or vbn_end = 0 or vbp_end = 0 or vcn_end = 0 or vbr_end = 0
  echo "Error: the run ended before the measure window (150-160 us)"
  quit 1
end
if iref_fast < -1e29 or iref_slow < -1e29 or ir_fast < -1e29 or ir_slow < -1e29 or t90 < -1e29 or ib_total < -1e29 or vbn_end < -1e29 or vbp_end < -1e29 or vcn_end < -1e29 or vbr_end < -1e29
  echo "Error: a measure of the startup bench failed"
  quit 1
end
let ir8_fast = 8 * ir_fast
let ir8_slow = 8 * ir_slow
let iref_lo = iref_fast
if iref_slow < iref_lo
  let iref_lo = iref_slow
end
if ir8_fast < iref_lo
  let iref_lo = ir8_fast
end
if ir8_slow < iref_lo
  let iref_lo = ir8_slow
end
let iref_ua = iref_lo * 1e6
let startup_us = t90 * 1e6
let iref_fast_ua = iref_fast * 1e6
let iref_slow_ua = iref_slow * 1e6
let ir_fast_ua = ir8_fast * 1e6
let ir_slow_ua = ir8_slow * 1e6
let ibias_total_ua = ib_total * 1e6
echo "iref_ua = $&iref_ua"
echo "startup_us = $&startup_us"
echo "iref_fast_ua = $&iref_fast_ua"
echo "iref_slow_ua = $&iref_slow_ua"
echo "ir_fast_ua = $&ir_fast_ua"
echo "ir_slow_ua = $&ir_slow_ua"
echo "vbn_v = $&vbn_end"
echo "vbp_v = $&vbp_end"
echo "vcn_v = $&vcn_end"
echo "vbr_v = $&vbr_end"
echo "ibias_total_ua = $&ibias_total_ua"
.endc
.end
