* preset gate resistance at vctl 0.75 v, shared by the corner decks
.include ../../blocks/lshift.spice
.include ../../blocks/lpf.spice

vsupa vdda 0 {vdda_v}
vsupd vddd 0 {vddd_v}
vpre pres 0 {vddd_v}
rpre pres preset 1k
vmid vmid 0 0.75
vctl vctl 0 0.755
xlpf vctl vmid preset vddd vdda 0 lpf

* c1 node held at vmid, so the gate on vctl is measured alone
vc1 xlpf.vz 0 0.75

.control
op
let ron = 5m/i(vmid)
echo "preset gate on-resistance $&ron ohm at vctl 0.75 v"
.endc
