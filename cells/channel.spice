* figtoa_channel: one timing channel, the level above the leaf blocks.
*   in   sensor input (charge flows into the node)
*   hit  discriminator output: rising edge = ToA, width = ToT
*   d5..d0  threshold DAC code from the calibration logic
*   vbn vbp vcn vbr  bias from figtoa_bias (shared by the channels of a chip: figtoa2 puts
*                two channels on one); vbr carries the load-tracking current (VDD/5 over a
*                res_high_po) for the DAC's units and the TIA's split current, level shift
*                and cascode replica (design review G6); vbn, the constant-gm Iref, the rest
* Signal path: TIA -> (3 pF MIM inside the gain stage) gain -> disc inp;
* gain replica -> ref <- DAC current; ref -> disc inn.
* The C elements below are estimated wire loads of the routing between the
* blocks (about 0.1 fF/um on met2/met3 with 20 to 30 um lengths between
* neighbouring blocks); they go away once a block is drawn and extracted.
.subckt figtoa_channel vdd vss in hit d5 d4 d3 d2 d1 d0 vbn vbp vcn vbr
Xtia  vdd vss in tout vbn vbp vcn vbr figtoa_tia
Xgain vdd vss tout gout ref vbn vcn figtoa_gain
Xdac  vdd vss ref d5 d4 d3 d2 d1 d0 vbr vbp figtoa_dac
Xdisc vdd vss gout ref hit vbn vbp figtoa_disc
* estimated wire loads
Cw_in   in   vss 30f   $ sensor pad to the TIA input, ~300 um of met3 (part of the bench's Cdet budget)
Cw_tout tout vss 20f   $ TIA follower to the coupling MIM, ~200 um
Cw_gout gout vss 20f   $ gain output to the disc preamp gate, ~200 um
Cw_ref  ref  vss 30f   $ replica output, DAC output and disc inn, ~300 um
.ends figtoa_channel
