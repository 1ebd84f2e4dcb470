* sg13g2_dfrbp_1 clock-to-Q against the D offset, rising D, as a check on the written setup
.lib cornerMOSlv.lib mos_tt
.temp 25
.option seed=1
.option reltol=1e-4
.param offset=0

{{netlist}}

vvdd vdd 0 1.2
vvss vss 0 0
vreset_b reset_b 0 1.2

* a clock pulse at 0.2 ns loads Q low, then the timed edge crosses 0.6 V at 3 ns
vclk clk 0 pwl(0 0 0.2n 0 0.231n 1.2 0.7n 1.2 0.731n 0 {{clock_start}} 0 {{clock_end}} 1.2)
vd d 0 pwl(0 0 {3n+offset-{{data_half}}} 0 {3n+offset+{{data_half}}} 1.2)

xdut q q_n clk d reset_b vdd vss sg13g2_dfrbp_1
cq q 0 5f
cqn q_n 0 5f

.control
set num_threads=1
set noaskquit
let k = 0
foreach off {{offsets}}
  alterparam offset = $off
  reset
  echo "point = $&k"
  tran 1p 4.5n 0 2p
  let t_q = 0
  meas tran t_q when v(q)=0.6 rise=last
  let tcq = t_q - 3e-9
  if t_q gt 0
    echo "tcq = $&tcq"
  end
  echo "point_end = $&k"
  setplot const
  destroy all
  let k = k + 1
end
quit 0
.endc

.end
