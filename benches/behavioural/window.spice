* behavioural window: wide held low
.subckt window up dn ref4 wide ibias vddd vdda vss
rwide wide vss 10k
rbias ibias vss 5k
.ends window
