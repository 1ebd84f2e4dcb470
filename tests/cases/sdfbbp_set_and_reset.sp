* sg13g2_sdfbbp_1 at tt with SET_B and RESET_B asserted together, from Q high and from Q low
.lib cornerMOSlv.lib mos_tt
.temp 25
.option seed=1
.include sg13g2_stdcell.spice

vvdd vdd 0 1.2
vvss vss 0 0
vsce sce 0 0
vscd scd 0 0
vclk clk 0 pwl(0 0 1n 0 1.05n 1.2 3n 1.2 3.05n 0 5n 0 5.05n 1.2 7n 1.2 7.05n 0)
vd d 0 pwl(0 1.2 4.5n 1.2 4.55n 0)
vset set_b 0 pwl(0 1.2 2n 1.2 2.05n 0 4n 0 4.05n 1.2 6n 1.2 6.05n 0 8n 0 8.05n 1.2)
vreset reset_b 0 pwl(0 1.2 2n 1.2 2.05n 0 4n 0 4.05n 1.2 6n 1.2 6.05n 0 8n 0 8.05n 1.2)

xdut q q_n clk d reset_b scd sce set_b vdd vss sg13g2_sdfbbp_1
cq q 0 5f
cqn q_n 0 5f

.control
set num_threads=1
set noaskquit
tran 5p 8.5n
* Q high before, both asserted with the clock high, then low
meas tran q_before_high find v(q) at=1.9n
meas tran q_both_clock_high_from_high find v(q) at=2.9n
meas tran qn_both_clock_high_from_high find v(q_n) at=2.9n
meas tran q_both_clock_low_from_high find v(q) at=3.9n
meas tran qn_both_clock_low_from_high find v(q_n) at=3.9n
* Q low before, the same again
meas tran q_before_low find v(q) at=5.9n
meas tran q_both_clock_high_from_low find v(q) at=6.9n
meas tran qn_both_clock_high_from_low find v(q_n) at=6.9n
meas tran q_both_clock_low_from_low find v(q) at=7.9n
meas tran qn_both_clock_low_from_low find v(q_n) at=7.9n
quit
.endc
.end
