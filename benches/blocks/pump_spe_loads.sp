* pfd and pump testbench, zero-charge phase offset with vctl held, shared by the corner decks
.include sg13g2_stdcell.spice
.include ../../blocks/lshift.spice
.include ../../blocks/bias.spice
.include ../../blocks/pfd.spice
.include ../../blocks/pump.spice
.include ../../blocks/tspc_div4.spice
.include ../../blocks/window.spice

.param tref=3.2n edge=50p skew=0 dis_v=0
.option method=trap

* supplies, pfd and pump on their own rails
vsupa vdda 0 {vdda_v}
vsupd vddd 0 {vddd_v}
vsupp vddp 0 {vdda_v}
vsupc vddc 0 {vdda_v}

* bias, unused outputs into diodes
ven en 0 {vddd_v}
xbias en ib_vco ib_buf ib_out ib_div1 ib_div2 ib_c2c ib_cp ib_win vmid vddd vdda 0 bias
xmvco ib_vco ib_vco 0 0 sg13_lv_nmos w=4u l=0.5u
xmbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=4u l=0.5u
xmout ib_out ib_out 0 0 sg13_lv_nmos w=4u l=0.5u
xmdiv1 ib_div1 ib_div1 0 0 sg13_lv_nmos w=4u l=0.5u
xmdiv2 ib_div2 ib_div2 0 0 sg13_lv_nmos w=4u l=0.5u
xmc2c ib_c2c ib_c2c 0 0 sg13_lv_nmos w=4u l=0.5u

* reference and feedback through 50 ohm, feedback late by skew
vref refs 0 pulse(0 {vdda_v} 1n {edge} {edge} {0.5*tref-edge} {tref})
vfb fbs 0 pulse(0 {vdda_v} {1n+skew} {edge} {edge} {0.5*tref-edge} {tref})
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

* pump into a held control voltage
vdis diss 0 {dis_v}
rdis diss dis 1k
xpump up upb dn dnb dis vctl ib_cp vddd vddc 0 pump
xwv vctl 0 cparasitic c=20f
vhold vctl 0 0.75

.csparam tstart={4*tref} tstop={8*tref} vdis_high={vddd_v}
.tran 2p {8*tref}
