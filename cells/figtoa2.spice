* figtoa2: two figtoa channels on one bias
*   vdd vss            1.8 V supply (1.71 to 1.89 V), one pair of pads for the cell
*   in_a, in_b         sensor inputs of channels A and B
*   hit_a, hit_b       ToA (rising edge) and ToT (width) of each channel
*   da5..da0, db5..db0 each channel's threshold DAC code from its figtoa_cal
* figtoa (cells/figtoa.spice) stays the bias and one channel, the IP that the
* specification's rows judge; this cell is one level up, for a chip that
* places channels in pairs.
*
* Floor plan (stated here; the TIA, gain stage and bias are not drawn yet, so
* the sizes are the datasheet's area estimates):
*   - Each channel is a block of about 320 x 300 um (TIA ~61,200 um2, most of it
*     MIM that sits over the devices; gain stage ~15,900; DAC 12,585 and
*     discriminator 2,700 drawn), its sensor pad on the top edge, hit and d5..d0
*     on the bottom edge towards the logic. The channels sit side by side at a
*     pitch of 420 um: A on the left, B on the right, a 100 um column between them.
*   - The bias (~8,200 um2, about 90 x 90 um) sits in that column at the bottom
*     edge, equally far from both channels; the column also holds the top's
*     decoupling (below) and keeps the two TIA inputs 100 um further apart than
*     abutted channels would.
*   - Each bias line (vbn, vbp, vcn, vbr) leaves the bias as a 60 um trunk and
*     splits into two branches of ~440 um, one into each channel along its
*     bottom edge to the farthest consumer: about 0.1 fF/um on met2/met3,
*     so 6 fF of trunk and 44 fF a branch, 94 fF a line (figtoa's single
*     channel: 50 fF for ~500 um). The lines are gates only (no DC current),
*     so their resistance (~0.2 kOhm for 500 um of a 0.3 um met2 line) sits far
*     below the bias nodes' impedances (~5 kOhm) and is left out.
*   - vdd and vss run as a ring round both channels; the package model (bond
*     wire, 0.5 Ohm and 1 nH) is the benches'.
*   - Decoupling, in the column beside the bias: a MOS capacitor of 95 pF
*     (12,000 um2 of gate; an estimated 18,000 um2 with its contacts and taps once drawn).
*     Behind the bond wire each channel's hit edge and each DAC code change
*     draws a charge that rings the supply: without it, one channel's hit
*     edge bounced vdd by ~4.5 mV and moved the other channel's gout - ref by
*     3.1 mV, and a search's code step (the first cut of the crosstalk bench,
*     tt) moved the other channel's ref by 4.7 mV (0.84 of a DAC step),
*     through ref's 1 pF to vdd. With it: 0.15 mV and 1.4 mV (0.24 step).
*     A 150 pF arrangement, 50 pF plain and 100 pF behind ~2 Ohm of
*     metal (damping the 1 nH's ~500 MHz resonance) gave 0.13 mV and 0.85 mV
*     for half as much area again: left out.
.subckt figtoa2 vdd vss in_a hit_a da5 da4 da3 da2 da1 da0 in_b hit_b db5 db4 db3 db2 db1 db0
Xbias vdd vss vbn vbp vcn vbr figtoa_bias
Xcha  vdd vss in_a hit_a da5 da4 da3 da2 da1 da0 vbn vbp vcn vbr figtoa_channel
Xchb  vdd vss in_b hit_b db5 db4 db3 db2 db1 db0 vbn vbp vcn vbr figtoa_channel
* estimated wire loads of the bias lines: trunk and both branches as one
* lumped capacitance each (94 fF)
Cw_vbn vbn vss 94f
Cw_vbp vbp vss 94f
Cw_vcn vcn vss 94f
Cw_vbr vbr vss 94f
* supply decoupling: nfet_01v8 gates on vdd over an inverted channel on vss
XDC vss vdd vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=600 mult=600 $ 600 x 20 um2 of gate at 8.3 fF/um2: 95 pF (.ac of the device alone, tt, ss_cold, ff_cold); L = 4 keeps the contacts' share of the area small, and its channel's distributed resistance (~0.1 Ohm over the array by hand: ~3.3 kOhm a square at 1.8 V of gate, L/12W), which the model leaves out, far below the bond wire's
.ends figtoa2
