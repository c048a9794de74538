* cml output buffer into the serializer clock load
.subckt cml_outbuf in_p in_n out_p out_n ibias vdda vss

* input coupling
xcin_p in_p b_p cap_cmim w=16u l=16u
xcin_n in_n b_n cap_cmim w=16u l=16u
xrb_p b_p bref vss rppd w=0.5u l=10u
xrb_n b_n bref vss rppd w=0.5u l=10u

* bias mirror
* gmid_nmos l 0.13 gm_id 9, and gmid_pmos l 0.26 gm_id 7 for the pmos pair
xm0 ibias ibias vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=0.5p ad=0.45p ps=4.2u pd=2.1u
xm1 pref ibias vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=0.5p ad=0.45p ps=4.2u pd=2.1u
xp0 pref pref vdda vdda sg13_lv_pmos w=8u l=0.26u ng=2
xp1 bref pref vdda vdda sg13_lv_pmos w=8u l=0.26u ng=2

* base reference
* one vbe plus 0.55 V from a diode npn over rppd, so the tail keeps about 0.35 V of drain
* voltage from hot to cold while vbe moves by 0.15 V
* npn13g2 ic_ua 100
xqref bref bref eref vss npn13G2 Nx=1
xrref eref vss vss rppd w=1u l=21u
xcref bref vss cap_cmim w=20u l=20u

* switching pair
* npn13g2 ic_ua 1000, 1.2 mA an emitter when fully switched
xq1 out_n b_p tail vss npn13G2 Nx=4
xq2 out_p b_n tail vss npn13G2 Nx=4
* 76 ohm, 360 mV a side with a corner near 26 GHz into 50 fF, wire and the pair
xrl1 vdda out_p vss rppd w=4u l=0.9u
xrl2 vdda out_n vss rppd w=4u l=0.9u

* tail, 52 units against one, about 4.7 mA at tt with the drain 0.2 V below the diode
xmt tail ibias vss vss sg13_lv_nmos w=3u l=0.13u ng=2 m=52 as=0.5p ad=0.45p ps=4.2u pd=2.1u
.ends cml_outbuf
