* pump disabled, pfd toggling as at lock, average current onto the held vctl
.control
echo "vctl_v leakage_na dump_min_v dump_max_v"
foreach vc 0.3 0.75 1.2
  alterparam dis_v = $&vdis_high
  alterparam skew = 0
  reset
  alter vhold dc = $vc
  tran 2p 25.6n
  meas tran ql integ i(vhold) from=$&tstart to=$&tstop
  meas tran dlo min v(xpump.dump) from=$&tstart to=$&tstop
  meas tran dhi max v(xpump.dump) from=$&tstart to=$&tstop
  let leak = ql/($&tstop - $&tstart)*1e9
  echo "$vc $&leak $&dlo $&dhi"
end
.endc
