* Capacitances known by hand, for the pin capacitance bench: D sees 2 fF to VSS, 0.5 fF to VDD
* and 1 fF to CLK (3.5 fF); CLK sees that 1 fF and 3 fF behind 1 kOhm (4 fF).
.subckt known_cap CLK D Q VDD VSS
cd_vss D VSS 2f
cd_vdd D VDD 0.5f
cd_clk D CLK 1f
rclk CLK clk_inner 1k
cclk clk_inner VSS 3f
rq Q VSS 1meg
.ends
