* behavioural bias: ideal currents into each block
.subckt bias en ib_vco ib_buf ib_out ib_div1 ib_div2 ib_c2c ib_cp ib_win vmid vddd vdda vss
i1 vdda ib_vco 100u
i2 vdda ib_buf 100u
i3 vdda ib_out 100u
i4 vdda ib_div1 100u
i5 vdda ib_div2 60u
i6 vdda ib_c2c 100u
i7 vdda ib_cp 100u
i8 vdda ib_win 100u
bmid midsource vss v = 0.5*v(vdda,vss)
rmid midsource vmid 1k
.ends bias
