* pump testbench, up and down currents over the control window, shared by the corner decks
.include ../../blocks/lshift.spice
.include ../../blocks/bias.spice
.include ../../blocks/pump.spice

.param up_on=1 dn_on=0

* supplies, pump on its own rail
vsupa vdda 0 {vdda_v}
vsupd vddd 0 {vddd_v}
vsupp vddp 0 {vdda_v}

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

* static switch inputs through 1 kohm
vup ups 0 {up_on*vdda_v}
vupb upbs 0 {(1-up_on)*vdda_v}
vdn dns 0 {dn_on*vdda_v}
vdnb dnbs 0 {(1-dn_on)*vdda_v}
vdis diss 0 0
rup ups up 1k
rupb upbs upb 1k
rdn dns dn 1k
rdnb dnbs dnb 1k
rdis diss dis 1k

vibias ib_cp ibias 0
xpump up upb dn dnb dis vctl ibias vddd vddp 0 pump
vhold vctl 0 0.75

.control
echo "vctl_v up_ua dn_ua mismatch_pct dump_offset_mv_up dump_offset_mv_dn"
let k = 0
foreach vc 0.3 0.45 0.6 0.75 0.9 1.05 1.2
  alterparam up_on = 1
  alterparam dn_on = 0
  reset
  alter vhold dc = $vc
  op
  let iu = i(vhold)*1e6
  let du = (v(xpump.dump) - v(vctl))*1e3
  set up_ua = "$&iu"
  set up_dump = "$&du"
  alterparam up_on = 0
  alterparam dn_on = 1
  reset
  alter vhold dc = $vc
  op
  let idn = -i(vhold)*1e6
  let dd = (v(xpump.dump) - v(vctl))*1e3
  let mis = 200*($up_ua - idn)/($up_ua + idn)
  echo "$vc $up_ua $&idn $&mis $up_dump $&dd"
end
alterparam up_on = 0
alterparam dn_on = 0
alter vhold dc = 0.75
reset
op
let ip = -i(vsupp)*1e6
let ib = v(ibias)
let ibi = i(vibias)*1e6
echo "idle supply current $&ip ua, ibias $&ibi ua at $&ib v"
.endc
