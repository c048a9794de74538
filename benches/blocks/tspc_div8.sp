tspc_div8 divide ratio, supply current and realign restart

.include ../../blocks/lshift.spice
.include ../../blocks/tspc_div4.spice
.include ../../blocks/tspc_div8.spice

.param fclk=2.5e9 phase=0
.option method=trap

* supplies, the loads on their own rails
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vload_a load_a 0 {vdd}
vload_d load_d 0 {vddd}
rhalf1 load_a half 10k
rhalf2 half 0 10k

* clock from cml2cmos, reference and realign
vclk clk_source 0 pulse(0 {vdd} {phase} 40p 40p {0.5/fclk-40p} {1/fclk})
rclk clk_source clk 50
vref ref_source 0 pulse(0 {vdd} 1n 40p 40p 1.56n 3.2n)
rref ref_source ref 50
vrealign realign_source 0 pwl(0 0 25n 0 25.04n {vddd} 50.6n {vddd} 50.64n 0)
rrealign realign_source realign 1k

xdut clk ref realign fb vddd vdda 0 tspc_div8

* pfd flops and fb divider as the load
xpfd_fb pfd_q pfd_qn fb load_a load_a load_a 0 sg13g2_dfrbp_1
xpfd_ref ref_q ref_qn ref load_a load_a load_a 0 sg13g2_dfrbp_1
xfb4 fb fb4 load_d 0 tspc_div4

* wire
xwire_clk clk 0 cparasitic c=10f
xwire_ref ref 0 cparasitic c=10f
xwire_fb fb 0 cparasitic c=15f
xwire_realign realign 0 cparasitic c=5f
xwire_fb4 fb4 0 cparasitic c=10f

.control
set noaskquit
compose phases values 0 0 0 100p 200p 300p
let run = 0
foreach frequency 2.0e9 3.0e9 2.5e9 2.5e9 2.5e9 2.5e9
  let shift = phases[run]
  alterparam fclk = $frequency
  alterparam phase = $&shift
  reset
  tran 2p 75n
  echo "run fclk $frequency phase $&shift"

  * every out cycle from 8 ns until realign falls, entering the hold included
  let k = 1
  let previous = 0
  while k < 30
    unlet edge ratio
    meas tran edge when v(fb)=v(half) rise=$&k td=8n
    if edge > 50.6e-9
      break
    end
    if k > 1
      let ratio = (edge - previous) * $frequency
      echo "ratio $&ratio"
    end
    let previous = edge
    let k = k + 1
  end

  * supply current over four out cycles
  unlet ia id power_uw
  meas tran ia avg i(vdda) from=10n to=20n
  meas tran id avg i(vddd) from=10n to=20n
  let power_uw = -(ia * v(vdda)[0] + id * v(vddd)[0]) * 1e6
  echo "power_uw $&power_uw"

  * held state, fb must stay high with no clock reaching the stages
  unlet held_low gated_high
  meas tran held_low min v(fb) from=30n to=50.6n
  meas tran gated_high max v(xdut.gclk) from=30n to=50.6n
  echo "held_low $&held_low gated_high $&gated_high"

  * restart, from the first ref rise after realign falls
  * fb rises on the fifth gated edge, so the clk edge count is the one behind the first gated edge plus 4
  unlet ref_edge restart latency_ps
  meas tran ref_edge when v(ref)=v(half) rise=1 td=50.7n
  meas tran restart when v(fb)=v(half) rise=1 td=50.7n
  let latency_ps = (restart - ref_edge) * 1e12
  unlet gated_first gated_fifth ripple_ps
  meas tran gated_first when v(xdut.gclk)=v(half) rise=1 td=$&ref_edge
  meas tran gated_fifth when v(xdut.gclk)=v(half) rise=5 td=$&ref_edge
  let ripple_ps = (restart - gated_fifth) * 1e12
  let clock_edges = 4
  let k = 1
  while k < 8
    unlet clock_edge
    meas tran clock_edge when v(clk)=v(half) rise=$&k td=$&ref_edge
    if clock_edge < gated_first
      let clock_edges = clock_edges + 1
    end
    let k = k + 1
  end
  echo "latency_ps $&latency_ps clock_edges $&clock_edges ripple_ps $&ripple_ps"

  * out cycles after restart
  let k = 1
  while k < 4
    unlet early late ratio
    meas tran early when v(fb)=v(half) rise=$&k td=$&ref_edge
    let next = k + 1
    meas tran late when v(fb)=v(half) rise=$&next td=$&ref_edge
    let ratio = (late - early) * $frequency
    echo "ratio_after $&ratio"
    let k = k + 1
  end
  let run = run + 1
end
.endc

.end
