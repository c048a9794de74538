* common-emitter buffer between the tank and the clock path
.subckt ce_buf in_p in_n out_p out_n ibias vdda vss

* input coupling
xcin_p in_p base_p cap_cmim w=10u l=10u
xcin_n in_n base_n cap_cmim w=10u l=10u
xrb_p base_p bref vss rppd w=0.5u l=18u
xrb_n base_n bref vss rppd w=0.5u l=18u

* base reference
* one vbe plus about 0.3 V, so the tail keeps its drain voltage as vbe moves with temperature
xrref_top vdda bref vss rppd w=0.5u l=13u
* npn13g2 ic_ua 63.1
xqref bref bref eref vss npn13G2 Nx=1
xrref_bot eref vss vss rppd w=0.5u l=11u
xcref bref vss cap_cmim w=20u l=20u

* switching pair
* npn13g2 ic_ua 1000
xq_p out_n base_p tail vss npn13G2 Nx=1
xq_n out_p base_n tail vss npn13G2 Nx=1
* 240 ohm loads, so the pole with both receivers' inputs stays near 7 ghz
xrl_p vdda out_p vss rppd w=2u l=1.6u
xrl_n vdda out_n vss rppd w=2u l=1.6u

* bias input and tail
* gmid_nmos l 0.26 gm_id 8, five units take the 100 ua and 100 units give 2 ma
xmbias ibias ibias vss vss sg13_lv_nmos w=0.8u l=0.26u m=5
xmtail tail ibias vss vss sg13_lv_nmos w=0.8u l=0.26u m=100
.ends ce_buf
