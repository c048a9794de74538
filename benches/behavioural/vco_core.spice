* behavioural oscillator: a quadrature integrator pair whose rate follows band and vctl
.subckt vco_core tank_p tank_n vctl b0 b1 b2 b3 ibias vdda vss
.param fcentre=10.0e9 fstep=120e6 kvco=230e6 vcentre=0.75 amplitude=0.3

bcode code vss v = (v(b0,vss)>0.6) + 2*(v(b1,vss)>0.6) + 4*(v(b2,vss)>0.6) + 8*(v(b3,vss)>0.6)
bomega omega vss v = 6.283185307e-9*(fcentre + fstep*(7.5 - v(code,vss)) + kvco*(v(vctl,vss) - vcentre))

* states in volts on 1 nF, so a current of omega times a state turns them at omega
cx x vss 1n
cy y vss 1n
rx x vss 1g
ry y vss 1g
bx vss x i = -v(omega,vss)*v(y,vss) + 0.05*v(omega,vss)*(1 - v(x,vss)*v(x,vss) - v(y,vss)*v(y,vss))*v(x,vss)
by vss y i = v(omega,vss)*v(x,vss) + 0.05*v(omega,vss)*(1 - v(x,vss)*v(x,vss) - v(y,vss)*v(y,vss))*v(y,vss)

* start-up kick
ikick vss x pwl(0 0 10p 1m 20p 0)

btp tank_p vss v = v(vdda,vss) + amplitude*v(x,vss)
btn tank_n vss v = v(vdda,vss) - amplitude*v(x,vss)
rbias ibias vss 5k
.ends vco_core
