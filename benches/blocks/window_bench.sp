* window testbench circuit and threshold search, shared by the corner decks
.include ../../blocks/lshift.spice
.include ../../blocks/bias.spice
.include ../../blocks/pfd.spice
.include ../../blocks/tspc_div4.spice
.include ../../blocks/window.spice
.include sg13g2_stdcell.spice
.param tref=1n tfb=1n

* supplies and bias
vsupa vdda 0 {vdda_v}
vsupd vddd 0 {vddd_v}
ren vddd en 1k
xbias en ib_vco ib_buf ib_out ib_div1 ib_div2 ib_c2c ib_cp ib_win vmid vddd vdda 0 bias
xqvco ib_vco ib_vco 0 0 npn13G2 Nx=1
xqbuf ib_buf ib_buf 0 0 npn13G2 Nx=1
xqout ib_out ib_out 0 0 npn13G2 Nx=1
xqdiv1 ib_div1 ib_div1 0 0 npn13G2 Nx=1
xqdiv2 ib_div2 ib_div2 0 0 npn13G2 Nx=1
xqc2c ib_c2c ib_c2c 0 0 npn13G2 Nx=1
xmcp ib_cp ib_cp 0 0 sg13_lv_nmos w=4u l=0.5u
xwwin ib_win 0 cparasitic c=20f

* reference and feedback, 312.5 mhz with 50 ps edges through 50 ohm
vref refsrc 0 pulse(0 {vdda_v} {tref} 50p 50p 1.55n 3.2n)
rref refsrc ref 50
vfb fbsrc 0 pulse(0 {vdda_v} {tfb} 50p 50p 1.55n 3.2n)
rfb fbsrc fb 50
xwref ref 0 cparasitic c=10f
xwfb fb 0 cparasitic c=10f

* pfd, pump gates estimated, and ref4
xpfd ref fb up upb dn dnb vdda 0 pfd
xpup up 0 cparasitic c=15f
xpupb upb 0 cparasitic c=20f
xpdn dn 0 cparasitic c=15f
xpdnb dnb 0 cparasitic c=20f
xdiv4 ref ref4 vddd 0 tspc_div4
xwref4 ref4 0 cparasitic c=10f

* window into the logic
xwin up dn ref4 wide ib_win vddd vdda 0 window
xlogic wide 0 cparasitic c=10f
xwwide wide 0 cparasitic c=10f

.control
op
let vhalf = v(vdda)/2
set vhalf = "$&vhalf"

* bisection on the skew of fb behind ref (up order) and of ref behind fb (dn order)
* the state is kept in control variables, since every tran opens a new plot
foreach order up dn
  set lo = 0
  set hi = 400e-12
  set step = 0
  repeat 7
    let mid = ($lo + $hi)/2
    let late = 1e-9+mid
    if $order eq up
      alterparam tref=1n
      alterparam tfb=$&late
    else
      alterparam tref=$&late
      alterparam tfb=1n
    end
    set mid = "$&mid"
    reset
    tran 2p 42n 0 5p

    * input skew seen by the window on the tenth pfd cycle
    meas tran tup when v(up)=$vhalf rise=10
    meas tran tdn when v(dn)=$vhalf rise=10
    let difference = abs(tdn-tup)*1e12

    * wide 1 ns after the third ref4 fall, which follows at least two full ref4 periods
    * the divider wakes at any phase, so the read is placed by the measured edge
    let tfall = 0
    meas tran tfall when v(ref4)=0.6 fall=3
    if tfall lt 20e-9
      echo "error: ref4 has no third falling edge"
      quit 1
    end
    let tread = tfall+1e-9
    set tread = "$&tread"
    let wide_late = -1
    meas tran wide_late find v(wide) at=$tread
    if wide_late lt 0
      echo "error: wide not read"
      quit 1
    end
    if wide_late gt 0.6
      set hi = $mid
    else
      set lo = $mid
    end
    let step = $step+1
    set step = "$&step"
    let requested = $mid*1e12
    echo "step $step order $order skew $&requested ps up-dn $&difference ps wide $&wide_late"
  end
  let threshold = ($lo + $hi)/2*1e12
  let bracket = ($hi - $lo)*1e12
  echo "order $order threshold $&threshold ps bracket $&bracket ps"
end
.endc
