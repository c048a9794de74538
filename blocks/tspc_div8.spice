.subckt tspc_div8 clk ref realign out vddd vdda vss

* realign to vdda
xshift realign hold vddd vdda vss lshift

* run flag, set by the first ref rise after hold falls
* static gates because ref may stop for microseconds while run must stay high
xarm_n1 armed armed_n arm_a vss sg13_lv_nmos w=0.3u l=0.13u
xarm_n2 arm_a ref vss vss sg13_lv_nmos w=0.3u l=0.13u
xarm_n3 armed hold vss vss sg13_lv_nmos w=0.3u l=0.13u
xarm_p1 arm_b hold vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xarm_p2 armed armed_n arm_b vdda sg13_lv_pmos w=0.6u l=0.13u
xarm_p3 armed ref arm_b vdda sg13_lv_pmos w=0.6u l=0.13u
xarmi_n armed_n armed vss vss sg13_lv_nmos w=0.3u l=0.13u
xarmi_p armed_n armed vdda vdda sg13_lv_pmos w=0.3u l=0.13u

xrun_n1 run_n ref run_a vss sg13_lv_nmos w=0.3u l=0.13u
xrun_n2 run_a armed vss vss sg13_lv_nmos w=0.3u l=0.13u
xrun_n3 run_n run vss vss sg13_lv_nmos w=0.3u l=0.13u
xrun_p1 run_b run vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xrun_p2 run_n ref run_b vdda sg13_lv_pmos w=0.6u l=0.13u
xrun_p3 run_n armed run_b vdda sg13_lv_pmos w=0.6u l=0.13u
xrunr_n1 run run_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xrunr_n2 run hold vss vss sg13_lv_nmos w=0.3u l=0.13u
xrunr_p1 run_c hold vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xrunr_p2 run run_n run_c vdda sg13_lv_pmos w=0.6u l=0.13u

* clock buffer, small input load for cml2cmos
xclki_n clock_n clk vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclki_p clock_n clk vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclko_n clock clock_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclko_p clock clock_n vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* run into the clock domain, three inverting tspc flops
* with the gate and the reset state below, fb rises on the eighth clk edge after the ref edge
xsync1_p1 sync1_a run vdda vdda sg13_lv_pmos w=0.4u l=0.13u
xsync1_p2 sync1_b clock sync1_a vdda sg13_lv_pmos w=0.4u l=0.13u
xsync1_n1 sync1_b run vss vss sg13_lv_nmos w=0.3u l=0.13u
xsync1_p3 sync1_c clock vdda vdda sg13_lv_pmos w=0.4u l=0.13u
xsync1_n2 sync1_c sync1_b sync1_d vss sg13_lv_nmos w=0.4u l=0.13u
xsync1_n3 sync1_d clock vss vss sg13_lv_nmos w=0.4u l=0.13u
xsync1_p4 sync1 sync1_c vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xsync1_n4 sync1 clock sync1_e vss sg13_lv_nmos w=0.6u l=0.13u
xsync1_n5 sync1_e sync1_c vss vss sg13_lv_nmos w=0.6u l=0.13u

xsync2_p1 sync2_a sync1 vdda vdda sg13_lv_pmos w=0.4u l=0.13u
xsync2_p2 sync2_b clock sync2_a vdda sg13_lv_pmos w=0.4u l=0.13u
xsync2_n1 sync2_b sync1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xsync2_p3 sync2_c clock vdda vdda sg13_lv_pmos w=0.4u l=0.13u
xsync2_n2 sync2_c sync2_b sync2_d vss sg13_lv_nmos w=0.4u l=0.13u
xsync2_n3 sync2_d clock vss vss sg13_lv_nmos w=0.4u l=0.13u
xsync2_p4 sync2 sync2_c vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xsync2_n4 sync2 clock sync2_e vss sg13_lv_nmos w=0.6u l=0.13u
xsync2_n5 sync2_e sync2_c vss vss sg13_lv_nmos w=0.6u l=0.13u

xsync3_p1 sync3_a sync2 vdda vdda sg13_lv_pmos w=0.4u l=0.13u
xsync3_p2 sync3_b clock sync3_a vdda sg13_lv_pmos w=0.4u l=0.13u
xsync3_n1 sync3_b sync2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xsync3_p3 sync3_c clock vdda vdda sg13_lv_pmos w=0.4u l=0.13u
xsync3_n2 sync3_c sync3_b sync3_d vss sg13_lv_nmos w=0.4u l=0.13u
xsync3_n3 sync3_d clock vss vss sg13_lv_nmos w=0.4u l=0.13u
xsync3_p4 stop sync3_c vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xsync3_n4 stop clock sync3_e vss sg13_lv_nmos w=0.6u l=0.13u
xsync3_n5 sync3_e sync3_c vss vss sg13_lv_nmos w=0.6u l=0.13u

* state 7 decode, registered into the clock domain
* the hold takes effect only in state 7, where out is high and the reset raises q1 alone,
* so entering the hold makes no extra out edge and no stage clock rises
xdecode_n1 decode_n q1 decode_a vss sg13_lv_nmos w=0.4u l=0.13u
xdecode_n2 decode_a q3 decode_b vss sg13_lv_nmos w=0.4u l=0.13u
xdecode_n3 decode_b clock3 vss vss sg13_lv_nmos w=0.4u l=0.13u
xdecode_p1 decode_n q1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xdecode_p2 decode_n q3 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xdecode_p3 decode_n clock3 vdda vdda sg13_lv_pmos w=0.3u l=0.13u

xwindow_p1 window_a decode_n vdda vdda sg13_lv_pmos w=0.4u l=0.13u
xwindow_p2 window_b clock window_a vdda sg13_lv_pmos w=0.4u l=0.13u
xwindow_n1 window_b decode_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xwindow_p3 window_c clock vdda vdda sg13_lv_pmos w=0.4u l=0.13u
xwindow_n2 window_c window_b window_d vss sg13_lv_nmos w=0.4u l=0.13u
xwindow_n3 window_d clock vss vss sg13_lv_nmos w=0.4u l=0.13u
xwindow_p4 window window_c vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xwindow_n4 window clock window_e vss sg13_lv_nmos w=0.6u l=0.13u
xwindow_n5 window_e window_c vss vss sg13_lv_nmos w=0.6u l=0.13u

* stop request, passed while held or in the state 7 window
xrequest_n1 request stop request_a vss sg13_lv_nmos w=0.4u l=0.13u
xrequest_n2 request_a window vss vss sg13_lv_nmos w=0.4u l=0.13u
xrequest_n3 request_a stop_held vss vss sg13_lv_nmos w=0.4u l=0.13u
xrequest_p1 request_b window vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xrequest_p2 request stop_held request_b vdda sg13_lv_pmos w=0.6u l=0.13u
xrequest_p3 request stop vdda vdda sg13_lv_pmos w=0.3u l=0.13u

* clock gate, latch open while clock is low
xgate_p1 gate_a request vdda vdda sg13_lv_pmos w=0.4u l=0.13u
xgate_p2 gate_b clock gate_a vdda sg13_lv_pmos w=0.4u l=0.13u
xgate_n1 gate_b request vss vss sg13_lv_nmos w=0.3u l=0.13u
xgate_p3 gate_c gate_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xgate_p4 enable clock gate_c vdda sg13_lv_pmos w=0.6u l=0.13u
xgate_n2 enable gate_b vss vss sg13_lv_nmos w=0.4u l=0.13u
xheld_n stop_held enable vss vss sg13_lv_nmos w=0.5u l=0.13u
xheld_p stop_held enable vdda vdda sg13_lv_pmos w=1u l=0.13u

xgclk_p1 gclk_a clock_n vdda vdda sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xgclk_p2 gclk stop_held gclk_a vdda sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xgclk_n1 gclk clock_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgclk_n2 gclk stop_held vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* stage 1, sizes of the reference stage, delay_tspc vdd 1.5 cload 5
* while held, gclk is low and q1 to q3 are pulled high, so no node is left floating
xst1_p1 st1_a q1 vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xst1_p2 st1_b gclk st1_a vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xst1_n1 st1_b q1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xst1_p3 st1_c gclk vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xst1_n2 st1_c st1_b st1_d vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xst1_n3 st1_d gclk vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xst1_p4 q1 st1_c vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xst1_n4 q1 gclk st1_e vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xst1_n5 st1_e st1_c vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xst1_r q1 enable vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xst1i_n clock2 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xst1i_p clock2 q1 vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* stage 2 at half the clock, delay_tspc vdd 1.5 cload 2
xst2_p1 st2_a q2 vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xst2_p2 st2_b clock2 st2_a vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xst2_n1 st2_b q2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xst2_p3 st2_c clock2 vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xst2_n2 st2_c st2_b st2_d vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xst2_n3 st2_d clock2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xst2_p4 q2 st2_c vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xst2_n4 q2 clock2 st2_e vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xst2_n5 st2_e st2_c vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xst2_r q2 enable vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xst2i_n clock3 q2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xst2i_p clock3 q2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u

* stage 3
xst3_p1 st3_a q3 vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xst3_p2 st3_b clock3 st3_a vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xst3_n1 st3_b q3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xst3_p3 st3_c clock3 vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xst3_n2 st3_c st3_b st3_d vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xst3_n3 st3_d clock3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xst3_p4 q3 st3_c vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xst3_n4 q3 clock3 st3_e vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xst3_n5 st3_e st3_c vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xst3_r q3 enable vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* output, pfd flops, tspc_div4 and wire
xout1_n out_n q3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xout1_p out_n q3 vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xout2_n out out_n vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xout2_p out out_n vdda vdda sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends tspc_div8
