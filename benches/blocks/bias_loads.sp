* bias testbench, loads and measurements shared by the corner decks
.include ../../blocks/lshift.spice
.include ../../blocks/bias.spice

* supplies and enable
vsupa vdda 0 dc {vdda_v} pwl(0 0 1u {vdda_v})
vsupd vddd 0 dc {vddd_v} pwl(0 0 1u {vddd_v})
ren enin en 1k
ven enin 0 dc {vddd_v} pwl(0 0 1u {vddd_v})
xbias en ib_vco ib_buf ib_out ib_div1 ib_div2 ib_c2c ib_cp ib_win vmid vddd vdda 0 bias

* block inputs, npn diodes for the bipolar blocks and nmos diodes for pump and window
vsvco ib_vco lvco 0
vsbuf ib_buf lbuf 0
vsout ib_out lout 0
vsdiv1 ib_div1 ldiv1 0
vsdiv2 ib_div2 ldiv2 0
vsc2c ib_c2c lc2c 0
vscp ib_cp lcp 0
vswin ib_win lwin 0
xqvco lvco lvco 0 0 npn13G2 Nx=1
xqbuf lbuf lbuf 0 0 npn13G2 Nx=1
xqout lout lout 0 0 npn13G2 Nx=1
xqdiv1 ldiv1 ldiv1 0 0 npn13G2 Nx=1
xqdiv2 ldiv2 ldiv2 0 0 npn13G2 Nx=1
xqc2c lc2c lc2c 0 0 npn13G2 Nx=1
xmcp lcp lcp 0 0 sg13_lv_nmos w=4u l=0.5u
xmwin lwin lwin 0 0 sg13_lv_nmos w=4u l=0.5u

* wire loads
xwvco ib_vco 0 cparasitic c=20f
xwbuf ib_buf 0 cparasitic c=20f
xwout ib_out 0 cparasitic c=20f
xwdiv1 ib_div1 0 cparasitic c=20f
xwdiv2 ib_div2 0 cparasitic c=20f
xwc2c ib_c2c 0 cparasitic c=20f
xwcp ib_cp 0 cparasitic c=20f
xwwin ib_win 0 cparasitic c=20f
xwmid vmid 0 cparasitic c=20f

* vmid load steps of 30 ua each way after start-up
iload vmid 0 dc 0 pwl(0 0 4u 0 4.05u 30u 6u 30u 6.05u -30u 8u -30u 8.05u 0)

* reference resistor copy, read at this corner for the tracking figure
xrcopy rtop 0 0 rppd w=1u l=145u
vrcopy rtop 0 1

.control
op
let ivco = i(vsvco)*1e6
let ibuf = i(vsbuf)*1e6
let iout = i(vsout)*1e6
let idiv1 = i(vsdiv1)*1e6
let idiv2 = i(vsdiv2)*1e6
let ic2c = i(vsc2c)*1e6
let icp = i(vscp)*1e6
let iwin = i(vswin)*1e6
let idelivered = ivco+ibuf+iout+idiv1+idiv2+ic2c+icp+iwin
let ivdda = -i(vsupa)*1e6
let ivddd = -i(vsupd)*1e6
let ioverhead = ivdda-idelivered
let pvdda = ivdda*v(vdda)*1e-3
let poverhead = ioverhead*v(vdda)*1e-3
let rref = 1/(-i(vrcopy))
let icpr = icp*1e-6*rref/5
let icpr_vdda = icpr/v(vdda)
let vhalf = v(xbias.vhalf)
let vres = v(xbias.vres)
let vmid = v(vmid)
echo "output currents (ua)"
print ivco ibuf iout idiv1 idiv2 ic2c icp iwin
echo "pins and references (v)"
print v(ib_vco) v(ib_div2) v(ib_cp) vmid vhalf vres
echo "supply currents (ua) and vdda power (mw)"
print ivdda ivddd ioverhead pvdda poverhead
echo "tracking, ib_cp/5 times the rppd copy (v) and over vdda"
print rref icpr icpr_vdda

* output compliance, ib_win pin swept through its series source
let vtop = v(vdda)-0.35
set vtop = "$&vtop"
dc vswin -0.1 1.0 0.005
meas dc iwin_low find i(vswin) when v(ib_win)=0.5
meas dc iwin_high find i(vswin) when v(ib_win)=$vtop
let compliance_low = iwin_low*1e6
let compliance_high = iwin_high*1e6
let compliance_drop = (1-iwin_high/iwin_low)*100
echo "ib_win at 0.5 v and at vdda - 0.35 v (ua), drop (%)"
print compliance_low compliance_high compliance_drop

* disabled
alter ven dc=0
op
let ivdda_off = -i(vsupa)*1e6
let ivddd_off = -i(vsupd)*1e6
let icp_off = i(vscp)*1e6
let ivco_off = i(vsvco)*1e6
echo "disabled (ua)"
print ivdda_off ivddd_off icp_off ivco_off

* start-up from a 1 us supply ramp, then vmid load steps
tran 1n 10u
meas tran ivco_end avg i(vsvco) from=3.8u to=4u
meas tran icp_end avg i(vscp) from=3.8u to=4u
meas tran vmid_end avg v(vmid) from=3.8u to=4u
meas tran ivco_peak max i(vsvco) from=0 to=4u
let ivco99 = 0.99*ivco_end
meas tran t_start when i(vsvco)=ivco99 rise=1
let vmid_lo = vmid_end-0.005
meas tran vmid_sink avg v(vmid) from=5.8u to=6u
meas tran vmid_source avg v(vmid) from=7.8u to=8u
meas tran vmid_dip min v(vmid) from=4u to=6u
meas tran vmid_bump max v(vmid) from=6u to=8u
let dsink = (vmid_sink-vmid_end)*1e3
let dsource = (vmid_source-vmid_end)*1e3
let ddip = (vmid_dip-vmid_end)*1e3
let dbump = (vmid_bump-vmid_end)*1e3
echo "start-up: settled currents (ua), overshoot ratio, time to 99 % (s)"
let ivco_settled = ivco_end*1e6
let icp_settled = icp_end*1e6
let overshoot = ivco_peak/ivco_end
print ivco_settled icp_settled overshoot t_start
echo "vmid under 30 ua drawn and pushed (mv), static then worst transient"
print vmid_end dsink dsource ddip dbump
.endc
