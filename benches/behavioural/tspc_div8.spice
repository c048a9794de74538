* behavioural divide-by-8; realign, sampled on ref, stops its clock
.subckt tspc_div8 clk ref realign out vddd vdda vss
ain [clk ref realign] [dclk dref dreal] sense
async dreal dref NULL NULL hold holdb flop
agate [dclk holdb] gated and
adiv gated q eighth
aout [q] [out] level
.model sense adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=30p fall_delay=30p)
.model and d_and(rise_delay=10p fall_delay=10p)
.model eighth d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=60p fall_delay=60p)
.model level dac_bridge(out_low=0 out_high=1.5 t_rise=40p t_fall=40p)
.ends tspc_div8
