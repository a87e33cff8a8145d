* figtoa_startup_measure: the start-up benches' measures (benches/startup.sp for
* figtoa, benches/startup2.sp for figtoa2), read from the slow and fast copies
* of the IP that each deck names alike: supplies Vibf/Vibs (whole supply current),
* probe ammeters Vcpf/Vcps (Iref: a 4/1 vbn copy under a vcn cascode) and
* Vcrf/Vcrs (one DAC unit on vbr), the slow copy's nodes xips.vbn, .vbp, .vcn,
* .vbr, its supply vddbs, and its bias xips.xbias (the vbr OTA's common source
* ot and tail XOT). The figures are those that benches/startup.sp's header lists.
.control
* each measure starts from -1e30, so a failed one (which keeps its old value) stops the deck with an error
set num_threads=1
* The bias is a schematic in every configuration, so the tail's Vdsat is a device
* quantity: saved before the run it is a vector like a node's (ngspice 45), which meas
* averages over the window. Unsaved, @m...[vdsat] after tran reads only the device's
* state at the last time point, and an op would solve at t = 0, with the PWL supplies at 0 V.
save i(vcpf) i(vcps) i(vcrf) i(vcrs) i(vibs) xips.vbn xips.vbp xips.vcn xips.vbr vddbs xips.xbias.ot
save @m.xips.xbias.xot.msky130_fd_pr__pfet_01v8[vdsat]
tran 20n 160u 0 500n
let iref_fast = -1e30
let iref_slow = -1e30
let ir_fast = -1e30
let ir_slow = -1e30
let t90 = -1e30
let ib_total = -1e30
let vbn_end = -1e30
let vbp_end = -1e30
let vcn_end = -1e30
let vbr_end = -1e30
let ot_end = -1e30
let vddb_end = -1e30
let vdsat_end = -1e30
meas tran iref_fast avg i(vcpf) from=150u to=160u
meas tran iref_slow avg i(vcps) from=150u to=160u
meas tran ir_fast avg i(vcrf) from=150u to=160u
meas tran ir_slow avg i(vcrs) from=150u to=160u
meas tran ib_total avg i(vibs) from=150u to=160u
meas tran vbn_end avg v(xips.vbn) from=150u to=160u
meas tran vbp_end avg v(xips.vbp) from=150u to=160u
meas tran vcn_end avg v(xips.vcn) from=150u to=160u
meas tran vbr_end avg v(xips.vbr) from=150u to=160u
meas tran ot_end avg v(xips.xbias.ot) from=150u to=160u
meas tran vddb_end avg v(vddbs) from=150u to=160u
meas tran vdsat_end avg @m.xips.xbias.xot.msky130_fd_pr__pfet_01v8[vdsat] from=150u to=160u
let i90 = 0.9 * iref_slow
meas tran t90 when i(vcps)=$&i90 rise=1
* an average over a window outside the run reads exactly 0 instead of failing: check the run's end
let tend = time[length(time) - 1]
if tend < 159.9u or iref_fast = 0 or iref_slow = 0 or ir_fast = 0 or ir_slow = 0 or vbn_end = 0 or vbp_end = 0 or vcn_end = 0 or vbr_end = 0 or ot_end = 0 or vddb_end = 0 or vdsat_end = 0
  echo "Error: the run ended before the measure window (150-160 us)"
  quit 1
end
if iref_fast < -1e29 or iref_slow < -1e29 or ir_fast < -1e29 or ir_slow < -1e29 or t90 < -1e29 or ib_total < -1e29 or vbn_end < -1e29 or vbp_end < -1e29 or vcn_end < -1e29 or vbr_end < -1e29 or ot_end < -1e29 or vddb_end < -1e29 or vdsat_end < -1e29
  echo "Error: a measure of the startup bench failed"
  quit 1
end
let ir8_fast = 8 * ir_fast
let ir8_slow = 8 * ir_slow
* Iref and Ir apart, each the lesser of the two ramps; iref_ua the lesser of both
let iref_least = iref_fast
if iref_slow < iref_least
  let iref_least = iref_slow
end
let ir_least = ir8_fast
if ir8_slow < ir_least
  let ir_least = ir8_slow
end
let iref_lo = iref_least
if ir_least < iref_lo
  let iref_lo = ir_least
end
let iref_ua = iref_lo * 1e6
let iref_least_ua = iref_least * 1e6
let ir_least_ua = ir_least * 1e6
let startup_us = t90 * 1e6
let iref_fast_ua = iref_fast * 1e6
let iref_slow_ua = iref_slow * 1e6
let ir_fast_ua = ir8_fast * 1e6
let ir_slow_ua = ir8_slow * 1e6
let ibias_total_ua = ib_total * 1e6
let ota_cs_v = ot_end
let ota_tail_sat_margin_v = vddb_end - ot_end - abs(vdsat_end)
echo "iref_ua = $&iref_ua"
echo "startup_us = $&startup_us"
echo "iref_fast_ua = $&iref_fast_ua"
echo "iref_slow_ua = $&iref_slow_ua"
echo "ir_fast_ua = $&ir_fast_ua"
echo "ir_slow_ua = $&ir_slow_ua"
echo "iref_least_ua = $&iref_least_ua"
echo "ir_least_ua = $&ir_least_ua"
echo "vbn_v = $&vbn_end"
echo "vbp_v = $&vbp_end"
echo "vcn_v = $&vcn_end"
echo "vbr_v = $&vbr_end"
echo "ibias_total_ua = $&ibias_total_ua"
echo "ota_cs_v = $&ota_cs_v"
echo "ota_tail_sat_margin_v = $&ota_tail_sat_margin_v"
.endc
