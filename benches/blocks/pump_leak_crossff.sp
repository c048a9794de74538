pump leakage when disabled, vdda 1.575 v and vddd 1.14 v, ff devices at -40 c
.lib cornerMOSlv.lib mos_ff
.lib cornerHBT.lib hbt_bcs
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.param vdda_v=1.575 vddd_v=1.14
.temp -40
.include pump_spe_loads.sp
.include pump_leak_run.sp
.end
