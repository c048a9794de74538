* behavioural cml to cmos converter
.subckt cml2cmos in_p in_n out ibias vdda vss
bin diff vss v = v(in_p,in_n)
ain [diff] [d] sense
aout [d] [out] level
.model sense adc_bridge(in_low=-0.02 in_high=0.02 rise_delay=20p fall_delay=20p)
.model level dac_bridge(out_low=0 out_high=1.5 t_rise=30p t_fall=30p)
rbias ibias vss 5k
.ends cml2cmos
