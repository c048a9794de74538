* pfd and pump testbench, zero-charge phase offset with vctl held, shared by the corner decks
.include sg13g2_stdcell.spice
.include ../../blocks/lshift.spice
.include ../../blocks/bias.spice
.include ../../blocks/pfd.spice
.include ../../blocks/pump.spice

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
xmwin ib_win ib_win 0 0 sg13_lv_nmos w=4u l=0.5u

* reference and feedback through 50 ohm, feedback late by skew
vref refs 0 pulse(0 {vdda_v} 1n {edge} {edge} {0.5*tref-edge} {tref})
vfb fbs 0 pulse(0 {vdda_v} {1n+skew} {edge} {edge} {0.5*tref-edge} {tref})
rref refs ref 50
rfb fbs fb 50
cwref ref 0 10f
cwfb fb 0 10f

xpfd ref fb up upb dn dnb vddp 0 pfd

* window cell inputs and wiring
cwu up 0 15f
cwd dn 0 15f
cwub upb 0 10f
cwdb dnb 0 10f

* pump into a held control voltage
vdis diss 0 {dis_v}
rdis diss dis 1k
xpump up upb dn dnb dis vctl ib_cp vddd vddc 0 pump
cwv vctl 0 20f
vhold vctl 0 0.75

.csparam tstart={4*tref} tstop={8*tref} vdis_high={vddd_v}
.tran 2p {8*tref}
