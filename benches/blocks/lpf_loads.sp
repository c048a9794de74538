* loop filter testbench, preset resistance and settling, shared by the corner decks
.include ../../blocks/lshift.spice
.include ../../blocks/bias.spice
.include ../../blocks/pump.spice
.include ../../blocks/lpf.spice

.param vstart=0 tpre=100n
.option method=trap

* supplies
vsupa vdda 0 {vdda_v}
vsupd vddd 0 {vddd_v}

* bias, unused outputs into diodes
ven en 0 {vddd_v}
xbias en ib_vco ib_buf ib_out ib_div1 ib_div2 ib_c2c ib_cp ib_win vmid vddd vdda 0 bias
xmvco ib_vco ib_vco 0 0 sg13_lv_nmos w=4u l=0.5u
xmbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=4u l=0.5u
xmout ib_out ib_out 0 0 sg13_lv_nmos w=4u l=0.5u
xmdiv1 ib_div1 ib_div1 0 0 sg13_lv_nmos w=4u l=0.5u
xmdiv2 ib_div2 ib_div2 0 0 sg13_lv_nmos w=4u l=0.5u
xmc2c ib_c2c ib_c2c 0 0 sg13_lv_nmos w=4u l=0.5u
xmwin ib_win ib_win 0 0 sg13_lv_nmos w=4u l=0.5u
xwmid vmid 0 cparasitic c=20f

* preset from the logic through 1 kohm, pump disabled as in the band search
vpre pres 0 pwl(0 0 {tpre} 0 {tpre+50p} {vddd_v})
rpre pres preset 1k
vdis diss 0 {vddd_v}
rdis diss dis 1k
vup up 0 0
vupb upb 0 {vdda_v}
vdn dn 0 0
vdnb dnb 0 {vdda_v}
xpump up upb dn dnb dis vctl ib_cp vddd vdda 0 pump

xlpf vctl vmid preset vddd vdda 0 lpf
xwv vctl 0 cparasitic c=20f
.ic v(vctl)={vstart} v(xlpf.vz)={vstart}

.csparam tpre={tpre}
.tran 1n 1.2u

.control
echo "start_v vmid_v settle_10mv_ns vctl_error_1us_mv c1_error_1us_mv"
foreach vs 0 1.5
  alterparam vstart = $vs
  reset
  run
  meas tran vm find v(vmid) at=1.15u
  let err = v(vctl) - vm
  let errc = v(xlpf.vz) - vm
  meas tran e1 find err at={$&tpre + 1u}
  meas tran e2 find errc at={$&tpre + 1u}
  let late = time * (abs(err) gt 0.01)
  let settle = (vecmax(late) - $&tpre)*1e9
  let e1mv = e1*1e3
  let e2mv = e2*1e3
  echo "$vs $&vm $&settle $&e1mv $&e2mv"
end
.endc
