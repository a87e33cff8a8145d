* figtoa: the IP's top level: the bias reference and one channel.
* A second channel sharing the bias will sit here.
*   vdd vss  1.8 V supply (1.71 to 1.89 V)
*   in       sensor input
*   hit      ToA (rising edge) and ToT (width), to the TDC and the logic
*   d5..d0   threshold DAC code from figtoa_cal
.subckt figtoa vdd vss in hit d5 d4 d3 d2 d1 d0
Xbias vdd vss vbn vbp vcn vbr figtoa_bias
Xch   vdd vss in hit d5 d4 d3 d2 d1 d0 vbn vbp vcn vbr figtoa_channel
* estimated wire loads of the bias lines to the channel (~500 um each)
Cw_vbn vbn vss 50f
Cw_vbp vbp vss 50f
Cw_vcn vcn vss 50f
Cw_vbr vbr vss 50f
.ends figtoa
