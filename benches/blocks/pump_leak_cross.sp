pump leakage when disabled, vdda 1.575 v and vddd 1.14 v, tt devices
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdda_v=1.575 vddd_v=1.14
.temp 27
.include pump_spe_loads.sp
.include pump_leak_run.sp
.end
