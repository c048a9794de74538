.subckt lpf vctl vmid preset vddd vdda vss

* loop filter values, from the measured oscillator gain of about 205 mhz/v at lock
* icp 400 ua, n 32: fc = icp r1 kvco c1/(c1 + c2) / (2 pi n) = 2.0 mhz
* fz = 1/(2 pi r1 c1) = 332 khz, fc/6.1
* c2 on vctl is 0.1 pf here, the varactor's 2.7 pf and about 30 ff of pump and preset drains:
* p3 = 1/(2 pi r1 c1 c2/(c1 + c2)) = 11.4 mhz, 5.7 fc
* over kvco 133 to 277 mhz/v, rppd and cap_cmim at either corner and the varactor +-10 %:
* bandwidth 1.8 to 3.9 mhz, peaking at most 1.65 db, phase margin 66 to 72 degrees
* r1 5.1 kohm, rppd 2 um wide
* c1 93.9 pf, sixteen cap_cmim units of 62.5 um square
* c2 0.1 pf, one unit of 8 um square
.param r1_length=39.1u c1_side=62.5u c2_side=8u

xr1 vctl vz vss rppd w=2u l=r1_length
xc1a vz vss cap_cmim w=c1_side l=c1_side
xc1b vz vss cap_cmim w=c1_side l=c1_side
xc1c vz vss cap_cmim w=c1_side l=c1_side
xc1d vz vss cap_cmim w=c1_side l=c1_side
xc1e vz vss cap_cmim w=c1_side l=c1_side
xc1f vz vss cap_cmim w=c1_side l=c1_side
xc1g vz vss cap_cmim w=c1_side l=c1_side
xc1h vz vss cap_cmim w=c1_side l=c1_side
xc1i vz vss cap_cmim w=c1_side l=c1_side
xc1j vz vss cap_cmim w=c1_side l=c1_side
xc1k vz vss cap_cmim w=c1_side l=c1_side
xc1l vz vss cap_cmim w=c1_side l=c1_side
xc1m vz vss cap_cmim w=c1_side l=c1_side
xc1n vz vss cap_cmim w=c1_side l=c1_side
xc1o vz vss cap_cmim w=c1_side l=c1_side
xc1p vz vss cap_cmim w=c1_side l=c1_side
xc2 vctl vss cap_cmim w=c2_side l=c2_side

* preset drive at vdda
xls preset pa vddd vdda vss lshift
xmpi1 pab pa vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpi2 pab pa vdda vdda sg13_lv_pmos w=1u l=0.13u

* preset gates
* a second gate on the c1 node, because through r1 alone c1 settles with 480 ns
* 400 ohm at tt and 610 ohm at slow on vctl, a third of that on c1, with vctl at 0.75 v
xmtn1 vctl pa vmid vss sg13_lv_nmos w=4u l=0.13u
xmtp1 vctl pab vmid vdda sg13_lv_pmos w=8u l=0.13u
xmtn2 vz pa vmid vss sg13_lv_nmos w=12u l=0.13u
xmtp2 vz pab vmid vdda sg13_lv_pmos w=24u l=0.13u
.ends lpf
