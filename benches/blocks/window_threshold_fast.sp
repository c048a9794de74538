window threshold at fast
.lib cornerMOSlv.lib mos_ff
.lib cornerHBT.lib hbt_bcs
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.param vdda_v=1.575 vddd_v=1.26
.temp -40
.include window_bench.sp
.end
