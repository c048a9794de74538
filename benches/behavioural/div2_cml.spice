* behavioural divide-by-2 on the rising crossings of the differential input
.subckt div2_cml in_p in_n i_p i_n q_p q_n ibias vdda vss
bin diff vss v = v(in_p,in_n)
ain [diff] [clk] sense
adiv clk q half
ainv q qb invert
aout [q qb q qb] [i_p i_n q_p q_n] level
rbias ibias vss 5k
.model sense adc_bridge(in_low=-0.02 in_high=0.02 rise_delay=1p fall_delay=1p)
.model half d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=15p fall_delay=15p)
.model invert d_inverter(rise_delay=1p fall_delay=1p)
.model level dac_bridge(out_low=1.2 out_high=1.5 t_rise=15p t_fall=15p)
.ends div2_cml
