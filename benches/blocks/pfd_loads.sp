* pfd testbench, loads and measurements shared by the corner decks
.include sg13g2_stdcell.spice
.include ../../blocks/lshift.spice
.include ../../blocks/bias.spice
.include ../../blocks/pfd.spice
.include ../../blocks/pump.spice
.include ../../blocks/tspc_div4.spice
.include ../../blocks/window.spice

.param tref=3.2n edge=50p
.option method=trap

* supplies, pfd on its own rail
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

* reference and feedback through 50 ohm with equal edges
vref refs 0 pulse(0 {vdda_v} 1n {edge} {edge} {0.5*tref-edge} {tref})
vfb fbs 0 pulse(0 {vdda_v} 1n {edge} {edge} {0.5*tref-edge} {tref})
rref refs ref 50
rfb fbs fb 50
xwref ref 0 cparasitic c=10f
xwfb fb 0 cparasitic c=10f

xpfd ref fb up upb dn dnb vddp 0 pfd
* both tspc stages start cleared, because the dynamic nodes leave the operating point open
.nodeset v(xpfd.nu)={vdda_v} v(xpfd.nd)={vdda_v} v(xpfd.ubar)={vdda_v} v(xpfd.dbar)={vdda_v} v(xpfd.rst)=0

* window cell with its ref4 divider, and wiring
xdiv4 ref ref4 vddd 0 tspc_div4
xwin up dn ref4 wide ib_win vddd vdda 0 window
xwu up 0 cparasitic c=15f
xwd dn 0 cparasitic c=15f
xwub upb 0 cparasitic c=10f
xwdb dnb 0 cparasitic c=10f

* pump at mid window
vdis dis 0 0
xpump up upb dn dnb dis vctl ib_cp vddd vdda 0 pump
xwv vctl 0 cparasitic c=20f
vhold vctl 0 0.75

.csparam mid={vdda_v/2} supply={vdda_v} tfrom={4*tref} tto={7*tref}
.tran 1p {8*tref}

.control
run
meas tran t_up_rise when v(up)=mid rise=5
meas tran t_up_fall when v(up)=mid fall=5
meas tran t_dn_rise when v(dn)=mid rise=5
meas tran t_dn_fall when v(dn)=mid fall=5
meas tran t_upb_fall when v(upb)=mid fall=5
meas tran t_upb_rise when v(upb)=mid rise=5
meas tran t_dnb_fall when v(dnb)=mid fall=5
meas tran t_dnb_rise when v(dnb)=mid rise=5
meas tran t_ref when v(ref)=mid rise=5
meas tran i_pfd avg i(vsupp) from=$&tfrom to=$&tto
if (t_up_fall > t_up_rise) & (t_dn_fall > t_dn_rise) & (t_up_rise > t_ref)
  let reset_up_ps = (t_up_fall - t_up_rise)*1e12
  let reset_dn_ps = (t_dn_fall - t_dn_rise)*1e12
  let delay_up_ps = (t_up_rise - t_ref)*1e12
  let skew_rise_ps = (t_dn_rise - t_up_rise)*1e12
  let skew_fall_ps = (t_dn_fall - t_up_fall)*1e12
  let upb_lag_rise_ps = (t_upb_fall - t_up_rise)*1e12
  let upb_lag_fall_ps = (t_upb_rise - t_up_fall)*1e12
  let dnb_lag_rise_ps = (t_dnb_fall - t_dn_rise)*1e12
  let dnb_lag_fall_ps = (t_dnb_rise - t_dn_fall)*1e12
  let power_uw = -i_pfd*supply*1e6
  print reset_up_ps reset_dn_ps delay_up_ps skew_rise_ps skew_fall_ps
  print upb_lag_rise_ps upb_lag_fall_ps dnb_lag_rise_ps dnb_lag_fall_ps power_uw
else
  echo "pfd measurement failed"
end
.endc
