npn13G2 base-collector junction c-v, emitter tied to base


* junction under test, reverse bias on the collector
vrev col 0 dc 0
vac anode 0 dc 0 ac 1
xq col anode anode 0 npn13G2 Nx=1

.control
echo "temp_c,vrev_v,c_ff,i_a" > varactor_cv.csv
foreach tc 27 125 -40
  option temp = $tc
  foreach vr -0.6 -0.5 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6
    alter vrev dc = $vr
    op
    let ij = -i(vrev)
    ac lin 1 10g 10g
    let cj = imag(-i(vac))/(2*pi*10e9)*1e15
    echo "$tc,$vr,$&cj,$&op1.ij" >> varactor_cv.csv
    destroy all
  end
end
.endc
.end
