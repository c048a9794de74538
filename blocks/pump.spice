.subckt pump up upb dn dnb dis vctl ibias vddd vdda vss

* bias input
xmbt ibias ibias nb vss sg13_lv_nmos w=10u l=0.5u
xmbb nb nb vss vss sg13_lv_nmos w=10u l=0.5u m=2

* pmos reference
xmbn pb nb vss vss sg13_lv_nmos w=10u l=0.5u m=2
xmbp pb pb vdda vdda sg13_lv_pmos w=10u l=0.5u m=8

* pump currents
xmsp sp pb vdda vdda sg13_lv_pmos w=10u l=0.5u m=16
xmsn sn nb vss vss sg13_lv_nmos w=10u l=0.5u m=4

* steering switches
xmwuo vctl guo sp vdda sg13_lv_pmos w=20u l=0.13u ng=4
xmwud dump gud sp vdda sg13_lv_pmos w=20u l=0.13u ng=4
xmwdo vctl gdo sn vss sg13_lv_nmos w=10u l=0.13u ng=2
xmwdd dump gdd sn vss sg13_lv_nmos w=10u l=0.13u ng=2

* disable level shift
xls dis disa vddd vdda vss lshift
xmdi1 disb disa vss vss sg13_lv_nmos w=0.5u l=0.13u
xmdi2 disb disa vdda vdda sg13_lv_pmos w=1u l=0.13u

* guo = nand(up, disb)
xmg1 guo up vdda vdda sg13_lv_pmos w=2u l=0.13u
xmg2 guo disb vdda vdda sg13_lv_pmos w=2u l=0.13u
xmg3 guo up g1 vss sg13_lv_nmos w=2u l=0.13u
xmg4 g1 disb vss vss sg13_lv_nmos w=2u l=0.13u

* gud = nor(upb, disa)
xmg5 g2 disa vdda vdda sg13_lv_pmos w=6u l=0.13u
xmg6 gud upb g2 vdda sg13_lv_pmos w=6u l=0.13u
xmg7 gud upb vss vss sg13_lv_nmos w=1u l=0.13u
xmg8 gud disa vss vss sg13_lv_nmos w=1u l=0.13u

* gdo = nor(dnb, disa)
xmg9 g3 disa vdda vdda sg13_lv_pmos w=6u l=0.13u
xmg10 gdo dnb g3 vdda sg13_lv_pmos w=6u l=0.13u
xmg11 gdo dnb vss vss sg13_lv_nmos w=1u l=0.13u
xmg12 gdo disa vss vss sg13_lv_nmos w=1u l=0.13u

* gdd = nand(dn, disb)
xmg13 gdd dn vdda vdda sg13_lv_pmos w=2u l=0.13u
xmg14 gdd disb vdda vdda sg13_lv_pmos w=2u l=0.13u
xmg15 gdd dn g4 vss sg13_lv_nmos w=2u l=0.13u
xmg16 g4 disb vss vss sg13_lv_nmos w=2u l=0.13u

* dump buffer, nmos input pair
xmat ta nb vss vss sg13_lv_nmos w=4u l=0.5u
xma1 la dump ta vss sg13_lv_nmos w=4u l=0.5u
xma2 o1 vctl ta vss sg13_lv_nmos w=4u l=0.5u
xma3 la la vdda vdda sg13_lv_pmos w=2u l=0.5u
xma4 o1 la vdda vdda sg13_lv_pmos w=2u l=0.5u

* dump buffer, pmos input pair
xmbt2 tb pb vdda vdda sg13_lv_pmos w=10u l=0.5u m=2
xmb1 lb dump tb vdda sg13_lv_pmos w=10u l=0.5u
xmb2 o1 vctl tb vdda sg13_lv_pmos w=10u l=0.5u
xmb3 lb lb vss vss sg13_lv_nmos w=2u l=0.5u
xmb4 o1 lb vss vss sg13_lv_nmos w=2u l=0.5u

* dump buffer, output stage
xmo1 dump o1 vdda vdda sg13_lv_pmos w=40u l=0.26u ng=8
xmo2 dump nb vss vss sg13_lv_nmos w=10u l=0.5u m=4
xrz o1 oz vss rppd w=1u l=4u
xcc oz dump cap_cmim w=20u l=20u
xcd dump vss cap_cmim w=25u l=25u
.ends pump
