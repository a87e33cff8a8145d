# figtoa_cal: 40 MHz logic clock; ports to the chip's register bank and the DAC.

set period 25.0
create_clock -name clk -period $period [get_ports clk]

# Launch and capture on the chip side are the same clk; 20% of the period is
# left outside for the register bank's clock-to-output and the wiring to it
# (setup), and nothing for hold (a neighbour register on the same tree edge).
set io_max [expr {0.20 * $period}]
set io_min 0.0

# Synchronous inputs. rst_n is among them: it is asserted asynchronously, but
# the chip's reset synchroniser releases it on clk, so its release is timed as
# recovery and removal at the block's registers.
set sync_inputs [get_ports {rst_n start override code_in[*] n3[*]}]
set_input_delay -clock clk -max $io_max $sync_inputs
set_input_delay -clock clk -min $io_min $sync_inputs

# hit: the discriminator's output, asynchronous to clk; two flip-flops bring it
# in, so no setup or hold to clk applies. A bound on its way in (10% of the
# period, clock latency left out) keeps the first stage of the synchroniser near
# the pin, and the hold check is removed. The input delay of 0 only gives the
# path a start for the bound.
set_input_delay -clock clk 0.0 [get_ports hit]
set_max_delay [expr {0.10 * $period}] -ignore_clock_latency -from [get_ports hit]
# the hit pin has no hold relation to clk: it is asynchronous (see above)
set_false_path -hold -from [get_ports hit]

# Outputs: done and err go to the register bank, code[5:0] to the DAC's bit
# inverters (~4 fF each plus the wire across to the analog cell).
set_output_delay -clock clk -max $io_max [all_outputs]
set_output_delay -clock clk -min $io_min [all_outputs]
set_load 0.010 [all_outputs]

# Inputs are driven by a small standard buffer of the chip's logic.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]

# Cell and net delays 5% off either way: on-chip variation at each corner.
set_timing_derate -early 0.95
set_timing_derate -late  1.05
