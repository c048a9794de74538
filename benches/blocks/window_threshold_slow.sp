window threshold at slow
.lib cornerMOSlv.lib mos_ss
.lib cornerHBT.lib hbt_wcs
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.param vdda_v=1.425 vddd_v=1.14
.temp 125
.include window_bench.sp
.end
