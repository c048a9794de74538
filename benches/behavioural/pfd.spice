* behavioural tri-state pfd with a 120 ps reset delay
.subckt pfd ref fb up upb dn dnb vdda vss
ain [ref fb] [dref dfb] sense
ahigh one pullup
aup one dref NULL reset dup dupb flop
adn one dfb NULL reset ddn ddnb flop
aand [dup ddn] reset delay
aout [dup dupb ddn ddnb] [up upb dn dnb] level
.model sense adc_bridge(in_low=0.6 in_high=0.9 rise_delay=1p fall_delay=1p)
.model pullup d_pullup(load=1e-15)
.model flop d_dff(clk_delay=1p set_delay=1p reset_delay=20p rise_delay=40p fall_delay=40p)
.model delay d_and(rise_delay=120p fall_delay=20p)
.model level dac_bridge(out_low=0 out_high=1.5 t_rise=30p t_fall=30p)
.ends pfd
