* pfd up-down difference flag
.subckt window up dn ref4 wide ibias vddd vdda vss

* bias input, gmid_nmos l 0.26 gm_id 7
xbiasdio ibias ibias vss vss sg13_lv_nmos w=2.7u l=0.26u

* up delay
* five diode units (500 ua) into the smallest cap_cmim set the ramp, gmid_nmos l 0.26 gm_id 7
* the ramp trips a kit inverter near vdda/2, so the supply term of the bias current cancels
xuppre upramp up vdda vdda sg13_lv_pmos w=1u l=0.13u
xupsw upramp up upsrc vss sg13_lv_nmos w=2u l=0.13u
xupsrc upsrc ibias vss vss sg13_lv_nmos w=2.7u l=0.26u m=5
xupcap upramp vss cap_cmim w=7u l=7u
xupdet uplate upramp vdda vss sg13g2_inv_1

* dn delay
xdnpre dnramp dn vdda vdda sg13_lv_pmos w=1u l=0.13u
xdnsw dnramp dn dnsrc vss sg13_lv_nmos w=2u l=0.13u
xdnsrc dnsrc ibias vss vss sg13_lv_nmos w=2.7u l=0.26u m=5
xdncap dnramp vss cap_cmim w=7u l=7u
xdndet dnlate dnramp vdda vss sg13g2_inv_1

* sampling clocks
* the kit delay cell holds the samplers out of reset until both clocks have passed
xupck upck up vdda vss sg13g2_dlygate4sd1_1
xdnck dnck dn vdda vss sg13g2_dlygate4sd1_1

* samplers, held in reset between pfd pulses
* each samples the early side's delayed pulse on the late side's edge
xactive active upck dnck vdda vss sg13g2_or2_1
xuplead uplead upleadb dnck uplate active vdda vss sg13g2_dfrbp_1
xdnlead dnlead dnleadb upck dnlate active vdda vss sg13g2_dfrbp_1

* sticky flag over one ref4 period
* cleared by a pulse of one delay cell after ref4 falls, once the output flop has taken it
xref4 ref4 ref4a vddd vdda vss lshift
xref4inv ref4b ref4a vdda vss sg13g2_inv_1
xref4dly ref4d ref4a vdda vss sg13g2_dlygate4sd3_1
xclear clearb ref4b ref4d vdda vss sg13g2_nand2_1
xseen seen uplead dnlead vdda vss sg13g2_or2_1
xsticky sticky stickyb seen vdda clearb vdda vss sg13g2_dfrbp_1

* output on ref4 falling
xhold held heldb ref4b sticky vdda vdda vss sg13g2_dfrbp_1
xout wide heldb vddd vss sg13g2_inv_1
.ends window
