cml clock chain from the tank through ce_buf to tspc_div8, tt
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../blocks/lshift.spice
.include ../../blocks/bias.spice
.include ../../blocks/ce_buf.spice
.include ../../blocks/div2_cml.spice
.include ../../blocks/cml_outbuf.spice
.include ../../blocks/cml2cmos.spice
.include ../../blocks/tspc_div8.spice
.temp 27
.param vdd=1.5 vdl=1.2 fin=10g vtank=0.2

vdda vdda 0 {vdd}
vddd vddd 0 {vdl}
vam_div1 vdda vdda_div1 0
vam_div2 vdda vdda_div2 0
vam_out vdda vdda_out 0
vam_c2c vdda vdda_c2c 0

* tank, 50 ohm a side, centred on vdda like the coil tap
* 0.2 V a side is near the weakest tank the oscillator bench shows (slow corner)
vtank_p src_p 0 sin({vdd} {vtank} {fin})
vtank_n src_n 0 sin({vdd} {-vtank} {fin})
rs_p src_p tank_p 50
rs_n src_n tank_n 50
xwtank_p tank_p 0 cparasitic c=10f
xwtank_n tank_n 0 cparasitic c=10f
xbuf tank_p tank_n in_p in_n ib_buf vdda 0 ce_buf
xwin_p in_p 0 cparasitic c=15f
xwin_n in_n 0 cparasitic c=15f

xbias vddd ib_vco ib_buf ib_out ib_div1 ib_div2 ib_c2c ib_cp ib_win vmid vddd vdda 0 bias
vt_vco ib_vco 0 0.8
vt_cp ib_cp 0 0.8
vt_win ib_win 0 0.8

* chain
xout in_p in_n clk_p clk_n ib_out vdda_out 0 cml_outbuf
xdiv1 in_p in_n i1_p i1_n q1_p q1_n ib_div1 vdda_div1 0 div2_cml
xdiv2 i1_p i1_n i2_p i2_n q2_p q2_n ib_div2 vdda_div2 0 div2_cml
xc2c i2_p i2_n cmos ib_c2c vdda_c2c 0 cml2cmos
vref ref 0 pulse(0 {vdd} 1n 50p 50p 1.55n 3.2n)
xdiv8 cmos ref 0 fb vddd vdda 0 tspc_div8

* loads and wire
xload_p clk_p 0 cparasitic c=50f
xload_n clk_n 0 cparasitic c=50f
xwclk_p clk_p 0 cparasitic c=15f
xwclk_n clk_n 0 cparasitic c=15f
xwi1_p i1_p 0 cparasitic c=15f
xwi1_n i1_n 0 cparasitic c=15f
xwq1_p q1_p 0 cparasitic c=10f
xwq1_n q1_n 0 cparasitic c=10f
xwi2_p i2_p 0 cparasitic c=15f
xwi2_n i2_n 0 cparasitic c=15f
xwq2_p q2_p 0 cparasitic c=10f
xwq2_n q2_n 0 cparasitic c=10f
xwcmos cmos 0 cparasitic c=10f

* the operating point at slow does not converge without a start near the ce_buf bias
.nodeset v(xbuf.tail)=0.17 v(xbuf.bref)=1.0 v(ib_buf)=0.8

.control
set wr_singlescale
set wr_vecnames
option method=trap
let tstop = 14n
let tcount = 6n
tran 0.4p $&tstop
let vclk = v(in_p)-v(in_n)
let vout = v(clk_p)-v(clk_n)
wrdata cml_chain.dat vclk vout v(cmos)
meas tran idd_div1 avg i(vam_div1) from=$&tcount to=$&tstop
meas tran idd_div2 avg i(vam_div2) from=$&tcount to=$&tstop
meas tran idd_outbuf avg i(vam_out) from=$&tcount to=$&tstop
meas tran idd_c2c avg i(vam_c2c) from=$&tcount to=$&tstop
meas tran out_hi max vout from=$&tcount to=$&tstop
meas tran out_lo min vout from=$&tcount to=$&tstop
meas tran clk_hi max vclk from=$&tcount to=$&tstop
meas tran clk_lo min vclk from=$&tcount to=$&tstop

* output cycles between the first and last output rise after start-up, against the input
* periods that span them. Input edges are not counted one by one, because the chain delay can
* sit within a picosecond of an input period and drift across it while the bias settles.
let vhalf = v(vdda)[0]/2
meas tran t_first when v(cmos)=$&vhalf rise=1 td=$&tcount
meas tran t_last when v(cmos)=$&vhalf rise=last
meas tran t_clk1 when vclk=0 rise=1 td=$&tcount
meas tran t_clk41 when vclk=0 rise=41 td=$&tcount
let n_in = floor((t_last-t_first)/((t_clk41-t_clk1)/40) + 0.5)
set inputs = "$&n_in"
set first = "$&t_first"
set last = "$&t_last"
set half = "$&vhalf"
linearize v(cmos)
let end = length(time)-1
let keep = (time gt $first+1p) and (time le $last+1p)
let cmoshigh = v(cmos) gt $half
let cmosrise = ((cmoshigh[1,end] - cmoshigh[0,end-1]) gt 0.5) and keep[1,end]
let n_cmos = mean(cmosrise)*end
let n_in = $inputs
let ratio = n_in/n_cmos
let duty_pct = 100*mean(cmoshigh and keep)/mean(keep)
print n_in n_cmos ratio duty_pct
.endc
.end
