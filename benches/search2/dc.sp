figtoa2 search2 dc: each channel's toggle code by a DC search, and the idle point at the logic's codes
* The same figtoa2 as benches/search2/ramp.sp (the same cells, corner and
* mismatch draws: the driver writes both decks with Xdut first), supplied at
* vdd through the same 0.5 Ohm and 1 nH, codes on da/db from logic-level
* sources through 1 kOhm and hit_a, hit_b loaded as there
* (benches/lib/settled2.inc).
*  1. Each channel's toggle code c0 by the binary search of DC operating
*     points of benches/lib/settled2.inc: the lowest code at which its
*     preamp's output is negative on the baseline. The logic should end on
*     c0 + N3 (N3 = 15).
*  2. One operating point with each DAC at the code that the ramp deck's
*     logic ended on (code_a_logic, code_b_logic: codes.inc, written by the
*     driver from that deck's log), for the idle values that the ramp deck
*     prints at 9.15 us.
* Prints toggle_code_dc_a, toggle_code_dc_b (settled2.inc), dc_vbn_v,
* dc_tout_a_v, dc_tout_b_v, dc_gref_a_mv, dc_gref_b_mv.
.include $ROOT/cells/channel.spice
.options klu
.include $ROOT/cells/figtoa2.spice
.include $ROOT/benches/lib/sensor.inc
.include codes.inc
.csparam vnom={vdd}
.csparam cal={code_a_logic}
.csparam cbl={code_b_logic}

Vsup vsup 0 {vdd}
Rsup vsup vpk 0.5
Lsup vpk vdd 1n
Xdut vdd 0 in_a hit_a da5 da4 da3 da2 da1 da0 in_b hit_b db5 db4 db3 db2 db1 db0 figtoa2
Xsena in_a 0 figtoa_sensor q=0 td=1u cdet=3.4p
Xsenb in_b 0 figtoa_sensor q=0 td=1u cdet=3.4p
.include $ROOT/benches/lib/settled2.inc

.control
set num_threads=1
* ---- 1. the DC search of benches/lib/settled2.inc, run before this section
* ---- 2. the logic's codes on the DACs
let ca = cal
let cb = cbl
let k = 5
while k >= 0
  let bita = floor(ca/2^k)
  let ca = ca - bita*2^k
  let bitb = floor(cb/2^k)
  let cb = cb - bitb*2^k
  let lva = bita*vnom
  let lvb = bitb*vnom
  set kk = "$&k"
  alter vda$kk dc = $&lva
  alter vdb$kk dc = $&lvb
  let k = k - 1
end
op
let dc_vbn_v = v(xdut.vbn)
let dc_tout_a_v = v(xdut.xcha.tout)
let dc_tout_b_v = v(xdut.xchb.tout)
let dc_gref_a_mv = 1e3*(v(xdut.xcha.gout) - v(xdut.xcha.ref))
let dc_gref_b_mv = 1e3*(v(xdut.xchb.gout) - v(xdut.xchb.ref))
echo "dc_vbn_v = $&dc_vbn_v"
echo "dc_tout_a_v = $&dc_tout_a_v"
echo "dc_tout_b_v = $&dc_tout_b_v"
echo "dc_gref_a_mv = $&dc_gref_a_mv"
echo "dc_gref_b_mv = $&dc_gref_b_mv"
.endc
.end
