* figtoa_bias: constant-gm (beta-multiplier) bias reference with start-up
*
* Ports:  vdd vss   supply
*         vbn       gate of an nfet_01v8 diode W=4 L=1 carrying Iref (5 uA per um of W at L=1)
*         vbp       gate of a pfet_01v8 diode W=12 L=1 carrying Iref (~1.67 uA per um of W at L=1)
*         vcn       NMOS cascode gate, about vbn + 0.3 V (an nfet_01v8 mirror under an
*                   nfet_01v8 cascode of the same current density keeps about 0.2 V)
*         vbr       gate of a diode of 8 nfet_01v8 2.88/8 units (the DAC's NMOS unit)
*                   carrying Ir = (VDD/5) / Rx, Rx a res_high_po: ~18 uA at tt. A
*                   current through a res_high_po load from vbr gives a voltage that
*                   follows VDD and not the resistor corner or the temperature.
*
* Budget: Iref = 20 uA at tt, 27 C, 1.8 V; 0.1 mA in the plan, ~0.24 mA with the vbn output
*         diode and the vbr line (the cell draws 216 uA at tt, 163 to 299 uA over the
*         20 corners: op of the cell alone); starts from supply ramps of
*         100 ns and 100 us; the start-up draws nA once the loop runs.
*
* How the sizes were chosen:
* - Core: M1 (diode, 8/2) against M2 = four 8/2 units (K = 4, four instances so each
*   mismatches on its own) with R in M2's source. In strong inversion
*   Iref = 2 (1 - 1/sqrt(K))^2 / (un Cox (W/L) R^2) = 1 / (2 un Cox (W/L) R^2); M1 sits
*   near the edge of strong inversion, so R was trimmed in simulation: l = 37.4 um
*   (w = 2.85 um, ~4.4 kOhm) gives the same Iref as the first cut (a 4/1 copy of vbn under
*   a vcn cascode carries 18.5 uA at tt). gm is then set by R alone, which is what the TIA
*   and gain stage want.
* - Mismatch: with M1 as the 4/1 output diode itself (first cut), a 2 mV shift of its Vth
*   moved the chain's mV/fC by 4.3% (it moves both Iref and vbn against every consumer), the
*   largest single term in the threshold's spread over mismatch samples. Now the core is 8/2
*   and 32/4 devices and vbn comes from its own diode of four 4/1 units, each fed by a copy
*   of M4 (80 uA more).
* - PMOS mirror M3/M4 is pfet_01v8_lvt, 32/4: pfet_01v8 needs ~1.2 V of Vsg at 20 uA
*   (1.26 V at ss -20 C 1.71 V, even at 13 uA), which would push M2 into triode. L = 4 for
*   output conductance and matching, since M3 and M4 see Vsd of 1.0 V and 0.8 V.
* - vbp: M5 (4/1 copy of the vbn unit, 20 uA) into M6, the pfet_01v8 12/1 diode of the interface.
* - vcn: M7 (lvt 16/4, half of M4: 10 uA) into M8, an nfet_01v8 diode 1/3 whose Vgs is
*   about 0.31 V above vbn at tt (0.24 V at ss -20 C, 0.28 V at ff -20 C, 0.34 V at
*   ss 85 C).
* - Start-up: S2 (gate vbc, the core's diode) pulls sx low once the core runs; S1, a weak
*   lvt PMOS 0.42/20 with its gate on vcn, pulls sx high only while vcn (and so the core)
*   is off. While sx is high, S3 passes current from the PMOS diode node nm into vbc,
*   turning on both halves of the loop; with sx at ground S3 sees Vgs = -vbc and is
*   off. S1 draws 30 nA at tt once started (4 nA at ss -20 C, 80 nA at ff -20 C).
*   Without S3 the cell stays in its zero state (3 pA), so the start-up is needed.
* - vbr (design review D2: the DAC's step Ilsb*R_D followed Iref*R_D of the constant-gm
*   core, 13 to 28 uA over the crossed corners, while the signal's mV/fC did not): a
*   divider takes VDD/5 (res_high_po, 72 k over 18 k, 1.8 pF on the tap); an OTA
*   (folded cascode, lvt PMOS pair, since its input sits at ~0.36 V) forces it across Rx
*   through the lvt follower XMX, so Ir = VDD/5/Rx; an lvt PMOS diode as in the core
*   mirrors Ir into the vbr diode, whose 8 units equal the DAC's NMOS unit: a 4/1 diode
*   against the DAC's 2.88/8 units gave the step a temperature slope (5.8 mV hot, 7.0 mV
*   cold). The OTA's 1 pF sets the loop's dominant pole; its tail, sinks and cascodes hang
*   on the core's vbp, vbn and vcn, so it needs no start-up of its own. Ir and R_D are the
*   same material, so the step is VDD/5 * R_D/(8 Rx): 5.8 to 6.5 mV over all crossed
*   corners (threshold bench's scratch DC deck), against 5.5 to 7.4 mV with Iref.
* - The vbr loop (scratch decks that the project does not keep, the cell alone at the 4
*   locked corners and the 16 crossed ones of signoff/scan/crossed16.toml): broken at XMX's
*   gate in an .ac deck, loop gain 44 to 54 dB, unity gain at 3.3 to 6.3 MHz, phase margin
*   70 to 79 deg (least at ff and fs, 85 C, 1.71 V, low-ohmic), gain margin 22.9 dB or more;
*   1 uA pulled from vrx in 1 ns (tt, ss_cold and those two): vrx recovers with at most
*   1.3% overshoot, within 1% of the dip in 160 ns. The mirror XOM1/XOM2's pole is what
*   costs phase: a 16/4 mirror (with a 6/1 tail) gave 60 to 66 deg.
*   Mismatch, 200 samples at tt (DC): vrx - vset 1.85 mV sigma, Ir 1.01% sigma (Rx and the
*   divider included). The first OTA of this loop (pfet_01v8 pair 8/4, NMOS mirror, tail
*   in triode) had 83.6 to 86.0 deg, 39.8 to 42.9 dB, 2.17 mV and 1.08%.
* Simulated in a scratch DC deck that the project does not keep (a 4/1 copy of vbn under a
*   4/1 vcn cascode, about 0.25 V across the copy): 18.5 uA at tt (vbn 0.780 V), 12.9 uA
*   ss_cold, 17.5 uA ss_hot, 20.7 uA ff_cold, 28.3 uA at ss 85 C 1.71 V low-ohmic; mirrors
*   at that Vds get ~7% less than the diode's 20 uA.
*   Iref over corners (that copy): 13.1 uA ss -20 C 1.71 V, 17.2 uA ss 85 C 1.71 V,
*   21.0 uA ff -20 C 1.89 V (constant gm: Iref follows T^1.5 and 1/R^2).
*
.subckt figtoa_bias vdd vss vbn vbp vcn vbr
* core NMOS: M1 diode and four equal units of M2 (K = 4); L = 2 so that their mismatch,
* which moves Iref, is half that of 4/1 devices
XM1  vbc vbc vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 8/2, W/L 4: the core's diode (not an output: consumers copy vbn)
XM2a nm vbc ns vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ K = 4: unit 1 of 4, equal to M1
XM2b nm vbc ns vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ unit 2 of 4
XM2c nm vbc ns vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ unit 3 of 4
XM2d nm vbc ns vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ unit 4 of 4
XR   ns vss vss sky130_fd_pr__res_high_po w=2.85 l=37.4 $ sets Iref = 20 uA at tt; w = 2.85 (a drawn width) for matching
* PMOS mirror, 1:1; L = 4 for matching (its mismatch moves Iref directly)
XM3  vbc nm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ lvt for headroom at 1.71 V
XM4  nm nm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ diode, equal to M3
* vbn output: four copies of M4 into four 4/1 units, so each 4/1 consumer carries Iref and
* the diode's own mismatch is that of 16 um2, not 4
XMO1 vbn nm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ = M4: Iref
XMO2 vbn nm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ = M4
XMO3 vbn nm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ = M4
XMO4 vbn nm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ = M4
XMN1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16     $ vbn diode: unit 1 of 4, the 4/1 of the interface at Iref
XMN2 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16     $ unit 2 of 4
XMN3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16     $ unit 3 of 4
XMN4 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16     $ unit 4 of 4
* vbp output: a copy of the vbn unit into the pfet_01v8 12/1 diode
XM5  vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16    $ 4/1 copy of the vbn unit: Iref
XM6  vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ 12/1 at Iref: the vbp diode of the interface
* vcn output: half of Iref into a weak diode
XM7  vcn nm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ half of M4: 10 uA
XM8  vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=3.16 ps=3.16     $ 1/3 at 10 uA: Vgs = vbn + 0.31 V at tt
* start-up
XS1  sx vcn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.84 ps=1.84 $ weak pull-up, on only while vcn is low: 30 nA once started
XS2  sx vbc vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16        $ overpowers S1 once the core's diode conducts
XS3  nm sx vbc vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=3.16 ps=3.16         $ injector nm -> vbc; Vgs = -vbc once started
* ---- vbr: a current of VDD/5 over a res_high_po resistor (load-tracking reference) ----
* divider: vset = VDD/5, filtered
XRA  vdd vsr vss sky130_fd_pr__res_high_po w=0.35 l=71  $ ~72 kOhm: top of the VDD/5 divider (~20 uA)
XRB  vsr vss vss sky130_fd_pr__res_high_po w=0.35 l=17.5 $ ~18 kOhm: bottom, ratio ~0.2
XCS  vsr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30       $ 1.8 pF: ~14 kOhm x 1.8 pF = 26 ns, keeps supply noise off vset
* OTA: folded cascode with an lvt PMOS pair (design review G3). The inputs sit at
* ~0.36 V, too low for an NMOS pair, and a pfet_01v8 pair needs ~1.3 V of Vsg there (its
* |Vth| is 0.96 to 1.20 V), which left its tail 0.07 to 0.18 V of Vsd, below its Vdsat at
* 19 of the 20 corners. The lvt pair needs 0.5 to 0.9 V, so ot sits at 0.86 to 1.30 V. An
* lvt pair on the old NMOS mirror would have its output drain at og ~1.0 V, above its gate
* plus |Vth|: in triode, with offsets up to 61 mV. Folded, its drains sit at 0.30 to
* 0.58 V and og on the cascodes and a PMOS mirror. Operating points: a scratch op deck of the
* cell alone at the 20 corners; ot and the tail's margin also in benches/startup.sp.
XOT  ot vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58         $ tail: 1/4 of the vbp diode, 5.7 uA at tt (4.1 to 8.4 over the corners; 5.6 to 5.8 over 1.71 to 1.89 V at tt, where the first cut's 6/1 in triode went 6.4 to 9.2); Vsd - Vdsat 0.49 V at tt, 0.32 to 0.66 V over the 20 corners (startup bench, slow ramp)
XOA  fa vsr ot vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ pair, vset side; lvt for headroom; 128 um2 each, as lvt's Vth mismatch is twice pfet_01v8's (the pair's own term: 2.0 mV sigma at 8/4, 1.1 mV at 32/4); W/L 8, moderate inversion, for gm against XOS's and XOM's mismatch
XOB  fb vrx ot vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ pair, resistor side: og rises when vrx < vset
XOS1 fa vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58      $ fold sink on vbn, 5.7 uA at tt, about the tail, so each cascode keeps ~half of it at balance; L = 8 for matching (its mismatch over the pair's gm: 0.7 mV)
XOS2 fb vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58      $ = XOS1
XOC1 oa vcn fa vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58       $ cascode on vcn, 2.3 to 3.8 uA: holds fa at 0.30 to 0.58 V, 0.13 V or more above XOS1's Vdsat
XOC2 og vcn fb vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58       $ = XOC1, output side
XOM1 oa oa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58     $ mirror diode: lvt so that oa (0.75 to 1.12 V) stays near og (systematic offset 0.5 mV or less) and XOC1 keeps 0.1 V above its Vdsat (a 2/4 mirror left it 8 mV at ss, 85 C, 1.71 V, low-ohmic); small W for the mirror's pole, L = 4 for matching
XOM2 og oa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58     $ mirror out
XCO  og vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22       $ 1 pF: dominant pole of the V-to-I loop
* V-to-I: Mx follows og, vrx = vset, I = vset / Rx
XMX  nx og vrx vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ lvt follower at Ir: Vgs 0.64 V at tt (0.56 to 0.71 V over the 20 corners), so og sits at 0.91 to 1.09 V
XRX  vrx vss vss sky130_fd_pr__res_high_po w=1 l=62.05  $ Rx ~20.5 kOhm (same material as R_D): Ir ~18 uA at tt, step ~5.7 mV; its length centres the threshold at tt with the drawn discriminator: 2.95 fC at 61.8 um, 2.90 at 63.3, 3.25 at 56.2 (which centred the schematic's, whose comparator is faster; threshold bench, tt), all with the first OTA, whose systematic offset (-1.66 mV) took 0.45% off Ir; the folded OTA has -0.12 mV, so 62.05 um keeps Ir: 17.899 uA at tt against 17.895 (startup bench, ir_least_ua), the DAC's step 5.626 mV against 5.625 (scratch DC deck, ref at code 39 less code 24, over 15), and the threshold 2.95 fC, code 39, toggle error 0 (threshold bench, tt)
XMD  nx nx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16  $ diode, as M4 of the core
XMR  vbr nx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 1:1 copy into the vbr diode
XMB0 vbr vbr vss vss sky130_fd_pr__nfet_01v8 w=2.88 l=8 ad=0.84 as=0.84 pd=6.92 ps=6.92 $ vbr diode: 8 units equal to the DAC's NMOS unit (2.88/8), each its own draw: I/8 per DAC unit by geometry
XMB1 vbr vbr vss vss sky130_fd_pr__nfet_01v8 w=2.88 l=8 ad=0.84 as=0.84 pd=6.92 ps=6.92 $ = XMB0
XMB2 vbr vbr vss vss sky130_fd_pr__nfet_01v8 w=2.88 l=8 ad=0.84 as=0.84 pd=6.92 ps=6.92 $ = XMB0
XMB3 vbr vbr vss vss sky130_fd_pr__nfet_01v8 w=2.88 l=8 ad=0.84 as=0.84 pd=6.92 ps=6.92 $ = XMB0
XMB4 vbr vbr vss vss sky130_fd_pr__nfet_01v8 w=2.88 l=8 ad=0.84 as=0.84 pd=6.92 ps=6.92 $ = XMB0
XMB5 vbr vbr vss vss sky130_fd_pr__nfet_01v8 w=2.88 l=8 ad=0.84 as=0.84 pd=6.92 ps=6.92 $ = XMB0
XMB6 vbr vbr vss vss sky130_fd_pr__nfet_01v8 w=2.88 l=8 ad=0.84 as=0.84 pd=6.92 ps=6.92 $ = XMB0
XMB7 vbr vbr vss vss sky130_fd_pr__nfet_01v8 w=2.88 l=8 ad=0.84 as=0.84 pd=6.92 ps=6.92 $ = XMB0
.ends figtoa_bias
