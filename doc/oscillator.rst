Oscillator
==========

The tank is a 0.4 nH coil with a Q of 10, tuned by a 4-bit cap_cmim bank and by a varactor of
624 npn13G2 base-collector junctions a side. The junctions' bases are AC-coupled to the tank and
held at vvar. 464 of them have their collectors on vctl and tune the loop. The other 160 have
their collectors on vtc, a bias that rises with temperature, and serve only to cancel the tank's
drift. The preset voltage vmid is set at the control window's frequency centre.

Bias voltages
-------------

vvar is a VBE multiplier of 1.5 less a 20 uA bias unit through rppd. It falls with temperature,
so the reverse bias of every junction grows when hot. Its range is fixed by two limits. Cold, the
swing at vctl 0 must not forward-bias the junctions (a 0.69 V peak draws 70 uA at -40 C), and hot,
at VDDA 1.575 V and vctl at VDDA, no collector-emitter voltage may exceed 1.6 V. Between those
limits vvar alone leaves a drift of -0.88 %, because the junction's own capacitance rises with
temperature.

vtc is VDDA less two VBE of a low-density npn13G2. The junctions on it are not bound by the
range of vctl, so their reverse bias swings 0.67 V over temperature against the 0.18 V of vvar.

vmid is 0.4225 of VDDA from an rppd divider of its own, buffered as before. The reference current
still takes VDDA/2.

.. list-table:: Bias voltages at tt (``python3 benches/blocks/vco.py tt --part centre drift``)
   :header-rows: 1

   * - node
     - -40 C
     - 27 C
     - 125 C
   * - vvar
     - 0.401 V
     - 0.328 V
     - 0.223 V
   * - vtc
     - 0.066 V
     - 0.241 V
     - 0.558 V
   * - vmid
     - 0.633 V
     - 0.633 V
     - 0.633 V

Control window centre
---------------------

The tuning curve compresses towards high vctl, so the frequency halfway between f(0.3 V) and
f(1.2 V) lies below the window's middle voltage. The table gives the band that the search leaves
near 10 GHz at each corner, at the corner's own temperature and supply
(``python3 benches/blocks/vco.py CORNER --part centre --band N``).

.. list-table::
   :header-rows: 1

   * - corner
     - band
     - f(0.3 V)
     - f(1.2 V)
     - span
     - centre at
     - vmid
   * - tt, 27 C
     - 6
     - 9.878 GHz
     - 10.045 GHz
     - 168 MHz
     - 0.634 V
     - 0.633 V
   * - slow, 125 C
     - 2
     - 9.820 GHz
     - 10.050 GHz
     - 230 MHz
     - 0.618 V
     - 0.601 V
   * - fast, -40 C
     - 11
     - 9.905 GHz
     - 10.034 GHz
     - 128 MHz
     - 0.644 V
     - 0.665 V

The fast corner's window, at -40 C, is narrower than the 166 MHz of the lock point budget (the
previous varactor bias gave 150 MHz there), and it only just holds the search's residual of
+-64 MHz.

Drift with codes held
---------------------

Each process corner's models were run at -40 C and at 125 C with the corner's supply and the
codes held (``python3 benches/blocks/vco.py CORNER --part centre drift --band N``, temperature
set by ``option temp`` in each run).

.. list-table::
   :header-rows: 1

   * - process, band
     - vctl
     - f at -40 C
     - f at 125 C
     - drift
   * - tt, 6
     - 0.3 V
     - 9.8986 GHz
     - 9.8331 GHz
     - -0.662 %
   * - tt, 6
     - 0.75 V
     - 9.9933 GHz
     - 9.9587 GHz
     - -0.346 %
   * - tt, 6
     - 1.2 V
     - 10.0521 GHz
     - 10.0283 GHz
     - -0.236 %
   * - slow, 2
     - 0.3 V
     - 9.9076 GHz
     - 9.8197 GHz
     - -0.888 %
   * - slow, 2
     - 0.75 V
     - 10.0181 GHz
     - 9.9678 GHz
     - -0.503 %
   * - slow, 2
     - 1.2 V
     - 10.0869 GHz
     - 10.0497 GHz
     - -0.369 %
   * - fast, 11
     - 0.3 V
     - 9.9052 GHz
     - 9.8478 GHz
     - -0.579 %
   * - fast, 11
     - 0.75 V
     - 9.9843 GHz
     - 9.9536 GHz
     - -0.307 %
   * - fast, 11
     - 1.2 V
     - 10.0336 GHz
     - 10.0123 GHz
     - -0.212 %

The lock vctl at one extreme for codes found at the other follows from the same runs. The search
leaves the loop at vmid, or up to 64 MHz either side of it. Points outside 0.3 to 1.2 V are
extrapolated from the curve's end segment.

.. list-table::
   :header-rows: 1

   * - process
     - found at -40 C
     - held to 125 C
     - found at 125 C
     - held to -40 C
   * - tt
     - 0.330 / 0.633 / 1.052 V
     - 0.557 / 0.815 / 1.229 V
     - 0.404 / 0.633 / 0.953 V
     - 0.127 / 0.431 / 0.735 V
   * - slow
     - 0.341 / 0.602 / 0.930 V
     - 0.598 / 0.826 / 1.178 V
     - 0.407 / 0.601 / 0.833 V
     - 0.085 / 0.346 / 0.606 V
   * - fast
     - 0.301 / 0.665 / 1.199 V
     - 0.545 / 0.871 / 1.362 V
     - 0.393 / 0.665 / 1.088 V
     - 0.098 / 0.462 / 0.872 V

From vmid the lock point moves by 0.18 to 0.26 V. With the largest residual it leaves the
0.3 to 1.2 V window at every process corner (at slow only from 125 to -40 C), so the drift row
is not met yet. The drift must come down to about 0.35 % over the whole window (it is 0.58 to
0.89 % at vctl 0.3 V), or a slow centring path must take up the rest.

With the 160 compensating junctions moved back onto vctl (a dead copy of the compensation) the
drift at tt, band 6, vctl 0.75 V reads -0.858 % instead of -0.346 %.

Collector-emitter limit when hot
--------------------------------

The vco bench runs every band at 125 C, VDDA 1.575 V and vctl at VDDA in each corner's process
(figure ``vce_hot_v``, row vce_hot). The varactor's collectors on vctl set the peak.

.. list-table:: ``signoff sim signoff/liftick.toml vco --corner CORNER -j 1``
   :header-rows: 1

   * - row
     - tt
     - slow
     - fast
     - limit
   * - vce_hot
     - 1.532 V
     - 1.489 V
     - 1.581 V
     - at most 1.6 V
   * - vce_peak
     - 1.337 V
     - 1.293 V
     - 1.465 V
     - at most 1.6 V
   * - range_low
     - 9.032 GHz
     - 8.563 GHz
     - 9.545 GHz
     - at most 9.75 GHz
   * - range_high
     - 10.802 GHz
     - 10.314 GHz
     - 11.326 GHz
     - at least 10.25 GHz
   * - band_overlap
     - 38.4 %
     - 71.5 %
     - 21.0 %
     - at least 20 %
   * - reach_low
     - 8.916 GHz
     - 8.375 GHz
     - 9.454 GHz
     - at least 8.0 GHz
   * - reach_high
     - 10.840 GHz
     - 10.347 GHz
     - 11.370 GHz
     - at most 12.0 GHz
   * - clock_swing
     - 784 mV
     - 521 mV
     - 969 mV
     - at least 400 mV

The previous varactor bias, 0.09 V at that crossing, read 1.694 V at fast
(``python3 benches/blocks/vco.py fast --part hot``), so the row fails on it. The oscillator gain
over the window now spans 127 to 278 MHz/V over the bands and corners.
