* figtoa2_settled: what the two-channel benches that start settled at their
* codes share (benches/lib/settled.inc for figtoa2).
*  - da5..da0 and db5..db0 from logic-level sources through 1 kOhm, the drive
*    of a small standard cell. Each bit's source is two in series: Vda<k> (DC,
*    the code, set by the search below and by the bench) and Vta<k> (PWL, 0 V
*    unless a bench steps the code in a transient with alter of its pwl).
*  - hit_a and hit_b each loaded by its next stage, a kit buffer input
*    (sky130_fd_sc_hd__buf_1, which signoff takes from the kit under
*    $PDK_ROOT into each run's cells) and ~100 um of wire.
*  - A .control section that runs before the bench's own: each channel's
*    toggle code by a binary search of DC operating points, both channels at
*    once (each op sets both codes): the lowest code at which the
*    discriminator's preamp output pa_p - pa_n is negative on the baseline,
*    as benches/lib/settled.inc finds it for figtoa. It prints
*    toggle_code_dc_a and toggle_code_dc_b and leaves c0a, c0b and n3 (15,
*    the logic's trim) in the const plot. A bench that puts c0 + n3 on a DAC
*    checks that it is a code (at most 63) first.
* The bench supplies Xdut (figtoa2: vdd 0 in_a hit_a da5..da0 in_b hit_b
* db5..db0), its supply and sensors, and `.csparam vnom={vdd}`; it sets a
* code with the loop below (bit k of c onto Vda<k> or Vdb<k>).
Vda5 sa5 ta5 DC 0
Vda4 sa4 ta4 DC 0
Vda3 sa3 ta3 DC 0
Vda2 sa2 ta2 DC 0
Vda1 sa1 ta1 DC 0
Vda0 sa0 ta0 DC 0
Vta5 ta5 0 PWL(0 0 1 0)
Vta4 ta4 0 PWL(0 0 1 0)
Vta3 ta3 0 PWL(0 0 1 0)
Vta2 ta2 0 PWL(0 0 1 0)
Vta1 ta1 0 PWL(0 0 1 0)
Vta0 ta0 0 PWL(0 0 1 0)
Rda5 sa5 da5 1k
Rda4 sa4 da4 1k
Rda3 sa3 da3 1k
Rda2 sa2 da2 1k
Rda1 sa1 da1 1k
Rda0 sa0 da0 1k
Vdb5 sb5 tb5 DC 0
Vdb4 sb4 tb4 DC 0
Vdb3 sb3 tb3 DC 0
Vdb2 sb2 tb2 DC 0
Vdb1 sb1 tb1 DC 0
Vdb0 sb0 tb0 DC 0
Vtb5 tb5 0 PWL(0 0 1 0)
Vtb4 tb4 0 PWL(0 0 1 0)
Vtb3 tb3 0 PWL(0 0 1 0)
Vtb2 tb2 0 PWL(0 0 1 0)
Vtb1 tb1 0 PWL(0 0 1 0)
Vtb0 tb0 0 PWL(0 0 1 0)
Rdb5 sb5 db5 1k
Rdb4 sb4 db4 1k
Rdb3 sb3 db3 1k
Rdb2 sb2 db2 1k
Rdb1 sb1 db1 1k
Rdb0 sb0 db0 1k
Xnexta hit_a 0 0 vdd vdd hitb_a sky130_fd_sc_hd__buf_1
Cw_hit_a hit_a 0 10f
Xnextb hit_b 0 0 vdd vdd hitb_b sky130_fd_sc_hd__buf_1
Cw_hit_b hit_b 0 10f
* on the baseline below the threshold the comparators' state is hit low; the
* nodeset keeps each operating point off the metastable point of their feedback
.nodeset v(hit_a)=0 v(hit_b)=0

.control
set num_threads=1
* bookkeeping vectors live in the const plot; each op's plot is read, then dropped
let n3 = 15
let rega = 0
let regb = 0
let bitw = 32
while bitw >= 1
  let ca = rega + bitw
  let cb = regb + bitw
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
  let pda = v(xdut.xcha.xdisc.pa_p) - v(xdut.xcha.xdisc.pa_n)
  let pdb = v(xdut.xchb.xdisc.pa_p) - v(xdut.xchb.xdisc.pa_n)
  set pdas = "$&pda"
  set pdbs = "$&pdb"
  setplot const
  destroy all
  let pdac = $pdas
  let pdbc = $pdbs
  if pdac > 0
    let rega = rega + bitw
  end
  if pdbc > 0
    let regb = regb + bitw
  end
  let bitw = bitw / 2
end
let c0a = rega + 1
let c0b = regb + 1
echo "toggle_code_dc_a = $&c0a"
echo "toggle_code_dc_b = $&c0b"
.endc
