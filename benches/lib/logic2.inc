* figtoa_logic2: both channels' calibration logic (rtl/figtoa_cal2_cosim.sv
* around two rtl/figtoa_cal.sv, compiled by `make rtl` into build/rtl/cal2)
* run by Icarus inside ngspice through one d_cosim instance, with its bridges,
* as figtoa_logic (benches/lib/logic.inc) for one channel: inputs are analog
* nodes driven by the bench through their own source resistance; outputs
* leave through dac_bridges with 200 ps edges and a 1 kOhm series resistance,
* the drive of a small standard cell.
*   clk rst_n start                      -> both channels' logic
*   hit_a ovr_a cia5..cia0               -> channel A's logic
*   hit_b ovr_b cib5..cib0               -> channel B's logic
*   done_a err_a da5..da0 done_b err_b db5..db0   <- the logic
.subckt figtoa_logic2 clk rst_n start hit_a ovr_a cia5 cia4 cia3 cia2 cia1 cia0
+ hit_b ovr_b cib5 cib4 cib3 cib2 cib1 cib0
+ done_a err_a da5 da4 da3 da2 da1 da0 done_b err_b db5 db4 db3 db2 db1 db0
Abin [clk rst_n start hit_a ovr_a cia5 cia4 cia3 cia2 cia1 cia0 hit_b ovr_b cib5 cib4 cib3 cib2 cib1 cib0]
+    [dclk drst dstart dha doa dca5 dca4 dca3 dca2 dca1 dca0 dhb dob dcb5 dcb4 dcb3 dcb2 dcb1 dcb0] logic_in
Acal [dclk drst dstart dha doa dca5 dca4 dca3 dca2 dca1 dca0 dhb dob dcb5 dcb4 dcb3 dcb2 dcb1 dcb0]
+    [ddonea derra dda5 dda4 dda3 dda2 dda1 dda0 ddoneb derrb ddb5 ddb4 ddb3 ddb2 ddb1 ddb0] logic_cal2
About [ddonea derra dda5 dda4 dda3 dda2 dda1 dda0 ddoneb derrb ddb5 ddb4 ddb3 ddb2 ddb1 ddb0]
+     [done_a err_a oda5 oda4 oda3 oda2 oda1 oda0 done_b err_b odb5 odb4 odb3 odb2 odb1 odb0] logic_out
Rda5 oda5 da5 1k
Rda4 oda4 da4 1k
Rda3 oda3 da3 1k
Rda2 oda2 da2 1k
Rda1 oda1 da1 1k
Rda0 oda0 da0 1k
Rdb5 odb5 db5 1k
Rdb4 odb4 db4 1k
Rdb3 odb3 db3 1k
Rdb2 odb2 db2 1k
Rdb1 odb1 db1 1k
Rdb0 odb0 db0 1k
.model logic_in  adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=50p fall_delay=50p
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
.model logic_cal2 d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal2"]
.ends figtoa_logic2
