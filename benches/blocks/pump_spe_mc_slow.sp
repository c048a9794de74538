pfd and pump static phase error under mismatch at slow
.lib cornerMOSlv.lib mos_ss_mismatch
.lib cornerHBT.lib hbt_wcs
.lib cornerRES.lib res_wcs_mismatch
.lib cornerCAP.lib cap_wcs_mismatch
.param vdda_v=1.425 vddd_v=1.14
.temp 125
.include pump_spe_loads.sp
.include pump_spe_mc_run.sp
.end
