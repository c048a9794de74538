* vddd to vdda level shifter
.subckt lshift in out vddd vdda vss

* input inverter on vddd
xmn1 inb in vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp1 inb in vddd vddd sg13_lv_pmos w=1u l=0.13u

* cross-coupled latch on vdda
* pull-downs four times the pmos strength so the latch flips at vddd 1.14 v, ss, 125 c
xmn2 nb in vss vss sg13_lv_nmos w=2u l=0.13u
xmn3 na inb vss vss sg13_lv_nmos w=2u l=0.13u
xmp2 nb na vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xmp3 na nb vdda vdda sg13_lv_pmos w=0.5u l=0.13u

* output inverter on vdda
xmn4 out nb vss vss sg13_lv_nmos w=1u l=0.13u
xmp4 out nb vdda vdda sg13_lv_pmos w=2u l=0.13u
.ends lshift
