* hbt lc oscillator core with junction varactor and binary band bank
.subckt vco_core tank_p tank_n vctl b0 b1 b2 b3 ibias vdda vss

* bias input and tail
* gmid_nmos l 0.26 gm_id 8, five units take the 100 ua
xmbias ibias ibias vss vss sg13_lv_nmos w=0.8u l=0.26u m=5
* 94 units give 1.9 ma in the top band
xmtail tail ibias vss vss sg13_lv_nmos w=0.8u l=0.26u m=94

* band-weighted tail legs
* the coil's parallel resistance falls with frequency, so the lower bands get more tail
* current (3.1 ma at code 15) to hold the swing on the varactor near constant
xmleg0 leg0 ibias vss vss sg13_lv_nmos w=0.8u l=0.26u m=4
xmleg1 leg1 ibias vss vss sg13_lv_nmos w=0.8u l=0.26u m=8
xmleg2 leg2 ibias vss vss sg13_lv_nmos w=0.8u l=0.26u m=16
xmleg3 leg3 ibias vss vss sg13_lv_nmos w=0.8u l=0.26u m=32
xmlegsw0 tail b0 leg0 vss sg13_lv_nmos w=1u l=0.13u
xmlegsw1 tail b1 leg1 vss sg13_lv_nmos w=2u l=0.13u
xmlegsw2 tail b2 leg2 vss sg13_lv_nmos w=4u l=0.13u ng=2
xmlegsw3 tail b3 leg3 vss sg13_lv_nmos w=8u l=0.13u ng=4

* cross-coupled pair
* npn13g2 ic_ua 398, four emitters at 1 to 1.5 ma a side. Four rather than two keep the
* emitter resistance well under 1/gm, so the start-up gain at slow stays near 1.6.
xq_p tank_p base_p tail vss npn13G2 Nx=4
xq_n tank_n base_n tail vss npn13G2 Nx=4

* capacitive cross-coupling
* the bases sit 0.2 V under the tank so the collectors stay out of saturation
xcx_p tank_n base_p cap_cmim w=10u l=10u
xcx_n tank_p base_n cap_cmim w=10u l=10u
xrb_p base_p vbb vss rppd w=0.5u l=3.6u
xrb_n base_n vbb vss rppd w=0.5u l=3.6u
xrbb_top vdda vbb vss rppd w=1u l=15u
xrbb_bot vbb vss vss rppd w=1u l=100u
xcbb vbb vss cap_cmim w=20u l=20u

* varactor base bias
* vvar falls from about 0.55 V cold to 0.23 V hot. At a fixed reverse bias the junction's
* capacitance rises with temperature, most near zero bias, and this swing holds it near its
* cold value over the whole control window. Hot at vdda 1.575 V the collectors must stay
* under 1.6 V at vctl = vdda. Cold, the swing forward-biases the junctions only below the
* control window (6 ua out of vctl at vctl = 0, fast, -40 c).
* vbe multiplier of 1.5 at about 10 ua over eight emitters
xrmul vdda vmul vss rppd w=0.5u l=27u
xqmul vmul bmul vss vss npn13G2 Nx=8
xrmul_top vmul bmul vss rppd w=0.5u l=129u
xrmul_bot bmul vss vss rppd w=0.5u l=258u
* level shift of about 0.6 V, a 20 ua unit through rppd and rsil. rsil's +3100 ppm/k makes the
* shift rise 0.06 V from -40 to 125 c, where rppd alone let it fall 0.08 V as the sink's
* headroom shrank.
xrshift vmul vshift vss rppd w=0.5u l=22u
xrshiftsil vshift vvar vss rsil w=0.5u l=1508u
xmvsink vvar ibias vss vss sg13_lv_nmos w=0.8u l=0.26u
xcvvar vvar vss cap_cmim w=20u l=20u

* compensation collector bias
* vtc = vdda less two vbe rises from about 0.07 V cold to 0.56 V hot. A share of the varactor
* has its collectors here, off vctl, and cancels the part of the drift that vvar leaves at
* every vctl.
* 128 emitters at about 15 ua, a low density for the steeper vbe
xqtc vdda btc vtc vss npn13G2 Nx=8 m=16
xrtc_top vdda btc vss rppd w=0.5u l=280u
xrtc_bot btc vtc vss rppd w=0.5u l=258u
xmtcsink vtc ibias vss vss sg13_lv_nmos w=0.8u l=0.26u
xctc vtc vss cap_cmim w=20u l=20u

* varactor, base-collector junctions with emitter tied to base
* bases ac-coupled to the tank. 624 emitters a side give about 1.07 pF at 1 V reverse, and the
* 4.2 pF coupling cap passes 0.8 of the tank swing to them. 504 have their collectors on vctl
* and 120 on vtc.
xccv_p tank_p var_p cap_cmim w=53.2u l=53.2u
xccv_n tank_n var_n cap_cmim w=53.2u l=53.2u
xrv_p var_p vvar vss rppd w=0.5u l=3.6u
xrv_n var_n vvar vss rppd w=0.5u l=3.6u
xqv_p vctl var_p var_p vss npn13G2 Nx=8 m=63
xqv_n vctl var_n var_n vss npn13G2 Nx=8 m=63
xqt_p vtc var_p var_p vss npn13G2 Nx=8 m=15
xqt_n vtc var_n var_n vss npn13G2 Nx=8 m=15

* band bank, bit 0
* two minimum caps in series per side give the least step. Switch widths scale with the
* bit so the steps stay binary, and give each bit a q near 20 at 10 ghz when on.
xc0a_p tank_p m0_p cap_cmim w=7u l=7u
xc0b_p m0_p s0_p cap_cmim w=7u l=7u
xc0a_n tank_n m0_n cap_cmim w=7u l=7u
xc0b_n m0_n s0_n cap_cmim w=7u l=7u
xrm0_p m0_p vss vss rppd w=0.5u l=38u
xrm0_n m0_n vss vss rppd w=0.5u l=38u
xsw0 s0_p b0 s0_n vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1 as=3.6p ad=3.0p ps=7.6u pd=3.0u
xrs0_p s0_p vss vss rppd w=0.5u l=38u
xrs0_n s0_n vss vss rppd w=0.5u l=38u

* bit 1
xc1_p tank_p s1_p cap_cmim w=7u l=7u
xc1_n tank_n s1_n cap_cmim w=7u l=7u
xsw1 s1_p b1 s1_n vss sg13_lv_nmos w=32u l=0.13u ng=16 rfmode=1 as=6.6p ad=6.1p ps=10.6u pd=6.1u
xrs1_p s1_p vss vss rppd w=0.5u l=38u
xrs1_n s1_n vss vss rppd w=0.5u l=38u

* bit 2
xc2_p tank_p s2_p cap_cmim w=9.9u l=9.9u
xc2_n tank_n s2_n cap_cmim w=9.9u l=9.9u
xsw2 s2_p b2 s2_n vss sg13_lv_nmos w=64u l=0.13u ng=32 rfmode=1 as=12.7p ad=12.2p ps=16.7u pd=12.2u
xrs2_p s2_p vss vss rppd w=0.5u l=38u
xrs2_n s2_n vss vss rppd w=0.5u l=38u

* bit 3
xc3_p tank_p s3_p cap_cmim w=14u l=14u
xc3_n tank_n s3_n cap_cmim w=14u l=14u
xsw3 s3_p b3 s3_n vss sg13_lv_nmos w=128u l=0.13u ng=64 rfmode=1 as=24.9p ad=24.3p ps=28.9u pd=24.3u
xrs3_p s3_p vss vss rppd w=0.5u l=38u
xrs3_n s3_n vss vss rppd w=0.5u l=38u
.ends vco_core
