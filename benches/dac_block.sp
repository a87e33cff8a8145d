figtoa dac_block: the threshold DAC alone, all 64 codes, step, INL and DNL; spike and settling
* Signoff supplies the models, .temp, .param vdd and the cell figtoa_dac
* (the schematic until the block's layout key is set, then its extraction).
* The block has its own supply source (so that its current can be read); the
* bench's bias, ref load and replica sink sit on a second one. Both are {vdd}
* behind 1 Ohm.
*   bias   vbr: a res_high_po from vdd into a diode of 8 nfet_01v8 2.88/8
*          units (the DAC's NMOS unit), ~20 uA at tt, so each DAC unit carries
*          ~2.5 uA; vbp: a pfet_01v8 12/1 diode into a res_high_po, ~20 uA.
*          (The interface of figtoa_bias, which this configuration leaves out;
*          its Ir = VDD/5 / Rx is here (VDD - Vgs) / R, so the step follows the
*          corner more than in the channel.)
*   ref    loaded as in the channel: R_D, a res_high_po of 2.52 kOhm to vdd
*          (w=7 l=53, body at vdd, as the gain stage's XRDR), 0.97 pF to vdd
*          (cap_mim_m3_1), the gain stage's replica as a cascoded NMOS sink
*          of ~258 uA (so that ref sits near the replica's baseline, ~1.15 V
*          at code 24), and the discriminator's inn as a gate of the size of
*          its pair half (nfet_01v8_lvt 20/0.35, ~60 fF in inversion).
*   d5..d0 a binary count from logic-level PULSE sources (0 to vdd, 1 ns
*          edges) through ~1 kOhm each (res_high_po): code n holds from n*tc
*          to (n+1)*tc, tc = 60 ns, codes 0 to 63 in 3.84 us.
* ref is read 0.5 ns before the end of each code's window, before the next
* edge. ref's own tau (R_D x 0.97 pF) is ~2.5 ns (3 pF, ~7.6 ns, was tried first;
* with the drawn cell's and the bench's capacitance on ref, run 2's waveform at tt
* falls with 3.2 ns at code 0 and rises with 4.4 ns at code 39); a slower
* tail (the unit gate line vgp) makes ref lag the count a little more at each
* code. Against tc = 240 ns (tt, schematic) no reading moved by more than
* 0.039 LSB (code 63; 0.009 LSB with tc = 120 ns), INL read 0.135 against
* 0.118 LSB and DNL 0.0135 against 0.0119 LSB.
* Run 2 (6 x 82 ns): the code steps of the calibration search, whose every
*   trial starts from code 0 (rtl/figtoa_cal.sv: code 0 for 50 ns, then the
*   trial code for 100 ns): 0 -> 32, 32 -> 0, 0 -> 39, 39 -> 0, 0 -> 24 and
*   24 -> 48. Each step is a transient of its own from the first code's
*   operating point: the same sources, altered to PWL (0 to vdd), step at
*   ts2 = 2 ns with 1 ns edges through the same ~1 kOhm. An .op with the second
*   code on the sources gives ref's final level. The settled levels before and
*   after the step are thus the two operating points: a level read at the end of
*   a window would not be settled, as the unit gate line's tail (~50 ns) leaves
*   ref 0.1 LSB off its final level 100 ns after 24 -> 48. The spike is ref's
*   largest excursion beyond the band between the two levels, within tw = 80 ns
*   of the step. The settling time runs from the step's midpoint at the source
*   to the last time ref is more than 0.5 LSB from its final level (an error if
*   that is the window's end). LSB is run 1's dac_step_mv.
*   Time step at most 20 ps: 10 ps read every spike within 2 % and every
*   settling time within 0.02 ns, 50 ps the small spikes of bits turning on up
*   to 11 % low (tt; on a first version of this run, one transient through the
*   six steps at 200 ns each, which read the same spikes within 0.01 mV and
*   the settling times within 0.1 ns but for 24 -> 48: 29.7 ns against ref at
*   +200 ns, 32.0 ns against the .op).
* Prints
*   dac_step_mv           endpoint step: (ref(63) - ref(0)) / 63
*   dac_inl_lsb           largest |INL| about the endpoint line (through the
*                         readings at codes 0 and 63), in endpoint steps
*   dac_dnl_lsb           largest |DNL|: |ref(n+1) - ref(n)| / step - 1, in
*                         endpoint steps, over the 63 transitions
*   dac_code24_offset_mv  ref at code 24 less the baseline, the ref that the
*                         sink alone would give with R_D: the DAC's net
*                         current into ref at code 24 times R_D there (chord)
*   dac_ref0_v, dac_ref24_v, dac_ref63_v   ref at codes 0, 24 and 63
*   dac_idd_ua            the block's current from its vdd pin at code 24 (the
*                         pedestal's 24 units, ~60 uA, draw theirs through ref)
*   dac_ir_ua             the bench's vbr current (8 units)
*   dac_spike_A_B_mv      run 2: the spike of the step from code A to code B
*   dac_settle_A_B_ns     run 2: that step's settling time to within 0.5 LSB
*   dac_spike_on_mv, dac_spike_on_lsb    the largest spike of the steps up
*                         from code 0 (0 -> 32, 0 -> 39, 0 -> 24: bits on)
*   dac_spike_off_mv, dac_spike_off_lsb  the largest of the steps down to
*                         code 0 (32 -> 0, 39 -> 0: bits off)
*   dac_spike_mv, dac_spike_lsb   the largest of all six steps (24 -> 48 turns
*                         bit 5 on and bit 3 off)
*   dac_settle_ns         the longest settling time of the six

.param tc=60n trf=1n ts2=2n tw=80n
* vnom: the supply voltage as a vector of the control language
.csparam vnom={vdd}
.csparam tcw={tc}
.csparam tww={tw}
.csparam tsw={ts2}
.csparam trfw={trf}

* ---- supplies ----
Vsup vs 0 {vdd}
Rsup vs vdd 1
Vsupb vsb 0 {vdd}
Rsupb vsb vddb 1

* ---- bias: the interface of figtoa_bias from kit devices ----
XRBR vdd vbr 0 sky130_fd_pr__res_high_po w=0.35 l=50 $ ~49 kOhm: (1.8 V - Vgs) / 20 uA into the 8-unit diode
XMB0 vbr vbr 0 0 sky130_fd_pr__nfet_01v8 w=2.88 l=8 ad=0.84 as=0.84 pd=6.92 ps=6.92 $ vbr diode: 8 units equal to the DAC's NMOS unit
XMB1 vbr vbr 0 0 sky130_fd_pr__nfet_01v8 w=2.88 l=8 ad=0.84 as=0.84 pd=6.92 ps=6.92 $ = XMB0
XMB2 vbr vbr 0 0 sky130_fd_pr__nfet_01v8 w=2.88 l=8 ad=0.84 as=0.84 pd=6.92 ps=6.92 $ = XMB0
XMB3 vbr vbr 0 0 sky130_fd_pr__nfet_01v8 w=2.88 l=8 ad=0.84 as=0.84 pd=6.92 ps=6.92 $ = XMB0
XMB4 vbr vbr 0 0 sky130_fd_pr__nfet_01v8 w=2.88 l=8 ad=0.84 as=0.84 pd=6.92 ps=6.92 $ = XMB0
XMB5 vbr vbr 0 0 sky130_fd_pr__nfet_01v8 w=2.88 l=8 ad=0.84 as=0.84 pd=6.92 ps=6.92 $ = XMB0
XMB6 vbr vbr 0 0 sky130_fd_pr__nfet_01v8 w=2.88 l=8 ad=0.84 as=0.84 pd=6.92 ps=6.92 $ = XMB0
XMB7 vbr vbr 0 0 sky130_fd_pr__nfet_01v8 w=2.88 l=8 ad=0.84 as=0.84 pd=6.92 ps=6.92 $ = XMB0
XMBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ the vbp diode of the interface, 12/1
XRBP vbp 0 0 sky130_fd_pr__res_high_po w=0.35 l=28 $ ~28 kOhm: (1.8 V - Vsg ~1.24 V) / 20 uA

* ---- ref's load: R_D, Cref, the replica's current, the discriminator's inn ----
XRD vdd ref vdd sky130_fd_pr__res_high_po w=7 l=53 $ R_D 2.52 kOhm, as the gain stage's replica (XRDR)
XCR ref vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ Cref 0.97 pF to vdd, as the gain stage's XCRF
XRBN vdd vbn 0 sky130_fd_pr__res_high_po w=0.35 l=50.5 $ ~50 kOhm: 20 uA into the 4/1 diode
XMBN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 4/1 diode at 20 uA
XMS ds vbn 0 0 sky130_fd_pr__nfet_01v8 w=52 l=1 ad=15.1 as=15.1 pd=104.6 ps=104.6 $ 13 x the diode: ~258 uA, the replica's current (ref ~1.15 V at code 24)
XMSC ref vcs ds 0 sky130_fd_pr__nfet_01v8 w=40 l=0.3 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ cascode as the replica's XM2R: ref's swing stays off XMS
XRC1 vdd vcs 0 sky130_fd_pr__res_high_po w=0.35 l=40 $ ~40 kOhm over ~50 kOhm: vcs ~5/9 vdd, ~0.3 V across XMS
XRC2 vcs 0 0 sky130_fd_pr__res_high_po w=0.35 l=50
XCC vcs 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF: holds vcs against XMSC's Cgd when ref steps
XMI 0 ref 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ the discriminator's inn: a gate of its pair half

* ---- code: a binary count, each bit through ~1 kOhm ----
V0 s0 0 PULSE(0 {vdd} {1*tc} {trf} {trf} {1*tc-trf} {2*tc})
V1 s1 0 PULSE(0 {vdd} {2*tc} {trf} {trf} {2*tc-trf} {4*tc})
V2 s2 0 PULSE(0 {vdd} {4*tc} {trf} {trf} {4*tc-trf} {8*tc})
V3 s3 0 PULSE(0 {vdd} {8*tc} {trf} {trf} {8*tc-trf} {16*tc})
V4 s4 0 PULSE(0 {vdd} {16*tc} {trf} {trf} {16*tc-trf} {32*tc})
V5 s5 0 PULSE(0 {vdd} {32*tc} {trf} {trf} {32*tc-trf} {64*tc})
XR0 s0 d0 0 sky130_fd_pr__res_high_po w=1 l=2.2 $ ~1 kOhm: the logic's drive
XR1 s1 d1 0 sky130_fd_pr__res_high_po w=1 l=2.2
XR2 s2 d2 0 sky130_fd_pr__res_high_po w=1 l=2.2
XR3 s3 d3 0 sky130_fd_pr__res_high_po w=1 l=2.2
XR4 s4 d4 0 sky130_fd_pr__res_high_po w=1 l=2.2
XR5 s5 d5 0 sky130_fd_pr__res_high_po w=1 l=2.2

* ---- the block ----
Xdut vddb 0 ref d5 d4 d3 d2 d1 d0 vbr vbp figtoa_dac

.control
set num_threads=1
save v(ref) v(vdd) i(vsupb) @r.xrd.rbody[i] @m.xmsc.msky130_fd_pr__nfet_01v8[id] @m.xmb0.msky130_fd_pr__nfet_01v8[id]
let tstop = 64 * tcw
tran 50p $&tstop 0 1n
* ref at the end of each code's window
let r = vector(64)
let k = 0
while k < 64
  let tk = (k + 1) * tcw - 0.5n
  let rk = -1
  meas tran rk FIND v(ref) AT=$&tk
  if rk < 0
    echo "Error: ref not read at code $&k"
    quit 1
  end
  let r[k] = rk
  let k = k + 1
end
let codes = vector(64)
let step = (r[63] - r[0]) / 63
let inl = (r - (r[0] + codes * step)) / step
let dnl = vector(63)
let k = 0
while k < 63
  let dnl[k] = (r[k + 1] - r[k]) / step - 1
  let k = k + 1
end
let dac_step_mv = 1e3 * step
let dac_inl_lsb = vecmax(abs(inl))
let dac_dnl_lsb = vecmax(abs(dnl))
* code 24: the DAC's net current into ref times R_D (its chord at that point)
let t24 = 25 * tcw - 0.5n
meas tran vdd24 FIND v(vdd) AT=$&t24
meas tran ird24 FIND @r.xrd.rbody[i] AT=$&t24
meas tran isk24 FIND @m.xmsc.msky130_fd_pr__nfet_01v8[id] AT=$&t24
meas tran idd24 FIND i(vsupb) AT=$&t24
meas tran ir24 FIND @m.xmb0.msky130_fd_pr__nfet_01v8[id] AT=$&t24
let rd24 = (vdd24 - r[24]) / ird24
let dac_code24_offset_mv = 1e3 * (isk24 - ird24) * rd24
let dac_ref0_v = r[0]
let dac_ref24_v = r[24]
let dac_ref63_v = r[63]
let dac_idd_ua = -1e6 * idd24
let dac_ir_ua = 8e6 * ir24
echo "dac_step_mv = $&dac_step_mv"
echo "dac_inl_lsb = $&dac_inl_lsb"
echo "dac_dnl_lsb = $&dac_dnl_lsb"
echo "dac_code24_offset_mv = $&dac_code24_offset_mv"
echo "dac_ref0_v = $&dac_ref0_v"
echo "dac_ref24_v = $&dac_ref24_v"
echo "dac_ref63_v = $&dac_ref63_v"
echo "dac_idd_ua = $&dac_idd_ua"
echo "dac_ir_ua = $&dac_ir_ua"
* ---- run 2: the code steps of the calibration search: spike and settling on ref ----
set lsbmv = "$&dac_step_mv"
* The steps' codes, the loop's state and the figures stay in the const plot, which
* every analysis sees; a value read in an analysis's own plot crosses over in a
* variable of the control language.
setplot const
let lsb = $lsbmv * 1e-3
let sfrom = vector(7)
let sto = vector(7)
let sfrom[1] = 0
let sto[1] = 32
let sfrom[2] = 32
let sto[2] = 0
let sfrom[3] = 0
let sto[3] = 39
let sfrom[4] = 39
let sto[4] = 0
let sfrom[5] = 0
let sto[5] = 24
let sfrom[6] = 24
let sto[6] = 48
let ts = tsw
let tm = tsw + 0.5 * trfw
let tb = tsw - 0.5n
let te = tsw + tww
let exv = vector(7)
let stv = vector(7)
let spk_on = 0
let spk_off = 0
let settle = 0
let ob = vector(6)
let nb = vector(6)
let pw = vector(8)
let k = 1
while k < 7
  setplot const
* the two codes' bits
  let c0 = sfrom[k]
  let c1 = sto[k]
  let r0 = c0
  let r1 = c1
  let j = 5
  let wj = 32
  while j ge 0
    let ob[j] = 0
    let nb[j] = 0
    if r0 ge wj
      let r0 = r0 - wj
      let ob[j] = 1
    end
    if r1 ge wj
      let r1 = r1 - wj
      let nb[j] = 1
    end
    let j = j - 1
    let wj = wj / 2
  end
* ph 0: every source at the new code, .op: ref's final level; ph 1: the step,
* from the old code's operating point at ts, 1 ns edges
  let ph = 0
  while ph < 2
    setplot const
    let b = 0
    while b < 6
      let lv0 = nb[b] * vnom
      if ph eq 1
        let lv0 = ob[b] * vnom
      end
      let lv1 = nb[b] * vnom
      let pw[0] = 0
      let pw[1] = lv0
      let pw[2] = ts
      let pw[3] = lv0
      let pw[4] = ts + trfw
      let pw[5] = lv1
      let pw[6] = te
      let pw[7] = lv1
      if b eq 0
        alter @v0[pwl] = pw
      end
      if b eq 1
        alter @v1[pwl] = pw
      end
      if b eq 2
        alter @v2[pwl] = pw
      end
      if b eq 3
        alter @v3[pwl] = pw
      end
      if b eq 4
        alter @v4[pwl] = pw
      end
      if b eq 5
        alter @v5[pwl] = pw
      end
      let b = b + 1
    end
    if ph eq 0
      op
      let vfin = v(ref)
      set vfs = "$&vfin"
    else
      save v(ref)
      tran 10p $&te 0 20p
      let v0 = -1
      let vmx = -1
      let vmn = -1
      meas tran v0 FIND v(ref) AT=$&tb
      meas tran vmx MAX v(ref) FROM=$&ts TO=$&te
      meas tran vmn MIN v(ref) FROM=$&ts TO=$&te
      if v0 < 0 or vmx < 0 or vmn < 0
        echo "Error: ref not read at step $&k"
        quit 1
      end
      let v1 = $vfs
      let hi = v0
      let lo = v1
      if v1 > v0
        let hi = v1
        let lo = v0
      end
* the largest excursion beyond the band between the two settled levels
      let exc = vmx - hi
      if lo - vmn > exc
        let exc = lo - vmn
      end
      if exc < 0
        let exc = 0
      end
* the last time ref is more than 0.5 LSB from its final level, from the step's midpoint
      let outb = (abs(v(ref) - v1) gt 0.5 * lsb) * (time ge tm)
      let tl = vecmax(outb * time)
      let st = 0
      if tl > tm
        let st = tl - tm
      end
      if tl ge te - 0.1n
        echo "Error: ref not within 0.5 LSB of its final level by the end of step $&k"
        quit 1
      end
      set exs = "$&exc"
      set sts = "$&st"
    end
    setplot const
    let ph = ph + 1
  end
  let exc = $exs
  let st = $sts
  let exv[k] = 1e3 * exc
  let stv[k] = 1e9 * st
  if c0 eq 0
    if exc > spk_on
      let spk_on = exc
    end
  end
  if c1 eq 0
    if exc > spk_off
      let spk_off = exc
    end
  end
  if st > settle
    let settle = st
  end
  if k eq 6
    let spk_mix = exc
  end
  let k = k + 1
end
let spk = spk_on
if spk_off > spk
  let spk = spk_off
end
if spk_mix > spk
  let spk = spk_mix
end
let dac_spike_on_mv = 1e3 * spk_on
let dac_spike_on_lsb = spk_on / lsb
let dac_spike_off_mv = 1e3 * spk_off
let dac_spike_off_lsb = spk_off / lsb
let dac_spike_mv = 1e3 * spk
let dac_spike_lsb = spk / lsb
let dac_settle_ns = 1e9 * settle
let e1 = exv[1]
let e2 = exv[2]
let e3 = exv[3]
let e4 = exv[4]
let e5 = exv[5]
let e6 = exv[6]
let s1 = stv[1]
let s2 = stv[2]
let s3 = stv[3]
let s4 = stv[4]
let s5 = stv[5]
let s6 = stv[6]
echo "dac_spike_0_32_mv = $&e1"
echo "dac_spike_32_0_mv = $&e2"
echo "dac_spike_0_39_mv = $&e3"
echo "dac_spike_39_0_mv = $&e4"
echo "dac_spike_0_24_mv = $&e5"
echo "dac_spike_24_48_mv = $&e6"
echo "dac_settle_0_32_ns = $&s1"
echo "dac_settle_32_0_ns = $&s2"
echo "dac_settle_0_39_ns = $&s3"
echo "dac_settle_39_0_ns = $&s4"
echo "dac_settle_0_24_ns = $&s5"
echo "dac_settle_24_48_ns = $&s6"
echo "dac_spike_on_mv = $&dac_spike_on_mv"
echo "dac_spike_on_lsb = $&dac_spike_on_lsb"
echo "dac_spike_off_mv = $&dac_spike_off_mv"
echo "dac_spike_off_lsb = $&dac_spike_off_lsb"
echo "dac_spike_mv = $&dac_spike_mv"
echo "dac_spike_lsb = $&dac_spike_lsb"
echo "dac_settle_ns = $&dac_settle_ns"
.endc
.end
