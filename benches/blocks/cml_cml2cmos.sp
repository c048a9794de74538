cml2cmos driven by the second div2_cml into tspc_div8
.include ../../blocks/lshift.spice
.include ../../blocks/bias.spice
.include ../../blocks/div2_cml.spice
.include ../../blocks/cml2cmos.spice
.include ../../blocks/tspc_div8.spice
.param fout=2.5g vdiff=0.6 tedge=25p
.param per={1/(2*fout)}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vam_c2c vdda vdda_c2c 0

* first divider output, 200 ohm a side like its loads
vin_p src_p 0 pulse({vdd-0.3-vdiff/4} {vdd-0.3+vdiff/4} 0 {tedge} {tedge} {per/2-tedge} {per})
vin_n src_n 0 pulse({vdd-0.3+vdiff/4} {vdd-0.3-vdiff/4} 0 {tedge} {tedge} {per/2-tedge} {per})
rs_p src_p in_p 200
rs_n src_n in_n 200
xwin_p in_p 0 cparasitic c=15f
xwin_n in_n 0 cparasitic c=15f

xbias vddd ib_vco ib_buf ib_out ib_div1 ib_div2 ib_c2c ib_cp ib_win vmid vddd vdda 0 bias
vt_vco ib_vco 0 0.8
vt_buf ib_buf 0 0.8
vt_out ib_out 0 0.8
vt_div1 ib_div1 0 0.8
vt_cp ib_cp 0 0.8
vt_win ib_win 0 0.8

xdiv2 in_p in_n i2_p i2_n q2_p q2_n ib_div2 vdda 0 div2_cml
xdut i2_p i2_n cmos ib_c2c vdda_c2c 0 cml2cmos
vref ref 0 pulse(0 {vdd} 1n 50p 50p 1.55n 3.2n)
xdiv8 cmos ref 0 fb vddd vdda 0 tspc_div8

xwi2_p i2_p 0 cparasitic c=15f
xwi2_n i2_n 0 cparasitic c=15f
xwq2_p q2_p 0 cparasitic c=10f
xwq2_n q2_n 0 cparasitic c=10f
xwcmos cmos 0 cparasitic c=10f

.control
set wr_singlescale
set wr_vecnames
option method=trap
let tstop = 8n
let tcount = 3n
tran 0.5p $&tstop
let vi2 = v(i2_p)-v(i2_n)
wrdata cml_cml2cmos.dat vi2 v(cmos)
meas tran idd_c2c avg i(vam_c2c) from=$&tcount to=$&tstop
meas tran i2_hi max vi2 from=$&tcount to=$&tstop
meas tran i2_lo min vi2 from=$&tcount to=$&tstop
meas tran cmos_hi max v(cmos) from=$&tcount to=$&tstop
meas tran cmos_lo min v(cmos) from=$&tcount to=$&tstop
meas tran vpin_c2c avg v(ib_c2c) from=$&tcount to=$&tstop
meas tran vpin_div2 avg v(ib_div2) from=$&tcount to=$&tstop

* duty cycle over whole cycles after start-up
let vhalf = v(vdda)[0]/2
meas tran t_first when v(cmos)=$&vhalf rise=1 td=$&tcount
meas tran t_last when v(cmos)=$&vhalf rise=last
set first = "$&t_first"
set last = "$&t_last"
set half = "$&vhalf"
linearize v(cmos)
let keep = (time gt $first) and (time le $last)
let duty_pct = 100*mean((v(cmos) gt $half) and keep)/mean(keep)
print duty_pct
.endc
.end
