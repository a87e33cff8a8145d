figtoa burst: 5, 8, 12 and 20 fC 200 ns apart at the trim code
* The whole IP (bias + channel), settled at the trim code c0 + N3
* (benches/lib/settled.inc: c0 by the DC search of the toggle code, N3 = 15,
* the code that the logic's search gives at every corner). From that
* operating point, one pulse each of 5, 8, 12 and 20 fC into 3.4 pF, from
* 10 ns, 200 ns apart. measure.hits prints fires (rising edges of hit over
* the whole record; each pulse must fire once: 4), the ToA and ToT of each
* pulse, and tot_step_min_ns (ToT must rise with charge). The search itself,
* from the supply ramp, is shown by the channel and threshold benches.
* KLU, and reltol 1e-4 (ten times tighter than the default): in one 660 ns
* record the solver's steps grow to 1 ns between pulses, and with the default
* tolerance they put ToA up to 90 ps and ToT up to 0.5 ns off the same record
* in steps of at most 50 ps (scratch runs at tt); with 1e-4, within 13 ps and
* 36 ps of it, in 15 s against 53 s.
.options klu reltol=1e-4
.include $ROOT/cells/channel.spice
.include $ROOT/cells/figtoa.spice
.include $ROOT/benches/lib/sensor.inc
* vnom: the supply voltage as a vector of the control language
.csparam vnom={vdd}

Vsup vsup 0 {vdd}
Rsup vsup vdd 0.5
Xdut vdd 0 in hit d5 d4 d3 d2 d1 d0 figtoa
Xsen in 0 figtoa_sensor q=5 td=10n cdet=3.4p
Xq1 in 0 figtoa_charge q=8 td=210n
Xq2 in 0 figtoa_charge q=12 td=410n
Xq3 in 0 figtoa_charge q=20 td=610n
.include $ROOT/benches/lib/settled.inc

.control
set wr_singlescale
set wr_vecnames
* the trim code c0 + N3 on the DAC
let code_trim = c0 + n3
echo "code_trim = $&code_trim"
let c = code_trim
let k = 5
while k >= 0
  let bit = floor(c/2^k)
  let c = c - bit*2^k
  let lv = bit*vnom
  set kk = "$&k"
  alter vd$kk dc = $&lv
  let k = k - 1
end
save v(hit)
tran 50p 660n 0 1n
let hit = v(hit)
wrdata tran.txt hit
echo "vdd $&vnom" > schedule.txt
echo "count_from 0" >> schedule.txt
echo "count_to 660e-9" >> schedule.txt
echo "window 30e-9" >> schedule.txt
echo "pulses 4" >> schedule.txt
echo "t0 10e-9" >> schedule.txt
echo "t1 210e-9" >> schedule.txt
echo "t2 410e-9" >> schedule.txt
echo "t3 610e-9" >> schedule.txt
.endc
.end
