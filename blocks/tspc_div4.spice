.subckt tspc_div4 clk out vddd vss

* input buffer, a vdda high on its gates is safe and keeps the load on ref and fb small
* two inverters so that the stages move on rising edges of fb, the edges the pfd has taken,
* and the first fb4 edge after a realign restart comes after the pfd was cleared
xin_n clock_n clk vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xin_p clock_n clk vddd vddd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbuf_n clock clock_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xbuf_p clock clock_n vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u

* stage 1, delay_tspc vdd 1.2 cload 2
xst1_p1 st1_a q1 vddd vddd sg13_lv_pmos w=0.4u l=0.13u
xst1_p2 st1_b clock st1_a vddd sg13_lv_pmos w=0.4u l=0.13u
xst1_n1 st1_b q1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xst1_p3 st1_c clock vddd vddd sg13_lv_pmos w=0.4u l=0.13u
xst1_n2 st1_c st1_b st1_d vss sg13_lv_nmos w=0.4u l=0.13u
xst1_n3 st1_d clock vss vss sg13_lv_nmos w=0.4u l=0.13u
xst1_p4 q1 st1_c vddd vddd sg13_lv_pmos w=0.6u l=0.13u
xst1_n4 q1 clock st1_e vss sg13_lv_nmos w=0.6u l=0.13u
xst1_n5 st1_e st1_c vss vss sg13_lv_nmos w=0.6u l=0.13u
xst1i_n clock2 q1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xst1i_p clock2 q1 vddd vddd sg13_lv_pmos w=0.5u l=0.13u

* stage 2
xst2_p1 st2_a q2 vddd vddd sg13_lv_pmos w=0.4u l=0.13u
xst2_p2 st2_b clock2 st2_a vddd sg13_lv_pmos w=0.4u l=0.13u
xst2_n1 st2_b q2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xst2_p3 st2_c clock2 vddd vddd sg13_lv_pmos w=0.4u l=0.13u
xst2_n2 st2_c st2_b st2_d vss sg13_lv_nmos w=0.4u l=0.13u
xst2_n3 st2_d clock2 vss vss sg13_lv_nmos w=0.4u l=0.13u
xst2_p4 q2 st2_c vddd vddd sg13_lv_pmos w=0.6u l=0.13u
xst2_n4 q2 clock2 st2_e vss sg13_lv_nmos w=0.6u l=0.13u
xst2_n5 st2_e st2_c vss vss sg13_lv_nmos w=0.6u l=0.13u

* output into the logic, about 10 ff and wire
xout_n out q2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xout_p out q2 vddd vddd sg13_lv_pmos w=1u l=0.13u
.ends tspc_div4
