* master-slave cml divide-by-2
.subckt div2_cml in_p in_n i_p i_n q_p q_n ibias vdda vss

* clock input coupling
* 300 fF against about 60 fF of switch gate, bias corner near 50 MHz
xcin_p in_p ck_p cap_cmim w=14u l=14u
xcin_n in_n ck_n cap_cmim w=14u l=14u
xrck_p ck_p ibias vss rppd w=0.5u l=19u
xrck_n ck_n ibias vss rppd w=0.5u l=19u

* bias replica
* ibias ends in a diode nmos over one rppd unit, so the pin sits at the switch vgs plus about
* 0.2 V. The pin drives the clock gates, and each tail is 14 of the same units in parallel, so
* the tails copy the replica 14 to 1 with no tail transistor under the switches.
* gmid_nmos l 0.13 gm_id 9
xmrep ibias ibias srep vss sg13_lv_nmos w=3.5u l=0.13u ng=2 as=0.6p ad=0.5p ps=4.6u pd=2.3u
xrrep srep vss vss rppd w=1u l=7.5u

* master latch, tracks while in_p is high
* npn13g2 ic_ua 631, about 0.7 mA an emitter when fully switched
xq1 i_n q_n emt vss npn13G2 Nx=2
xq2 i_p q_p emt vss npn13G2 Nx=2
xq3 i_n i_p emh vss npn13G2 Nx=2
xq4 i_p i_n emh vss npn13G2 Nx=2
* 306 ohm, 0.38 V a side at the first divider's 1.25 mA. The second divider runs on 60 % of
* that current, and with 240 ohm it neither regenerated nor locked to a 6 ghz clock at slow.
xrl1 vdda i_p vss rppd w=2u l=2.1u
xrl2 vdda i_n vss rppd w=2u l=2.1u

* master clock switches and tail
* three npn levels do not fit. With the loads, data pairs and clock pairs all npn, the clock
* pair emitters would sit near 0.05 V at tt and below ground at slow, so the clock is switched
* by lv nmos whose drains need only about 0.25 V under the data pair emitters.
* gmid_nmos l 0.13 gm_id 9, 0.7 mA a side at balance
xm1 emt ck_p sm vss sg13_lv_nmos w=24.5u l=0.13u ng=14 as=4.1p ad=3.6p ps=8.1u pd=4.1u
xm2 emh ck_n sm vss sg13_lv_nmos w=24.5u l=0.13u ng=14 as=4.1p ad=3.6p ps=8.1u pd=4.1u
xrtm sm vss vss rppd w=1u l=7.5u m=14

* slave latch, tracks while in_n is high
xq5 q_n i_p est vss npn13G2 Nx=2
xq6 q_p i_n est vss npn13G2 Nx=2
xq7 q_n q_p esh vss npn13G2 Nx=2
xq8 q_p q_n esh vss npn13G2 Nx=2
xrl3 vdda q_p vss rppd w=2u l=2.1u
xrl4 vdda q_n vss rppd w=2u l=2.1u

* slave clock switches and tail
xm3 est ck_n ss vss sg13_lv_nmos w=24.5u l=0.13u ng=14 as=4.1p ad=3.6p ps=8.1u pd=4.1u
xm4 esh ck_p ss vss sg13_lv_nmos w=24.5u l=0.13u ng=14 as=4.1p ad=3.6p ps=8.1u pd=4.1u
xrts ss vss vss rppd w=1u l=7.5u m=14
.ends div2_cml
