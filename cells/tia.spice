* figtoa_tia_amp, figtoa_tia: shunt-feedback transimpedance amplifier
*
* figtoa_tia_amp ports: vdd vss in out fb vbn vbp vcn vbr
*   in   input (sensor charge enters the node); out: follower output (falls for a charge)
*   fb   far end of Rf (Rf runs from fb to in); figtoa_tia ties fb to out, a loop bench
*        breaks the loop between out and fb
*   vbn  bias of figtoa_bias (4/1 nfet_01v8 diode at Iref = 20 uA, constant gm): the
*        cascode's source Mo and the follower's sink Ms copy it
*   vbr  bias of figtoa_bias (a diode of 8 nfet_01v8 2.88/8 units at Ir = VDD/5 over a
*        res_high_po, 18 uA at tt): the split current Mp, the level shift Ml and the replica
*        copy it (design review G6, below)
*   vbp, vcn  not used (the cascode is biased from a local replica, the PMOS sources have
*        their own diodes); the ports stay so that every block has the same bias ports
* figtoa_tia ports: vdd vss in out vbn vbp vcn vbr  (= figtoa_tia_amp with fb tied to out)
*
* Budget (typical): 1.9 mA from vdd; 8 fC into 3.4 pF -> 50 to 60 mV at out; phase margin
*   >= 60 deg at 3.4 pF and 6 pF at every corner; a 10 mV supply step with 1 ns edges moves
*   out by <= 0.5 mV (design review D4); jitter <= 25 ps at tt (D6). The plan's open-loop gain
*   of 33 to 36 dB served the amplitude and the margins; with a third of the input capacitance
*   32 dB (mid-band) gives both, see below. The datasheet's detector range is 2 to 6 pF: phase
*   margin >= 55 deg at 2 pF too, at every corner (design review G4).
*
* Core: a cascoded common source with split current, as before, rebuilt for noise (D6) and
* supply rejection (D4).
* Noise. Ctot at the input, not the input device's gm, was the problem: the old 600/0.35 input
* device had Cgg 1.0 pF plus a Miller Cgd of about 1.7 pF (its drain node had a gain of 8 into
* a 0.2 mA cascode), so Cdet was only 58 % of the 5.9 pF that the series noise works against.
* The noise at the discriminator goes as en * Ctot; with en^2 = 4kT gamma / gm the figure of
* merit is sqrt(gamma/gm) * Ctot. A sweep of single devices (nfet_01v8 and _lvt, L 0.15 to 0.35,
* W 60 to 600 um, 1.2 to 2 mA, tt) put nfet_01v8_lvt at L = 0.15 first: 0.65 fF per um of W
* against 1.65 at L = 0.35, gm/Id 17 to 20 at W 300 to 600 um.
* - Min 400/0.15 lvt at 1.5 mA: gm 29 mS, Cgg 0.25 pF, Cgd 0.1 pF. Its drain node now has a
*   gain of about 4 (0.4 mA in the cascode), so the amplifier's input capacitance (at `in`,
*   fb held, 10 to 100 MHz) is 0.9 pF against 2.75 pF before.
* Supply. Nothing that touches o1 or a hangs from vdd any more:
* - R_L runs from o1 to q, a node with only a 29 pF MIM to vss: no DC current, so no headroom
*   and no supply path; below 1/(2 pi R_L Cq) = 2.3 MHz the load rises (the loop bench's
*   10 kHz gain reads 48 dB; 32 dB at 30 MHz is the gain that sets the loop). Cq is sized for
*   large charges (D3): q remembers o1's excursion, and with 10 pF its return put 0.36 mV on
*   out 25 ns after 100 fC at tt (24.7 ps of ToA shift of the next 8 fC pulse, 37 ps at fs
*   85 C 1.71 V low-ohmic); 3 and 5 pF were worse at the high-ohmic corners (tails of 1.2 to
*   1.6 mV, 39.5 ps at ss_hot); 29 pF gives 16.2 ps at tt and 28.8 ps at that crossing
*   (16.3 and 29.4 ps in the large bench with KLU, CI of commit 226736a).
* - The cascode's 0.4 mA comes from Mo, the split 1.1 mA from Mp: PMOS sources with their
*   gates held to their own rail, so the current stays put when the rail moves; what is left is
*   their output conductance and capacitance, so both sit on vddf, a rail filtered by 125 Ohm and
*   70 pF (8.8 ns), long L where the headroom allows (Mp), and degenerated.
* - The follower's drain has its own filter (1 kOhm, 10 pF).
* - The level shifter's source Ml is the one device on vdd that reaches the signal (through Cls):
*   it carries 5 uA and is 4 um wide, a few fF to its n-well.
* Headroom. o1 used to sit at in + Vgs(Mf) = 1.2 V, which left no room above it for a source.
*   The follower's gate gf now sits one lvt diode (Mls, 0.54 V) above o1, carried by Ml and
*   bypassed by Cls, so o1 = 0.68 V and Mo has 0.9 V above it. The cascode gate ncc follows a
*   replica of gf (r: a copy of Min's Vgs under a copy of Mf's Vgs at the same current
*   densities), so o1 - a = Vgs(Mc) - Vgs(Mls) tracks over the corners (>= 0.30 V, Vds - Vdsat
*   of Mc >= 0.22 V over the 20 corners tried).
* The DC loop sets in = out = Vgs(Min) (0.63 V); Min carries I(Mp) + I(Mo) exactly (q carries
* no current). Mo, Ms and their diodes follow Iref (constant gm): 0.7x at ss -20 C, 1.5x at
* 85 C with low-ohmic resistors. Mp, Ml and the replica follow Ir (VDD/5 over a res_high_po):
* 0.8x at 85 C with high-ohmic resistors, 1.26x at -20 C 1.89 V with low-ohmic ones. Margins
* were checked at those extremes (20 corners, below).
* Power at hot, low-ohmic corners (design review G6). With every current on Iref, the whole IP
*   (bias + one channel, benches/power_blocks.sp) drew 8.28 mW at fs 85 C 1.71 V low-ohmic
*   against 5.98 mW at tt (the TIA 4.77 against 3.40 mW), 7.9 to 8.3 mW at all four hot,
*   low-ohmic crossings, while the jitter there is 16.8 ps against 25.4 ps at ss_hot: constant
*   gm buys gm where the jitter does not need it. Mp, the largest current (1.1 mA at tt), now
*   copies vbr: 1.20 mA at that corner instead of 1.62. Alone, that moved the next pulse after
*   100 fC (D3, large bench there: 29.5 ps against a 30 ps limit) to 31.8 ps (a scratch run
*   of its deck; so the 30.8 below): less loop gain at that corner, so a slower 8 fC pulse
*   (ToA +34 ps), and a shallower clip of the 100 fC pulse, so a longer one (out's level,
*   Vgs(Min), fell 12 mV while the clip's floor, set by the replica on vbn, did not). Ml and
*   the replica on vbr too (the replica's copy of Min then follows Min's own current) took it
*   to 30.8 ps, and the loop changes below (G4), which make the 8 fC pulse faster, to
*   29.0 ps. Moving Mo or Ms instead was weighed (scratch decks at fs 85 C 1.71 V low-ohmic:
*   Mo on vbr saves 0.14 mA for +0.2 ps, Ms 0.13 mA for +0.6 ps and an extra mirror at tt):
*   neither saves enough alone; Mp saves 0.42 mA.
* Margin at 2 pF (design review G4). With Cdet = 2 pF the loop crosses at 185 MHz at tt (6 pF:
*   81 MHz), where o1's pole (R_L with ~140 fF) took 18 to 22 deg; Ir rises against Iref at
*   -20 C, so Mp on vbr cost the cold corners another 3 deg (49.8 deg at ss -20 C 1.89 V
*   high-ohmic). Three changes, each sized with R_L retuned so that 8 fC gives the same peak at
*   the gain stage's output at tt (the threshold's centring): Mf halved (160 -> 80 um: less
*   Cgd on gf, which Cls ties to o1, and a smaller p-well on out; +3 deg); Cf = 14 fF across
*   Rf (a zero at 1.06 GHz in the feedback, +5 deg); R_L 2.4 -> 2.86 kOhm to restore the
*   amplitude. Rf 44 instead of 46 um gave 1.8 ps more room in the large bench but 0.3 ps
*   more jitter at tt; Rf stays. Cf alone (20 fF) gave +15 deg but took 10 % off the
*   amplitude; narrower Mc (60 or 50 um) gave +1.5 to +2.5 deg but moved the large bench by
*   +0.7 to +1.3 ps.
* Isolated p-wells (deep n-well, drawn later): Mf (body on out), Mls (body on o1), Mr2 (body on
* r1). Their deep n-well is tied to vddf, not vdd, or its junction brings vdd back onto o1.
* Parasitics that the kit's models leave out (design review E2), estimated and in the netlist:
* - Each p-well's junction to its deep n-well: DPWf (out), DPWls (o1), DPWr2 (r1), model pwdn (the
*   kit's pw2dn less its series resistance, see below); 45, 13 and 12 fF at tt (78 and 14 fF with
*   the 160 um Mf and its two-finger replica, before G4). Area and perimeter
*   come from a plausible drawing: contacted source/drain 0.58 um along L (as ad/as say), 0.83 um
*   of poly head and endcap across W, 0.8 um a side for the p+ tap ring and its spacings (0.27 to
*   diffusion, 0.41 of tap, 0.13 to the n-well ring), 0.95 um of tap strip between two rows.
* - MIM bottom plates (met3 to substrate, Magic's sky130A style ngspice: 12.37 aF/um2 and
*   40.99 aF/um; plate = capm + 0.14 um a side). Only Cls's and Cf's sit on signal nodes: 17.2 fF
*   on o1 (CBls), not turned over (see CBls), and 0.55 fF on out (CBf). Cq, Ccc, Cf1, Cdf and Cn
*   have theirs on vss, Cbo and Cb on vddf, Cbl on vdd.
* - Left out: the deep n-wells' own junctions to the substrate (20 to 53 fF each, on vddf only,
*   against Cf1's 70 pF), the n-well rings', the top plates' fringe, the wiring.
*
* How the sizes were chosen (scratch sweeps in ngspice, tt 27 C 1.8 V unless stated):
* - Mc nfet_01v8 80/0.3 at 0.4 mA: gm 6.1 mS keeps the gain at a near 4 (Miller) and its
*   pole far above the loop; regular Vt so that o1 - a = Vgs(Mc) - Vgs(Mls) is about 0.35 V.
*   L = 0.15 first: its output resistance (0.8 kOhm at ff -20 C, where its Vds is lowest) let
*   the mid-band gain follow the corner, and the 8 fC amplitude went 5.4 to 7.2 mV/fC over
*   tt, ss_hot, ss_cold and ff_cold (threshold 2.7 to 3.55 fC); with L = 0.3, 6.2 to 6.9.
* - R_L 2.86 kOhm (1.41 x 11.2 um) sets 8 fC -> 242 mV at the gain stage's output, as the
*   2.4 kOhm did before Cf and the smaller Mf (G4), so the threshold's centring holds;
*   before them, 9.5 and 10.5 um of length gave 6.7 and 7.1 mV/fC and 69 and 67 deg at 3.4 pF.
* - Mo 20 x (4/0.5 lvt) at 0.4 mA, 0.15 V of degeneration: L = 0.5 halves the output
*   conductance of L = 0.35 (88 to 52 uA/V from its rail at 10 MHz); wider or longer would not
*   fit above o1 at fs 85 C 1.71 V with low-ohmic resistors (Vds - Vdsat 0.10 V there).
* - Mp 54 x (4/1 lvt) at 1.1 mA, 0.15 V of degeneration: L = 1 cuts its rail admittance to a
*   third of L = 0.35 (40 against 190 uA/V at 10 MHz). Its diode Mb3 gets 20.2 uA from Mb1,
*   9 copies of the vbr unit (G6): 54 x 20.2 uA = 1.10 mA at tt, as the 56 x 19.6 uA from a vbn
*   copy before. L = 8 units give Mb1 Vds - Vdsat >= 0.14 V over the 20 corners (the 4/1 vbn
*   copy had 0.03 V at sf 85 C 1.71 V low-ohmic).
* - Rf1/Cf1 (125 Ohm, 70 pF, 0.19 V at tt) and Rdf/Cdf (1 kOhm, 10 pF): with 60, 70 and 83 pF
*   the supply step gave 0.37, 0.33 and 0.30 mV at out; the rail drop is what the hot,
*   low-ohmic corners allow (Mo and Mb1 above).
* - Mls lvt 5/0.5 at 5 uA: 0.54 V; 4x as wide gave 0.48 V (less room for Mc at ff -20 C).
* - Ml 4/0.5 lvt at 5 uA from vdd: with 32 um (L = 1) it brought 0.17 mV of supply step through
*   its drain junction; at 4 um it is 0.02 mV. Its diode Mbl3 is 4 units (Ir/4 in Ml), fed by
*   Mbl1, 9 vbr units as Mb1 (G6).
* - Mf lvt 80/0.25 at 0.32 mA (16 x the vbn diode in Ms): Vgs 0.62 V, gm 5.5 mS; its output
*   conductance, 2 % of gm (L = 0.15 gave 6 %), is what its drain rail reaches out through.
*   160 um (gm 6.2 mS) until G4: half the width takes half of Mf's Cgd off gf (which Cls ties
*   to o1) and a smaller p-well off out (45 against 78 fF), +3 deg at 2 pF, for 0.7 mS of gm
*   that the output pole (with the gain stage's 3 pF) hardly needed.
* - Cf 14 fF (MIM 2.5 x 2.5 um) across Rf: a zero at 1/(2 pi Rf Cf) = 1.06 GHz in the feedback
*   gives +5 deg at 2 pF (G4); it also takes some of the noise bandwidth (jitter unchanged at tt
*   once R_L restored the amplitude). 10 and 18 fF gave 57.6 and 60.2 deg at the worst of five
*   cold corners (ideal C, R_L retuned each time), 14 fF 58.9.
* - Rf 10.7 kOhm (1.41 x 46 um), unchanged: it sets the transimpedance, the tail and the input
*   pole; it is now 5 % of the noise.
* - vbn is filtered locally (100 kOhm, 1 pF), vbr by 100 kOhm into the gates of its 18 copies
*   (~2.8 pF: 0.57 MHz); the PMOS gates likewise to their own rail, the
*   cascode gate to vss. 1 pF each (3.3 pF on Mo's and Mp's gates took 4 % off the supply
*   step and settles 3x slower after power-up).
* Simulated (scratch decks, tt 27 C 1.8 V, loaded by figtoa_gain as in the loop bench):
*   1.90 mA from vdd; Min 1.51 mA, gm 29 mS; in = out 0.63 V, a 0.33 V, o1 0.68 V, gf 1.22 V,
*   vddf 1.60 V; 32.0 dB at 30 MHz (48 dB at 10 kHz); 8 fC -> 53.2 mV at out, 0.03 mV 25 ns
*   later; supply step +/-10 mV, 1 ns edges, through 0.5 Ohm: 0.34 mV peak at out; jitter
*   bench 21.3 ps (Min 76 % of the noise power).
*   tt, ss_hot, ss_cold, ff_cold: phase margin 73.9 to 75.8 deg (6 pF), 67.2 to 70.9 deg
*   (3.4 pF); 6.23 to 6.88 mV/fC; jitter 17.6 to 25.2 ps. The 16 crossed corners (ss/ff/sf/fs,
*   85 C 1.71 V or -20 C 1.89 V, resistors and capacitors low or high): jitter <= 25.2 ps,
*   phase margin >= 73.1 / 66.5 deg, 5.65 to 7.22 mV/fC.
*   MIM: about 57,000 um2 (116 pF), 34,000 of it the rail filter Cf1 and 14,600 Cq; MIM can
*   sit over the devices. (Figures above are from the cell with Cq = 10 pF; with 29 pF the
*   loop bench gives 77.3 / 70.5 deg at tt, and the supply step 1.64 mV at gout - ref;
*   the jitter bench 20.4 ps at tt and 16.7 to 24.9 ps over the locked and the 16 crossed
*   corners, worst at ss_hot: `signoff sim signoff/scan/crossed16.toml jitter`.)
*   With E2's parasitics (above), the same benches on this tree, without -> with: loop bench
*   77.2 / 70.4 -> 75.1 / 67.2 deg at tt, 76.7 / 69.5 -> 74.3 / 65.9 at ss_hot, 75.9 / 68.3 ->
*   73.5 / 64.5 at ss_cold, 78.3 / 72.3 -> 76.5 / 69.6 at ff_cold (6 / 3.4 pF); supply step
*   0.32 -> 0.33 mV at out, 1.81 -> 2.11 mV at gout - ref; jitter 20.6 -> 20.5 ps; 8 fC 25 ns
*   after 100 fC 16.6 -> 16.7 ps; 8 fC -> 53.1 -> 52.5 mV at out (scratch deck), all at tt.
*   (Figures above are of the cell before G4 and G6.)
*   With G6 and G4 (this cell), `signoff sim` on this tree, before -> after (before: the cell as
*   it was, on the same bias and the same extracted discriminator and DAC):
*   power_blocks, the whole IP: 5.98 -> 5.99 mW at tt; worst of the 4 locked and 16 crossed
*   corners 8.29 mW at fs 85 C 1.71 V low-ohmic -> 7.54 mW there (TIA 4.77 -> 4.03 mW), the
*   worst after it too; the cold corners rise (ff_cold 7.19 -> 7.44 mW, ss_cold 3.97 -> 4.24).
*   loop bench, worst of the 20 corners (6 / 3.4 / 2 pF): 73.0 / 63.9 / 52.9 deg at ss -20 C
*   1.89 V high-ohmic -> 75.0 / 67.6 / 59.5 deg at ss -20 C 1.89 V low-ohmic; at tt 75.1 /
*   67.2 / 57.6 -> 78.3 / 72.3 / 65.2 deg, the 2 pF loop crossing at 185 -> 212 MHz.
*   jitter bench 20.46 -> 20.45 ps at tt, 25.46 -> 25.22 ps at ss_hot; large bench at fs 85 C
*   1.71 V low-ohmic 29.3 -> 29.0 ps (limit 30); supply bench 1.84 -> 1.79 mV at tt, 2.47 ->
*   2.31 mV at that corner; threshold bench at tt 2.95 -> 2.95 fC (34.55 -> 34.47 mV/fC);
*   pair bench at tt 4.4 -> 4.2 ps, its lone 8 fC ToA 1.884 -> 1.831 ns (the faster loop).
*   Over the 20 corners: jitter 16.3 to 25.5 -> 16.4 to 25.2 ps (worst at ss_hot both times;
*   +0.7 to +1.0 ps at the hot, low-ohmic crossings, -0.6 to -0.8 at the cold, high-ohmic
*   ones); large bench 9.6 to 29.3 -> 9.8 to 29.0 ps (worst at fs 85 C 1.71 V low-ohmic).
*
.subckt figtoa_tia_amp vdd vss in out fb vbn vbp vcn vbr
* Isolated p-well to deep n-well junction: the kit's sky130_fd_pr__model__parasitic__diode_pw2dn
* (models_diodes.spice; area in um2, perimeter in um, as its cj and cjsw are written), less its
* series resistance. Its rs = 900e-12 Ohm is divided by the area, ~4e-11 Ohm here: the 1e10 S
* inside the matrix left a reverse-biased junction alone showing 30 uA (2^-15 A) at the operating
* point, and the gain stage's tap 14 mV off (solver-dependent). Capacitance and leakage are the
* kit's, with its corner factor (a scratch deck gave the same fF at -20, 27 and 85 C).
.model pwdn d level=3 tlevc=1
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758 cjsw={3.743e-16*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675 js=1.4693e-17 jsw=7.41e-18 n=1.0791 eg=1.17 xti=3 tnom=30
* ---- input device, cascode, load
XMin a in vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=80 mult=80 ad=1.45 as=1.45 pd=11.16 ps=11.16  $ 400/0.15 lvt: 29 mS at 1.5 mA, Cgg 0.25 pF (noise goes as en*Ctot)
XMc  o1 ncc a vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 m=16 mult=16 ad=1.45 as=1.45 pd=11.16 ps=11.16      $ 80/0.3: 6.1 mS at 0.4 mA, gain ~4 at a (Miller); L = 0.3 keeps the gain flat over corners
XRL  o1 q vss sky130_fd_pr__res_high_po w=1.41 l=11.2                                            $ R_L 2.86 kOhm: 8 fC -> 53 mV (242 mV at the gain stage) with Cf and this Mf; to q, so it carries no DC current
XCq  q vss sky130_fd_pr__cap_mim_m3_1 w=121 l=121                                                $ 29 pF: q is R_L's AC ground, quiet, 2.3 MHz with R_L; a 100 fC pulse swings o1 ~0.4 V for ~5 ns, and q's return from that was a tail at out (0.36 mV 25 ns later with 10 pF, 1.2 to 1.6 mV with 3 pF) that moved the next pulse (design review D3); 29 pF leaves < 0.12 mV
* ---- cascode gate: replica of gf (copy of Min's Vgs under a copy of Mf's Vgs), filtered
XMr  r gl osr vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=2 mult=2 ad=1.16 as=1.16 pd=9.16 ps=9.16      $ 2 units of Ml: 10 uA into the replica, on vbr as Mp (so Mr1 follows Min's current)
XRsr vdd osr vss sky130_fd_pr__res_high_po w=0.69 l=10                                           $ 5.3 kOhm: the units' degeneration (53 mV)
XMr2 r r r1 r1 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 ad=1.45 as=1.45 pd=11.16 ps=11.16            $ copy of Mf (one of its 16 fingers) at half its current density, body on source
DPWr2 r1 vddf pwdn area=22.4 pj=20.9                                                             $ Mr2's p-well to its deep n-well: 1 finger (0.25 + 2x0.58 = 1.41) x (5 + 0.83 of poly head and endcap), + 2x0.8 of tap ring and spacing: 3.01 x 7.43 um; r1 is a diode node, this only slows it
XMr1 r1 r1 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=11.16 ps=11.16     $ copy of Min at half its current density
XRcc r ncc vss sky130_fd_pr__res_high_po w=0.35 l=110                                            $ 100 kOhm: with Ccc 1.6 MHz
XCcc ncc vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                                $ 1 pF to vss: holds the cascode gate against a's kick
* ---- filtered rail for the PMOS sources
XRf1 vdd vddf vss sky130_fd_pr__res_high_po w=20 l=6.5                                           $ 125 Ohm: 0.19 V at tt, 0.3 V at 85 C low-ohmic
XCf1 vddf vss sky130_fd_pr__cap_mim_m3_1 w=184 l=184                                             $ 70 pF: 8.8 ns; 0.33 mV of supply step at out (60 pF: 0.37 mV)
* ---- Mo: the cascode's current into o1
XMo  o1 og os vddf sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=20 mult=20 ad=1.16 as=1.16 pd=9.16 ps=9.16    $ 20 x Mbo3: 0.4 mA; L = 0.5 for output resistance, Vds - Vdsat >= 0.10 V at every corner
XRso vddf os vss sky130_fd_pr__res_high_po w=2.85 l=2                                            $ 380 Ohm = Rsdo/20: 0.15 V of degeneration
XMbo1 pdo nbl vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16            $ copy of the 4/1 vbn diode: 20 uA; Vds near vbn's, no cascode needed
XMbo3 pdo pdo psdo vddf sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=9.16 ps=9.16    $ diode, unit of Mo
XRsdo vddf psdo vss sky130_fd_pr__res_high_po w=0.69 l=15                                        $ 7.6 kOhm: the unit's degeneration (0.15 V)
XRbo pdo og vss sky130_fd_pr__res_high_po w=0.35 l=110                                           $ 100 kOhm: with Cbo 1.6 MHz on Mo's gate
XCbo og vddf sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                                $ 1 pF to vddf: Vsg held at signal frequencies
* ---- Mp: the split current into a
XMp  a pg ps vddf sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=54 mult=54 ad=1.16 as=1.16 pd=9.16 ps=9.16       $ 54 x Mb3: 1.1 mA at tt, on vbr (G6): 1.20 mA at fs 85 C 1.71 V low-ohmic, not 1.62; L = 1: a third of L = 0.35's rail admittance
XRs  vddf ps vss sky130_fd_pr__res_high_po w=10 l=3.04                                           $ 141 Ohm = Rsd/54: 0.15 V of degeneration
XMb1 pd nbr vss vss sky130_fd_pr__nfet_01v8 w=2.88 l=8 m=9 mult=9 ad=0.84 as=0.84 pd=6.92 ps=6.92  $ 9 copies of the vbr unit (8 in the bias's diode): 20.2 uA at tt; Vds - Vdsat >= 0.14 V
XMb3 pd pd psd vddf sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16          $ diode, unit of Mp
XRsd vddf psd vss sky130_fd_pr__res_high_po w=0.69 l=15                                          $ 7.6 kOhm: the unit's degeneration
XRb  pd pg vss sky130_fd_pr__res_high_po w=0.35 l=110                                            $ 100 kOhm: with Cb 1.6 MHz on Mp's gate
XCb  pg vddf sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                                $ 1 pF to vddf
* ---- level shift: gf = o1 + Vgs(Mls), so o1 sits 0.54 V below the follower's gate
XMl  gf gl osl vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=9.16 ps=9.16         $ 5 uA (Mbl3/4); 4 um: little junction from vdd onto gf
XRsl vdd osl vss sky130_fd_pr__res_high_po w=0.35 l=10                                           $ 10.4 kOhm: 52 mV, as Rsdl's
XMbl1 pdl nbr vss vss sky130_fd_pr__nfet_01v8 w=2.88 l=8 m=9 mult=9 ad=0.84 as=0.84 pd=6.92 ps=6.92 $ 9 vbr units, as Mb1: 20.2 uA
XMbl3 pdl pdl psdl vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=4 mult=4 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ diode, 4 units of Ml
XRsdl vdd psdl vss sky130_fd_pr__res_high_po w=1.41 l=10                                         $ 2.6 kOhm = Rsl/4
XRbl pdl gl vss sky130_fd_pr__res_high_po w=0.35 l=110                                           $ 100 kOhm: with Cbl 1.6 MHz
XCbl gl vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                                 $ 1 pF to vdd (Ml's source side)
XMls gf gf o1 o1 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=11.16 ps=11.16         $ lvt diode, body on source: 0.54 V at 5 uA, falls with temperature as a rises
DPWls o1 vddf pwdn area=24.2 pj=21.4                                                             $ Mls's p-well to its deep n-well: 1 finger (0.5 + 2x0.58 = 1.66) x (5 + 0.83), + 2x0.8 of tap ring and spacing: 3.26 x 7.43 um; 17.3 fF at 0 V, 13.0 fF at 0.93 V (tt); on vddf so that vdd stays off o1
XCls gf o1 sky130_fd_pr__cap_mim_m3_1 w=31 l=31                                                  $ 2 pF: carries the signal past the diode's 10 kOhm above 8 MHz
CBls o1 vss 17.2f                                                                                $ Cls's bottom plate (met3, on o1) to the substrate: (31 + 2x0.14)^2 = 978 um2 x 12.37 aF + 125.1 um x 40.99 aF = 12.1 + 5.1 fF. Not turned over: above 8 MHz gf is o1 through the 2 pF, so on gf it would load o1 the same and divide the follower's gate by 1 %
* ---- follower and its sink
XRdf vdd vdf vss sky130_fd_pr__res_high_po w=2.85 l=7.6                                          $ 1 kOhm: 0.32 V at tt
XCdf vdf vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70                                                $ 10 pF: 10 ns filter at the follower's drain
XMf  vdf gf out out sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 m=16 mult=16 ad=1.45 as=1.45 pd=11.16 ps=11.16 $ 80/0.25 lvt, body on source: Vgs 0.62 V, gm 5.5 mS, gds 2 % of gm; half of 160 um for o1's pole (G4)
DPWf out vddf pwdn area=114.9 pj=45.8                                                            $ Mf's p-well to its deep n-well: 1 row of 16 fingers (16x0.25 + 17x0.58 = 13.86) x (5 + 0.83), + 2x0.8 of tap ring and spacing: 15.46 x 7.43 um
XMs  out nbl vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=16 mult=16 ad=1.16 as=1.16 pd=9.16 ps=9.16        $ 16 x the vbn diode: 0.32 mA
XRn  vbn nbl vss sky130_fd_pr__res_high_po w=0.35 l=110                                          $ 100 kOhm: with Cn 1.6 MHz on the local vbn
XCn  nbl vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                                $ 1 pF
XRbr vbr nbr vss sky130_fd_pr__res_high_po w=0.35 l=110                                          $ 100 kOhm: with the 18 gates of Mb1 and Mbl1 (~2.8 pF) 0.57 MHz on the local vbr
* ---- feedback resistor
XRf  fb in vss sky130_fd_pr__res_high_po w=1.41 l=46                                             $ Rf 10.7 kOhm, fb -> in
XCf  in fb sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5                                                $ Cf 14 fF across Rf: a zero at 1.06 GHz in the feedback, +5 deg at 2 pF (G4)
CBf  fb vss 0.55f                                                                                $ Cf's bottom plate (on fb, the low-impedance end): 2.78^2 = 7.7 um2 x 12.37 aF + 11.1 um x 40.99 aF
.ends figtoa_tia_amp

.subckt figtoa_tia vdd vss in out vbn vbp vcn vbr
Xamp vdd vss in out out vbn vbp vcn vbr figtoa_tia_amp $ fb tied to out: the loop closed
.ends figtoa_tia
