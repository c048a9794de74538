* behavioural loop filter with an ideal preset switch
.subckt lpf vctl vmid preset vddd vdda vss
r1 vctl vz 8k
c1 vz vss 55p
c2 vctl vss 3.7p
spreset vctl vmid preset vss closed
.model closed sw(vt=0.6 vh=0.05 ron=200 roff=1e12)
.ends lpf
