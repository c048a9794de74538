div2_cml at 10 GHz into a second div2_cml
.include ../../blocks/div2_cml.spice
.param fin=10g vdiff=0.5 tedge=25p
.param per={1/fin}

vdda vdda 0 {vdd}
vam1 vdda vdda1 0
vam2 vdda vdda2 0

* clock source, 50 ohm a side
vin_p src_p 0 pulse({vdd-0.3-vdiff/4} {vdd-0.3+vdiff/4} 0 {tedge} {tedge} {per/2-tedge} {per})
vin_n src_n 0 pulse({vdd-0.3+vdiff/4} {vdd-0.3-vdiff/4} 0 {tedge} {tedge} {per/2-tedge} {per})
rs_p src_p in_p 50
rs_n src_n in_n 50
xwin_p in_p 0 cparasitic c=10f
xwin_n in_n 0 cparasitic c=10f

* bias until blocks/bias.spice is placed, 100 uA and 60 uA nominal
xrb1 vdda ib1 0 rppd w=1u l=26u
xrb2 vdda ib2 0 rppd w=1u l=45u

xdut in_p in_n i_p i_n q_p q_n ib1 vdda1 0 div2_cml
xwi_p i_p 0 cparasitic c=10f
xwi_n i_n 0 cparasitic c=10f
xwq_p q_p 0 cparasitic c=10f
xwq_n q_n 0 cparasitic c=10f

* next stage
xnext i_p i_n j_p j_n r_p r_n ib2 vdda2 0 div2_cml
xwj_p j_p 0 cparasitic c=10f
xwj_n j_n 0 cparasitic c=10f
xwr_p r_p 0 cparasitic c=5f
xwr_n r_n 0 cparasitic c=5f

.control
set wr_singlescale
set wr_vecnames
option method=trap
tran 0.4p 8n
let vi = v(i_p)-v(i_n)
let vj = v(j_p)-v(j_n)
let vclk = v(in_p)-v(in_n)
meas tran i_hi max vi from=4n to=8n
meas tran i_lo min vi from=4n to=8n
meas tran j_hi max vj from=4n to=8n
meas tran j_lo min vj from=4n to=8n
meas tran idd_first avg i(vam1) from=4n to=8n
meas tran idd_second avg i(vam2) from=4n to=8n
meas tran vpin_first avg v(ib1) from=4n to=8n
meas tran vpin_second avg v(ib2) from=4n to=8n
wrdata cml_div2.dat vclk vi vj
.endc
.end
