Crossings
=========

The specification's three corners pair slow devices with hot and low supplies and fast devices with
cold and high supplies, and move the passives with the transistors. The crossings are the pairings
that the specification's ranges allow and the corners do not make. Each block's shortest bench is
run once at each crossing, outside CI, and every result is kept, failures too. All figures below
are from revision e27f379 of the blocks, run with ``make crossings`` outside sign-off. Other
revisions of the pump, filter, window, oscillator and bias may move them.

=============  ====  ====  ===============  ========  ========  ===========
crossing       MOS   HBT   rppd, cap_cmim   VDDA      VDDD      temperature
=============  ====  ====  ===============  ========  ========  ===========
cold           ss    wcs   wcs              1.425 V   1.14 V    -40 C
hot_low        ff    bcs   bcs              1.425 V   1.14 V    125 C
hot_high       tt    typ   typ              1.575 V   1.26 V    125 C
slow_devices   ss    wcs   bcs              1.5 V     1.2 V     27 C
fast_devices   ff    bcs   wcs              1.5 V     1.2 V     27 C
=============  ====  ====  ===============  ========  ========  ===========

cold is slow devices at -40 C with low supplies, hot_low is fast devices at 125 C with low supplies,
hot_high is 125 C with high supplies, where the npn13G2's collector-emitter voltage and the leakage
are worst, and the last two set the passives against the transistors.

Benches
-------

==========  ==========================================  ==========================================
bench       blocks                                      rows
==========  ==========================================  ==========================================
vco         vco_core, coil, ce_buf, cml_outbuf,         range_low, range_high, band_overlap,
            div2_cml, bias                              reach_low, reach_high, vce_peak, vce_hot,
                                                        clock_swing
divider     ce_buf, cml_outbuf, div2_cml (two),         divide_ratio at 8.0 and 12.0 GHz
            cml2cmos, tspc_div8, tspc_div4, bias,
            vco_core for the tank's smallest swing
pump        pfd, pump, lpf, bias, lshift                static_phase_error, reset_pulse
window      pfd, window, bias, lshift                   lock_window, window_recovery
==========  ==========================================  ==========================================

The benches are the sign-off benches, run by their development entry with the crossing as the
corner. The pump bench draws no mismatch outside sign-off, so its static phase error here is the
nominal device's, where the row takes 30 mismatch samples at each corner.

Results
-------

Limits are those of the specification's rows. A figure that misses its row is marked (miss).

Oscillator (vco bench, every band at vctl 0, 0.3, 0.75, 1.2 V and VDDA, and every band at 125 C,
VDDA 1.575 V and vctl at VDDA in the crossing's process):

============  ============  ==========  ==========  ==========  ============  ============
row           limit         cold        hot_low     hot_high    slow_devices  fast_devices
============  ============  ==========  ==========  ==========  ============  ============
range_low     <= 9.75 GHz   8.598       9.458       8.992       9.039         9.024
range_high    >= 10.25 GHz  10.327      11.232      10.762      10.572        11.036
band_overlap  >= 20 %       31.5        61.0        60.6        67.7          12.7 (miss)
reach_low     >= 8.0 GHz    8.502       9.287       8.825       8.910         8.924
reach_high    <= 12.0 GHz   10.356      11.263      10.812      10.611        11.074
vce_peak      <= 1.6 V      1.389       1.380       1.530       1.310         1.360
vce_hot       <= 1.6 V      1.486       1.577       1.530       1.507         1.556
clock_swing   >= 400 mV     703         800         845         781           860
Kvco (MHz/V)                131 to 216  166 to 263  163 to 264  152 to 231    128 to 223
============  ============  ==========  ==========  ==========  ============  ============

Divider (divider bench, the chain driven with the tank's smallest swing a side at the crossing, over
every band at vctl 0):

===================  =====  =====  =======  ========  ============  ============
row                  limit  cold   hot_low  hot_high  slow_devices  fast_devices
===================  =====  =====  =======  ========  ============  ============
tank swing (mV)             102.1  159.6    145.2     139.7         142.1
divide_ratio 8 GHz   32     32     32       32        32            32
divide_ratio 12 GHz  32     32     32       32        32            32
===================  =====  =====  =======  ========  ============  ============

Pump (pump bench, vctl held at 0.3 and 1.2 V, both orders):

==================  =============  =====================  ==============  ==============  =====================  ==============
row                 limit          cold                   hot_low         hot_high        slow_devices           fast_devices
==================  =============  =====================  ==============  ==============  =====================  ==============
static_phase_error  +-100 ps       -3.4 to 7.4            -8.5 to 13.4    -6.9 to 12.8    -6.1 to 8.2            -5.1 to 13.9
reset_pulse         100 to 150 ps  162.9 to 165.7 (miss)  133.8 to 136.5  137.4 to 139.8  161.6 to 164.3 (miss)  111.9 to 113.8
up, down (uA)                      305 to 342             398 to 439      409 to 434      411 to 444             355 to 387
leakage (nA)                       0.0118                 9.53            9.76            0.0301                 0.27
==================  =============  =====================  ==============  ==============  =====================  ==============

Window (window bench, bisection on the up-down difference in both orders, recovery after a 2 us
reference loss):

===============  =============  =========  ===========  ========  ============  ============
row              limit          cold       hot_low      hot_high  slow_devices  fast_devices
===============  =============  =========  ===========  ========  ============  ============
lock_window, up  100 to 150 ps  no figure  92.2 (miss)  112.7     130.5         115.8
lock_window, dn  100 to 150 ps  no figure  91.2 (miss)  110.7     128.4         113.8
window_recovery  <= 400 ns      no figure  51           77        128           77
===============  =============  =========  ===========  ========  ============  ============

Misses
------

Three rows miss at the crossings, and the window bench gives no figure at cold.

* band_overlap with fast devices and worst-case passives: 12.7 % against 20 %, between bands 7
  and 8 (the pair that overlaps least at every crossing). The step from band 7 to band 8 at
  vctl 0.3 V grows to 129 MHz (96 MHz with slow devices and best-case passives) while band 7's
  span over the control window falls to 151 MHz (169 MHz).
* reset_pulse at cold, 162.9 to 165.7 ps, and with slow devices and best-case passives, 161.6 to
  164.3 ps, against 100 to 150 ps. With fast devices and worst-case passives it is 111.9 to
  113.8 ps, so the reset delay follows the MOS corner and not the passives.
* lock_window at hot_low: 92.2 ps with up leading and 91.2 ps with dn leading, against 100 to
  150 ps. The window's replica settles its ramp at 0.514 V where the trim loop should hold
  VDDA/2 (0.713 V), so the ramp current runs above its trimmed value.
* The window bench stops at cold. Its start run converges and settles (replica end voltage
  0.753 V, trim 0.7125 V, wide low for 32 ref4 periods at zero skew), but its first bisection run,
  the same deck started from the settled trim by .ic, finds no operating point ("timestep too
  small" at xbias.xshift.inb, the bias's enable level shifter). lock_window and window_recovery
  have no figure at cold.

Every other row is met at every crossing. The oscillator's largest collector-emitter voltage is
1.577 V at hot_low, in the bench's own run at 125 C, VDDA 1.575 V and vctl at VDDA with fast
devices, and 1.530 V at hot_high. The divider counts 32 at 8.0 and 12.0 GHz at every crossing on
the tank's smallest swing, which is 102.1 mV a side at cold. At cold the pump's currents fall to
305 to 342 uA from 400 uA, which no row of these benches judges but which lowers the loop's gain
there.

Runs
----

Each run is one make target, ``build/crossings/BENCH.CROSSING.txt``, which holds the bench's
printout, its exit status and its CPU time, beside a folder with its decks, logs and waves;
``build/crossings/failed.txt`` lists the runs that exited non-zero. ``make -j2 crossings`` runs two
at a time, and fails once every run is made if any run failed, as it does on this revision. For the figures above the 20 targets were run two at a time, by make on lists of the
same targets, while one of the two places also ran the whole transistor loop (``make whole``).

===========  =======  =======  ========  ============  ============  =======
bench        cold     hot_low  hot_high  slow_devices  fast_devices  total
===========  =======  =======  ========  ============  ============  =======
vco          406 s    370 s    386 s     410 s         408 s         1,981 s
divider      273 s    224 s    229 s     222 s         217 s         1,165 s
pump         64 s     54 s     54 s      56 s          54 s          282 s
window       180 s    892 s    976 s     969 s         972 s         3,990 s
===========  =======  =======  ========  ============  ============  =======

The 20 runs took 7,417 s of CPU in all (user and system time of each bench and its ngspice
processes). The window bench at cold stopped after 180 s. The loop, lock and spur benches were not
run at the crossings, and no bench was run there under signoff.
