* behavioural pump of 200 uA
.subckt pump up upb dn dnb dis vctl ibias vddd vdda vss
bcp vss vctl i = (v(dis,vss) < 0.6)*200u*(v(up,vss) - v(dn,vss))/1.5
rbias ibias vss 5k
.ends pump
