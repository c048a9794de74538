* cml to cmos converter at vdda
.subckt cml2cmos in_p in_n out ibias vdda vss

* input coupling
xcin_p in_p g_p cap_cmim w=10u l=10u
xcin_n in_n g_n cap_cmim w=10u l=10u
xrg_p g_p ibias vss rppd w=0.5u l=38u
xrg_n g_n ibias vss rppd w=0.5u l=38u

* bias replica
* ibias ends in a diode nmos over one rppd unit and the pin biases the pair gates, so the
* tail of four units in parallel copies the replica 4 to 1
* gmid_nmos l 0.13 gm_id 7
xmrep ibias ibias srep vss sg13_lv_nmos w=2u l=0.13u as=0.7p ad=0.7p ps=4.7u pd=4.7u
xrrep srep vss vss rppd w=1u l=7.5u

* gain stage
* gmid_nmos l 0.13 gm_id 7, 0.2 mA a side at balance, 0.6 V a side into 1.5 kohm
xm1 o_n g_p tail vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.7p ad=0.6p ps=5.2u pd=2.6u
xm2 o_p g_n tail vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.7p ad=0.6p ps=5.2u pd=2.6u
xrt tail vss vss rppd w=1u l=7.5u m=4
xrl1 vdda o_p vss rppd w=1u l=5.6u
xrl2 vdda o_n vss rppd w=1u l=5.6u

* self-biased inverter
* the feedback resistor holds the input at the inverter's own threshold, so the edges are
* cut at the mean of the coupled signal whatever the process skew
xcc o_n a cap_cmim w=10u l=10u
xinv1_n b a vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv1_p b a vdda vdda sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xrfb a b vss rppd w=0.5u l=95u

* output buffer
xinv2_n c b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv2_p c b vdda vdda sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u
xinv3_n out c vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinv3_p out c vdda vdda sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
.ends cml2cmos
