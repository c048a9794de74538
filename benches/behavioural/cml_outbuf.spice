* behavioural output buffer
.subckt cml_outbuf in_p in_n out_p out_n ibias vdda vss
bp op vss v = v(vdda,vss) - 0.2 + 0.5*v(in_p,in_n)
bn on vss v = v(vdda,vss) - 0.2 - 0.5*v(in_p,in_n)
rp op out_p 50
rn on out_n 50
rbias ibias vss 5k
.ends cml_outbuf
