Oscillator
==========

The tank is a 0.4 nH coil with a Q of 10, tuned by a 4-bit cap_cmim bank and by a varactor of
624 npn13G2 base-collector junctions a side. The junctions' bases are AC-coupled to the tank and
held at vvar, a bias that falls with temperature. 504 of them have their collectors on vctl and
tune the loop. The other 120 have their collectors on vtc, a bias that rises with temperature,
and serve only to cancel the drift that vvar leaves. The preset voltage vmid is set at the
control window's frequency centre.

Bias voltages
-------------

vvar is a VBE multiplier of 1.5 less a level shift, a 20 uA bias unit through rppd and rsil in
series. About two thirds of the shift's resistance is rsil, whose temperature coefficient of
+3100 ppm/K makes the shift rise with temperature, so vvar falls by 0.32 V from -40 to 125 C.

At a fixed reverse bias the junction's capacitance rises with temperature, and most near zero
bias. A vvar that falls too little therefore leaves a drift that is largest at low vctl, and a
collector bias on a share of the junctions can only add a correction that is nearly the same at
every vctl. The fall of vvar sets the drift's slope over the window and the vtc share sets its
level.

vvar is bound at both ends. Hot, at VDDA 1.575 V and vctl at VDDA, no collector-emitter voltage
may exceed 1.6 V (row vce_hot), so the hot end is kept where it was. Cold, the tank swing
forward-biases the junctions near its peaks below the control window: at fast, -40 C, band 11,
the varactor draws 5.8 uA out of vctl at vctl 0 and 0.3 uA at vctl 0.3 V, and the tank swings
0.84 V peak to peak at vctl 0, against 0.87 V with the earlier bias of 4902c9c (development runs
recorded at 6adcb16 and, for the earlier bias, at e8ec221; their command is not recorded).

vtc is VDDA less two VBE of a low-density npn13G2. Its junctions are not bound by the range of
vctl, so their reverse bias swings 0.49 V over temperature.

vmid is 0.4225 of VDDA from an rppd divider of its own, buffered. The reference current still
takes VDDA/2.

.. list-table:: Bias voltages at tt (``python3 benches/blocks/vco.py tt --part centre drift``,
   recorded at 6adcb16)
   :header-rows: 1

   * - node
     - -40 C
     - 27 C
     - 125 C
   * - vvar
     - 0.549 V
     - 0.410 V
     - 0.228 V
   * - vtc
     - 0.065 V
     - 0.241 V
     - 0.558 V
   * - vmid
     - 0.633 V
     - 0.633 V
     - 0.633 V

Control window centre
---------------------

The tuning curve compresses towards high vctl, so the frequency halfway between f(0.3 V) and
f(1.2 V) lies below the window's middle voltage. The table gives two bands near 10 GHz at each
corner, at the corner's own temperature and supply
(``python3 benches/blocks/vco.py CORNER --part centre --band N``). These development runs, and
those of the next section, were recorded at 6adcb16 on the oscillator of 6a8e5de, whose blocks
4b093bc holds unchanged; the divide-by-2 was then its schematic, where runs outside signoff now
take its extraction. The sign-off does not make them. Their vmid agrees with the loop bench's in
the sign-off run of 4b093bc (0.6333, 0.6013 and 0.6653 V at tt, slow and fast).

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
     - 5
     - 9.930 GHz
     - 10.138 GHz
     - 209 MHz
     - 0.624 V
     - 0.633 V
   * - tt, 27 C
     - 6
     - 9.816 GHz
     - 10.018 GHz
     - 202 MHz
     - 0.624 V
     - 0.633 V
   * - slow, 125 C
     - 1
     - 9.909 GHz
     - 10.169 GHz
     - 260 MHz
     - 0.616 V
     - 0.601 V
   * - slow, 125 C
     - 2
     - 9.783 GHz
     - 10.033 GHz
     - 250 MHz
     - 0.619 V
     - 0.601 V
   * - fast, -40 C
     - 10
     - 9.907 GHz
     - 10.082 GHz
     - 175 MHz
     - 0.623 V
     - 0.665 V
   * - fast, -40 C
     - 11
     - 9.819 GHz
     - 9.990 GHz
     - 171 MHz
     - 0.622 V
     - 0.665 V

The centre lies at 0.616 to 0.624 V at every corner, while vmid follows VDDA, so vmid sits 43 mV
above the centre at fast.

Drift with codes held
---------------------

Each process corner's models were run at -40 C and at 125 C with the corner's supply and the
codes held (``python3 benches/blocks/vco.py CORNER --part centre drift --band N``, temperature
set by ``option temp`` in each run, recorded at 6adcb16).

.. list-table::
   :header-rows: 1

   * - process, band
     - vctl
     - f at -40 C
     - f at 125 C
     - drift
   * - tt, 5
     - 0.3 / 0.75 / 1.2 V
     - 9.9175 / 10.0487 / 10.1233 GHz
     - 9.9122 / 10.0534 / 10.1318 GHz
     - -0.054 / +0.047 / +0.084 %
   * - tt, 6
     - 0.3 / 0.75 / 1.2 V
     - 9.8048 / 9.9314 / 10.0035 GHz
     - 9.7999 / 9.9362 / 10.0120 GHz
     - -0.049 / +0.048 / +0.084 %
   * - slow, 1
     - 0.3 / 0.75 / 1.2 V
     - 9.9346 / 10.0855 / 10.1720 GHz
     - 9.9090 / 10.0768 / 10.1690 GHz
     - -0.258 / -0.087 / -0.029 %
   * - slow, 2
     - 0.3 / 0.75 / 1.2 V
     - 9.8075 / 9.9526 / 10.0357 GHz
     - 9.7830 / 9.9434 / 10.0330 GHz
     - -0.250 / -0.092 / -0.027 %
   * - fast, 10
     - 0.3 / 0.75 / 1.2 V
     - 9.9068 / 10.0189 / 10.0822 GHz
     - 9.9022 / 10.0216 / 10.0878 GHz
     - -0.047 / +0.027 / +0.055 %
   * - fast, 11
     - 0.3 / 0.75 / 1.2 V
     - 9.8189 / 9.9279 / 9.9895 GHz
     - 9.8149 / 9.9312 / 9.9955 GHz
     - -0.041 / +0.033 / +0.060 %

The lock vctl at one extreme for codes found at the other follows from the same runs. The search
leaves the loop at vmid, or up to 64 MHz either side of it (half a band step and one count), and
the table gives the vctl at the other extreme for those three frequencies, interpolated on the
held codes' curve.

.. list-table::
   :header-rows: 1

   * - process, band
     - found at -40 C
     - held to 125 C
     - found at 125 C
     - held to -40 C
   * - tt, 5
     - 0.414 / 0.633 / 0.931 V
     - 0.423 / 0.627 / 0.895 V
     - 0.429 / 0.633 / 0.907 V
     - 0.421 / 0.641 / 0.944 V
   * - tt, 6
     - 0.406 / 0.633 / 0.945 V
     - 0.414 / 0.626 / 0.907 V
     - 0.422 / 0.633 / 0.920 V
     - 0.414 / 0.641 / 0.958 V
   * - slow, 1
     - 0.411 / 0.602 / 0.824 V
     - 0.468 / 0.640 / 0.862 V
     - 0.430 / 0.601 / 0.792 V
     - 0.368 / 0.558 / 0.749 V
   * - slow, 2
     - 0.403 / 0.602 / 0.837 V
     - 0.462 / 0.641 / 0.877 V
     - 0.422 / 0.601 / 0.805 V
     - 0.359 / 0.557 / 0.760 V
   * - fast, 10
     - 0.408 / 0.665 / 1.055 V
     - 0.419 / 0.660 / 1.023 V
     - 0.424 / 0.665 / 1.033 V
     - 0.414 / 0.671 / 1.065 V
   * - fast, 11
     - 0.401 / 0.665 / 1.068 V
     - 0.410 / 0.658 / 1.031 V
     - 0.418 / 0.665 / 1.045 V
     - 0.409 / 0.673 / 1.081 V

From any of these points the lock vctl moves by at most 0.063 V, and every point held to the
other extreme stays within 0.359 to 1.081 V. These are estimates from the tuning curves of two
bands a corner. The rows themselves are judged by the loop bench over every reference and the
codes that its search leaves.

.. list-table:: Bench loop (``python3 benches/pll.py loop``) at each corner, sign-off run of 4b093bc
   :header-rows: 1

   * - row
     - tt
     - slow
     - fast
     - limit
   * - lock_point_drift_min
     - 0.456 V
     - 0.359 V
     - 0.459 V
     - at least 0.3 V
   * - lock_point_drift_max
     - 0.966 V
     - 0.974 V
     - 1.007 V
     - at most 1.2 V
   * - lock_point_min
     - 0.438 V
     - 0.421 V
     - 0.432 V
     - at least 0.35 V
   * - lock_point_max
     - 0.969 V
     - 0.955 V
     - 1.000 V
     - at most 1.15 V
   * - bandwidth
     - 3.15 MHz
     - 4.31 MHz
     - 2.07 MHz
     - 1.5 to 4.5 MHz

The same runs meet peaking, cold_start and relock at every corner. jitter and jitter_stretch are
judged on the noise bench at slow alone, 0.705 ps in the same sign-off run (Noise estimates,
Results at slow). Bandwidth moves up with the oscillator's gain near the lock point, which rose
from 211 to 255 MHz/V at tt (band 5) and from 160 to 214 MHz/V at fast (band 10) over vctl 0.5 to
0.7 V (``python3 benches/blocks/vco.py CORNER --part centre --band N`` on the vco_core of 6a8e5de
and on the earlier one of 4902c9c, recorded at 304e0a3), because the higher vvar holds the
junctions nearer zero bias. With the filter of that time (R1 5.1 kohm, C1 93.9 pF) the loop bench
read 4.67 / 7.34 / 3.40 MHz on the earlier vco_core and 6.18 / 7.90 / 5.35 MHz on the present one
(as recorded at 304e0a3), over the row's 4.5 MHz at tt and slow on the earlier vco_core and at
every corner on the present one. The present design has the filter resized to R1 3.0 kohm and
C1 234.8 pF (39846e0), and the model's linear loop now takes the tuning table's local slope
(de042ec); the sign-off run of 4b093bc meets the row at every corner.

The compensation is checked against a copy with the rsil leg replaced by rppd (0.481 V cold and
0.281 V hot at tt): there the drift at tt, band 6, reads -0.760 / -0.388 / -0.269 % at vctl 0.3 /
0.75 / 1.2 V (a development copy recorded at 6adcb16, whose command is not recorded).

.. list-table:: Drift at tt, band 6, with codes held, before and after (recorded at 6adcb16)
   :header-rows: 1

   * - design
     - vctl 0.3 V
     - vctl 0.75 V
     - vctl 1.2 V
   * - vvar 0.40 to 0.22 V, 160 junctions on vtc
     - -0.678 %
     - -0.365 %
     - -0.253 %
   * - vvar 0.55 to 0.23 V, 120 junctions on vtc
     - -0.049 %
     - +0.048 %
     - +0.084 %

The first row was run with the earlier vco_core, that of 4902c9c, on the same benches. The first
design, vvar alone with every junction on vctl, drifted -0.88 % at vctl 0.75 V, as recorded at
ab36014, where its run is not named.

Oscillator rows
---------------

The vco bench runs every band at vctl 0, 0.3, 0.75, 1.2 V and VDDA at each corner. The vco_hot
bench (``python3 benches/vco.py hot``) runs every band at 125 C, VDDA 1.575 V and vctl at VDDA in
each corner's process (figure ``vce_v``, row vce_hot). The varactor's collectors on vctl set the
hot peak.

.. list-table:: Benches vco (``python3 benches/vco.py``) and vco_hot
   (``python3 benches/vco.py hot``, row vce_hot) at each corner, sign-off run of 4b093bc
   :header-rows: 1

   * - row
     - tt
     - slow
     - fast
     - limit
   * - vce_hot
     - 1.492 V
     - 1.455 V
     - 1.533 V
     - at most 1.6 V
   * - vce_peak
     - 1.262 V
     - 1.262 V
     - 1.464 V
     - at most 1.6 V
   * - range_low
     - 8.986 GHz
     - 8.537 GHz
     - 9.468 GHz
     - at most 9.75 GHz
   * - range_high
     - 10.770 GHz
     - 10.298 GHz
     - 11.265 GHz
     - at least 10.25 GHz
   * - band_overlap
     - 68.4 %
     - 85.2 %
     - 63.8 %
     - at least 20 %
   * - reach_low
     - 8.821 GHz
     - 8.344 GHz
     - 9.313 GHz
     - at least 8.0 GHz
   * - reach_high
     - 10.814 GHz
     - 10.334 GHz
     - 11.318 GHz
     - at most 12.0 GHz
   * - clock_swing
     - 808 mV
     - 562 mV
     - 997 mV
     - at least 400 mV

The oscillator gain over the window spans 170 to 299 MHz/V over the bands and corners (kvco
figures of the same runs), against 127 to 278 MHz/V with the earlier varactor bias (the vco bench as
recorded at ab36014), since more junctions are on vctl and they sit nearer zero bias when cold.
range_high at slow keeps 48 MHz of margin.

Tuning tables
-------------

The loop bench's tables of f(vctl) come from point runs: each (code, vctl) point is one ngspice
process that starts from the operating point at that vctl, runs 3 ns with a 2 ps maximum step and
reads the frequency over the whole cycles from 1.5 to 3 ns. Every code is run at 0.3, 0.75 and
1.2 V. The codes that the search can leave at vmid, for a reference from 304.7 to 320.3 MHz
widened by three counts of the last window and by 0.2 % for the three-point table's error, are
also run at 0.5 and 1.0 V. The drift tables at -40 and 125 C hold the codes that the search leaves
at either temperature, at 0.3, 0.75 and 1.2 V.

The curve bends over the window, so the table's spacing sets the gain that the model reads. Point
runs every 0.05 V on band 6 at tt (``python3 benches/oscillator.py fine --band 6``, a development
run recorded at c9a76a6 on the present oscillator with the divide-by-2's schematic) give a local
slope of 376 MHz/V at 0.35 V, 284 at 0.5 V, 202 at 0.75 V, 156 at 1.0 V and 137 at 1.15 V.

.. list-table:: Band 6 at tt, vctl 0.35 to 1.15 V, against the 0.05 V runs (recorded at
   c9a76a6)
   :header-rows: 1

   * - table points
     - secant gain / slope
     - monotone cubic gain / slope
     - piecewise-linear f
     - lock vctl
   * - 0.3, 0.75, 1.2 V
     - 0.76 to 1.33
     - 0.86 to 1.08
     - up to 11.6 MHz low
     - up to 42 mV high
   * - 0.3, 0.5, 0.75, 1.0, 1.2 V
     - 0.84 to 1.11
     - 0.98 to 1.03
     - up to 3.3 MHz low
     - up to 10.5 mV high
   * - every 0.1 V
     - 0.91 to 1.00
     - 0.996 to 1.002
     - up to 1.0 MHz low
     - up to 2.6 mV high

The monotone cubic is the Fritsch-Carlson interpolant through the table's points.

One transient a band with vctl stepped can't give the table. The junctions' capacitance couples
vctl into the varactor's bases, whose common mode is held only by vvar's bias network: an AC run at
the operating point (band 7, 0.75 V) moves the bases by 15.7 % of vctl from 1 to 20 MHz, with the
corner near 0.5 MHz, so a step relaxes over about 300 ns. With 0.1 V steps held 25 ns each
(``python3 benches/oscillator.py step --band 7``, recorded at c9a76a6) vvar rises from 0.409 to
0.503 V over the sequence, and the frequency 25 ns after each step lies 7 to 28 MHz under the point
run at that level, while the first level agrees within 0.1 MHz. A run on band 13 stepping down from
1.2 V read 14 to 37 MHz over the point runs. The AC run and the band 13 run were recorded at
c9a76a6 without their commands. Settling to a tenth of a step's frequency change would take about a
microsecond a level. The same coupling means that the gain at the loop's bandwidth, above the
0.5 MHz corner, is lower than the DC slope that the tables give, by roughly the share that the
bases follow.

Stepping the code at a fixed vctl (runs at tt, 0.3 and 0.75 V, 8 ns a code, recorded at c9a76a6
without their command) settles within 1 to 2 ns where a bit turns on, but a bit that turns off
leaves its switch nodes floating on 20 kohm, and the frequency is still up to 6 MHz off 8 ns later.
Sequences with bits turning on only would save about a quarter of the point runs' CPU by estimate,
so the vco bench keeps its point runs too.
