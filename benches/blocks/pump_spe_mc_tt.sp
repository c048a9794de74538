pfd and pump static phase error under mismatch at tt
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.param vdda_v=1.5 vddd_v=1.2
.temp 27
.include pump_spe_loads.sp
.include pump_spe_mc_run.sp
.end
