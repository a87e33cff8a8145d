* draft 2
.subckt figtoa_bias vdd vss vbn vbp vcn
.param rl=27.5 wc=1 lc=3
XM1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XM2a nm vbn ns vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XM2b nm vbn ns vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XM2c nm vbn ns vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XM2d nm vbn ns vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XR ns vss vss sky130_fd_pr__res_high_po w=2 l={rl}
XM3 vbn nm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XM4 nm nm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XM5 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XM6 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=25.16 ps=25.16
XM7 vcn nm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM8 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} ad=0.29 as=0.29 pd=3.16 ps=3.16
XS1 sx vcn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=2 ps=2
XS2 sx vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=5.16 ps=5.16
XS3 nm sx vbn vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=3.16 ps=3.16
.ends
