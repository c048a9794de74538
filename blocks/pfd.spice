.subckt pfd ref fb up upb dn dnb vdda vss

* reference side tspc stage
xmu1 nua ref vdda vdda sg13_lv_pmos w=1u l=0.13u
xmu2 nu rst nua vdda sg13_lv_pmos w=1u l=0.13u
xmu3 nu rst vss vss sg13_lv_nmos w=0.5u l=0.13u
xmu4 ubar nu vdda vdda sg13_lv_pmos w=1u l=0.13u
xmu5 ubar ref xu vss sg13_lv_nmos w=1u l=0.13u
xmu6 xu nu vss vss sg13_lv_nmos w=1u l=0.13u
xmu7 ua ubar vss vss sg13_lv_nmos w=0.5u l=0.13u
xmu8 ua ubar vdda vdda sg13_lv_pmos w=1u l=0.13u

* feedback side tspc stage
xmd1 nda fb vdda vdda sg13_lv_pmos w=1u l=0.13u
xmd2 nd rst nda vdda sg13_lv_pmos w=1u l=0.13u
xmd3 nd rst vss vss sg13_lv_nmos w=0.5u l=0.13u
xmd4 dbar nd vdda vdda sg13_lv_pmos w=1u l=0.13u
xmd5 dbar fb xd vss sg13_lv_nmos w=1u l=0.13u
xmd6 xd nd vss vss sg13_lv_nmos w=1u l=0.13u
xmd7 da dbar vss vss sg13_lv_nmos w=0.5u l=0.13u
xmd8 da dbar vdda vdda sg13_lv_pmos w=1u l=0.13u

* reset with delay
xmr1 rsa ubar vdda vdda sg13_lv_pmos w=1u l=0.13u
xmr2 rsn dbar rsa vdda sg13_lv_pmos w=1u l=0.13u
xmr5 rsb dbar vdda vdda sg13_lv_pmos w=1u l=0.13u
xmr6 rsn ubar rsb vdda sg13_lv_pmos w=1u l=0.13u
xmr3 rsn ubar vss vss sg13_lv_nmos w=0.5u l=0.13u
xmr4 rsn dbar vss vss sg13_lv_nmos w=0.5u l=0.13u
xrd1 rsi rsn vdda vss sg13g2_inv_1
xrd2 rst rsi vdda vss sg13g2_inv_1

* up outputs
xmua1 uc ua vss vss sg13_lv_nmos w=0.5u l=0.13u
xmua2 uc ua vdda vdda sg13_lv_pmos w=1u l=0.13u
xmua3 up uc vss vss sg13_lv_nmos w=1u l=0.13u
xmua4 up uc vdda vdda sg13_lv_pmos w=2u l=0.13u
xmub1 ua vdda ub vss sg13_lv_nmos w=0.5u l=0.13u
xmub2 ua vss ub vdda sg13_lv_pmos w=0.5u l=0.13u
xmub3 upb ub vss vss sg13_lv_nmos w=1u l=0.13u
xmub4 upb ub vdda vdda sg13_lv_pmos w=2u l=0.13u

* down outputs
xmda1 dc da vss vss sg13_lv_nmos w=0.5u l=0.13u
xmda2 dc da vdda vdda sg13_lv_pmos w=1u l=0.13u
xmda3 dn dc vss vss sg13_lv_nmos w=1u l=0.13u
xmda4 dn dc vdda vdda sg13_lv_pmos w=2u l=0.13u
xmdb1 da vdda db vss sg13_lv_nmos w=0.5u l=0.13u
xmdb2 da vss db vdda sg13_lv_pmos w=0.5u l=0.13u
xmdb3 dnb db vss vss sg13_lv_nmos w=1u l=0.13u
xmdb4 dnb db vdda vdda sg13_lv_pmos w=2u l=0.13u
.ends pfd
