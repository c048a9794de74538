tspc_div4 ratio, input charge, supply current and a 2 us clock stop

.include ../../blocks/tspc_div4.spice

.param stop_at=66.5n stuck_high=0
.option method=trap

vddd vddd 0 {vddd}
vload_d load_d 0 {vddd}
rhalf1 load_d half 10k
rhalf2 half 0 10k

* 312.5 mhz at vdda levels, stopped for 2 us low or high as a lost reference
vosc osc 0 pulse(0 {vdd} 0.5n 40p 40p 1.56n 3.2n)
vgate gate 0 pwl(0 1 {stop_at} 1 {stop_at+40p} 0 {stop_at+2u} 0 {stop_at+2u+40p} 1)
bsource source 0 v = v(osc)*v(gate) + {stuck_high*vdd}*(1-v(gate))
rsource source sense 50
vsense sense clk 0

xdut clk out vddd 0 tspc_div4

* logic flop and wire as the load
xlogic logic_q logic_qn out load_d load_d load_d 0 sg13g2_dfrbp_1
xwire_clk clk 0 cparasitic c=10f
xwire_out out 0 cparasitic c=10f

.control
set noaskquit
foreach mode 0 1
  if $mode = 0
    alterparam stop_at = 66.5n
    alterparam stuck_high = 0
  else
    alterparam stop_at = 65.3n
    alterparam stuck_high = 1
  end
  reset
  tran 2p 2130n 0 20p
  echo "run stopped_high $mode"

  * ratio before the stop and after it
  let k = 1
  while k < 4
    unlet early late ratio
    meas tran early when v(out)=v(half) rise=$&k td=2n
    let next = k + 1
    meas tran late when v(out)=v(half) rise=$&next td=2n
    let ratio = (late - early) * 312.5e6
    echo "ratio $&ratio"
    let k = k + 1
  end
  let k = 1
  while k < 4
    unlet early late ratio
    meas tran early when v(out)=v(half) rise=$&k td=2070n
    let next = k + 1
    meas tran late when v(out)=v(half) rise=$&next td=2070n
    let ratio = (late - early) * 312.5e6
    echo "ratio_after $&ratio"
    let k = k + 1
  end

  * out must not move while the clock is stopped
  unlet low high excursion
  meas tran low min v(out) from=70n to=2065n
  meas tran high max v(out) from=70n to=2065n
  let excursion = high - low
  echo "stopped_excursion $&excursion"

  * supply current over one out cycle, charge of one input rise less the wire
  unlet current charge power_uw input_ff
  meas tran current avg i(vddd) from=2.5n to=15.3n
  let power_uw = -current * v(vddd)[0] * 1e6
  echo "power_uw $&power_uw"
  meas tran charge integ i(vsense) from=3.68n to=4.5n
  let input_ff = charge / vecmax(v(osc)) * 1e15 - 10
  echo "input_ff $&input_ff"
end
.endc

.end
