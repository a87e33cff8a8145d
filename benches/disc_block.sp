figtoa disc_block: the discriminator alone, hysteresis, overdrive delay and the kick on inn
* Signoff supplies the models, .temp, .param vdd and the cell figtoa_disc
* (the schematic until the block's layout key is set, then its extraction).
* The block has its own supply source (so that its current can be read); the
* bench's bias and load sit on a second one. Both are {vdd} behind 1 Ohm.
*   bias   vbn: a res_high_po from vdd into an nfet_01v8 4/1 diode; vbp: a
*          pfet_01v8 12/1 diode into a res_high_po to vss; each ~20 uA at tt
*          (the interface of figtoa_bias, which this configuration leaves out)
*   inn    the threshold as the DAC's ref presents it: a source at vicm behind
*          ~2.5 kOhm (res_high_po) with 0.97 pF (cap_mim_m3_1) to vdd on the pin
*   inp    the gain stage's output: a source behind ~2 kOhm (res_high_po),
*          the sum of a triangle (Vtri) and a step (Vstp)
*   hit    one sky130_fd_sc_hd__inv_1 input (its two kit transistors, written
*          out below) and ~20 fF of wire as a cap_mim_m3_1 of 3 x 3 um
* Run 1 (3.5 us): Vtri holds inp - inn at -10 mV (below the window, hit low,
*   a unique operating point) for 0.1 us, then rises to +10 mV and falls back
*   to -10 mV. Inside -3 to +4.5 mV, where the trip points lie at all three
*   corners (-0.9 to +2.4 mV), it moves at 5 uV/ns (1.5 us each way); outside
*   it moves in 0.1 us. The trip points are v(inp) - v(inn) at the block's
*   pins when hit crosses vdd/2, rising and falling. The time hit takes to
*   cross, times the ramp's rate, moves each reading outward: at tt, 16.7 uV/ns
*   read 2.42 mV, 5 uV/ns 2.36 mV and 2.5 uV/ns 2.33 mV, so this reading is
*   ~0.05 mV (2%) above the static window. A time step of at most 0.2 ns:
*   1 ns read 0.15 mV more, 0.1 ns the same within 0.005 mV (tt, schematic).
* Run 2 (60 ns): the same start; Vstp steps inp - inn from -10 mV to the
*   rising trip point of run 1 plus 20 mV, at 20 ns with a 100 ps edge.
*   delay_ps runs from the step's midpoint at the source (20.05 ns) to hit
*   rising through vdd/2: it includes the 2 kOhm source into the input's
*   capacitance, as in the channel. inn is read too: the pair's common source
*   follows inp's step and kicks inn up through XM2's Cgs, against ~2.5 kOhm
*   and 0.97 pF.
* Run 3 (60 ns): run 2 with inn held stiff: XRN's two resistors (head and
*   body) altered to 1 mOhm, so that the source at vicm holds inn (inn_stiff_uv
*   checks that it stayed put).
* Run 4 (60 ns): run 3 with a step 1 mV smaller (19 mV of overdrive): the
*   delay's slope against overdrive. What the kick adds to the dynamic
*   threshold is read two ways: as delay, delay_ps (inn behind its ~2.5 kOhm
*   and 0.97 pF) less delay_stiff_ps (inn held, the same step); and as
*   overdrive, that delay over the slope (delay_stiff19_ps - delay_stiff_ps
*   per mV): the overdrive that, taken off a stiff inn, costs the same delay.
* Prints
*   hysteresis_mv      rising trip less falling trip of inp - inn
*   trip_rise_mv, trip_fall_mv   the two trip points of inp - inn
*   delay_ps           hit's delay for +20 mV of overdrive, from below the window
*   disc_inn_kick_mv   run 2: inn's largest excursion from its value before the
*                      step (at 19.9 ns), to the end of the run; + is up, with inp,
*                      which takes overdrive away
*   disc_inn_at_hit_mv run 2: inn less that value when hit crosses vdd/2
*   delay_stiff_ps     run 3: delay_ps with inn held stiff
*   delay_stiff19_ps   run 4: the same with 19 mV of overdrive
*   disc_kick_delay_ps     delay_ps - delay_stiff_ps: the delay that the kick adds
*   disc_kick_threshold_mv disc_kick_delay_ps over the slope: the overdrive it costs
*   inn_stiff_uv       run 3: inn's peak-to-peak swing, held (0 if the hold worked)
*   idd_ua             the block's supply current, hit low (idle), from run 1
*   iref_vbn_ua, iref_vbp_ua     the bench's bias currents (vbn and vbp diodes)

.param vicm=1.2 vlo=-10m vhi=10m va=-3m vb=4.5m tsl=1.5u
* vnom: the supply voltage as a vector of the control language
.csparam vnom={vdd}
.csparam tstop={0.5u+2*tsl}
.csparam vlow={vlo}

* ---- supplies ----
Vsup vs 0 {vdd}
Rsup vs vdd 1
Vsupb vsb 0 {vdd}
Rsupb vsb vddb 1

* ---- bias: the interface of figtoa_bias from kit devices, ~20 uA each at tt ----
XRBN vdd vbn 0 sky130_fd_pr__res_high_po w=0.35 l=50.5 $ ~50 kOhm: (1.8 V - Vgs ~0.78 V) / 20 uA
XMBN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ the vbn diode of the interface, 4/1
XMBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ the vbp diode of the interface, 12/1
XRBP vbp 0 0 sky130_fd_pr__res_high_po w=0.35 l=28 $ ~28 kOhm: (1.8 V - Vsg ~1.24 V) / 20 uA

* ---- threshold side: ref of the channel ----
Vinn vinns 0 {vicm}
XRN vinns inn 0 sky130_fd_pr__res_high_po w=1 l=6.7 $ ~2.5 kOhm: R_D of the replica
XCN inn vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ Cref 0.97 pF to vdd, as the gain stage's XCRF

* ---- signal side: the gain stage's output ----
Vtri vtri 0 PWL(0 {vicm+vlo} 0.1u {vicm+vlo} 0.2u {vicm+va} {0.2u+tsl} {vicm+vb} {0.3u+tsl} {vicm+vhi}
+ {0.4u+tsl} {vicm+vb} {0.4u+2*tsl} {vicm+va} {0.5u+2*tsl} {vicm+vlo})
Vstp vinps vtri PULSE(0 0 20n 100p 100p 1u 2u)
XRP vinps inp 0 sky130_fd_pr__res_high_po w=1 l=5.1 $ ~2.0 kOhm: the gain stage's output resistance

* ---- the block ----
Xdut vddb 0 inp inn hit vbn vbp figtoa_disc

* ---- load: one sky130_fd_sc_hd__inv_1 (its devices) and ~20 fF of wire ----
XLN hitb hit 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82 $ inv_1's nfet
XLP hitb hit vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52 $ inv_1's pfet
XCW hit 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ ~20 fF: the wire to the next cell

.control
set num_threads=1
let vhalf = 0.5 * vnom
* ---- run 1: triangle ----
save v(inp) v(inn) v(hit) i(vsupb) @m.xmbn.msky130_fd_pr__nfet_01v8[id] @m.xmbp.msky130_fd_pr__pfet_01v8[id]
tran 20p $&tstop 0 0.2n
let vd = v(inp) - v(inn)
let t_r = -1
let t_f = -1
meas tran t_r WHEN v(hit)=$&vhalf RISE=1
meas tran t_f WHEN v(hit)=$&vhalf FALL=1
if t_r < 0 or t_f < 0
  echo "Error: hit did not cross vdd/2 on both ramps"
  quit 1
end
meas tran trip_r FIND vd AT=$&t_r
meas tran trip_f FIND vd AT=$&t_f
meas tran idd AVG i(vsupb) FROM=50n TO=100n
meas tran idn AVG @m.xmbn.msky130_fd_pr__nfet_01v8[id] FROM=50n TO=100n
meas tran idp AVG @m.xmbp.msky130_fd_pr__pfet_01v8[id] FROM=50n TO=100n
let hysteresis_mv = 1e3 * (trip_r - trip_f)
let trip_rise_mv = 1e3 * trip_r
let trip_fall_mv = 1e3 * trip_f
let idd_ua = -1e6 * idd
let iref_vbn_ua = 1e6 * abs(idn)
let iref_vbp_ua = 1e6 * abs(idp)
echo "hysteresis_mv = $&hysteresis_mv"
echo "trip_rise_mv = $&trip_rise_mv"
echo "trip_fall_mv = $&trip_fall_mv"
echo "idd_ua = $&idd_ua"
echo "iref_vbn_ua = $&iref_vbn_ua"
echo "iref_vbp_ua = $&iref_vbp_ua"
* ---- run 2: step to the rising trip point plus 20 mV ----
let vstep = trip_r + 20m - vlow
set vst = "$&vstep"
alter @vstp[pulse] = [ 0 $&vstep 20n 100p 100p 1u 2u ]
save v(hit) v(inn)
tran 2p 60n 0 1p
let t_h = -1
meas tran t_h WHEN v(hit)=$&vhalf RISE=1
if t_h < 0
  echo "Error: hit did not rise after the step"
  quit 1
end
let delay_ps = 1e12 * (t_h - 20.05n)
echo "delay_ps = $&delay_ps"
* inn's kick: its largest excursion from its value before the step, and where it is
* when hit crosses
meas tran inn0 FIND v(inn) AT=19.9n
meas tran innmx MAX v(inn) FROM=20n TO=60n
meas tran innmn MIN v(inn) FROM=20n TO=60n
meas tran innh FIND v(inn) AT=$&t_h
let kup = innmx - inn0
let kdn = inn0 - innmn
let disc_inn_kick_mv = 1e3 * kup
if kdn > kup
  let disc_inn_kick_mv = -1e3 * kdn
end
let disc_inn_at_hit_mv = 1e3 * (innh - inn0)
echo "disc_inn_kick_mv = $&disc_inn_kick_mv"
echo "disc_inn_at_hit_mv = $&disc_inn_at_hit_mv"
* ---- run 3: run 2 with inn held stiff (its ~2.5 kOhm to the source shorted) ----
set dly = "$&delay_ps"
alter @r.xrn.rhead[resistance] = 1m
alter @r.xrn.rbody[resistance] = 1m
save v(hit) v(inn)
tran 2p 60n 0 1p
let t_s = -1
meas tran t_s WHEN v(hit)=$&vhalf RISE=1
if t_s < 0
  echo "Error: hit did not rise after the step with inn held"
  quit 1
end
meas tran inn0s FIND v(inn) AT=19.9n
meas tran innmxs MAX v(inn) FROM=20n TO=60n
meas tran innmns MIN v(inn) FROM=20n TO=60n
let delay_stiff_ps = 1e12 * (t_s - 20.05n)
let disc_kick_delay_ps = $dly - delay_stiff_ps
let inn_stiff_uv = 1e6 * (innmxs - innmns)
echo "delay_stiff_ps = $&delay_stiff_ps"
echo "disc_kick_delay_ps = $&disc_kick_delay_ps"
echo "inn_stiff_uv = $&inn_stiff_uv"
* ---- run 4: run 3 with 1 mV less overdrive: the delay's slope, to read the kick as overdrive ----
set dls = "$&delay_stiff_ps"
let vstep4 = $vst - 1m
alter @vstp[pulse] = [ 0 $&vstep4 20n 100p 100p 1u 2u ]
save v(hit)
tran 2p 60n 0 1p
let t_4 = -1
meas tran t_4 WHEN v(hit)=$&vhalf RISE=1
if t_4 < 0
  echo "Error: hit did not rise after the step of 19 mV with inn held"
  quit 1
end
let delay_stiff19_ps = 1e12 * (t_4 - 20.05n)
let disc_kick_threshold_mv = ($dly - $dls) / (delay_stiff19_ps - $dls)
echo "delay_stiff19_ps = $&delay_stiff19_ps"
echo "disc_kick_threshold_mv = $&disc_kick_threshold_mv"
.endc
.end
