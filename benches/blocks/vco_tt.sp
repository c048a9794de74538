oscillator start-up from a small kick and supply power by block, one band and vctl

.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.5 vddd=1.2
.include ../../models/coil.spice
.include ../../blocks/lshift.spice
.include ../../blocks/bias.spice
.include ../../blocks/vco_core.spice
.include ../../blocks/ce_buf.spice
.include ../../blocks/div2_cml.spice
.include ../../blocks/cml_outbuf.spice

* supplies, with the oscillator and its buffer on their own sources
vvdda vdda 0 {vdd}
vvdda_vco vdda_vco 0 {vdd}
vvdda_buf vdda_buf 0 {vdd}
vvddd vddd 0 {vddd}

* controls through 1 kohm
vctl_src vctl_in 0 0.75
rctl vctl_in vctl 1k
xwctl vctl 0 cparasitic c=20f
vb0 b0_in 0 0
vb1 b1_in 0 0
vb2 b2_in 0 0
vb3 b3_in 0 0
rb0 b0_in b0 1k
rb1 b1_in b1 1k
rb2 b2_in b2 1k
rb3 b3_in b3 1k
ven en_in 0 {vddd}
ren en_in en 1k

* bias, spare outputs into diode loads
xbias en ib_vco ib_buf ib_out ib_div1 ib_div2 ib_c2c ib_cp ib_win vmid vddd vdda 0 bias
xsink1 ib_c2c ib_c2c 0 0 sg13_lv_nmos w=2u l=1u
xsink2 ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u
xsink3 ib_win ib_win 0 0 sg13_lv_nmos w=2u l=1u

* oscillator and its loads
xcoil tank_p tank_n vdda_vco coil
xvco tank_p tank_n vctl b0 b1 b2 b3 ib_vco vdda_vco 0 vco_core
xbuf tank_p tank_n buf_p buf_n ib_buf vdda_buf 0 ce_buf
xout buf_p buf_n clk_p clk_n ib_out vdda 0 cml_outbuf
xdiv1 buf_p buf_n d1_p d1_n d1q_p d1q_n ib_div1 vdda 0 div2_cml
xdiv2 d1_p d1_n d2_p d2_n d2q_p d2q_n ib_div2 vdda 0 div2_cml

* wire loads and the serializer clock load
xwtp tank_p 0 cparasitic c=10f
xwtn tank_n 0 cparasitic c=10f
xwbp buf_p 0 cparasitic c=15f
xwbn buf_n 0 cparasitic c=15f
xwcp clk_p 0 cparasitic c=20f
xwcn clk_n 0 cparasitic c=20f
xloadp clk_p 0 cparasitic c=50f
xloadn clk_n 0 cparasitic c=50f
xwd1p d1_p 0 cparasitic c=10f
xwd1n d1_n 0 cparasitic c=10f
xwd2p d2_p 0 cparasitic c=10f
xwd2n d2_n 0 cparasitic c=10f

* 2 mv kick, small enough that the swing grows from below its settled value
.ic v(tank_p)={vdd+0.001} v(tank_n)={vdd-0.001}

.control
set num_threads=1
option method=trap
set vddv = 1.5
set vdddv = 1.2
set band = 15
set vc = 0.75
let code = $band
let level0 = $vdddv * (code - 2*floor(code/2))
let level1 = $vdddv * (floor(code/2) - 2*floor(code/4))
let level2 = $vdddv * (floor(code/4) - 2*floor(code/8))
let level3 = $vdddv * floor(code/8)
alter vb0 dc = $&level0
alter vb1 dc = $&level1
alter vb2 dc = $&level2
alter vb3 dc = $&level3
alter vctl_src dc = $vc
tran 1p 5n 0 2p

* settled swing, then the first cycle that reaches 90 % of it
* one run in a fresh plot, so a failed measure is missing rather than stale
let vd = v(tank_p) - v(tank_n)
meas tran tank_pk max vd from=4n to=5n
let level = 0.9*tank_pk
meas tran t_start when vd=level rise=1
meas tran i_vco avg i(vvdda_vco) from=4n to=5n
meas tran i_buf avg i(vvdda_buf) from=4n to=5n
let p_vco_mw = -1000*$vddv*i_vco
let p_buf_mw = -1000*$vddv*i_buf
print tank_pk t_start p_vco_mw p_buf_mw
.endc
.end
