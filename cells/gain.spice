* figtoa_gain: AC-coupled cascode common-source gain stage with its replica
*
* Ports
*   vdd vss   1.8 V supply (1.71-1.89 V) and ground; every NMOS body and every
*             res_high_po body at vss
*   in        TIA output: DC about 0.55 V, falls 50-60 mV for 8 fC (peaking 1-1.5 ns),
*             driven by a source follower of ~100-150 Ohm
*   out       signal to the discriminator's inp: baseline VDD - I*R_D (1.17 V at tt),
*             rises with charge (~5x the TIA pulse); load ~100 fF disc + ~20 fF wire
*   ref       replica output, same baseline as out, source impedance R_D (2.5 kOhm)
*             with a 3 pF MIM to vss; the DAC's current lands here (threshold = ref)
*   vbn vcn   bias from figtoa_bias: vbn mirror gate (nfet_01v8 4/1 carries Iref =
*             20 uA), vcn NMOS cascode gate (~vbn + 0.3 V)
*
* Budget (typical): small-signal gain 4-6 at every corner (out/in, mid-band and for a
*   TIA-shaped pulse), 8 fC (56 mV in) -> ~250-280 mV out; 0.25 mA signal + 0.25 mA
*   replica + 20 uA local mirror; high-pass tau >= 200 ns (and <= 400 ns at res/cap
*   high so 8 tau fit in the logic's 3.2 us wait); bandwidth >= 500 MHz into
*   ~120 fF; undershoot after 8 fC <= 2 mV at out (R9); input device >= 60 um2 and
*   R_D >= 350 um2 (R10); stage current set by Iref, not by Vth or VDD (R6).
*
* How the sizes were chosen
* - R_D is fixed first, by the DAC: one step is Ilsb*R_D = 6.3 mV and the DAC's 95 unit
*   currents (63 switched, 24 pedestal, 8 reference) must stay under 0.25 mA, so
*   Ilsb <= 2.6 uA and R_D >= 2.4 kOhm. R_D = 2.52 kOhm (w=7, l=53: 371 um2, R10).
* - Stage current: baseline VDD - I*R_D in 1.1-1.3 V and DAC headroom at code 48 at
*   1.71 V give I*R_D ~0.62 V, so I = 0.25 mA at tt.
* - Input device M1: nfet_01v8 200/0.35 (70 um2 >= 60, R10). At 0.25 mA it sits in
*   moderate inversion (gm ~5.2 mS, gmbs ~1.1 mS); Cgg ~0.34 pF costs 10 % of the
*   signal against the 3 pF coupling MIM.
* - Degeneration Rs = 140 Ohm sets the gain: 0.9 * R_D*gm/(1+(gm+gmbs)*Rs) ~ 5.8
*   mid-band; a larger Rs (more linear) would need more current than the DAC lets R_D
*   carry. The 8 fC pulse is compressed ~13 % (the current falls from 0.25 to
*   ~0.14 mA on the pulse).
* - Cs = 3.9 pF MIM across Rs (capacitive degeneration): its zero, 1/(2 pi Rs Cs)
*   ~290 MHz, cancels the output pole R_D*C(out) (~150-170 fF with the disc input,
*   the wire, the cascode drain and half of R_D's poly-to-substrate capacitance), so
*   the bandwidth is ~580 MHz instead of ~390 MHz. Only the signal side has it: the
*   replica carries no signal and its output is filtered by Cref anyway.
* - Cascode M2: nfet_01v8 30/0.15 at vcn (1.09 V at tt) keeps ~0.3 V on M1's drain
*   and M1's Miller capacitance off the input.
* - Bias of the gates (R6, R10): a local mirror from vbn (MN0 4/1 = Iref, into an lvt
*   PMOS 16/2 diode as in figtoa_bias) puts ~20 uA into the tracking node trk, where
*   MT, a 1/16 copy of M1 (12.5/0.35) with its own degeneration RT, is
*   diode-connected. The divider RDT/RDB (10 k / 290 k, ratio 0.967) takes trk to the
*   single tap; RT (3.2 kOhm, = 16*Rs plus ~1 k for the 3.3 % the divider takes off)
*   is trimmed in simulation so M1 carries 0.25 mA at tt. The stage current is then
*   ~15 times the tracking current whatever Vth is (only 3.3 % of a Vth shift is
*   left at the gate) and does not depend on VDD. The divider draws ~2.4 uA.
* - Ctap = 1 pF MIM on the tap: filters the tracking diode's and divider's noise
*   (tap impedance ~9.6 kOhm, corner ~17 MHz) and keeps the signal gate's pulse out
*   of the replica gate.
* - Rg = 74 kOhm from the tap to each gate: with the 3 pF coupling MIM (plus Cgg and
*   the tap's 9.6 kOhm) the high-pass tau is ~290 ns at tt, ~230 ns at res/cap low
*   and ~370 ns at res/cap high. The undershoot after 8 fC (80 mV ns of TIA pulse
*   area) is then ~1.5 mV at out.
* - Replica: M1R, M2R, RSR, RDR and RGR identical to the signal side; its gate gets
*   a 3 pF MIM to vss in place of the coupling cap, so both gates see the same
*   impedance and the same kT/C (Rg's noise ~35 uV at the gate instead of ~110 uV).
* - Cref = 3 pF MIM on ref: with R_D, tau = 7.5 ns (corner ~21 MHz): filters the
*   replica's wideband noise and lets ref settle to 0.5 step within ~35 ns after
*   a DAC code change.
* Simulated (scratch decks in runs/B, tt 27 C 1.8 V, with figtoa_bias): see the
*   README of the run; all numbers above are from those decks.
*
.subckt figtoa_gain vdd vss in out ref vbn vcn
* ---- signal side -----------------------------------------------------------------
XCC  in   g   sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7                                  $ 3.0 pF coupling: 90 % of the pulse reaches the gate past Cgg
XRG  g    tap vss sky130_fd_pr__res_high_po w=0.35 l=76                                 $ 77 kOhm: tau ~290 ns with 3.3 pF at the gate
XM1  d1   g   s1  vss sky130_fd_pr__nfet_01v8 w=200 l=0.35 ad=58 as=58 pd=401.16 ps=401.16 $ 70 um2 (>= 60, R10); gm ~5.2 mS at 0.25 mA
XRS  s1   vss vss sky130_fd_pr__res_high_po w=10 l=3.6                                  $ 160 Ohm: mid-band gain ~5.6 (<= 6 at 85 C); w=10 for 0.26 mA
XCS  s1   vss sky130_fd_pr__cap_mim_m3_1 w=41.2 l=41.2                                  $ 3.4 pF: zero at ~290 MHz cancels the output pole
XM2  out  vcl d1  vss sky130_fd_pr__nfet_01v8 w=40 l=0.3 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ cascode: ~0.27 V on M1's drain; L=0.3 (gm*ro ~40) keeps out's and ref's swings off M1's Cgd
XRD  vdd  out vss sky130_fd_pr__res_high_po w=7 l=53                                    $ R_D 2.52 kOhm, 371 um2 (R10); sets Ilsb of the DAC
XRC  vcn  vcl vss sky130_fd_pr__res_high_po w=0.35 l=18                                 $ 19 kOhm: local filter of the shared cascode line
XCC2 vcl  vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5                                  $ 1.4 pF: holds the cascode gate against M2's Cgs kick
* ---- replica (no input) ----------------------------------------------------------
XCCR gr   vss sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7                                  $ 3.0 pF in place of the coupling cap: same gate impedance and kT/C
XRGR gr   tap vss sky130_fd_pr__res_high_po w=0.35 l=76                                 $ = XRG
XM1R d1r  gr  s1r vss sky130_fd_pr__nfet_01v8 w=200 l=0.35 ad=58 as=58 pd=401.16 ps=401.16 $ = XM1 (separate instance, own mismatch)
XRSR s1r  vss vss sky130_fd_pr__res_high_po w=10 l=3.6                                  $ = XRS
XM2R ref  vclr d1r vss sky130_fd_pr__nfet_01v8 w=40 l=0.3 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ = XM2
XRDR vdd  ref vss sky130_fd_pr__res_high_po w=7 l=53                                    $ = XRD: ref's source impedance, 2.52 kOhm
XRCR vcn  vclr vss sky130_fd_pr__res_high_po w=0.35 l=18                                $ = XRC, own filter so the signal's kick stays off the replica
XCC2R vclr vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5                                 $ = XCC2
XCRF ref  vss sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7                                  $ Cref 3.0 pF: tau 7.5 ns with R_D, filters the replica's noise
* ---- tracking node, divider and tap (R6, R10) -------------------------------------
XMN0 pm   vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16   $ copy of the bias diode: Iref = 20 uA
XMP0 pm   pm  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ lvt diode: leaves MN0 ~0.5 V at 1.71 V, ss -20 C
XMP1 trk  pm  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 1:1, ~20 uA into trk (L=2 for output resistance)
XMT  trk  trk st  vss sky130_fd_pr__nfet_01v8 w=12.5 l=0.35 ad=3.63 as=3.63 pd=26.16 ps=26.16 $ 1/16 copy of M1, diode-connected: the tracking node
XRT  st   vss vss sky130_fd_pr__res_high_po w=1 l=6.8                                   $ ~2.6 kOhm ~ 16*Rs + 7 mV/18 uA for the 1 % divider loss; trims M1 to 0.257 mA
XRDT trk  tap vss sky130_fd_pr__res_high_po w=0.35 l=2                                  $ divider top, ~3 kOhm
XRDB tap  vss vss sky130_fd_pr__res_high_po w=0.35 l=290                                $ divider bottom, ~290 kOhm: ratio 0.990, ~2.5 uA
XCTP tap  vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                      $ 0.97 pF on the tap: filters trk and the divider (~17 MHz)
.ends figtoa_gain
