* behavioural coil: the behavioural oscillator forces its tank, so the coil is left open
.subckt coil tank_p tank_n ct
rp tank_p ct 1g
rn tank_n ct 1g
.ends coil
