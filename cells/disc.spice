* figtoa_disc: leading-edge discriminator of the figtoa timing channel (SKY130, 1.8 V)
*
* Ports
*   vdd vss   supply and ground; every NMOS body and every res_high_po body is at vss
*   inp       signal from the gain stage (about 2 kOhm source), baseline 1.1-1.3 V,
*             rises with charge; up to about VDD on large (20 fC) pulses
*   inn       threshold: the replica's `ref` plus the DAC current, 1.1-1.4 V
*   hit       high while inp is above inn; rising edge = ToA, width = ToT.
*             Drives one sky130_fd_sc_hd__inv_1 input plus about 20 fF of wire.
*   vbn vbp   bias gates from figtoa_bias (Iref = 20 uA): an nfet_01v8 with L=1 and its
*             source at vss carries 5 uA per um of W at vbn; a pfet_01v8 with L=1 and its
*             source at vdd carries about 1.67 uA per um of W at vbp.
*
* Signal path (no clock, no latch)
*   preamp   NMOS low-Vt pair, res_high_po loads; tail 200/0.5 on its own diode, fed
*            by a copy of the vbp diode (design review D7, see XM3).
*            Outputs pa_p / pa_n: pa_p rises and pa_n falls when inp rises. The jitter
*            bench reads noise and slope on v(pa_p) - v(pa_n) (design review R1).
*   stage 2  NMOS pair with res_high_po loads: gain ~5 at low impedance, so the slow
*            mirror stage behind it is driven hard even for a few mV at the input.
*            Outputs s2_p / s2_n (s2_p rises with inp).
*   OTA      NMOS pair with PMOS diode loads, mirrored to a push-pull output co
*            (rail to rail, so the inverters draw no static current). A small bleed keeps
*            each diode on, which limits their swing and speeds recovery from overload.
*   inverters co -> cb -> hit. The first trips low (~0.75 V against ~0.9 V for a balanced
*            inverter), so co has less to travel on the timing (rising) edge.
*   hysteresis  positive feedback from the output to the preamp: a current Ih from vbp
*            is steered by hit / cb into the load of the losing preamp side. The trip
*            point moves by about Ih/gm1 either side of balance. No latch: every state is
*            set by the input alone, and a large input (inp near VDD) only saturates
*            resistively loaded stages, which recover within a few RC.
*
* Budget (typical, plan row `disc`): 0.45 mA; hysteresis 0.3-0.5 of one DAC step (5.7 mV at tt)
*   (1.7-2.8 mV between the rising and falling trip points of inp; row disc_hysteresis
*   holds it at 1.9-2.8 mV); preamp bandwidth
*   >= 1 GHz; input capacitance <= ~100 fF per side (inp behind 2 kOhm keeps >= 500 MHz);
*   hit rise/fall < 200 ps into its load.
*
* How the sizes were chosen
*   Preamp 2 x 100 uA: gm1 ~1.4 mS with R_L ~3.0 kOhm gives a gain of ~4.3 and a 0.30 V
*   drop, so pa_p / pa_n sit near 1.48 V and the pair stays saturated over the 1.1-1.4 V
*   input common mode. ~40 fF on each pa net (pair drain, stage-2 gate, switch, wire; the drawn cell's
*   extraction adds ~14 fF of wiring, which slows the decision: docs/failures.md)
*   puts the pole near 1.9 GHz. Low-Vt pair devices leave ~0.4 V on the tail mirror at
*   1.1 V input common mode; a standard-Vt pair with its body effect left ~0.3 V.
*   Pair W*L = 7 um2: 2.9 mV sigma of the pair's Vth difference (lvt A_VT ~5.5 mV um) at
*   ~40 fF input capacitance; the whole cell reads ~4 mV sigma of offset, which the DAC
*   trims (its range is +/-24 steps of ~5.7 mV).
*   Stage 2, 2 x 30 uA into 12.3 kOhm: gain ~5, output common mode ~1.40 V for the OTA.
*   Each load is two res_high_po halves in series, so that the pair's loads interleave
*   A B B A when drawn. res_high_po is ~278 Ohm (two heads) + 230 Ohm/um at w = 1.41 and
*   ~526 Ohm + 471 Ohm/um at w = 0.69 (tt, 27 C, a scratch DC deck): two 5.4 um halves
*   give the 3.04 kOhm of one 12 um body and two 11.94 um halves the 12.3 kOhm of one
*   25 um body, within 0.2 % at tt, ss and ff from -20 to 85 C.
*   OTA 40 uA with x2 output mirrors: co slews at up to 80 uA.
*   Static current at typical: 200 + 60 + 40 + 2 x 10 (bleeds) + ~50 (NMOS mirror branch
*   in the idle state) + 1.2 (Ih) ~ 0.39 mA; all of it scales with Iref from figtoa_bias.
*
* Drawn by layout/figtoa_layout.py (figtoa_disc). The schematic's estimated wire loads
*   (5 fF on pa_p and pa_n, 3 fF on s2_p and s2_n, 2 fF on co) were taken out when the
*   cell was drawn: an ideal capacitor can't be drawn, and every bench simulates the
*   extracted netlist, whose wiring capacitance stands in for them.
*
* Use
*   Inside the hysteresis window (about -0.6 to +2.0 mV of inp - inn at typical) the
*   comparator is bistable, and a .op there may land on the metastable point of the
*   feedback loop, where .ac and .noise mean nothing. A bench that linearises puts
*   inp - inn outside the window or pins the state (.nodeset), and checks that hit sits
*   at a rail. The preamp's gain is flat (within 1%) over +/-10 mV, so noise read a few
*   mV off balance is the balanced figure (R1); at -105 mV it is down to ~0.67 of it.
*   inn takes a kick when inp steps: the pair's common source tp follows inp and
*   couples into inn through XM2's Cgs, against ref's R_D (2.52 kOhm) and Cref (the
*   gain stage's XCRF, 1 pF MIM to vdd, ~0.97 pF as drawn). For a step of inp from
*   -10 mV to 20 mV past the rising trip point, inn rises by 0.65 mV at tt (0.57
*   ss_hot, 0.74 ff_cold), peaks ~0.5 ns after the step, decays with ~3 ns and is
*   still 0.55 mV up (0.49 to 0.61) when hit crosses. Against inn held stiff it adds
*   4.6 ps to the delay at tt (5.4 ss_hot, 4.1 ff_cold), which the delay's slope
*   (10.5 ps per mV at tt) reads as 0.44 mV of extra dynamic threshold (0.39 ss_hot,
*   0.50 ff_cold). Measured for design review G5 by benches/disc_block.sp runs 2 to
*   4 on the drawn cell's extraction (signoff/figtoa_disc.toml).

.subckt figtoa_disc vdd vss inp inn hit vbn vbp

* ---- preamplifier ------------------------------------------------------------------
* pair halves: separate instances, each its own mismatch draw (common-centroid when drawn)
* the common source tp follows inp's step and kicks inn through XM2's Cgs: 0.65 mV on inn
* with Cref 0.97 pF, 0.44 mV of dynamic threshold at tt (Use, above)
XM1 pa_n inp tp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ 7 um2: 2.9 mV pair offset sigma, ~40 fF at the input; gm ~1.4 mS at 100 uA
XM2 pa_p inn tp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ matched to XM1
XR1a vdd r1m vss sky130_fd_pr__res_high_po w=1.41 l=5.4   $ R_L ~3.0 kOhm as two halves in series (common-centroid A B B A when drawn):
XR1b r1m pa_n vss sky130_fd_pr__res_high_po w=1.41 l=5.4   $ 2 x 5.4 um with 4 heads = one 12 um body with 2 (within 0.2 % over corners); gain ~4.5
XR2a vdd r2m vss sky130_fd_pr__res_high_po w=1.41 l=5.4   $ matched to XR1a
XR2b r2m pa_p vss sky130_fd_pr__res_high_po w=1.41 l=5.4   $ matched to XR1b
XM3 tp tg vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58   $ 200 uA tail, W/L 400: Vdsat ~0.09 V hot with low-ohmic resistors, where the inputs sit at ~0.81 V and leave it ~0.14 V (D7)
XMT1 tg vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=25.16 ps=25.16   $ copy of the bias's vbp diode (12/1): Iref = 20 uA into the tail's own diode
XMT2 tg tg vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ local diode, 1/10 of XM3 at the same L: the tail carries 10 x Iref at the tail's own current density
XCT tg vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16   $ 0.5 pF: holds the tail's gate against the pair's common-source kick

* ---- stage 2 -----------------------------------------------------------------------
XM21 s2_n pa_p t2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=9.16 ps=9.16   $ 1 um2: its offset / 4.5 ~1 mV at the input; ~4 fF on pa_p
XM22 s2_p pa_n t2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=9.16 ps=9.16   $ matched to XM21
XR21a vdd r21m vss sky130_fd_pr__res_high_po w=0.69 l=11.94   $ ~12.3 kOhm as two halves in series (A B B A when drawn), = one 25 um body:
XR21b r21m s2_n vss sky130_fd_pr__res_high_po w=0.69 l=11.94   $ gain ~5 at 30 uA, 0.38 V drop
XR22a vdd r22m vss sky130_fd_pr__res_high_po w=0.69 l=11.94   $ matched to XR21a
XR22b r22m s2_p vss sky130_fd_pr__res_high_po w=0.69 l=11.94   $ matched to XR21b
XM23 t2 vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=25.16 ps=25.16   $ 60 uA tail

* ---- OTA with push-pull output ----------------------------------------------------------
XM5 dp s2_p ts vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16   $ short: least load on s2; offset / (4.5 x 5) is negligible
XM6 dn s2_n ts vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16   $ matched to XM5
XM7 ts vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=17.16 ps=17.16   $ 40 uA tail
XP5 dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16   $ diode load, small: fast node
XP6 dn dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16   $ matched to XP5
XP5x dp dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2   $ cross-coupled, 0.21 of XP5: +25% OTA gain, far from latching; in idle it feeds XB1, halving co's idle current
XP6x dn dp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2   $ matched to XP5x
XB1 dp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16   $ 10 uA bleed: XP5 never turns off, its swing stays ~0.3 V
XB2 dn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16   $ matched to XB1
XP7 co dp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=9.16 ps=9.16   $ x2 of XP5: pulls co up
XP8 nd dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16   $ x1 of XP6 into the NMOS mirror
XN9 nd nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=3.16 ps=3.16   $ NMOS mirror diode
XN10 co nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=5.16 ps=5.16   $ x2 of XN9: pulls co down

* ---- output inverters ----------------------------------------------------------------
XN14 cb co vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=4.16 ps=4.16   $ strong N, weak P: trip ~0.75 V, co travels less on the rising edge
XP14 cb co vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2   $ minimum; the falling edge (end of ToT) may be slower
XN15 hit cb vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.76 ps=3.76   $ ~25 fF load (inv_1 + 20 fF wire + switch): fall ~100 ps
XP15 hit cb vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=7.56 ps=7.56   $ rise ~100 ps into the same load

* ---- hysteresis --------------------------------------------------------------------------
XP11 hs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=2.56 ps=2.56   $ Ih ~1.2 uA: ~2.4 mV hysteresis at the input (0.4 of a 5.7 mV step), inside 1.9-2.8 mV
XP12 pa_n hit hs vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2   $ hit low: Ih into pa_n holds the low state; minimum size, least kick on pa_n
XP13 pa_p cb hs vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2   $ hit high: Ih into pa_p holds the high state

.ends figtoa_disc
