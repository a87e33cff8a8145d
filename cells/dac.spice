* figtoa_dac: 6-bit binary-weighted current-steering threshold DAC with a fixed pedestal
*
* Ports
*   vdd vss   1.8 V supply (1.71-1.89 V) and ground
*   ref       threshold node: the gain stage's replica output (R_D = 2.52 kOhm to vdd,
*             3 pF MIM) and the discriminator's inn. This cell adds code*Ilsb and
*             takes 24*Ilsb out, so ref = baseline + (code - 24)*Ilsb*R_D.
*   d5..d0    code, MSB first, 0/VDD logic levels (from the logic through ~1 kOhm with
*             ~1 ns edges); buffered here by the cell's own inverters
*   vbn       bias gate from figtoa_bias (nfet_01v8 4/1 carries Iref = 20 uA)
*   vbp       bias gate from figtoa_bias; not used by this cut (the PMOS side is
*             mirrored locally from vbn, see below); kept so the interface stays fixed
*   wn        parameter: width of the NMOS unit (um), the one knob for the step.
*             Ilsb is proportional to wn; the pedestal and the reference follow it,
*             so code 24 stays at the replica's baseline whatever wn is.
*
* Budget (typical): one step Ilsb*R_D = 6.3 mV (Ilsb = 2.5 uA into 2.52 kOhm); codes
*   0..63, code 24 -> ref at the replica's baseline; step sigma (mismatch) <= 0.5 %;
*   the unit sources keep >= 0.25 V across them at code 48 and VDD = 1.71 V; 0.25 mA
*   at most.
*
* How the sizes were chosen
* - Current: 63 switched units + 24 pedestal units + 8 reference units = 95 units of
*   Ilsb always flow (steering keeps every source on): 95 * 2.5 uA = 0.24 mA. This
*   is what fixes R_D >= 2.4 kOhm in figtoa_gain for a 6.3 mV step.
* - Reference: 8 NMOS units (nfet_01v8 wn/8, gate vbn, 2.5 uA each at tt) pull from a
*   PMOS diode of 8 PMOS units; the 63 switched PMOS units mirror it 1:1 per unit.
*   The pedestal is 24 more NMOS units on vbn, equal to the reference units, so
*   pedestal/unit = 24 by construction and it tracks the corners. L = 8 keeps an
*   NMOS unit near 0.6 % sigma; the 8-unit reference adds ~0.2 % to the step.
* - PMOS unit pfet_01v8 8/4 at 2.5 uA: Vdsat ~0.17 V (moderate inversion), so it stays
*   a current source with 0.25-0.3 V across it; ~1 % sigma per unit (sky130 pfet
*   mismatch falls mostly with L). The 8-unit diode adds ~0.35 % to the step, the
*   63 units' mean ~0.13 %, R_D ~0.1 %: step sigma ~0.45 %. DNL sigma at the
*   31 -> 32 carry ~0.08 LSB.
* - Steering pair per unit: to ref a pfet_01v8_lvt 0.84/0.35 (gate at 0 V, in triode,
*   ~30 mV drop at 2.5 uA even with ref at 0.8 V); to vss a pfet_01v8 0.42/0.5 whose
*   Vsg at 2.5 uA (1.26 V at tt, 1.17-1.34 V over the corners) holds the unit's drain
*   near ref's level while the unit is dumped: a switched unit's drain moves ~0.1 V
*   instead of ~0.6 V, so little charge goes into ref and little kick into vgp.
* - Drivers: two inverters per bit (0.84/1.68, L 0.15): sr = not d drives the ref
*   switches, sd = d the dump switches. Turning a bit on, sr falls one inverter delay
*   before sd rises (make before break); turning it off, the unit floats for ~0.1 ns,
*   which moves its drain by tens of mV. Each driver carries up to 32 switch gates
*   (~80 fF): edges ~0.1 ns. Input load ~4 fF per bit.
* - Units are separate instances (each its own mismatch draw), grouped per bit
*   1, 2, 4, 8, 16, 32; interdigitated when drawn.
* Simulated (scratch decks in runs/B with figtoa_gain and figtoa_bias): see the
*   run's README.
*
.subckt figtoa_dac vdd vss ref d5 d4 d3 d2 d1 d0 vbn vbp wn=2.88
* ---- input drivers: sr<b> = not d<b> (ref switches), sd<b> = d<b> (dump switches) ----
XI1N5 sr5 d5  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ first inverter of the bit: ~4 fF input, drives sr and the second inverter
XI1P5 sr5 d5  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.52 ps=4.52 $ first inverter of the bit: ~4 fF input, drives sr and the second inverter
XI2N5 sd5 sr5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ sized for 32 switch gates (~80 fF): ~0.1 ns edges
XI2P5 sd5 sr5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.52 ps=4.52 $ sized for 32 switch gates (~80 fF): ~0.1 ns edges
XI1N4 sr4 d4  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = bit 5
XI1P4 sr4 d4  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.52 ps=4.52 $ = bit 5
XI2N4 sd4 sr4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = bit 5
XI2P4 sd4 sr4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.52 ps=4.52 $ = bit 5
XI1N3 sr3 d3  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = bit 5
XI1P3 sr3 d3  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.52 ps=4.52 $ = bit 5
XI2N3 sd3 sr3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = bit 5
XI2P3 sd3 sr3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.52 ps=4.52 $ = bit 5
XI1N2 sr2 d2  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = bit 5
XI1P2 sr2 d2  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.52 ps=4.52 $ = bit 5
XI2N2 sd2 sr2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = bit 5
XI2P2 sd2 sr2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.52 ps=4.52 $ = bit 5
XI1N1 sr1 d1  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = bit 5
XI1P1 sr1 d1  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.52 ps=4.52 $ = bit 5
XI2N1 sd1 sr1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = bit 5
XI2P1 sd1 sr1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.52 ps=4.52 $ = bit 5
XI1N0 sr0 d0  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = bit 5
XI1P0 sr0 d0  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.52 ps=4.52 $ = bit 5
XI2N0 sd0 sr0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = bit 5
XI2P0 sd0 sr0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.52 ps=4.52 $ = bit 5

* ---- local reference: 8 NMOS units on vbn into a diode of 8 PMOS units ----
XNR0 vgp vbn vss vss sky130_fd_pr__nfet_01v8 w={wn} l=8 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)} $ NMOS unit wn/8 on vbn: 2.5 uA; L=8 for ~0.6 % sigma
XNR1 vgp vbn vss vss sky130_fd_pr__nfet_01v8 w={wn} l=8 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)} $ = XNR0
XNR2 vgp vbn vss vss sky130_fd_pr__nfet_01v8 w={wn} l=8 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)} $ = XNR0
XNR3 vgp vbn vss vss sky130_fd_pr__nfet_01v8 w={wn} l=8 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)} $ = XNR0
XNR4 vgp vbn vss vss sky130_fd_pr__nfet_01v8 w={wn} l=8 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)} $ = XNR0
XNR5 vgp vbn vss vss sky130_fd_pr__nfet_01v8 w={wn} l=8 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)} $ = XNR0
XNR6 vgp vbn vss vss sky130_fd_pr__nfet_01v8 w={wn} l=8 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)} $ = XNR0
XNR7 vgp vbn vss vss sky130_fd_pr__nfet_01v8 w={wn} l=8 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)} $ = XNR0
XPR0 vgp vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ PMOS unit 8/4 as diode: 8 in parallel average its mismatch to ~0.35 %
XPR1 vgp vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XPR0
XPR2 vgp vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XPR0
XPR3 vgp vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XPR0
XPR4 vgp vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XPR0
XPR5 vgp vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XPR0
XPR6 vgp vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XPR0
XPR7 vgp vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XPR0

* ---- pedestal: 24 NMOS units pull 24*Ilsb out of ref (cancels code 24), under a cascode ----
XMCB vcp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=4.16 ps=4.16 $ copy of the vbp diode at 1/8: ~3 uA for the cascode bias
XMCD vcp vcp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=2 ps=2 $ weak diode: vcp ~1.1 V, puts the pedestal drains at ~0.35 V
XCCP vcp vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF: holds vcp against the cascode's Cgd when ref steps
XMCP ref vcp dp vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ cascode, 60 uA: ref's steps stay off the units' drains and off vbn
XNP0  dp  vbn vss vss sky130_fd_pr__nfet_01v8 w={wn} l=8 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)} $ = XNR0: pedestal/unit = 24 by construction
XNP1  dp  vbn vss vss sky130_fd_pr__nfet_01v8 w={wn} l=8 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)} $ = XNR0
XNP2  dp  vbn vss vss sky130_fd_pr__nfet_01v8 w={wn} l=8 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)} $ = XNR0
XNP3  dp  vbn vss vss sky130_fd_pr__nfet_01v8 w={wn} l=8 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)} $ = XNR0
XNP4  dp  vbn vss vss sky130_fd_pr__nfet_01v8 w={wn} l=8 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)} $ = XNR0
XNP5  dp  vbn vss vss sky130_fd_pr__nfet_01v8 w={wn} l=8 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)} $ = XNR0
XNP6  dp  vbn vss vss sky130_fd_pr__nfet_01v8 w={wn} l=8 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)} $ = XNR0
XNP7  dp  vbn vss vss sky130_fd_pr__nfet_01v8 w={wn} l=8 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)} $ = XNR0
XNP8  dp  vbn vss vss sky130_fd_pr__nfet_01v8 w={wn} l=8 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)} $ = XNR0
XNP9  dp  vbn vss vss sky130_fd_pr__nfet_01v8 w={wn} l=8 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)} $ = XNR0
XNP10 dp  vbn vss vss sky130_fd_pr__nfet_01v8 w={wn} l=8 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)} $ = XNR0
XNP11 dp  vbn vss vss sky130_fd_pr__nfet_01v8 w={wn} l=8 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)} $ = XNR0
XNP12 dp  vbn vss vss sky130_fd_pr__nfet_01v8 w={wn} l=8 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)} $ = XNR0
XNP13 dp  vbn vss vss sky130_fd_pr__nfet_01v8 w={wn} l=8 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)} $ = XNR0
XNP14 dp  vbn vss vss sky130_fd_pr__nfet_01v8 w={wn} l=8 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)} $ = XNR0
XNP15 dp  vbn vss vss sky130_fd_pr__nfet_01v8 w={wn} l=8 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)} $ = XNR0
XNP16 dp  vbn vss vss sky130_fd_pr__nfet_01v8 w={wn} l=8 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)} $ = XNR0
XNP17 dp  vbn vss vss sky130_fd_pr__nfet_01v8 w={wn} l=8 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)} $ = XNR0
XNP18 dp  vbn vss vss sky130_fd_pr__nfet_01v8 w={wn} l=8 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)} $ = XNR0
XNP19 dp  vbn vss vss sky130_fd_pr__nfet_01v8 w={wn} l=8 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)} $ = XNR0
XNP20 dp  vbn vss vss sky130_fd_pr__nfet_01v8 w={wn} l=8 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)} $ = XNR0
XNP21 dp  vbn vss vss sky130_fd_pr__nfet_01v8 w={wn} l=8 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)} $ = XNR0
XNP22 dp  vbn vss vss sky130_fd_pr__nfet_01v8 w={wn} l=8 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)} $ = XNR0
XNP23 dp  vbn vss vss sky130_fd_pr__nfet_01v8 w={wn} l=8 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.58)} ps={2*(wn+0.58)} $ = XNR0

* ---- 63 switched unit cells: PMOS source XP, steering pair XS (to ref) / XD (dump to vss) ----
* bit 5: 32 units
XP5_0  u5_0   vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ PMOS unit 8/4, 2.5 uA: Vdsat ~0.17 V, ~1 % sigma
XS5_0  ref    sr5 u5_0   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ lvt, to ref: ~30 mV drop at 2.5 uA
XD5_0  vss    sd5 u5_0   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ dump: Vsg ~1.26 V at 2.5 uA holds the drain near ref's level
XP5_1  u5_1   vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS5_1  ref    sr5 u5_1   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD5_1  vss    sd5 u5_1   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP5_2  u5_2   vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS5_2  ref    sr5 u5_2   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD5_2  vss    sd5 u5_2   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP5_3  u5_3   vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS5_3  ref    sr5 u5_3   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD5_3  vss    sd5 u5_3   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP5_4  u5_4   vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS5_4  ref    sr5 u5_4   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD5_4  vss    sd5 u5_4   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP5_5  u5_5   vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS5_5  ref    sr5 u5_5   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD5_5  vss    sd5 u5_5   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP5_6  u5_6   vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS5_6  ref    sr5 u5_6   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD5_6  vss    sd5 u5_6   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP5_7  u5_7   vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS5_7  ref    sr5 u5_7   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD5_7  vss    sd5 u5_7   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP5_8  u5_8   vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS5_8  ref    sr5 u5_8   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD5_8  vss    sd5 u5_8   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP5_9  u5_9   vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS5_9  ref    sr5 u5_9   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD5_9  vss    sd5 u5_9   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP5_10 u5_10  vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS5_10 ref    sr5 u5_10  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD5_10 vss    sd5 u5_10  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP5_11 u5_11  vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS5_11 ref    sr5 u5_11  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD5_11 vss    sd5 u5_11  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP5_12 u5_12  vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS5_12 ref    sr5 u5_12  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD5_12 vss    sd5 u5_12  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP5_13 u5_13  vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS5_13 ref    sr5 u5_13  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD5_13 vss    sd5 u5_13  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP5_14 u5_14  vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS5_14 ref    sr5 u5_14  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD5_14 vss    sd5 u5_14  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP5_15 u5_15  vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS5_15 ref    sr5 u5_15  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD5_15 vss    sd5 u5_15  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP5_16 u5_16  vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS5_16 ref    sr5 u5_16  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD5_16 vss    sd5 u5_16  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP5_17 u5_17  vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS5_17 ref    sr5 u5_17  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD5_17 vss    sd5 u5_17  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP5_18 u5_18  vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS5_18 ref    sr5 u5_18  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD5_18 vss    sd5 u5_18  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP5_19 u5_19  vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS5_19 ref    sr5 u5_19  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD5_19 vss    sd5 u5_19  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP5_20 u5_20  vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS5_20 ref    sr5 u5_20  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD5_20 vss    sd5 u5_20  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP5_21 u5_21  vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS5_21 ref    sr5 u5_21  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD5_21 vss    sd5 u5_21  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP5_22 u5_22  vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS5_22 ref    sr5 u5_22  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD5_22 vss    sd5 u5_22  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP5_23 u5_23  vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS5_23 ref    sr5 u5_23  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD5_23 vss    sd5 u5_23  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP5_24 u5_24  vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS5_24 ref    sr5 u5_24  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD5_24 vss    sd5 u5_24  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP5_25 u5_25  vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS5_25 ref    sr5 u5_25  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD5_25 vss    sd5 u5_25  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP5_26 u5_26  vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS5_26 ref    sr5 u5_26  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD5_26 vss    sd5 u5_26  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP5_27 u5_27  vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS5_27 ref    sr5 u5_27  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD5_27 vss    sd5 u5_27  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP5_28 u5_28  vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS5_28 ref    sr5 u5_28  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD5_28 vss    sd5 u5_28  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP5_29 u5_29  vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS5_29 ref    sr5 u5_29  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD5_29 vss    sd5 u5_29  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP5_30 u5_30  vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS5_30 ref    sr5 u5_30  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD5_30 vss    sd5 u5_30  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP5_31 u5_31  vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS5_31 ref    sr5 u5_31  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD5_31 vss    sd5 u5_31  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
* bit 4: 16 units
XP4_0  u4_0   vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS4_0  ref    sr4 u4_0   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD4_0  vss    sd4 u4_0   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP4_1  u4_1   vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS4_1  ref    sr4 u4_1   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD4_1  vss    sd4 u4_1   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP4_2  u4_2   vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS4_2  ref    sr4 u4_2   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD4_2  vss    sd4 u4_2   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP4_3  u4_3   vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS4_3  ref    sr4 u4_3   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD4_3  vss    sd4 u4_3   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP4_4  u4_4   vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS4_4  ref    sr4 u4_4   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD4_4  vss    sd4 u4_4   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP4_5  u4_5   vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS4_5  ref    sr4 u4_5   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD4_5  vss    sd4 u4_5   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP4_6  u4_6   vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS4_6  ref    sr4 u4_6   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD4_6  vss    sd4 u4_6   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP4_7  u4_7   vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS4_7  ref    sr4 u4_7   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD4_7  vss    sd4 u4_7   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP4_8  u4_8   vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS4_8  ref    sr4 u4_8   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD4_8  vss    sd4 u4_8   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP4_9  u4_9   vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS4_9  ref    sr4 u4_9   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD4_9  vss    sd4 u4_9   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP4_10 u4_10  vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS4_10 ref    sr4 u4_10  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD4_10 vss    sd4 u4_10  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP4_11 u4_11  vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS4_11 ref    sr4 u4_11  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD4_11 vss    sd4 u4_11  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP4_12 u4_12  vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS4_12 ref    sr4 u4_12  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD4_12 vss    sd4 u4_12  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP4_13 u4_13  vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS4_13 ref    sr4 u4_13  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD4_13 vss    sd4 u4_13  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP4_14 u4_14  vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS4_14 ref    sr4 u4_14  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD4_14 vss    sd4 u4_14  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP4_15 u4_15  vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS4_15 ref    sr4 u4_15  vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD4_15 vss    sd4 u4_15  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
* bit 3: 8 units
XP3_0  u3_0   vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS3_0  ref    sr3 u3_0   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD3_0  vss    sd3 u3_0   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP3_1  u3_1   vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS3_1  ref    sr3 u3_1   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD3_1  vss    sd3 u3_1   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP3_2  u3_2   vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS3_2  ref    sr3 u3_2   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD3_2  vss    sd3 u3_2   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP3_3  u3_3   vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS3_3  ref    sr3 u3_3   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD3_3  vss    sd3 u3_3   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP3_4  u3_4   vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS3_4  ref    sr3 u3_4   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD3_4  vss    sd3 u3_4   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP3_5  u3_5   vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS3_5  ref    sr3 u3_5   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD3_5  vss    sd3 u3_5   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP3_6  u3_6   vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS3_6  ref    sr3 u3_6   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD3_6  vss    sd3 u3_6   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP3_7  u3_7   vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS3_7  ref    sr3 u3_7   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD3_7  vss    sd3 u3_7   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
* bit 2: 4 units
XP2_0  u2_0   vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS2_0  ref    sr2 u2_0   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD2_0  vss    sd2 u2_0   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP2_1  u2_1   vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS2_1  ref    sr2 u2_1   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD2_1  vss    sd2 u2_1   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP2_2  u2_2   vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS2_2  ref    sr2 u2_2   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD2_2  vss    sd2 u2_2   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP2_3  u2_3   vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS2_3  ref    sr2 u2_3   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD2_3  vss    sd2 u2_3   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
* bit 1: 2 units
XP1_0  u1_0   vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS1_0  ref    sr1 u1_0   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD1_0  vss    sd1 u1_0   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
XP1_1  u1_1   vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS1_1  ref    sr1 u1_1   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD1_1  vss    sd1 u1_1   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
* bit 0: 1 unit
XP0_0  u0_0   vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ = XP5_0
XS0_0  ref    sr0 u0_0   vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.84 ps=2.84 $ = XS5_0
XD0_0  vss    sd0 u0_0   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=2 ps=2 $ = XD5_0
.ends figtoa_dac
