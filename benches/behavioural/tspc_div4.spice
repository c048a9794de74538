* behavioural divide-by-4
.subckt tspc_div4 clk out vddd vss
ain [clk] [dclk] sense
adiv dclk q quarter
aout [q] [out] level
.model sense adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model quarter d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay=80p fall_delay=80p)
.model level dac_bridge(out_low=0 out_high=1.2 t_rise=50p t_fall=50p)
.ends tspc_div4
