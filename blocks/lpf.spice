.subckt lpf vctl vmid preset vddd vdda vss

* loop filter values, from the measured oscillator gain and the pfd and pump gain near lock,
* 1.28 to 1.48 times icp from fast to slow, which the first sizing left out
* icp 400 ua, n 32: closed-loop bandwidth 3.0 mhz at tt, 2.6 at fast and 4.0 at slow, where the
* searched band locks low on the tuning curve
* fz = 1/(2 pi r1 c1) = 226 khz, with the fitted r1 and c1 fc/9 at fast to fc/22 at slow
* c2 on vctl is 0.1 pf here, the varactor's 2.1 to 2.7 pf and about 50 ff of pump and preset drains:
* p3 = 1/(2 pi r1 c1 c2/(c1 + c2)) = 7.0 fc at tt, 10 at fast and 4.1 at slow, phase margin 76 degrees
* the larger c1 keeps icp/c1 low: the pump's droop over a reference loss, and the phase error it
* leaves at the return, fall with it, and relock stays within 1.5 us at fast
* r1 3.0 kohm, rppd 2 um wide
* c1 234.8 pf, forty cap_cmim units of 62.5 um square
* c2 0.1 pf, one unit of 8 um square
.param r1_length=23.1u c1_side=62.5u c2_side=8u

xr1 vctl vz vss rppd w=2u l=r1_length
xc1_0 vz vss cap_cmim w=c1_side l=c1_side
xc1_1 vz vss cap_cmim w=c1_side l=c1_side
xc1_2 vz vss cap_cmim w=c1_side l=c1_side
xc1_3 vz vss cap_cmim w=c1_side l=c1_side
xc1_4 vz vss cap_cmim w=c1_side l=c1_side
xc1_5 vz vss cap_cmim w=c1_side l=c1_side
xc1_6 vz vss cap_cmim w=c1_side l=c1_side
xc1_7 vz vss cap_cmim w=c1_side l=c1_side
xc1_8 vz vss cap_cmim w=c1_side l=c1_side
xc1_9 vz vss cap_cmim w=c1_side l=c1_side
xc1_10 vz vss cap_cmim w=c1_side l=c1_side
xc1_11 vz vss cap_cmim w=c1_side l=c1_side
xc1_12 vz vss cap_cmim w=c1_side l=c1_side
xc1_13 vz vss cap_cmim w=c1_side l=c1_side
xc1_14 vz vss cap_cmim w=c1_side l=c1_side
xc1_15 vz vss cap_cmim w=c1_side l=c1_side
xc1_16 vz vss cap_cmim w=c1_side l=c1_side
xc1_17 vz vss cap_cmim w=c1_side l=c1_side
xc1_18 vz vss cap_cmim w=c1_side l=c1_side
xc1_19 vz vss cap_cmim w=c1_side l=c1_side
xc1_20 vz vss cap_cmim w=c1_side l=c1_side
xc1_21 vz vss cap_cmim w=c1_side l=c1_side
xc1_22 vz vss cap_cmim w=c1_side l=c1_side
xc1_23 vz vss cap_cmim w=c1_side l=c1_side
xc1_24 vz vss cap_cmim w=c1_side l=c1_side
xc1_25 vz vss cap_cmim w=c1_side l=c1_side
xc1_26 vz vss cap_cmim w=c1_side l=c1_side
xc1_27 vz vss cap_cmim w=c1_side l=c1_side
xc1_28 vz vss cap_cmim w=c1_side l=c1_side
xc1_29 vz vss cap_cmim w=c1_side l=c1_side
xc1_30 vz vss cap_cmim w=c1_side l=c1_side
xc1_31 vz vss cap_cmim w=c1_side l=c1_side
xc1_32 vz vss cap_cmim w=c1_side l=c1_side
xc1_33 vz vss cap_cmim w=c1_side l=c1_side
xc1_34 vz vss cap_cmim w=c1_side l=c1_side
xc1_35 vz vss cap_cmim w=c1_side l=c1_side
xc1_36 vz vss cap_cmim w=c1_side l=c1_side
xc1_37 vz vss cap_cmim w=c1_side l=c1_side
xc1_38 vz vss cap_cmim w=c1_side l=c1_side
xc1_39 vz vss cap_cmim w=c1_side l=c1_side
xc2 vctl vss cap_cmim w=c2_side l=c2_side

* preset drive at vdda
xls preset pa vddd vdda vss lshift
xmpi1 pab pa vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpi2 pab pa vdda vdda sg13_lv_pmos w=1u l=0.13u

* preset gates
* a second gate on the c1 node, because through r1 alone c1 settles with 700 ns
* 400 ohm at tt and 610 ohm at slow on vctl, a sixth of that on c1, with vctl at 0.75 v
xmtn1 vctl pa vmid vss sg13_lv_nmos w=4u l=0.13u
xmtp1 vctl pab vmid vdda sg13_lv_pmos w=8u l=0.13u
xmtn2 vz pa vmid vss sg13_lv_nmos w=24u l=0.13u
xmtp2 vz pab vmid vdda sg13_lv_pmos w=48u l=0.13u
.ends lpf
