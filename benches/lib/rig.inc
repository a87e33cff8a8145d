* figtoa_rig: what every whole-channel bench shares.
* The IP (bias + channel, cells/figtoa.spice) fed from a supply that ramps
* from 0 to vdd in 1 us through 0.5 Ohm of package and bond wire (R3); the
* calibration logic through d_cosim (logic.inc) on a 40 MHz clock with 100 ps
* edges through 50 Ohm, and a reset released at 1.2125 us through 1 kOhm; `hit`
* loaded by its next stage, a kit buffer input (sky130_fd_sc_hd__buf_1) and
* ~100 um of wire, whose output the logic reads. The buffer's subcircuit
* comes from the kit under $PDK_ROOT: signoff puts it into each run's cells,
* so no deck names the kit's path.
* The bench sets nclk (below) and adds the sensor on `in` and the logic
* (figtoa_logic, or figtoa_logic_sweep for a code sweep) on clk, rst_n, hitb
* and d5..d0.
* With T_SETTLE = 128, T_ZERO = 2, T_HOLD = 4 and N_VOTE = 15 the search
* takes 128 + 8 x 21 clocks after reset (six trials, two confirmations): done
* rises at 8.60 us (channel bench, tt: tdone_us = 8.6012).
.include $ROOT/cells/channel.spice
* KLU, the sparse solver: the same figures as the default one at tt (channel
* and threshold benches) in about 3/4 of the time (channel: 90 s against
* 117 s); elsewhere figures move by the solvers' own difference, within one
* step of a staircase (docs/failures.md, Benches). Transient decks only.
.options klu
.include $ROOT/cells/figtoa.spice
.include $ROOT/benches/lib/sensor.inc
.include $ROOT/benches/lib/logic.inc
* vnom: the supply voltage as a vector of the control language
.csparam vnom={vdd}

Vsup vsup 0 PWL(0 0 1u {vdd})
Rsup vsup vdd 0.5
Xdut vdd 0 in hit d5 d4 d3 d2 d1 d0 figtoa
Xnext hit 0 0 vdd vdd hitb sky130_fd_sc_hd__buf_1
Cw_hit hit 0 10f
* nclk, set by each deck: the clock's cycle count. A deck that only measures
* the analog channel after the search stops the clock once it no longer needs
* it (the code is a register and override a multiplexer, so both hold with no
* clock): each edge is a breakpoint of the analog solver, and a stopped clock
* runs the threshold bench in 3/4 of the time (tt: 223 s against 286 s, the
* same figures). Channel, burst and pair keep it running throughout.
Vclk clk_s 0 PULSE(0 {vdd} 0 100p 100p 12.4n 25n {nclk})
Rclk clk_s clk 50
* reset rises half a clock away from the clock's rising edges: released at
* 1.2 us, on an edge, the logic counted that edge or not as the analog steps
* fell, and the search ended one clock early in one run of two
Vrst rst_s 0 PWL(0 0 1.2125u 0 1.213u {vdd})
Rrst rst_s rst_n 1k
Vlow low 0 0
