loop filter preset settling at tt
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdda_v=1.5 vddd_v=1.2
.temp 27
.include lpf_loads.sp
.end
