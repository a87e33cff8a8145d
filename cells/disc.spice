* figtoa_disc: leading-edge discriminator of the figtoa timing channel
*
* Ports
*   vdd vss   1.8 V supply and ground (all NMOS bodies and res_high_po bodies at vss)
*   inp       signal from the gain stage (about 2 kOhm source), baseline 1.1-1.3 V,
*             rises with charge, up to about VDD on 20 fC pulses
*   inn       threshold from the replica stage plus DAC (`ref`), 1.1-1.4 V
*   hit       high while inp is above inn; its rising edge is the ToA, its width the ToT.
*             Drives one sky130_fd_sc_hd__inv_1 input plus about 20 fF of wire.
*   vbn vbp   bias gates from figtoa_bias: an nfet_01v8 L=1 carries 5 uA per um of W at
*             vbn, a pfet_01v8 L=1 about 1.67 uA per um at vbp (Iref = 20 uA).
*
* Structure
*   1. Preamp: NMOS low-Vt pair (two separate instances), res_high_po loads, tail
*      mirrored from vbn. Its differential output pa_p - pa_n is the channel's probe
*      point for jitter (noise and slope at the same balanced operating point, R1):
*      pa_p rises and pa_n falls when inp rises.
*   2. Comparator: a second NMOS pair with PMOS diode loads, mirrored to a push-pull
*      output co (rail to rail, no static current through the output in either state).
*   3. Two inverters: co -> cb -> hit.
*   4. Hysteresis by positive feedback, no latch and no clock: a small current Ih from
*      vbp is steered by hit/cb into the load of the losing preamp side, so the trip
*      point moves by Ih*R_L/(gm1*R_L) = Ih/gm1 on either side of balance;
*      hysteresis = 2*Ih/gm1 at the input, about 0.4 of one DAC step.
*
* Budget (typical): 0.45 mA; hysteresis 1.9-3.2 mV at the input (0.3-0.5 of a 6.3 mV
*   step); preamp bandwidth >= 1 GHz; input capacitance <= ~100 fF per side, so that
*   inp behind 2 kOhm keeps >= 500 MHz; hit rise/fall < 200 ps into its load.
*
* How the sizes were chosen
*   Preamp current 2 x 125 uA sets gm1 ~ 2 mS (gm/Id ~ 16, moderate inversion); the
*   load R_L ~ 3.3 kOhm gives a gain of about 6 and 0.42 V drop, so the pa nets sit at
*   ~1.38 V, above the highest input common mode (1.4 V) less a threshold: the pair
*   stays saturated over 1.1-1.4 V. R_L*C(pa) with ~35 fF on each pa net puts the pole
*   above 1.2 GHz. Low-Vt pair devices keep ~0.45 V on the tail mirror at 1.1 V input
*   common mode (a standard-Vt pair with its body effect left ~0.3 V). Pair W*L = 7 um2
*   keeps its offset near 2 mV sigma (trimmed by the DAC anyway) at ~35 fF of Cgs.
*   Comparator: 40 uA tail, output mirrors x2, so co slews at ~40 uA into ~10 fF.
*   Total static current: 250 (preamp) + 40 (comparator tail) + 40 (N-mirror branch
*   when hit is low) + 2.5 (Ih) ~ 0.33 mA, the rest of the 0.45 mA budget is margin
*   for the fast corner.

.subckt figtoa_disc vdd vss inp inn hit vbn vbp

* ---- 1. Preamplifier -------------------------------------------------------------
* pair halves, separate instances (each its own mismatch draw); common-centroid when drawn
XM1 pa_n inp tp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ W*L=7 um2: offset ~2 mV, Cgs ~35 fF; gm ~2 mS at 125 uA
XM2 pa_p inn tp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ matched to XM1
* loads: res_high_po w=1.41 (2 heads ~440 Ohm + 325 Ohm/sq body) -> ~3.3 kOhm each
XR1 vdd pa_n vss sky130_fd_pr__res_high_po w=1.41 l=12   $ 3.3 kOhm: gain gm1*R ~6, 0.42 V drop, pole >1 GHz with ~35 fF
XR2 vdd pa_p vss sky130_fd_pr__res_high_po w=1.41 l=12   $ matched to XR1; 17 um2 keeps load mismatch under ~0.5 mV at the input
* tail: vbn mirror, 5 uA/um at L=1
XM3 tp vbn vss vss sky130_fd_pr__nfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=101.16 ps=101.16   $ 250 uA (12.5 x the bias diode W=4); Vdsat ~0.18 V
* estimated wire on the preamp outputs (schematic only; dropped when drawn)
Cw1 pa_p vss 5f   $ estimated wire, pa_p to comparator and hysteresis switch
Cw2 pa_n vss 5f   $ estimated wire, pa_n to comparator and hysteresis switch

* ---- 2. Comparator ---------------------------------------------------------------
XM5 dp pa_p ts vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=13.16 ps=13.16   $ 1.8 um2: offset ~4 mV / preamp gain 5 ~ 0.8 mV at the input; ~10 fF on pa_p
XM6 dn pa_n ts vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=13.16 ps=13.16   $ matched to XM5
XM7 ts vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=25.16 ps=25.16   $ 60 uA tail
XP5 dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=9.16 ps=9.16   $ diode load
XP6 dn dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=9.16 ps=9.16   $ matched to XP5
XP5x dp dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=5.16 ps=5.16   $ cross-coupled, alpha = 0.5 of the diode: doubles the diode current swing, far from latching
XP6x dn dp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=5.16 ps=5.16   $ matched to XP5x
XP7 co dp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=17.16 ps=17.16   $ x2 of XP5: pulls co up
XP8 nd dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=9.16 ps=9.16   $ x1 of XP6 into the NMOS mirror
XN9 nd nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=5.16 ps=5.16   $ NMOS mirror diode
XN10 co nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=9.16 ps=9.16   $ x2: pulls co down

* ---- 3. Output inverters ----------------------------------------------------------
XN14 cb co vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=2.16 ps=2.16   $ small: keeps co's load ~3 fF
XP14 cb co vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=3.56 ps=3.56   $ ~2.4x NMOS for a mid-rail trip point
XN15 hit cb vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.76 ps=3.76   $ 24 fF load (inv_1 + 20 fF wire + switch) in < 100 ps
XP15 hit cb vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=7.56 ps=7.56   $ same for the rising edge

* ---- 4. Hysteresis ------------------------------------------------------------------
XP11 hs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=4.16 ps=4.16   $ Ih = 1.5 x 1.67 ~2.5 uA: 2*Ih/gm1 ~2.5 mV hysteresis
XP12 pa_n hit hs vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2   $ hit low: Ih into pa_n holds the low state; minimum size, least kick on pa_n
XP13 pa_p cb hs vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=2 ps=2   $ hit high: Ih into pa_p holds the high state

.ends figtoa_disc
