* figtoa_gain: AC-coupled cascode common-source gain stage with its replica
*
* Ports
*   vdd vss   1.8 V supply (1.71-1.89 V) and ground; every NMOS body and every
*             res_high_po body at vss
*   in        TIA output: DC about 0.55 V, falls 50-60 mV for 8 fC (peaking 1-1.5 ns),
*             driven by a source follower of ~100-150 Ohm
*   out       signal to the discriminator's inp: baseline VDD - I*R_D (1.15 V at tt),
*             rises with charge (~5x the TIA pulse); load ~100 fF disc + ~20 fF wire
*   ref       replica output, same baseline as out, source impedance R_D (2.5 kOhm)
*             with a 3 pF MIM to vss; the DAC's current lands here (threshold = ref)
*   vbn vcn   bias from figtoa_bias: vbn mirror gate (nfet_01v8 4/1 carries Iref =
*             20 uA), vcn NMOS cascode gate (~vbn + 0.3 V)
*
* Budget (typical): gain 4-6 at every corner, ~35 mV/fC at 7 mV/fC from the TIA
*   (8 fC -> ~280 mV); 0.3 mA + 0.3 mA replica; high-pass tau >= 200 ns (and
*   <= 400 ns at res/cap high, so 8 tau fit in the logic's 3.2 us wait); bandwidth
*   >= 500 MHz into ~120 fF; undershoot after 8 fC <= 2 mV at out (R9); input device
*   >= 60 um2 and R_D >= 350 um2 (R10); stage current set by Iref, not Vth or VDD (R6).
*
* How the sizes were chosen
* - R_D comes first, from the DAC: one step is Ilsb*R_D = 6.3 mV and the DAC's 95 unit
*   currents (63 switched, 24 pedestal, 8 reference; steering keeps all on) must stay
*   under 0.25 mA, so Ilsb <= 2.6 uA and R_D >= 2.4 kOhm. R_D = 2.52 kOhm (w=7,
*   l=53: 371 um2, R10).
* - Stage current: a baseline VDD - I*R_D of 1.1-1.3 V, and DAC headroom at code 48
*   at 1.71 V, give I*R_D ~0.65 V: I = 0.26 mA at tt (0.3 mA budget).
* - Input device M1: nfet_01v8 200/0.35 (70 um2 >= 60, R10), moderate inversion:
*   gm ~5.0 mS, gmbs ~1.1 mS; Cgg ~0.34 pF costs ~10 % of the pulse against Cc.
* - Degeneration Rs = 160 Ohm sets the gain, ~0.9*R_D*gm/(1+(gm+gmbs)*Rs) = 5.6
*   mid-band at tt and <= 5.9 at 85 C (5.0 for the TIA-shaped pulse, which the
*   bandwidth rounds off). More degeneration (more linear) would need
*   more current than R_D can carry; the 8 fC pulse is compressed by ~13 % (the
*   current falls from 0.26 to ~0.16 mA at the peak).
* - Cs = 2.7 pF MIM across Rs (capacitive degeneration): its zero, 1/(2 pi Rs Cs)
*   ~360 MHz, sits just above the output pole of R_D with ~170 fF on out (disc
*   input, wire, cascode drain, half of R_D's poly-to-substrate capacitance):
*   -3 dB ~630 MHz instead of ~390 MHz, no peaking. Full cancellation (3.4 pF, ~700
*   MHz) over-compensated at res/cap high and left a 3.3 mV dip for ~1 ns after the
*   pulse. The replica carries no signal and has no Cs.
* - Cascode M2: nfet_01v8 40/0.3 at vcn keeps ~0.25 V across M1 and M1's Miller
*   capacitance off the input; L = 0.3 (gm*ro ~40) keeps out's swing, and ref's
*   DAC steps, from kicking M1's gate through Cgd (a 0.2-LSB tail of ~300 ns on ref
*   with L = 0.15).
* - vcn is filtered locally, 19 kOhm + 1.4 pF per side (XRC/XCC2, XRCR/XCC2R): the
*   bias cell's vcn is a weak node, and M2's Cgs kick on it otherwise moved the gain
*   of a second stage on the same line by ~2 %. The replica has its own filter so
*   the signal's kick stays off ref.
* - Gate bias (R6, R10): a local mirror from vbn (MN0 4/1 = Iref, into an lvt PMOS
*   16/2 diode as in figtoa_bias) puts ~20 uA into the tracking node trk, where MT, a
*   1/16 copy of M1 (12.5/0.35) with its own degeneration RT (2.6 kOhm = 16*Rs plus
*   ~7 mV/18 uA for the divider's 1 %), is diode-connected. The divider RDT/RDB
*   (3 k / 290 k) takes trk to the single tap. Its ratio is kept at 0.99 on purpose:
*   the divider passes a*dVgs(T) of the diode to the gate while M1 needs all of it,
*   and a ratio of 0.967 (first cut) left a +/-7 % drift of I(M1)/I(MT) from -20 to
*   85 C; at 0.99 it is +/-3.5 %. RT was trimmed in simulation for 0.26 mA at tt.
*   The stage current then follows Iref (-12 %/+13 % from -20 to 85 C in
*   figtoa_bias) and not Vth or VDD. The divider draws ~2.5 uA.
* - Ctap = 1 pF MIM on the tap: filters the diode's and divider's noise (tap
*   impedance ~8 kOhm) and keeps the signal gate's pulse off the replica gate.
* - Rg = 77 kOhm from the tap to each gate: with the 3 pF coupling MIM (plus Cgg and
*   the tap impedance) the high-pass tau is 285 ns at tt, 215 ns at res/cap low and
*   cold, 371 ns at res/cap high and hot. The undershoot after 8 fC (80 mV ns of
*   TIA pulse area) is then ~1.4 mV at out (1.8 mV at res/cap low).
* - Replica: M1R, M2R, RSR, RDR, RGR, the vcn filter identical to the signal side; its
*   gate gets a 3 pF MIM to vss in place of the coupling cap, so both gates see the
*   same impedance and the same kT/C (Rg's noise ~35 uV at the gate, not ~110 uV).
* - Cref = 3 pF MIM on ref: with R_D (and ~0.3 pF of DAC and disc), tau ~9.5 ns:
*   filters the replica's wideband noise (ref 4 nV/rtHz at 100 MHz against 22 at
*   out) and lets ref settle to 0.5 step ~40 ns after a DAC code change.
* Simulated in block decks that the project does not keep (with
*   figtoa_bias) at tt 27 C 1.8 V: 0.258 mA in M1 and M1R, 0.557 mA in all; out =
*   ref = 1.150 V; mid-band 5.59, -3 dB 632 MHz, tau 285 ns; TIA-shaped pulse gain
*   4.97 (small signal: 34.8 mV/fC at 7 mV/fC), 8 fC (56 mV in) -> 246 mV;
*   undershoot 1.41 mV (1.26 mV 25 ns after the pulse); noise of out - ref 0.73 mV
*   rms (10 kHz-10 GHz, this stage and the 120 Ohm source only).
*   ss -20 C 1.71 V: baseline 1.216 V, mid-band 5.17, pulse gain 4.54, 597 MHz.
*   ff -20 C 1.89 V: baseline 1.337 V, mid-band 5.44, pulse gain 4.85, 654 MHz.
*   Over ss/ff/hh/ll and -20..85 C: mid-band 5.17-5.90, >= 552 MHz, tau 215-371 ns,
*   undershoot <= 1.77 mV, baseline 0.94 V (ss 85 C 1.71 V) to 1.34 V (ff -20 C 1.89 V).
*
.subckt figtoa_gain vdd vss in out ref vbn vcn
* ---- signal side -----------------------------------------------------------------
XCC  in   g   sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7                                  $ 3.0 pF coupling: 90 % of the pulse reaches the gate past Cgg
XRG  g    tap vss sky130_fd_pr__res_high_po w=0.35 l=76                                 $ 77 kOhm: tau ~285 ns with ~3.35 pF at the gate
XM1  d1   g   s1  vss sky130_fd_pr__nfet_01v8 w=200 l=0.35 ad=58 as=58 pd=401.16 ps=401.16 $ 70 um2 (>= 60, R10); gm ~5.0 mS at 0.26 mA
XRS  s1   vss vss sky130_fd_pr__res_high_po w=10 l=3.6                                  $ 160 Ohm: mid-band gain ~5.6 (<= 6 at 85 C); w=10 for 0.26 mA
XCS  s1   vss sky130_fd_pr__cap_mim_m3_1 w=37 l=37                                      $ 2.7 pF: zero ~360 MHz, just above the output pole (full cancellation over-shoots at res/cap high)
XM2  out  vcl d1  vss sky130_fd_pr__nfet_01v8 w=40 l=0.3 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ cascode: ~0.25 V across M1; L=0.3 (gm*ro ~40) keeps out's and ref's swings off M1's Cgd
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
XCRF ref  vss sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7                                  $ Cref 3.0 pF: tau ~9.5 ns with R_D and the DAC/disc load; filters the replica's noise
* ---- tracking node, divider and tap (R6, R10) -------------------------------------
XMN0 pm   vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16   $ copy of the bias diode: Iref = 20 uA
XMP0 pm   pm  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ lvt diode (as in figtoa_bias): leaves MN0 ~0.8 V of Vds at 1.71 V
XMP1 trk  pm  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 1:1, ~20 uA into trk (L=2 for output resistance)
XMT  trk  trk st  vss sky130_fd_pr__nfet_01v8 w=12.5 l=0.35 ad=3.63 as=3.63 pd=26.16 ps=26.16 $ 1/16 copy of M1, diode-connected: the tracking node
XRT  st   vss vss sky130_fd_pr__res_high_po w=1 l=6.8                                   $ ~2.6 kOhm ~ 16*Rs + 7 mV/18 uA for the 1 % divider loss; trims M1 to 0.258 mA
XRDT trk  tap vss sky130_fd_pr__res_high_po w=0.35 l=2                                  $ divider top, ~3 kOhm
XRDB tap  vss vss sky130_fd_pr__res_high_po w=0.35 l=290                                $ divider bottom, ~290 kOhm: ratio 0.990, ~2.5 uA
XCTP tap  vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                      $ 0.97 pF on the tap: filters trk and the divider (~20 MHz)
.ends figtoa_gain
