* common-emitter buffer between the tank and the clock path
.subckt ce_buf in_p in_n out_p out_n ibias vdda vss

* input coupling
xcin_p in_p base_p cap_cmim w=10u l=10u
xcin_n in_n base_n cap_cmim w=10u l=10u
xrb_p base_p bref vss rppd w=0.5u l=18u
xrb_n base_n bref vss rppd w=0.5u l=18u

* base reference
* one vbe plus about 0.45 V, so the tail keeps 0.35 V of drain at slow, out of triode under the
* tank's 0.09 V a side. About 30 ua, with two thirds of vdda - vbe below the diode.
xrref_top vdda bref vss rppd w=0.5u l=14u
* npn13g2 ic_ua 31.6
xqref bref bref eref vss npn13G2 Nx=1
xrref_bot eref vss vss rppd w=0.5u l=30u
xcref bref vss cap_cmim w=20u l=20u

* switching pair
* npn13g2 ic_ua 1000, two emitters, so that base and emitter resistance do not degenerate the pair
xq_p out_n base_p tail vss npn13G2 Nx=2
xq_n out_p base_n tail vss npn13G2 Nx=2
* 240 ohm loads. The receivers' inputs put about 140 fF on each side, so the pole sits near 5 ghz
* and the swing at 12 ghz is set by the current into that capacitance, not by the resistor.
xrl_p vdda out_p vss rppd w=2u l=1.6u
xrl_n vdda out_n vss rppd w=2u l=1.6u

* bias input and tail
* l 0.5, so the tail copies 20 to 1 with only 0.35 V of drain at slow
xmbias ibias ibias vss vss sg13_lv_nmos w=0.8u l=0.5u m=7
xmtail tail ibias vss vss sg13_lv_nmos w=0.8u l=0.5u m=140
.ends ce_buf
