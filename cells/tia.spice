* figtoa_tia_amp, figtoa_tia: shunt-feedback transimpedance amplifier
*
* figtoa_tia_amp ports: vdd vss in out fb vbn vbp vcn
*   in   input (sensor charge enters the node); out: follower output (falls for a charge)
*   fb   far end of Rf (Rf runs from fb to in); figtoa_tia ties fb to out, a loop bench
*        breaks the loop between out and fb
*   vbn, vcn  bias of figtoa_bias (vbn: 4/1 nfet_01v8 diode at Iref = 20 uA; vcn: cascode gate)
*   vbp  not used: the split-current source has its own lvt diode, fed from vbn (the port
*        stays so that every block has the same bias ports)
* figtoa_tia ports: vdd vss in out vbn vbp vcn  (= figtoa_tia_amp with fb tied to out)
*
* Budget (typical): 1.2 mA in the input device + 0.4 mA in the follower; Rf near 10 kOhm;
*   open-loop gain 33 to 36 dB; 8 fC into 3.4 pF -> 50 to 60 mV at out; phase margin
*   >= 60 deg at 3.4 pF and 6 pF; R_L keeps >= 0.4 V at ss, -20 C, 1.71 V.
*
* Core: a cascoded common source. The input device Min (nfet_01v8_lvt) sets gm and the
* noise; its 1.2 mA is split: about 1.0 mA comes from the PMOS source Mp at the cascode's
* source (node a) and only about 0.2 mA flows through the cascode Mc into R_L, so R_L can
* be 3 kOhm with 0.6 V across it. Open-loop gain = gm(Min) * R_L * follower gain
* = 22 mS * 3.0 kOhm * 0.8 = 34 dB. The DC loop sets in = out = Vgs(Min) (about 0.58 V)
* and Min carries I(Mp) + (vdd - Vgs(Min) - Vgs(Mf)) / R_L.
* How the sizes were chosen (scratch sweeps in ngspice, tt 27 C 1.8 V unless stated):
* - Min 600/0.35 (120 x 5 um): moderate inversion, gm/Id = 18.6 (22 mS at 1.2 mA),
*   Cgg 1.0 pF. Widths of 300 to 800 um gave the same noise over slope within 3%;
*   600 um puts in/out at 0.58 V (more room for R_L) and the 8 fC pulse inside budget.
*   Low-Vt so that Vgs(Min) + Vgs(Mf) leaves >= 0.4 V on R_L at ss, -20 C, 1.71 V.
* - R_L 3.0 kOhm: 11 to 14 um traded gain (33.7 to 35.3 dB), amplitude (51 to 61 mV)
*   and noise over slope; 12 um gives 34.3 dB and 55 mV with 0.2 mA in the cascode,
*   whose gm (1.9 mS) keeps the pole at node a well above the loop crossover.
* - Mp, lvt 3/1 x 52 with 350 Ohm of source degeneration (0.35 V): gm(Mp) 4.7 mS is cut
*   by (1 + gm Rs) = 2.6, so the source adds little noise; the lvt device leaves room
*   for the drop. Its gate comes from a 3/1 lvt diode with 19 kOhm (52 x 350 Ohm) fed by
*   a 20 uA copy of vbn, filtered by 108 kOhm and 1 pF (1.5 MHz, to vdd). With 3.2 pF
*   the TIA took 2.3 us after a 1 us supply ramp to settle within 1 mV; with 1 pF, 1.2 us.
* - Mc 20/0.5 nfet_01v8 under vcn: node a sits at 0.19 to 0.29 V over the corners,
*   2.5 to 3 Vdsat of Min.
* - vbn and vcn are filtered locally (108 kOhm, 1 pF: 1.5 MHz), so that the bias noise
*   (the vcn branch alone was 0.5 mV rms at out) and the kick of node a into the
*   cascode gate stay out of the signal, and the TIA's swing stays off the shared
*   bias lines.
* - Mf lvt 80/0.35 with its body tied to its source (an isolated p-well in deep n-well
*   when drawn): no body effect, Vgs 0.62 V at 0.4 mA; this and the low-Vt input keep
*   0.44 V across R_L at ss -20 C 1.71 V (0.60 V at tt). gm(Mf) 5.9 mS puts its pole
*   with the ~0.5 pF of the gain stage's input far above the loop.
* - Ms: 20 copies of the 4/1 vbn diode: 0.4 mA for the follower.
* - Rf 10.7 kOhm (1.41 x 46 um): near 10 kOhm as planned; it sets the low-frequency
*   transimpedance, the input pole with Cdet, and so the tail and the loop gain's
*   crossover (83 MHz at 6 pF, 118 MHz at 3.4 pF).
* Simulated (scratch, the loop bench and an 8 fC transient, tt 27 C 1.8 V, loaded by a
*   3 pF MIM into 0.6 pF): 34.3 dB, 8 fC -> 54.5 mV at out, peak 1.62 ns after the pulse
*   starts, phase margin 78 deg (6 pF) and 73 deg (3.4 pF), 0.60 V on R_L, out 0.58 V,
*   1.61 mA from vdd for the TIA.
*
.subckt figtoa_tia_amp vdd vss in out fb vbn vbp vcn
* input device and cascode
XMin a in vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=120 ad=1.45 as=1.45 pd=11.16 ps=11.16   $ 600/0.35: 22 mS at 1.2 mA, moderate inversion; lvt for R_L headroom
XMc  o1 ncl a vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=41.16 ps=41.16              $ holds a at 0.24 V; 1.9 mS at 0.2 mA keeps node a's pole high
XRL  vdd o1 vss sky130_fd_pr__res_high_po w=1.41 l=12                                            $ R_L 3.0 kOhm: 34 dB with gm(Min); 0.6 V across at tt
* split-current source: about 1.0 mA into node a
XMp  a pg ps vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 m=52 ad=0.87 as=0.87 pd=7.16 ps=7.16          $ 52 x the diode Mb3: 1.0 mA; lvt leaves room for Rs
XRs  vdd ps vss sky130_fd_pr__res_high_po w=5.73 l=5                                              $ 350 Ohm, 0.35 V: gm Rs = 1.6, cuts Mp's noise current
XMb1 nb1 nbl vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16              $ copy of the 4/1 vbn diode: 20 uA
XMb2 pd ncl nb1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16               $ cascode: Mb1 sees the Vds of a vcn-cascoded copy
XMb3 pd pd psd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=7.16 ps=7.16             $ diode, unit of Mp
XRsd vdd psd vss sky130_fd_pr__res_high_po w=0.69 l=40                                            $ 19 kOhm = 52 x 350 Ohm: degeneration of the diode matches Mp's
XRb  pd pg vss sky130_fd_pr__res_high_po w=0.35 l=110                                             $ 108 kOhm: with Cb a 1.5 MHz filter on Mp's gate
XCb  pg vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                                  $ 1 pF to vdd (Mp's source side): Vsg held at signal frequencies; small, so pg settles 1.2 us after a 1 us supply ramp
* local bias filters
XRn  vbn nbl vss sky130_fd_pr__res_high_po w=0.35 l=110                                           $ 108 kOhm: with Cn 1.5 MHz on the local vbn
XCn  nbl vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                                 $ 1 pF
XRc  vcn ncl vss sky130_fd_pr__res_high_po w=0.35 l=110                                           $ 108 kOhm: with Cc 1.5 MHz on the local cascode gate
XCc  ncl vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                                 $ 1 pF: holds Mc's gate against node a's kick
* source follower and its sink
XMf  vdd o1 out out sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 m=16 ad=1.45 as=1.45 pd=11.16 ps=11.16 $ 80/0.35 lvt, body on source (isolated p-well): Vgs 0.62 V, 5.9 mS
XMs  out nbl vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=20 ad=1.16 as=1.16 pd=9.16 ps=9.16          $ 20 x the 4/1 vbn diode: 0.4 mA
* feedback resistor
XRf  fb in vss sky130_fd_pr__res_high_po w=1.41 l=46                                              $ Rf 10.7 kOhm, fb -> in
.ends figtoa_tia_amp

.subckt figtoa_tia vdd vss in out vbn vbp vcn
Xamp vdd vss in out out vbn vbp vcn figtoa_tia_amp $ fb tied to out: the loop closed
.ends figtoa_tia
