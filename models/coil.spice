* centre-tapped differential coil, pi model
.subckt coil tank_p tank_n ct

* two coupled halves, 0.4 nh differential
* series loss sets q = 10 at 10 ghz on the differential inductance
* both halves written in the direction of the differential current
lhalf_p tank_p mid_p 0.1333n
rhalf_p mid_p ct 1.225
rhalf_n ct mid_n 1.225
lhalf_n mid_n tank_n 0.1333n
kcoil lhalf_p lhalf_n 0.5

* substrate capacitance
csub_p tank_p 0 20f
csub_n tank_n 0 20f
csub_ct ct 0 8f
.ends coil
