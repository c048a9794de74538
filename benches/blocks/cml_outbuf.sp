cml_outbuf into the serializer clock load
.include ../../blocks/lshift.spice
.include ../../blocks/bias.spice
.include ../../blocks/div2_cml.spice
.include ../../blocks/cml_outbuf.spice
.param fin=10g vdiff=0.5 tedge=25p
.param per={1/fin}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vam_out vdda vdda_out 0
vam_div vdda vdda_div 0

* clock source, 50 ohm a side
vin_p src_p 0 pulse({vdd-0.3-vdiff/4} {vdd-0.3+vdiff/4} 0 {tedge} {tedge} {per/2-tedge} {per})
vin_n src_n 0 pulse({vdd-0.3+vdiff/4} {vdd-0.3-vdiff/4} 0 {tedge} {tedge} {per/2-tedge} {per})
rs_p src_p in_p 50
rs_n src_n in_n 50
xwin_p in_p 0 cparasitic c=10f
xwin_n in_n 0 cparasitic c=10f

xbias vddd ib_vco ib_buf ib_out ib_div1 ib_div2 ib_c2c ib_cp ib_win vmid vddd vdda 0 bias
vt_vco ib_vco 0 0.8
vt_buf ib_buf 0 0.8
vt_div2 ib_div2 0 0.8
vt_c2c ib_c2c 0 0.8
vt_cp ib_cp 0 0.8
vt_win ib_win 0 0.8

xdut in_p in_n out_p out_n ib_out vdda_out 0 cml_outbuf
xdiv in_p in_n i_p i_n q_p q_n ib_div1 vdda_div 0 div2_cml

* serializer clock load and wire
xload_p out_p 0 cparasitic c=50f
xload_n out_n 0 cparasitic c=50f
xwout_p out_p 0 cparasitic c=15f
xwout_n out_n 0 cparasitic c=15f
xwi_p i_p 0 cparasitic c=10f
xwi_n i_n 0 cparasitic c=10f
xwq_p q_p 0 cparasitic c=10f
xwq_n q_n 0 cparasitic c=10f

.control
set wr_singlescale
set wr_vecnames
option method=trap
tran 0.4p 6n
let vout = v(out_p)-v(out_n)
let vclk = v(in_p)-v(in_n)
meas tran out_hi max vout from=3n to=6n
meas tran out_lo min vout from=3n to=6n
meas tran idd_outbuf avg i(vam_out) from=3n to=6n
meas tran vpin avg v(ib_out) from=3n to=6n
meas tran vtail avg v(xdut.tail) from=3n to=6n
meas tran vbref avg v(xdut.bref) from=3n to=6n
meas tran vout_min min v(out_n) from=3n to=6n
wrdata cml_outbuf.dat vclk vout
.endc
.end
