bias vmid under the loop filter preset at tt
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.include ../../blocks/lshift.spice
.include ../../blocks/bias.spice
.param vstart=1.5

vsupa vdda 0 1.5
vsupd vddd 0 1.2
ren vddd en 1k
xbias en ib_vco ib_buf ib_out ib_div1 ib_div2 ib_c2c ib_cp ib_win vmid vddd vdda 0 bias
xqvco ib_vco ib_vco 0 0 npn13G2 Nx=1
xqbuf ib_buf ib_buf 0 0 npn13G2 Nx=1
xqout ib_out ib_out 0 0 npn13G2 Nx=1
xqdiv1 ib_div1 ib_div1 0 0 npn13G2 Nx=1
xqdiv2 ib_div2 ib_div2 0 0 npn13G2 Nx=1
xqc2c ib_c2c ib_c2c 0 0 npn13G2 Nx=1
xmcp ib_cp ib_cp 0 0 sg13_lv_nmos w=4u l=0.5u
xmwin ib_win ib_win 0 0 sg13_lv_nmos w=4u l=0.5u
xwmid vmid 0 cparasitic c=20f

* loop filter with its preset gate, driven at vdda levels
vpre prein 0 pwl(0 0 0.5u 0 0.55u 1.5)
rpre prein preset 1k
vpren preinb 0 pwl(0 1.5 0.5u 1.5 0.55u 0)
rpren preinb presetb 1k
xtgn vmid preset vctl 0 sg13_lv_nmos w=4u l=0.13u
xtgp vmid presetb vctl vdda sg13_lv_pmos w=8u l=0.13u
xr1 vctl filt 0 rppd w=2u l=61u
xc1 filt 0 cap_cmim w=72u l=72u m=7
xc2 vctl 0 cap_cmim w=49u l=49u
xwctl vctl 0 cparasitic c=20f
.ic v(vctl)={vstart} v(filt)={vstart}

.control
foreach start 1.5 0
alterparam vstart=$start
reset
tran 1n 2.5u
meas tran vmid_before avg v(vmid) from=0.4u to=0.5u
meas tran vmid_high max v(vmid) from=0.5u to=2.5u
meas tran vmid_low min v(vmid) from=0.5u to=2.5u
meas tran vctl_end find v(vctl) at=2.5u
let error = abs(v(vctl)-vmid_before)
meas tran t_cross when error=0.01 cross=last
let settle = t_cross-0.5u
let excursion_high = (vmid_high-vmid_before)*1e3
let excursion_low = (vmid_low-vmid_before)*1e3
echo "vctl from $start v: vmid (v), excursion (mv), vctl at 2.5 us, settling to 10 mv (s)"
print vmid_before excursion_high excursion_low vctl_end settle
end
.endc
.end
