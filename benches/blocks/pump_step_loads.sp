* pump testbench, dump buffer and matching loop after a vctl step, shared by the corner decks
.include ../../blocks/lshift.spice
.include ../../blocks/bias.spice
.include ../../blocks/pump.spice
.include ../../blocks/lpf.spice
.option method=trap

* supplies
vsupa vdda 0 {vdda_v}
vsupd vddd 0 {vddd_v}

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

* idle switch inputs, a long up pulse from 200 ns to 300 ns
vup ups 0 pwl(0 0 200n 0 200.05n {vdda_v} 300n {vdda_v} 300.05n 0)
vupb upbs 0 pwl(0 {vdda_v} 200n {vdda_v} 200.05n 0 300n 0 300.05n {vdda_v})
vdn dn 0 0
vdnb dnb 0 {vdda_v}
rup ups up 1k
rupb upbs upb 1k
vdis dis 0 0

* vctl from a 50 mv step through 1 kohm into the filter, so both loops see a moving input
vstep vs 0 pwl(0 0.7 100n 0.7 101n 0.75)
rstep vs vctl 1k
xpump up upb dn dnb dis vctl ib_cp vddd vdda 0 pump
xlpf vctl vmid 0 vddd vdda 0 lpf
xwv vctl 0 cparasitic c=20f
.ic v(vctl)=0.7 v(xlpf.vz)=0.7

.tran 0.1n 400n
.control
run
let offset = (v(xpump.dump) - v(vctl))*1e3
let mismatch = (v(xpump.rep) - v(xpump.dump))*1e3
meas tran dump_peak_mv max offset from=100n to=200n
meas tran dump_low_mv min offset from=100n to=200n
meas tran dump_end_mv find offset at=199n
meas tran dump_up_pulse_mv min offset from=200n to=300n
meas tran dump_pulse_end_mv find offset at=299n
meas tran dump_after_mv find offset at=399n
meas tran rep_peak_mv max mismatch from=100n to=200n
meas tran rep_end_mv find mismatch at=199n
let late = time * (abs(offset) gt 2) * (time lt 200n)
let settle_ns = (vecmax(late) - 100n)*1e9
print settle_ns
.endc
