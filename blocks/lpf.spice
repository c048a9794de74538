.subckt lpf vctl vmid preset vddd vdda vss

* loop filter values, from the measured oscillator gain of about 205 MHz/V at lock
* r1 9.8 kohm, rppd 2 um wide
* c1 49.2 pf, eight cap_cmim units of 64 um square
* c2 1.0 pf, one unit of 26 um square; the varactor adds about 3.1 pf on vctl
.param r1_length=75.5u c1_side=64u c2_side=26u

xr1 vctl vz vss rppd w=2u l=r1_length
xc1a vz vss cap_cmim w=c1_side l=c1_side
xc1b vz vss cap_cmim w=c1_side l=c1_side
xc1c vz vss cap_cmim w=c1_side l=c1_side
xc1d vz vss cap_cmim w=c1_side l=c1_side
xc1e vz vss cap_cmim w=c1_side l=c1_side
xc1f vz vss cap_cmim w=c1_side l=c1_side
xc1g vz vss cap_cmim w=c1_side l=c1_side
xc1h vz vss cap_cmim w=c1_side l=c1_side
xc2 vctl vss cap_cmim w=c2_side l=c2_side

* preset drive at vdda
xls preset pa vddd vdda vss lshift
xmpi1 pab pa vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpi2 pab pa vdda vdda sg13_lv_pmos w=1u l=0.13u

* preset gates
* a second gate on the c1 node, because through r1 alone c1 settles with 440 ns
* 400 ohm at tt and 610 ohm at slow with vctl at 0.75 v
xmtn1 vctl pa vmid vss sg13_lv_nmos w=4u l=0.13u
xmtp1 vctl pab vmid vdda sg13_lv_pmos w=8u l=0.13u
xmtn2 vz pa vmid vss sg13_lv_nmos w=4u l=0.13u
xmtp2 vz pab vmid vdda sg13_lv_pmos w=8u l=0.13u
.ends lpf
