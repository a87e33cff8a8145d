* figtoa_gain: AC-coupled cascode common-source gain stage with its replica
*
* Ports
*   vdd vss   1.8 V supply (1.71-1.89 V) and ground; every NMOS body at vss except the
*             three in isolated p-wells named below
*   in        TIA output: DC about 0.55 V, falls 50-60 mV for 8 fC (peaking 1-1.5 ns),
*             driven by a source follower of ~100-150 Ohm; clips near 0 V for large charges
*   out       signal to the discriminator's inp: baseline VDD - I*R_D (1.15 V at tt),
*             rises with charge (~5x the TIA pulse); load ~100 fF disc + ~20 fF wire
*   ref       replica output, same baseline as out, source impedance R_D (2.5 kOhm)
*             with a 1 pF MIM to vdd; the DAC's current lands here (threshold = ref)
*   vbn vcn   bias from figtoa_bias: vbn mirror gate (nfet_01v8 4/1 carries Iref =
*             20 uA), vcn NMOS cascode gate (~vbn + 0.3 V)
*
* Budget (typical): gain 4-6 at every corner, ~35 mV/fC at 7 mV/fC from the TIA
*   (8 fC -> ~280 mV); 0.3 mA + 0.3 mA replica (+ 0.16 mA of tracking chain, E1); high-pass tau >= 200 ns (and
*   <= 400 ns at every corner, so 8 tau fit in the logic's 3.2 us wait); bandwidth
*   >= 500 MHz into ~120 fF; undershoot after 8 fC <= 2 mV at out (R9); input device
*   >= 60 um2 and R_D >= 350 um2 (R10); stage current set by Iref, not Vth or VDD (R6);
*   the ToA of 8 fC 25 ns after 100 fC within 30 ps of a lone pulse (D3); out - ref
*   moves <= 3 mV for a 10 mV supply step with a 1 ns edge, TIA included (D4).
*
* How the sizes were chosen
* - R_D comes first, from the DAC: one step is Ilsb*R_D = 6.3 mV (5.7 mV since Rx was re-centred) and the DAC's 95 unit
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
* - Gate bias (R6, R10): a local mirror from vbn (MN0, four 4/1 units = 4 x Iref, into an
*   lvt PMOS 64/2 diode at figtoa_bias's current density) puts ~80 uA into the tracking
*   node trk, where MT, a 1/4 copy of M1 (50/0.35) with its own degeneration RT, is
*   diode-connected. The
*   divider RDT/RDB (3 k / 290 k) takes trk to the single tap. Its ratio is kept at
*   0.99 on purpose: the divider passes a*dVgs(T) of the diode to the gate while M1
*   needs all of it, and a ratio of 0.967 (first cut) left a +/-7 % drift of
*   I(M1)/I(MT) from -20 to 85 C; at 0.99 it is +/-3.5 %. RT (~0.6 kOhm) was trimmed in
*   simulation for 0.257 mA at tt with the bias element's 0.43 uA (0.41 uA since R_X
*   was lengthened, below: M1 256.8 -> 256.6 uA, scratch .op) flowing into the
*   tap (below). The stage current then follows Iref (-12 %/+13 % from -20 to 85 C
*   in figtoa_bias) and not Vth or VDD. The divider draws ~2.5 uA.
* - Matching of that chain (design review E1): it sets M1's current, and M1's current
*   sets the stage's gain (d ln gain / d ln I = 0.43 at 100 MHz), which was the largest
*   term of the trimmed threshold's spread. The first cut (MN0 one 4/1 unit, 16/2
*   PMOS, MT 1/16 of M1 at 20 uA) gave M1 4.9 % sigma of current over 20 samples
*   (gain 2.1 %); per mV of offset M1's current moved 1.0 % (MN0), 0.7 % (each PMOS),
*   0.9 % (MT), 1.0 % (M1), and single-device sigmas were 2.2, 1.7, 1.95 and 0.48 mV
*   (scratch decks at tt). Four times the area at four times the current (~0.2 mW
*   more) gives 2.7 % and 1.2 %; what is left follows vbn, figtoa_bias's Iref.
* - Ctap = 1 pF MIM on the tap: filters the diode's and divider's noise (tap
*   impedance ~5 kOhm) and keeps the signal gate's pulse off the replica gate.
* - Replica: M1R, M2R, RSR, RDR, the gate bias element, the vcn filter identical to
*   the signal side; its gate gets a 3 pF MIM to vss in place of the coupling cap, so
*   both gates see the same impedance and the same kT/C.
*
* Gate bias element, tap to g (and its copy, tap to gr): large charges (D3)
*   A linear 77 kOhm here stored each pulse's area on the 3 pF coupling cap: the TIA
*   output clips ~0.46 V low for ~3 ns after 100 fC, 6 uA flowed into g, and the
*   gate came back ~3 mV high (20 mV low at out, +65 ps on the ToA of 8 fC 25 ns
*   later). The element now passes a current that saturates for large fast
*   excursions, behaves as a resistor for small ones, and conducts hard for slow
*   large ones (start-up):
* - XN1: nfet_01v8 4/1 from tap (drain) to g (source, the lower side while a charge
*   arrives), in weak inversion at I_F ~0.41 uA at tt. At Vds = 0 it is a resistor of
*   ~n*Vt/I_F ~85 kOhm: with ~3.4 pF at the gate the high-pass tau is ~294 ns at tt.
*   Its gate vn is bootstrapped to g by XCN (0.1 pF MIM), and its body is g (an
*   isolated p-well in deep n-well when drawn), so Vgs and Vbs hold while g falls:
*   the current saturates at I_F, ~1.3 fC in 3 ns instead of ~15 fC. With the body
*   at vss the bootstrap fails (the current grows as exp(dV*(1-1/n)/Vt), ~60x for
*   0.46 V). No DC current flows, so XN1's mismatch adds no offset (R10). The
*   p-well's junction to its deep n-well (on vdnw, vdd filtered, 12.4 fF at tt, the
*   same on g and gr) is in this netlist (DPW1, DPW1R; below).
* - XPN: pfet_01v8_lvt 0.42/8, gate at the tap (Vsg = vb - tap ~0.55 V), holds vn at
*   vb in DC with a few nA. Its current into vn while vn is pulled low by a pulse
*   also lands on g's side of XCN, so it must stay ~100x below I_F (a 2 MOhm poly
*   resistor here stored ~1.4 fC, and its ~25 fF of poly-to-substrate capacitance
*   spoilt the bootstrap: +31 ps).
* - vb = tap + Vgs(XNB): XNB is a copy of XN1 (isolated p-well at the tap) carrying
*   I_F from vdd, so XN1 sits at I_F whatever its Vth. I_F comes from a Widlar sink
*   XMWA/XMWB (1:16, XRX ~0.22 MOhm) fed with ~0.54 uA from pm: I_F ~ n*Vt*ln(16*I/I_F)
*   / R_X, so XN1's resistance ~n*Vt/I_F follows the poly resistor, and Iref only
*   through the logarithm; from a plain Iref mirror tau spanned 198 to 382 ns over
*   the 20 corners (Iref ~ 1/R^2 of the constant-gm bias), with the Widlar 217 to
*   361 ns. XPD/XPB mirror I_F into vb.
* - R_X was lengthened from 240 to 256 um (I_F ~5 % lower) for the large charge at the
*   worst crossing (design review E4): the charge that XN1 stores while g swings after
*   100 fC is ~I_F times the swing's duration, and it is that charge's undershoot that
*   delays the next pulse. The 8 fC pulse 25 ns after 100 fC at fs, 85 C, 1.71 V,
*   low-ohmic came 30.7 ps late with 240 um and 29.5 ps with 256 um (undershoot 7.40 ->
*   7.10 mV; large bench on the drawn discriminator, `signoff sim
*   signoff/figtoa_crossings.toml large`). tau rose with it: 282 -> 294 ns at tt and
*   363 -> 379 ns at ss_cold, the slowest corner (8 tau = 3.03 us against the logic's
*   3.2 us wait; scratch .ac of gout/tout inside the IP at code 39).
* - Restorer (per gate): the supply ramp leaves g ~0.4-0.7 V below the tap at ~1.5 us
*   (the TIA's output overshoots to ~1.3 V during the ramp and falls back), which a
*   current of 0.43 uA would take ~4 us to undo. A PMOS pair (XMA on the tap, XMB on
*   the gate, 8 units of tail) compares g with the tap; when XMB carries more than
*   5/8 of the tail (g ~nVt*ln(5/3) ~20 mV below the tap) its mirrored current beats
*   5 units of pull-up and drags qn (0.1 pF MIM to vdd) low, at up to ~15 V/us (3
*   units net), and XSW (lvt PMOS) ties vn to vb: XN1 is then an unbootstrapped
*   pseudo-resistor whose current grows ~10x per 80 mV of offset. Even a 100 fC
*   pulse, which swings g ~0.4 V for ~3 to 5 ns, moves qn by at most ~75 mV (XSW
*   needs ~0.5 V), so pulses never engage it; at rest qn sits at vdd and XSW is off. A trip
*   at 3/4 of 4 units (~40 mV, more at ss, -20 C) never engaged at ss, -20 C and left
*   g 78 mV low. Start-up from the rig's 1 us ramp, g and gr less the tap at 4.4 us
*   (the search's first trial; scratch copy of benches/channel.sp ended at 4.5 us,
*   schematic): -0.04 / -0.04 mV at tt, -0.24 / -0.25 mV at ss_hot, -0.46 / -2.97 mV
*   at ss_cold, -0.25 / -0.34 mV at ss, -20 C, 1.89 V, high-ohmic.
*
* Supply steps (D4)
* - out follows vdd through R_D with ~0.2 ns (its ~100 fF to vss); ref followed
*   through a 9.5 ns RC to vss (3 pF Cref to vss): -10 mV gave ~8 mV of gout - ref
*   from this stage alone (43 mV with the TIA). Cref is now 1 pF to vdd, and R_D's
*   and R_DR's poly bodies are at vdd (an n-well under the poly when drawn), which
*   moves their ~20 fF per end from vss to vdd. With a quiet input this stage and
*   the DAC give ~0.8 mV of gout - ref for +/-10 mV in 1 ns: out's own lag during
*   the edge, then the DAC pulling ~0.6 uA less into ref for ~2 ns. 3 pF to vdd left
*   out's lag alone (-1.2 mV); no Cref left the DAC's tail (+1.4 mV).
* - The other vdd paths: trk's current (MP0/MP1) moves the tap, common to both gates;
*   vb, the comparators and qn are referenced to vdd or the tap the same way on g
*   and gr; vcl/vclr, Cs, the gates' caps and the tap's cap go to vss on both sides.
*   What remains is the TIA's output, which follows vdd (see the supply bench).
*
* Parasitics that the kit's models leave out (design review E2), estimated and in the netlist
* - MIM bottom plates (met3 to substrate, Magic's sky130A style ngspice: 12.37 aF/um2 and
*   40.99 aF/um; plate = capm + 0.14 um a side). XCC is turned over: its bottom plate
*   (25.2 fF, CBcc) sits on in, the TIA's follower output (~100-150 Ohm), not on g, so the gate
*   keeps its pulse and the substrate off it; gr keeps XCCR (bottom plate on vss), the same
*   3 pF. XCN and XCNR keep theirs on g and gr (1.85 fF each, CBcn, CBcnr): on vn and vnr they
*   would take 2 % of the bootstrap. XCS, XCC2, XCC2R, XCCR, XCTP and XCB have theirs on vss;
*   XCRF, XCQG and XCQR on vdd.
* - The isolated p-wells' junctions to their deep n-wells (model pwdn: the kit's pw2dn less its
*   series resistance): DPW1 (g), DPW1R (gr), DPWB (tap), 24.2 um2 and 20.4 um each (drawing
*   as in figtoa_tia's header), 12.4 fF at tt. Their deep n-wells are on vdnw, vdd through
*   ~100 kOhm (XRW) with 1 pF to vss (XCW): a bias node would take g's pulses into the bias
*   (vb is common to both sides; vcl, M2's gate, is only ~0.4 V above g), and on vdd itself
*   they brought supply steps onto g and gr: g and gr see vdd alike, but the signal side's
*   Cs and XCC to in give it another high-frequency gain than the replica's (supply bench,
*   gout - ref after a 10 mV step: 1.81 mV without the junctions, 2.11 mV with them on
*   vdd, 1.84 mV on vdnw at tt; 2.15, 2.53 and 2.15 mV at ss_hot; 2.39, 2.80 and 2.48 mV at
*   fs 85 C 1.71 V low-ohmic). The deep n-wells' own junctions to the substrate (~19 fF
*   each, on vdnw) are left out.
* - What they move at tt (same decks without -> with): peak gain 5.55 -> 5.52, tau 298 -> 299 ns,
*   bandwidth 628 MHz unchanged (scratch .ac of gout/tout, 120 fF on out; a deck other than
*   the one below, hence other figures).
*
* Simulated with figtoa_bias, the TIA, DAC and disc of this tree (scratch .ac and
*   start-up decks that the project does not keep, and benches/large.sp,
*   benches/supply.sp, benches/pair.sp under signoff). tau is 1/(2 pi f) at the
*   -3 dB high-pass corner of gout/tout inside the IP, gain the peak of |gout/tout|,
*   bandwidth its upper -3 dB point (figures of the cell before R_X was lengthened and the
*   tracking chain scaled, E1 and E4 above):
*   tt 27 C 1.8 V: 0.258 mA in M1 and M1R, out = 1.148 V, gain 5.74, 1.01 GHz, tau
*   280 ns; over ss/ff/sf/fs, -20..85 C, 1.71..1.89 V, res/cap low..high (20
*   corners): gain 5.27-5.97, >= 803 MHz, tau 217 ns (fs -20 C 1.89 V low) to 361 ns
*   (ss -20 C 1.71 V high; 8 tau = 2.9 us). 8 fC 25 ns after 8 fC: undershoot
*   0.85-1.18 mV at out, ToA +2.4 to +6.2 ps (tt, ss_hot, ss_cold, ff_cold). 8 fC 25
*   ns after 100 fC, with the TIA's Cq of 29 pF (large bench, CI of commit 226736a):
*   +11.6 to +17.7 ps at the four locked corners, +29.4 ps at fs, 85 C, 1.71 V,
*   low-ohmic (was +65 ps at tt). Out - ref for a 10 mV supply
*   step in 1 ns with a quiet input (this stage, DAC and disc): 0.7-1.1 mV. Mismatch
*   (20 seeds, code 24, tt): sigma of out - ref 4.9 mV (5.2 mV with the linear 77 kOhm
*   and the same decks); g - gr = 0 in every seed. These figures predate E2's parasitics.
*
.subckt figtoa_gain vdd vss in out ref vbn vcn
* Isolated p-well to deep n-well junction: the kit's sky130_fd_pr__model__parasitic__diode_pw2dn
* (models_diodes.spice; area in um2, perimeter in um, as its cj and cjsw are written), less its
* series resistance. Its rs = 900e-12 Ohm is divided by the area, ~4e-11 Ohm here: the 1e10 S
* inside the matrix left a reverse-biased junction alone showing 30 uA (2^-15 A) at the operating
* point, and the gain stage's tap 14 mV off (solver-dependent). Capacitance and leakage are the
* kit's, with its corner factor (a scratch deck gave the same fF at -20, 27 and 85 C).
.model pwdn d level=3 tlevc=1
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758 cjsw={3.743e-16*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675 js=1.4693e-17 jsw=7.41e-18 n=1.0791 eg=1.17 xti=3 tnom=30
* ---- signal side -----------------------------------------------------------------
XCC  g    in  sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7                                  $ 3.0 pF coupling: 90 % of the pulse reaches the gate past Cgg; turned over, top plate (met4) on g, bottom plate (met3) on in
CBcc in   vss 25.2f                                                                     $ XCC's bottom plate to the substrate: (38.7 + 2x0.14)^2 = 1519 um2 x 12.37 aF + 155.9 um x 40.99 aF = 18.8 + 6.4 fF; on in (the TIA's follower, ~100-150 Ohm) and not on g, where it took 0.7 % of the pulse and coupled the substrate into a 3.4 pF node
XN1  tap  vn  g   g   sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ gate bias element: ~80 kOhm at rest, <= ~0.43 uA for fast large dips; body = g (isolated p-well)
DPW1 g vdnw pwdn area=24.2 pj=20.4                                                       $ XN1's p-well to its deep n-well: 1 finger (1 + 2x0.58 = 2.16) x (4 + 0.83 of poly head and endcap), + 2x0.8 of tap ring and spacing: 3.76 x 6.43 um; 16.9 fF at 0 V, 12.4 fF at 1.09 V (tt); gr gets the same
XCN  vn   g   sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                        $ 0.1 pF bootstrap: ~10x XN1's Cgd, holds Vgs while g moves
CBcn g    vss 1.85f                                                                     $ XCN's bottom plate (on g): 7.28^2 = 53 um2 x 12.37 aF + 29.1 um x 40.99 aF = 0.66 + 1.19 fF; kept on g (on vn it would take 2 % of the bootstrap)
XPN  vn   tap vb  vb  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds vn at vb in DC with nA: ~100x below I_F, so it stores little
XM1  d1   g   s1  vss sky130_fd_pr__nfet_01v8 w=200 l=0.35 ad=58 as=58 pd=401.16 ps=401.16 $ 70 um2 (>= 60, R10); gm ~5.0 mS at 0.26 mA
XRS  s1   vss vss sky130_fd_pr__res_high_po w=10 l=3.6                                  $ 160 Ohm: mid-band gain ~5.6 (<= 6 at 85 C); w=10 for 0.26 mA
XCS  s1   vss sky130_fd_pr__cap_mim_m3_1 w=37 l=37                                      $ 2.7 pF: zero ~360 MHz, just above the output pole (full cancellation over-shoots at res/cap high)
XM2  out  vcl d1  vss sky130_fd_pr__nfet_01v8 w=40 l=0.3 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ cascode: ~0.25 V across M1; L=0.3 (gm*ro ~40) keeps out's and ref's swings off M1's Cgd
XRD  vdd  out vdd sky130_fd_pr__res_high_po w=7 l=53                                    $ R_D 2.52 kOhm, 371 um2 (R10); sets Ilsb of the DAC; body (n-well) at vdd so its end capacitance follows vdd (D4)
XRC  vcn  vcl vss sky130_fd_pr__res_high_po w=0.35 l=18                                 $ 19 kOhm: local filter of the shared cascode line
XCC2 vcl  vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5                                  $ 1.4 pF: holds the cascode gate against M2's Cgs kick
* ---- replica (no input) ----------------------------------------------------------
XCCR gr   vss sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7                                  $ 3.0 pF in place of the coupling cap: same gate impedance and kT/C
XN1R tap  vnr gr  gr  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ = XN1 (body = gr, its own isolated p-well)
DPW1R gr vdnw pwdn area=24.2 pj=20.4                                                     $ = DPW1
XCNR vnr  gr  sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                        $ = XCN
CBcnr gr  vss 1.85f                                                                     $ = CBcn (XCNR's bottom plate on gr)
XPNR vnr  tap vb  vb  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ = XPN
XM1R d1r  gr  s1r vss sky130_fd_pr__nfet_01v8 w=200 l=0.35 ad=58 as=58 pd=401.16 ps=401.16 $ = XM1 (separate instance, own mismatch)
XRSR s1r  vss vss sky130_fd_pr__res_high_po w=10 l=3.6                                  $ = XRS
XM2R ref  vclr d1r vss sky130_fd_pr__nfet_01v8 w=40 l=0.3 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ = XM2
XRDR vdd  ref vdd sky130_fd_pr__res_high_po w=7 l=53                                    $ = XRD: ref's source impedance, 2.52 kOhm, body at vdd
XRCR vcn  vclr vss sky130_fd_pr__res_high_po w=0.35 l=18                                $ = XRC, own filter so the signal's kick stays off the replica
XCC2R vclr vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5                                 $ = XCC2
XCRF ref  vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                      $ Cref 0.97 pF to vdd: ref follows a supply step as out does (D4); 3.3 ns with R_D, DAC settles fast
* ---- tracking node, divider and tap (R6, R10) -------------------------------------
XMN0 pm   vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16   $ copies of the bias diode (its 4/1 unit), Iref = 20 uA each; four units, each its own draw, so that
XMN0b pm  vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16   $ their mean's error is half a unit's (one unit moved M1's current 1.0 %/mV, 2.2 mV sigma:
XMN0c pm  vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16   $ the largest local term of the chain's gain spread, design review E1)
XMN0d pm  vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16   $ = XMN0: 4 x Iref = 80 uA
XMP0 pm   pm  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=129.16 ps=129.16 $ lvt diode at 4 x 20 uA (the current density of figtoa_bias's): leaves MN0 ~0.8 V of Vds at 1.71 V; 128 um2, 0.85 mV sigma
XMP1 trk  pm  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=129.16 ps=129.16 $ 1:1, ~80 uA into trk (L=2 for output resistance); 128 um2
XMT  trk  trk st  vss sky130_fd_pr__nfet_01v8 w=50 l=0.35 ad=14.5 as=14.5 pd=101.16 ps=101.16 $ 1/4 copy of M1, diode-connected: the tracking node; 17.5 um2 (12.5/0.35, 1/16, moved M1's current 0.9 %/mV at 1.95 mV sigma)
XRT  st   vss vss sky130_fd_pr__res_high_po w=4 l=5.3                                   $ ~0.6 kOhm ~ 4 x Rs (as MT is M1/4): trims M1 to 0.257 mA at tt with XNB's 0.43 uA (now 0.41) into the tap
XRDT trk  tap vss sky130_fd_pr__res_high_po w=0.35 l=2                                  $ divider top, ~3 kOhm
XRDB tap  vss vss sky130_fd_pr__res_high_po w=0.35 l=290                                $ divider bottom, ~290 kOhm: ratio 0.990, ~2.5 uA
XCTP tap  vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                      $ 0.97 pF on the tap: filters trk and the divider (~20 MHz)
* ---- bias of the gate elements: vb = tap + Vgs(XN1 at I_F) -------------------------
XRW  vdd  vdnw vss sky130_fd_pr__res_high_po w=0.35 l=100                               $ ~100 kOhm: the deep n-wells of XN1, XN1R and XNB draw only leakage (fA), so vdnw sits at vdd in DC
XCW  vdnw vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                      $ 0.97 pF: with XRW ~100 ns, so a supply step reaches g, gr and the tap through their p-wells' junctions (12 fF each) only as a slow ramp
XNB  vb   vb  tap tap sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ = XN1, diode, body = tap (isolated p-well): XN1 and XN1R carry I_F when bootstrapped
DPWB tap vdnw pwdn area=24.2 pj=20.4                                                     $ XNB's p-well (as DPW1) on the tap, common to g and gr
XPI  wa   pm  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ~0.54 uA from pm into the Widlar's diode
XMWA wa   wa  vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ Widlar diode, weak inversion
XMWB wd   wa  ws  vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16x: I_F*R_X = n*Vt*ln(16*I/I_F) ~0.1 V, so I_F moves ~16 % for Iref's 60 %
XRX  ws   vss vss sky130_fd_pr__res_high_po w=0.35 l=256                                $ R_X ~0.23 MOhm: sets I_F ~0.41 uA (scratch .op: 0.410 uA), tau ~294 ns at tt (379 ns at ss_cold); 240 um left the large charge 0.7 ps over at the worst crossing (E4)
XPD  wd   wd  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode of I_F
XPB  vb   wd  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1, I_F into XNB; keeps ~0.5 V at vb ~1.25 V at 1.71 V
XCB  vb   vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                        $ 0.1 pF: holds vb against XSW's switching
* ---- restorer of g: ties vn to vb while g stays > ~20 mV below the tap for > ~0.3 us ---
XMAG vss  tap csg vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pair on the tap: 8 um2, ~2 mV offset sigma against a ~20 mV threshold
XMBG dag  g   csg vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pair on g: ~10 fF on g (against 3.4 pF), no DC current
XMTG csg  pm  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=6 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail, 8 units of ~0.48 uA
XMDG dag  dag vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ XMB's current ... (16 um2: its mismatch moves the trip by ~1 mV)
XMMG qng  dag vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ ... pulls qn down against
XMUG qng  pm  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=6 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 units of pull-up: trips at 5/8 of the tail, g ~nVt*ln(5/3) ~20 mV below the tap (3/4 left g stuck 78 mV low at ss_cold)
XCQG qng  vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                        $ 0.1 pF: ~5 V/us per net unit (0.48 uA), 3 units at most: a 5-ns pulse moves qn <= ~75 mV, XSW needs ~0.5 V
XSWG vn   qng vb  vb  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ ties vn to vb while engaged; off with qn at vdd
* ---- restorer of gr (= that of g) --------------------------------------------------
XMAR vss  tap csr vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ = XMAG
XMBR dar  gr  csr vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ = XMBG
XMTR csr  pm  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=6 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ = XMTG
XMDR dar  dar vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ = XMDG
XMMR qnr  dar vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ = XMMG
XMUR qnr  pm  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=6 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ = XMUG
XCQR qnr  vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                        $ = XCQG
XSWR vnr  qnr vb  vb  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ = XSWG
.ends figtoa_gain
