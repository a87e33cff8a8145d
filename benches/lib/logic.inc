* figtoa_logic: the calibration logic (rtl/figtoa_cal.sv, compiled by `make rtl`)
* run by Icarus inside ngspice through d_cosim, with its bridges.
* Inputs are analog nodes driven by the bench through their own source
* resistance; outputs leave through dac_bridges with 200 ps edges and a 1 kOhm
* series resistance, the drive of a small standard cell.
*   clk rst_n start hit override ci5..ci0  -> logic
*   done err d5..d0                        <- logic
.subckt figtoa_logic clk rst_n start hit override ci5 ci4 ci3 ci2 ci1 ci0
+ done err d5 d4 d3 d2 d1 d0
Abin [clk rst_n start hit override ci5 ci4 ci3 ci2 ci1 ci0]
+    [dclk drst dstart dhit dovr dc5 dc4 dc3 dc2 dc1 dc0] logic_in
Acal [dclk drst dstart dhit dovr dc5 dc4 dc3 dc2 dc1 dc0]
+    [ddone derr dd5 dd4 dd3 dd2 dd1 dd0] logic_cal
About [ddone derr dd5 dd4 dd3 dd2 dd1 dd0]
+     [done err od5 od4 od3 od2 od1 od0] logic_out
Rd5 od5 d5 1k
Rd4 od4 d4 1k
Rd3 od3 d3 1k
Rd2 od2 d2 1k
Rd1 od1 d1 1k
Rd0 od0 d0 1k
.model logic_in  adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=50p fall_delay=50p
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
.model logic_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal"]
.ends figtoa_logic

* figtoa_logic_sweep: the same logic with the threshold and mismatch benches'
* stimulus (benches/lib/sweep.sv) in its Icarus image: `go` starts a sweep of
* codes c0 - 6 ... c0 + 6 around the search's own toggle code c0, 50 ns each
* after 50 ns at code 0; while `fix` is high the DAC holds code 39. `ovr`
* shows the override for probing.
.subckt figtoa_logic_sweep clk rst_n start hit go fix done err d5 d4 d3 d2 d1 d0 ovr
Abin [clk rst_n start hit go fix] [dclk drst dstart dhit dgo dfix] logic_in
Acal [dclk drst dstart dhit dgo dfix] [ddone derr dd5 dd4 dd3 dd2 dd1 dd0 dovr] logic_cal_sweep
About [ddone derr dd5 dd4 dd3 dd2 dd1 dd0 dovr] [done err od5 od4 od3 od2 od1 od0 ovr] logic_out
Rd5 od5 d5 1k
Rd4 od4 d4 1k
Rd3 od3 d3 1k
Rd2 od2 d2 1k
Rd1 od1 d1 1k
Rd0 od0 d0 1k
.model logic_in  adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=50p fall_delay=50p
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
.model logic_cal_sweep d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_sweep"]
.ends figtoa_logic_sweep
