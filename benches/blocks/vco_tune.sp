oscillator tuning sweep over every band and vctl, loaded as in the loop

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

* supplies
vvdda vdda 0 {vdd}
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
xcoil tank_p tank_n vdda coil
xvco tank_p tank_n vctl b0 b1 b2 b3 ib_vco vdda 0 vco_core
xbuf tank_p tank_n buf_p buf_n ib_buf vdda 0 ce_buf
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

* small start-up kick
.ic v(tank_p)={vdd+0.05} v(tank_n)={vdd-0.05}

.control
set num_threads=1
option method=trap
set tunefile = tuning_tt.csv
set pointfile = vco_points_tt.csv
set vddv = 1.5
set vdddv = 1.2
set bands = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
set controls = ( 0 0.3 0.75 1.2 $vddv )
echo "band,vctl,f_hz" > $tunefile
echo "band,vctl,f_hz,tank_pk_v,clk_pp_v,vce_core_v,vce_var_v,vce_buf_v,vbc_var_v,vbc_core_v,i_vdda_ma,vvar_v" > $pointfile
foreach band $bands
  setplot const
  let code = $band
  let level0 = $vdddv * (code - 2*floor(code/2))
  let level1 = $vdddv * (floor(code/2) - 2*floor(code/4))
  let level2 = $vdddv * (floor(code/4) - 2*floor(code/8))
  let level3 = $vdddv * floor(code/8)
  alter vb0 dc = $&level0
  alter vb1 dc = $&level1
  alter vb2 dc = $&level2
  alter vb3 dc = $&level3
  foreach vc $controls
    alter vctl_src dc = $vc
    tran 1p 3n 0 2p

*   every point runs in a fresh plot, so a failed measure leaves no old value behind
*   and f stays 0. The crossings are taken on the node voltages themselves, because a
*   crossing search on a derived vector now and then corrupted ngspice's heap.
    let f = 0
    meas tran t1 when v(tank_p)=v(tank_n) rise=1 td=1.5n
    meas tran t2 when v(tank_p)=v(tank_n) rise=11 td=1.5n
    let f = 10/(t2 - t1)
    let vd = v(tank_p) - v(tank_n)

    let vclk = v(clk_p) - v(clk_n)
    let core_vce = max(v(tank_p) - v(xvco.tail), v(tank_n) - v(xvco.tail))
    let varactor_vce = max(v(vctl) - v(xvco.var_p), v(vctl) - v(xvco.var_n))
    let buffer_vce = max(v(buf_p) - v(xbuf.tail), v(buf_n) - v(xbuf.tail))
    let varactor_forward = max(v(xvco.var_p) - v(vctl), v(xvco.var_n) - v(vctl))
    let core_forward = max(v(xvco.base_p) - v(tank_p), v(xvco.base_n) - v(tank_n))
    meas tran tank_pk max vd from=1.5n to=3n
    meas tran clk_hi max vclk from=1.5n to=3n
    meas tran clk_lo min vclk from=1.5n to=3n
    meas tran vce_core max core_vce from=1.5n to=3n
    meas tran vce_var max varactor_vce from=1.5n to=3n
    meas tran vce_buf max buffer_vce from=1.5n to=3n
    meas tran vbc_var max varactor_forward from=1.5n to=3n
    meas tran vbc_core max core_forward from=1.5n to=3n
    meas tran i_vdda avg i(vvdda) from=1.5n to=3n
    meas tran vvar_avg avg v(xvco.vvar) from=1.5n to=3n
    let clk_pp = clk_hi - clk_lo
    let i_ma = -1000*i_vdda
    echo "$band,$vc,$&f" >> $tunefile
    echo "$band,$vc,$&f,$&tank_pk,$&clk_pp,$&vce_core,$&vce_var,$&vce_buf,$&vbc_var,$&vbc_core,$&i_ma,$&vvar_avg" >> $pointfile
    destroy all
  end
end
.endc
.end
