figtoa startup bench: the IP's bias from supply ramps of 100 ns and of 100 us
* Two copies of the whole IP (figtoa: the bias with every load that the channel
* puts on vbn, vbp, vcn and vbr, and the bias lines' wire loads), suffix f:
* 0 -> vdd in 100 ns; suffix s: 0 -> vdd in 100 us, both ramps from t = 0, each
* through 1 Ohm. The code inputs sit at 0 through 1 kOhm, the sensor's 3.4 pF is
* on `in`, hit drives a kit buffer (D5: the bias is loaded as the IP loads it).
* Two probes per copy, each a small mirror with an ammeter in its drain:
*   vbn: a 4/1 nfet copy of the bias diode under a 4/1 vcn cascode: Iref, the
*        constant-gm core's reference current;
*   vbr: one DAC unit (nfet 2.88/8, 1/8 of the vbr diode) under a 4/1 vcn
*        cascode; x 8 it is Ir = VDD/5 / Rx, the load-tracking current that sets
*        the DAC's step.
* Figures (currents averaged over 150-160 us, each run's last 10 us):
*   iref_ua (the locked row): the least of the four currents, Iref and Ir of
*     both ramps: a reference stuck in its zero state reads nA and fails the row.
*   iref_fast_ua, iref_slow_ua: Iref after the 100 ns and the 100 us ramp;
*     iref_least_ua: the lesser of the two.
*   ir_fast_ua, ir_slow_ua: Ir (8 x the vbr unit) after each ramp;
*     ir_least_ua: the lesser of the two.
*   startup_us: when the slow copy's Iref first reaches 90% of its final value.
*   ibias_total_ua: the slow copy's whole supply current at the end (the IP's
*     idle current with code 0, not the bias alone).
*   ota_cs_v: the slow copy's vbr OTA common source (node ot of figtoa_bias);
*     ota_tail_sat_margin_v: its tail XOT's Vsd - Vdsat, more than ~0.05 V
*     when the tail is in saturation (design review G3).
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

.include $ROOT/benches/lib/startup_measure.inc
.end
