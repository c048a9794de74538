tspc_div8 divide ratio, supply current and realign restart

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../../blocks/lshift.spice
.include ../../blocks/tspc_div4.spice
.include ../../blocks/tspc_div8.spice

.temp 27
.param supply_a=1.5 supply_d=1.2
.param fclk=2.5e9 phase=0
.option method=trap

* supplies, the loads on their own rails
vdda vdda 0 {supply_a}
vddd vddd 0 {supply_d}
vload_a load_a 0 {supply_a}
vload_d load_d 0 {supply_d}
rhalf1 load_a half 10k
rhalf2 half 0 10k

* clock from cml2cmos, reference and realign
vclk clk_source 0 pulse(0 {supply_a} {phase} 40p 40p {0.5/fclk-40p} {1/fclk})
rclk clk_source clk 50
vref ref_source 0 pulse(0 {supply_a} 1n 40p 40p 1.56n 3.2n)
rref ref_source ref 50
vrealign realign_source 0 pwl(0 0 25n 0 25.04n {supply_d} 50.6n {supply_d} 50.64n 0)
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
foreach frequency 2.0e9 2.5e9 3.0e9 2.5e9 2.5e9 2.5e9 2.5e9 2.5e9 2.5e9 2.5e9
  alterparam fclk = $frequency
  alterparam phase = $&shift
  reset
  tran 0.5p 75n
  echo "run fclk $frequency phase $&shift"

  * eight out cycles before realign, then supply current over four
  unlet first
  meas tran first when v(fb)=v(half) rise=1 td=8n
  let edges = vector(9)
  let k = 0
  while k < 9
    unlet edge
    meas tran edge when v(fb)=v(half) rise=1 td=first[0]+(k-0.5)*8/$frequency
    let edges[k] = edge
    let k = k + 1
  end
  let ratios = (edges[1,8] - edges[0,7]) * $frequency
  print ratios
  unlet ia id
  meas tran ia avg i(vdda) from=edges[0] to=edges[4]
  meas tran id avg i(vddd) from=edges[0] to=edges[4]
  let power_uw = -(ia * 1.5 + id * 1.2) * 1e6
  print power_uw

  * restart, from the first ref rise after realign falls
  unlet ref_edge restart
  meas tran ref_edge when v(ref)=v(half) rise=1 td=50.7n
  meas tran restart when v(fb)=v(half) rise=1 td=50.7n
  let latency_ps = (restart - ref_edge) * 1e12
  let clock_edges = 0
  let k = 1
  while k < 14
    unlet clock_edge
    meas tran clock_edge when v(clk)=v(half) rise=k td=ref_edge[0]
    if clock_edge < restart
      let clock_edges = clock_edges + 1
    end
    let k = k + 1
  end
  print latency_ps clock_edges

  * after restart
  unlet after
  meas tran after when v(fb)=v(half) rise=1 td=restart[0]+0.5/$frequency
  let second_ratio = (after - restart) * $frequency
  print second_ratio
  let shift = shift + 0.05e-9
end
.endc

.end
