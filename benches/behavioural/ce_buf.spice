* behavioural tank buffer
.subckt ce_buf in_p in_n out_p out_n ibias vdda vss
bp out_p vss v = v(vdda,vss) - 0.2 + 0.5*v(in_p,in_n)
bn out_n vss v = v(vdda,vss) - 0.2 - 0.5*v(in_p,in_n)
rbias ibias vss 5k
.ends ce_buf
