figtoa2 startup bench: the shared bias from supply ramps of 100 ns and of 100 us with both channels on it
* Two copies of figtoa2 (one bias, two channels, the decoupling and the bias
* lines' wire loads), suffix f: 0 -> vdd in 100 ns; suffix s: 0 -> vdd in
* 100 us, both ramps from t = 0, each through the package model of figtoa2's
* benches, 0.5 Ohm and 1 nH (a bond wire). Each channel's code inputs sit at 0
* through 1 kOhm, each sensor's 3.4 pF is on its input, each hit drives a kit
* buffer: the bias is loaded as figtoa2 loads it, twice the channel's load of
* benches/startup.sp. The same probes and figures as benches/startup.sp
* (benches/lib/startup_measure.inc): iref_ua, the least of Iref and Ir after
* both ramps, is held to the locked row startup's 5 uA.
.options klu
.include $ROOT/cells/channel.spice
.include $ROOT/cells/figtoa2.spice
Vlow low 0 0

* ---- fast ramp: 0 -> vdd in 100 ns ----
Vsupf srcf 0 PWL(0 0 100n {vdd})
Rsupf srcf pkf 0.5
Lsupf pkf vddf 1n
Vibf vddf vddbf 0
Xipf vddbf 0 inaf hitaf da5f da4f da3f da2f da1f da0f inbf hitbf db5f db4f db3f db2f db1f db0f figtoa2
Cdetaf inaf 0 3.4p
Cdetbf inbf 0 3.4p
Xnxaf hitaf 0 0 vddbf vddbf hbaf sky130_fd_sc_hd__buf_1
Xnxbf hitbf 0 0 vddbf vddbf hbbf sky130_fd_sc_hd__buf_1
Rfa5 da5f low 1k
Rfa4 da4f low 1k
Rfa3 da3f low 1k
Rfa2 da2f low 1k
Rfa1 da1f low 1k
Rfa0 da0f low 1k
Rfb5 db5f low 1k
Rfb4 db4f low 1k
Rfb3 db3f low 1k
Rfb2 db2f low 1k
Rfb1 db1f low 1k
Rfb0 db0f low 1k
Vcpf vddf dcpf 0
XLn1f nc1f xipf.vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XLc1f dcpf xipf.vcn nc1f 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
Vcrf vddf dcrf 0
XLr1f nr1f xipf.vbr 0 0 sky130_fd_pr__nfet_01v8 w=2.88 l=8 ad=0.84 as=0.84 pd=6.92 ps=6.92
XLr2f dcrf xipf.vcn nr1f 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16

* ---- slow ramp: 0 -> vdd in 100 us ----
Vsups srcs 0 PWL(0 0 100u {vdd})
Rsups srcs pks 0.5
Lsups pks vdds 1n
Vibs vdds vddbs 0
Xips vddbs 0 inas hitas da5s da4s da3s da2s da1s da0s inbs hitbs db5s db4s db3s db2s db1s db0s figtoa2
Cdetas inas 0 3.4p
Cdetbs inbs 0 3.4p
Xnxas hitas 0 0 vddbs vddbs hbas sky130_fd_sc_hd__buf_1
Xnxbs hitbs 0 0 vddbs vddbs hbbs sky130_fd_sc_hd__buf_1
Rsa5 da5s low 1k
Rsa4 da4s low 1k
Rsa3 da3s low 1k
Rsa2 da2s low 1k
Rsa1 da1s low 1k
Rsa0 da0s low 1k
Rsb5 db5s low 1k
Rsb4 db4s low 1k
Rsb3 db3s low 1k
Rsb2 db2s low 1k
Rsb1 db1s low 1k
Rsb0 db0s low 1k
Vcps vdds dcps 0
XLn1s nc1s xips.vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
XLc1s dcps xips.vcn nc1s 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
Vcrs vdds dcrs 0
XLr1s nr1s xips.vbr 0 0 sky130_fd_pr__nfet_01v8 w=2.88 l=8 ad=0.84 as=0.84 pd=6.92 ps=6.92
XLr2s dcrs xips.vcn nr1s 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=9.16 ps=9.16

.include $ROOT/benches/lib/startup_measure.inc
.end
