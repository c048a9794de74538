.subckt pump up upb dn dnb dis vctl ibias vddd vdda vss

* bias input
* the stacked diode keeps ibias near 0.83 v at every corner and biases the cascodes
* gmid_nmos l 0.5 gm_id 10
xmbt ibias ibias nb vss sg13_lv_nmos w=10u l=0.5u
* gmid_nmos l 0.5 gm_id 13
xmbb nb nb vss vss sg13_lv_nmos w=10u l=0.5u m=2

* pmos reference, 50 ua
* gmid_nmos l 0.5 gm_id 13, cascode at gm_id 10
xmbn pc nb vss vss sg13_lv_nmos w=10u l=0.5u
xmbc pb ibias pc vss sg13_lv_nmos w=5u l=0.5u
* gmid_pmos l 0.5 gm_id 14
xmbp pb pb vdda vdda sg13_lv_pmos w=10u l=0.5u m=4

* pump currents, 400 ua, eight times the reference
* gm_id 14 leaves the source in saturation at 0.2 v, vctl 1.2 v at slow, gmid_pmos l 0.5 gm_id 14
xmsp sp pb vdda vdda sg13_lv_pmos w=10u l=0.5u m=32
* gmid_nmos l 0.5 gm_id 13
xmsn sn nctl vss vss sg13_lv_nmos w=10u l=0.5u m=8

* steering switches
* 400 ua at vsg 0.57 v with vctl at 0.3 v, gmid_pmos l 0.13 gm_id 10
xmwuo vctl guo sp vdda sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmwud dump gud sp vdda sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
* 400 ua at vgs 0.6 v with vctl at 1.2 v, gmid_nmos l 0.13 gm_id 10
xmwdo vctl gdo sn vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
xmwdd dump gdd sn vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* replica at an eighth of the pump current
* the matching amplifier sets nctl so that the replica sink equals the replica source at the dump
* voltage, which the buffer holds at vctl, so up and down match over the whole window
xmrp rp pb vdda vdda sg13_lv_pmos w=10u l=0.5u m=4
xmrwp rep vss rp vdda sg13_lv_pmos w=5u l=0.13u
xmrwn rep vdda rn vss sg13_lv_nmos w=2.5u l=0.13u
xmrn rn nctl vss vss sg13_lv_nmos w=10u l=0.5u
* 20 kohm to the dump node sets the gain of the matching loop
xrt rep dump vss rppd w=1u l=76u

* matching amplifier
* both pairs fold into diode loads and are summed by mirrors at nctl, so that neither pair
* runs out of drain voltage at the window ends. Cascodes hold the mirrors at their diode voltage.
* tails gmid_nmos l 0.5 gm_id 13 and gmid_pmos l 0.5 gm_id 14
xmct tcn nb vss vss sg13_lv_nmos w=1u l=0.5u
xmcp tcp pb vdda vdda sg13_lv_pmos w=4u l=0.5u
* pairs gmid_nmos l 0.5 gm_id 16 and gmid_pmos l 0.5 gm_id 15
xmc1 cpa1 rep tcn vss sg13_lv_nmos w=1u l=0.5u
xmc2 cpa2 dump tcn vss sg13_lv_nmos w=1u l=0.5u
xmc5 cnb1 rep tcp vdda sg13_lv_pmos w=2.5u l=0.5u
xmc6 cnb2 dump tcp vdda sg13_lv_pmos w=2.5u l=0.5u
* loads gmid_pmos l 0.5 gm_id 12 and gmid_nmos l 0.5 gm_id 13
xmc3 cpa1 cpa1 vdda vdda sg13_lv_pmos w=1.5u l=0.5u
xmc4 cpa2 cpa2 vdda vdda sg13_lv_pmos w=1.5u l=0.5u
xmc7 cnb1 cnb1 vss vss sg13_lv_nmos w=0.5u l=0.5u
xmc8 cnb2 cnb2 vss vss sg13_lv_nmos w=0.5u l=0.5u
xmc9 cc1 cpa1 vdda vdda sg13_lv_pmos w=1.5u l=0.5u
xmc17 nctl nb cc1 vdda sg13_lv_pmos w=1.5u l=0.5u
xmc10 cc2 cpa2 vdda vdda sg13_lv_pmos w=1.5u l=0.5u
xmc18 cx nb cc2 vdda sg13_lv_pmos w=1.5u l=0.5u
xmc11 cx cx vss vss sg13_lv_nmos w=0.5u l=0.5u
xmc12 nctl cx vss vss sg13_lv_nmos w=0.5u l=0.5u
xmc13 cc3 cnb2 vss vss sg13_lv_nmos w=0.5u l=0.5u
xmc19 cy ibias cc3 vss sg13_lv_nmos w=0.5u l=0.5u
xmc14 cy cy vdda vdda sg13_lv_pmos w=1.5u l=0.5u
xmc15 cc4 cy vdda vdda sg13_lv_pmos w=1.5u l=0.5u
xmc20 nctl nb cc4 vdda sg13_lv_pmos w=1.5u l=0.5u
xmc16 nctl cnb1 vss vss sg13_lv_nmos w=0.5u l=0.5u
* dominant pole of the matching loop
xcn nctl vss cap_cmim w=50u l=50u

* disable at vdda level
xls dis disa vddd vdda vss lshift
xmdi1 disb disa vss vss sg13_lv_nmos w=0.5u l=0.13u
xmdi2 disb disa vdda vdda sg13_lv_pmos w=1u l=0.13u

* switch drivers
* up and dn each drive a nand with disb, upb and dnb a nor with disa, so both sides load the pfd alike
* nor pull-ups three times the nand pull-downs, for equal edges into the switch gates
xmg1 guo up vdda vdda sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmg2 guo disb vdda vdda sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmg3 guo up g1 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmg4 g1 disb vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

xmg5 g2 disa vdda vdda sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmg6 gud upb g2 vdda sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmg7 gud upb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmg8 gud disa vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

xmg9 g3 disa vdda vdda sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmg10 gdo dnb g3 vdda sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xmg11 gdo dnb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmg12 gdo disa vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

xmg13 gdd dn vdda vdda sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmg14 gdd disb vdda vdda sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmg15 gdd dn g4 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmg16 g4 disb vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* dump buffer input stage
* folded and cascoded as the matching amplifier, so the dump node sits within 5 mv of vctl.
* Each mv between them moves the static phase error by about 0.6 ps through the source nodes.
* tails gmid_nmos l 0.5 gm_id 13 and gmid_pmos l 0.5 gm_id 14
xmat tan nb vss vss sg13_lv_nmos w=4u l=0.5u
xmap tap pb vdda vdda sg13_lv_pmos w=16u l=0.5u
* pairs gmid_nmos l 0.5 gm_id 16 and gmid_pmos l 0.5 gm_id 15
xma1 apa1 dump tan vss sg13_lv_nmos w=4u l=0.5u
xma2 apa2 vctl tan vss sg13_lv_nmos w=4u l=0.5u
xma5 anb1 dump tap vdda sg13_lv_pmos w=10u l=0.5u
xma6 anb2 vctl tap vdda sg13_lv_pmos w=10u l=0.5u
* loads gmid_pmos l 0.5 gm_id 12 and gmid_nmos l 0.5 gm_id 13
xma3 apa1 apa1 vdda vdda sg13_lv_pmos w=6u l=0.5u
xma4 apa2 apa2 vdda vdda sg13_lv_pmos w=6u l=0.5u
xma7 anb1 anb1 vss vss sg13_lv_nmos w=2u l=0.5u
xma8 anb2 anb2 vss vss sg13_lv_nmos w=2u l=0.5u
xma9 o1 apa1 vdda vdda sg13_lv_pmos w=6u l=0.5u
xma10 ac3 apa2 vdda vdda sg13_lv_pmos w=6u l=0.5u
xma19 ax nb ac3 vdda sg13_lv_pmos w=6u l=0.5u
xma11 ax ax vss vss sg13_lv_nmos w=2u l=0.5u
xma12 ac1 ax vss vss sg13_lv_nmos w=2u l=0.5u
xma17 o1 ibias ac1 vss sg13_lv_nmos w=2u l=0.5u
xma13 ac4 anb2 vss vss sg13_lv_nmos w=2u l=0.5u
xma20 ay ibias ac4 vss sg13_lv_nmos w=2u l=0.5u
xma14 ay ay vdda vdda sg13_lv_pmos w=6u l=0.5u
xma15 o1 ay vdda vdda sg13_lv_pmos w=6u l=0.5u
xma16 ac2 anb1 vss vss sg13_lv_nmos w=2u l=0.5u
xma18 o1 ibias ac2 vss sg13_lv_nmos w=2u l=0.5u

* dump buffer output stage
* the sink takes 500 ua, above the full up current that lands on the dump during a long down pulse
* gmid_pmos l 0.26 gm_id 12
xmo1 dump o1 vdda vdda sg13_lv_pmos w=160u l=0.26u ng=32
* gmid_nmos l 0.5 gm_id 13
xmo2 dump nb vss vss sg13_lv_nmos w=10u l=0.5u m=10
xrz o1 oz vss rppd w=1u l=4u
xcc oz dump cap_cmim w=20u l=20u
* holds the dump node through the steering edges
xcd dump vss cap_cmim w=35u l=35u
.ends pump
