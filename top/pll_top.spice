* liftick top level: the leaf blocks, the coil and estimated wire loads
.subckt pll_top ref b0 b1 b2 b3 en preset dis realign clk_p clk_n ref4 fb4 wide vdda vddd vss

xbias en ib_vco ib_buf ib_out ib_div1 ib_div2 ib_c2c ib_cp ib_win vmid vddd vdda vss bias

* oscillator and its buffers
xvco tank_p tank_n vctl b0 b1 b2 b3 ib_vco vdda vss vco_core
xcoil tank_p tank_n vdda coil
xbuf tank_p tank_n buf_p buf_n ib_buf vdda vss ce_buf
xout buf_p buf_n clk_p clk_n ib_out vdda vss cml_outbuf

* feedback divider
xdiv1 buf_p buf_n d1_p d1_n d1q_p d1q_n ib_div1 vdda vss div2_cml
xdiv2 d1_p d1_n d2_p d2_n d2q_p d2q_n ib_div2 vdda vss div2_cml
xc2c d2_p d2_n clk25 ib_c2c vdda vss cml2cmos
xdiv8 clk25 ref realign fb vddd vdda vss tspc_div8
xref4 ref ref4 vddd vss tspc_div4
xfb4 fb fb4 vddd vss tspc_div4

* phase detector, pump, filter and lock window
xpfd ref fb up upb dn dnb vdda vss pfd
xcp up upb dn dnb dis vctl ib_cp vddd vdda vss pump
xlpf vctl vmid preset vddd vdda vss lpf
xwin up dn ref4 wide ib_win vddd vdda vss window

* wire loads between blocks
* the dividers' own wiring, their q outputs' included, comes with their extraction
xwtp tank_p vss cparasitic c=10f
xwtn tank_n vss cparasitic c=10f
xwbp buf_p vss cparasitic c=15f
xwbn buf_n vss cparasitic c=15f
xwcp clk_p vss cparasitic c=20f
xwcn clk_n vss cparasitic c=20f
xwd1p d1_p vss cparasitic c=10f
xwd1n d1_n vss cparasitic c=10f
xwd2p d2_p vss cparasitic c=10f
xwd2n d2_n vss cparasitic c=10f
xwc25 clk25 vss cparasitic c=10f
xwfb fb vss cparasitic c=20f
xwref ref vss cparasitic c=20f
xwup up vss cparasitic c=10f
xwupb upb vss cparasitic c=10f
xwdn dn vss cparasitic c=10f
xwdnb dnb vss cparasitic c=10f
xwctl vctl vss cparasitic c=20f
xwmid vmid vss cparasitic c=10f
xwr4 ref4 vss cparasitic c=10f
xwf4 fb4 vss cparasitic c=10f
xwide wide vss cparasitic c=10f
xwi1 ib_vco vss cparasitic c=20f
xwi2 ib_buf vss cparasitic c=20f
xwi3 ib_out vss cparasitic c=20f
xwi4 ib_div1 vss cparasitic c=20f
xwi5 ib_div2 vss cparasitic c=20f
xwi6 ib_c2c vss cparasitic c=20f
xwi7 ib_cp vss cparasitic c=20f
xwi8 ib_win vss cparasitic c=20f
.ends pll_top
