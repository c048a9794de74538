Liftick datasheet
=================

Liftick is the 10 GHz transmit clock of a 20 Gb/s half-rate serializer on IHP SG13G2. It is an
integer-N charge-pump PLL that multiplies a 312.5 MHz reference by 32. The oscillator is a
cross-coupled npn13G2 pair on a 0.4 nH centre-tapped coil with a Q of 10, tuned finely by a varactor
of paralleled npn13G2 base-collector junctions and coarsely by a 4-bit cap_cmim bank switched by
sg13_lv_nmos. A common-emitter buffer isolates the tank and drives both the CML output buffer and
the feedback divider. The control logic, liftick_ctrl, searches the band, watches lock and the
reference, and holds a small register file on an APB subset. The analog blocks run from VDDA
(1.5 V) and the logic from VDDD (1.2 V).

Every figure in this datasheet comes from the sign-off run of e9f6d51 (``.ci/run`` on a clean clone
of revision e9f6d51 on 8 cores) unless it names another run. That run ended SIGNOFF PASS for the
drawn divide-by-2 (``signoff/div2_cml.toml``) and SIGNOFF OPEN for the loop
(``signoff/liftick.toml``, 38 of 39 spec items passed, reset_pulse missed at slow), in 11,349 CPU-s
and 1,636 s of wall time. Every figure that the sign-off run of 4b093bc also made is the same in
both runs.
The IP is therefore not signed off. Only a ``signoff`` run whose last line is SIGNOFF PASS signs it
off.

Features
--------

- Output of 9.75 to 10.25 GHz, 32 times a reference of 304.7 to 320.3 MHz (312.5 MHz nominal).
- 16 oscillator bands, chosen by a binary band search on the logic, with the filter preset and the
  pump disabled, or set by hand through BAND.
- Loop bandwidth of 2.07 to 4.31 MHz at the nominal reference's lock point over the corners.
- Lock declared after 32 clean ref4 cycles, judged by a delay-and-sample window whose threshold
  is 117 to 138 ps over the corners.
- Reference loss detected from the feedback domain, with the pump disabled and the codes held, and
  relock on the reference's return without a new search.
- Differential CML output into the serializer's clock load (50 fF a side).
- Frequency monitor register (MON), counting fb4 over 2,048 ref4 cycles, with an error flag at 6
  counts from 2,048 and a valid bit, read as one snapshot.
- The logic, liftick_ctrl, routed through the kit's stock OpenROAD flow on sg13g2 cells:
  2,633 cells, 50,123 um2, with no negative slack at the slow and fast Liberty corners with a 5 %
  derate.
- The first CML divide-by-2 is drawn (64.95 x 34.37 um) and simulated from its extraction in every
  bench that holds it.

Block diagram
-------------

::

                                VDDA 1.5 V
     ref ──┬──► pfd ──up, dn──► pump ──► lpf ──vctl──► vco_core ◄──► coil (pi model)
           │     ▲       │       ▲ dis    ▲ preset        │    ▲ b0 to b3
           │     │ fb    └──► window ──► wide             │ tank
           │     │                                        ▼
           │     │                                      ce_buf ──► cml_outbuf ──► clk_p, clk_n
           │     │                                        │ 10 GHz
           │     │                                        ▼
           │     │                                      div2_cml (drawn, extracted)
           │     │                                        │ 5 GHz
           │     │                                        ▼
           │     │                                      div2_cml (the same cell)
           │     │                                        │ 2.5 GHz
           │     │                                        ▼
           │     └────────────── tspc_div8 ◄── 2.5 GHz ── cml2cmos
           │                       ▲    ▲ realign
           ├───────────────────────┘ ref
           └──► tspc_div4 ──► ref4, 78.1 MHz
     fb ──────► tspc_div4 ──► fb4, 78.1 MHz

                                VDDD 1.2 V
     ref4, fb4, wide ──────► liftick_ctrl ──► bias_en, b0 to b3, preset, dis, realign
     rst_n, en, pclk bus ──►              ──► lock, prdata

     bias: one reference current (VDDA/2 across an rppd resistor) mirrored to every block, and vmid

The analog top is ``pll_top`` (``top/pll_top.spice``), the leaf blocks of ``blocks/`` wired with
the coil's pi model and estimated wire loads of 10 to 20 fF a net. The logic is ``liftick_ctrl``
in ``rtl/``. In this revision the two are separate cells, joined by the nets of the second table
below. The dividers' q outputs are left open for a later quadrature output.

Ports
-----

.. list-table:: The IP's ports (the plan, section The IP's ports)
   :header-rows: 1
   :widths: 28 10 14 48

   * - port
     - direction
     - level
     - function
   * - ref
     - in
     - VDDA CMOS
     - reference, 312.5 MHz nominal, 304.7 to 320.3 MHz usable
   * - clk_p, clk_n
     - out
     - CML
     - 10 GHz clock to the serializer, 50 fF a side, from 76 ohm rppd loads to VDDA
   * - rst_n
     - in
     - VDDD
     - asynchronous reset of the logic, low active, released in each clock domain on its own clock
   * - en
     - in
     - VDDD
     - enable. Rising starts the cold start, low returns the logic to its reset state
   * - pclk, psel, penable, pwrite, paddr[3:0], pwdata[7:0]
     - in
     - VDDD
     - register bus, an APB subset with no wait states, pclk up to 50 MHz
   * - prdata[7:0]
     - out
     - VDDD
     - register read data, taken in the setup phase
   * - lock
     - out
     - VDDD
     - lock flag, as STATUS.lock
   * - vdda, vddd, vss
     - supply
     -
     - 1.5 V and 1.2 V, each 5 % either way, and ground

.. list-table:: Nets between pll_top and liftick_ctrl
   :header-rows: 1
   :widths: 20 26 14 40

   * - net
     - from, to
     - level
     - function
   * - ref4, fb4
     - pll_top to liftick_ctrl
     - VDDD CMOS
     - ref and fb divided by 4 (78.1 MHz), the logic's clocks
   * - wide
     - pll_top to liftick_ctrl
     - VDDD CMOS
     - up and dn differed by more than the window's threshold within the last ref4 period. It
       changes on ref4's falling edge
   * - b0 to b3 (band[3:0])
     - liftick_ctrl to pll_top
     - VDDD
     - band code, on the band bank's NMOS switch gates. The frequency falls as the code rises
   * - en (bias_en)
     - liftick_ctrl to pll_top
     - VDDD
     - bias enable, level-shifted to VDDA inside bias
   * - preset
     - liftick_ctrl to pll_top
     - VDDD
     - joins vctl and the filter's C1 node to vmid, through transmission gates driven at VDDA
   * - dis
     - liftick_ctrl to pll_top
     - VDDD
     - steers both pump currents to the dump node, so that vctl holds
   * - realign
     - liftick_ctrl to pll_top
     - VDDD
     - holds tspc_div8, which restarts on the first ref rising edge after realign falls

Registers
---------

The bus is an APB subset with no wait states, and read data is taken in the setup phase. STATUS
and BAND follow the logic through synchronisers, four pclk cycles behind it. Bits not listed read
0 and ignore writes, and so do addresses 5 to 15.

=======  ========  =====  ======  =====  ========================================================
address  name      bits   access  reset  function
=======  ========  =====  ======  =====  ========================================================
0        CTRL      0      rw      0      manual: use BAND's manual code and skip the search
\                  1      rw      0      hold: keep the codes after a loss of lock, without a new search
\                  2      w       0      restart: writing 1 starts a new search (or applies the manual code), reads 0
1        BAND      3:0    r       8      band code on b0 to b3
\                  7:4    rw      8      manual code, used when CTRL.manual is set
2        STATUS    0      r       0      lock, as on the pin
\                  1      r, w1c  0      lock loss: a loss of lock or an fb4 stall since the last clear
\                  2      r, w1c  0      reference loss: a reference loss since the last clear
\                  3      r       0      done: the last search ended on a band
\                  4      r       0      failed: the last search found no band within reach, or two searches in a row led to no lock
\                  5      r       0      absent: the reference is lost now
\                  6      r       0      searching: a search is running
3        MON low   7:0    r       0      count bits 7:0. Reading MON low takes a snapshot of the whole monitor word
4        MON high  3:0    r       0      count bits 11:8 of the snapshot
\                  5:4    r       0      read 0
\                  6      r       0      error: the count is 6 or more from 2,048
\                  7      r       0      valid: the count comes from a whole window that spanned no loss of lock or of the reference, no search and no change of en
=======  ========  =====  ======  =====  ========================================================

The monitor's count is the number of rising fb4 edges over 2,048 ref4 cycles. It reads 2,048 in
lock, and a frequency error of 0.5 % moves it by about 10, so error is set for an error of about
0.3 % or more. The window runs free and restarts when lock is declared. valid falls at once on a
loss of lock or of the reference, a search or a change of en, and when lock is declared. Since the window restarts when lock
is declared, the first valid count after lock comes about 2,048 ref4 cycles (26.2 us at 312.5 MHz)
after lock rises. MON high returns the snapshot taken by the last read of MON low, so
firmware reads MON low first.

A window is discarded when any of its ref4 cycles sees a loss of lock or of the reference, the
sequencer out of tracking (start, search, release, a failed search, en low) or the relock's
realign. While the reference is absent, MON reads valid low, and it stays low until the logic has
seen the reference return. A new count reaches MON about 200 ns after its window ends. Counts over
4,095 wrap; within the search's reach a window holds at most 3,072.

Operating conditions
--------------------

===========================  ===================================================================
condition                    range
===========================  ===================================================================
VDDA                         1.5 V, 1.425 to 1.575 V
VDDD                         1.2 V, 1.14 to 1.26 V
temperature                  -40 to 125 C
reference                    312.5 MHz nominal, 304.7 to 320.3 MHz, VDDA CMOS
output                       32 times the reference, 9.750 to 10.250 GHz
output load                  50 fF a side
pclk                         up to 50 MHz
===========================  ===================================================================

The benches drive ref at VDDA CMOS levels through 50 ohm with 50 ps edges. The reference is taken
as noiseless in every noise figure.

The rows are judged at three corners (the specification, section Rows). The corners do not pair
every supply with every temperature. The crossings that they leave out were run once outside
sign-off on an earlier revision (see Not run and pending).

======  =======  =======  ======  ===========  ===============================================
corner  process  VDDA     VDDD    temperature  passives and HBTs
======  =======  =======  ======  ===========  ===============================================
tt      tt       1.5 V    1.2 V   27 C         typical
slow    ss       1.425 V  1.14 V  125 C        rppd, cap_cmim and npn13G2 at their worst case
fast    ff       1.575 V  1.26 V  -40 C        rppd, cap_cmim and npn13G2 at their best case
======  =======  =======  ======  ===========  ===============================================

One more pairing is run in sign-off, 125 C with VDDA 1.575 V and vctl at VDDA in each corner's
process (vco_hot bench), where the npn13G2's collector-emitter voltage is highest.

Start-up and relock
-------------------

Cold start
~~~~~~~~~~

After rst_n is released, or when en rises, the outputs are bias_en low, preset high, dis high,
realign low, band 8 and lock low. The sequence then runs in the ref4 domain.

=====  ===============================================================  ==========================
step   action                                                           duration
=====  ===============================================================  ==========================
1      bias_en rises and the oscillator starts                          80 ref4 cycles (1.02 us)
2      band search, preset high and dis high                            976 ref4 cycles (12.5 us),
                                                                        1,124 (14.4 us) at code 0
3      preset falls, and 5 ref4 cycles later realign rises              7 ref4 cycles
       for 2 ref4 cycles
4      dis falls on the first rising fb4 edge after realign falls       until that fb4 edge
5      acquisition, then lock rises after 32 consecutive ref4 cycles    32 ref4 cycles (0.41 us)
       with wide low                                                    for the lock count
=====  ===============================================================  ==========================

Durations in ref4 cycles are given at 312.5 MHz. The search counts both edges of fb4 over 128
ref4 cycles in steps 1 to 3 and 512 in step 4, and ends on the band whose frequency at vmid is
nearest the target, within one count of the last window (0.1 %). A window that spans a reference
loss, or a ref4 cycle with 4 or more fb4 edges, is discarded and counted again. A search fails when
it ends on code 0 or 15 with the target more than about one band step past the outer band, or when
fb4 counts nothing. A failed search leaves bias_en, preset and dis high with STATUS.failed set,
until en falls or CTRL.restart is written.

A search that ends on a band arms a lock time-out of 625 ref4 cycles (8.0 us) from the release. If
lock has not risen by then, the search runs again, and a second miss in a row ends the sequence as
a failed search. The time-out does not apply to a manual code.

en low returns every state, the band and the search's results to their reset values three ref4
cycles after it falls.

=====================================  ===========  ===========  ===========  =============================
figure                                 tt           slow         fast         run
=====================================  ===========  ===========  ===========  =============================
cold start, enable to lock             15.83 us     17.32 us     15.58 us     loop, model with the logic
cold start, largest of the cases       15.79 us                               logic, model with the logic
acquisition, release to lock, largest  1.86 us                                logic, model with the logic
=====================================  ===========  ===========  ===========  =============================

The loop bench's figure is the largest over references from 304.7 to 320.3 MHz, including those
around every band boundary. The logic bench runs on the typical corner's parameter file alone,
which ``make params`` wrote on revision a575643 with the divider extracted.

Loss of reference
~~~~~~~~~~~~~~~~~

A flop toggled by every ref4 rising edge is sampled on both edges of fb4, each through two flops
and a compare flop. The third fb4 cycle in a row with no change is a reference loss, and lock falls
and dis rises at once from the fb4 domain, while the codes stay as they are. The last ref4 edge's
change clears the quiet count when it comes through the later of the two paths, so with fb4 and
ref4 at one frequency the loss is flagged on the sixth or the seventh rising fb4 edge after the
last ref4 edge, as fb4's phase falls (74.6 or 84.3 ns after it). The logic bench flags the loss
68.21 to 73.12 ns after the reference stops (tt), later than the 60 ns that the plan's relock
budget assumes (pending reference_loss_detection).

On the return, the loss reaches the ref4 domain two ref4 edges later. The lock detector is cleared,
realign rises on the fourth ref4 edge for 2 ref4 cycles, dis falls on the first rising fb4 edge
after it, and lock rises again after 32 clean cycles. A reference loss never starts a new search.
During a search the window in progress is discarded instead. A reference that stutters (one ref4
edge between two detections) sends two losses in turn, and lock stays low until both have been
acknowledged.

=====================================  ===========  ===========  ===========  =============================
figure                                 tt           slow         fast         run
=====================================  ===========  ===========  ===========  =============================
relock after a 2 us loss, codes held   1.06 us      1.10 us      1.20 us      loop, model with the logic
relock after a 2 us loss               0.68 us                                logic, model with the logic
relock after a stuttering loss         0.78 us                                logic, model with the logic
=====================================  ===========  ===========  ===========  =============================

The loop bench's relock is the largest over the reference range at one restart latency of the
divider chain a corner, measured on transistors (3.52, 3.31 and 3.38 ns at tt, slow and fast). The
worst over the 2.5 GHz clock's phase is not run (pending relock_worst_phase).

Loss of lock
~~~~~~~~~~~~

Once lock is declared, 4 wide cycles within any 32 consecutive ref4 cycles are a loss of lock. It is
acted on 4 ref4 cycles later unless a reference loss arrives first, which cancels it. A loss of lock
sets STATUS.lock loss, lowers lock and starts a new search from the top with the filter preset.
With CTRL.hold or CTRL.manual set, the codes are kept instead and lock rises again after 32 clean
cycles. An fb4 that stops for 8 ref4 cycles while tracking counts as a loss of lock, and the new
search then fails, because it counts no edges.

Electrical characteristics
--------------------------

The tables give each row of the specification and of the project's configuration with its limit
and its figure at each corner where the row is judged, from the sign-off run of e9f6d51. For a row
judged over several values (bands, window ends, both orders, mismatch samples), the figure is the
worst at that corner, or the range where the row bounds both sides, in the limit's unit. An empty
cell is a corner at which the row is not judged. The last column names the bench and what the
figure comes from:

transistors
   the bench's blocks simulated from their schematics, with junction areas and estimated wire loads
transistors, divider extracted
   as transistors, with div2_cml from the reduced netlist of its extracted layout, as in every bench
   whose netlist holds the divider (vco, vco_hot, divider, spur, loop, gain, noise and lock)
model
   the loop model around the Verilated liftick_ctrl. The loop, gain and noise benches run it on
   block measurements that they make at the same corner with the divider extracted. The logic and
   monitor benches run it on the typical corner's parameter file kept in ``tests/cases/logic/``,
   which ``make params`` last wrote at revision a575643, with the divider extracted
settling run
   the lock bench's 3 us run with the PFD, pump, filter and bias on transistors and a behavioural
   oscillator and divider chain fitted at the corner

Signoff's own report labels every measured row of the loop's configuration but logic_bench "met on
the schematic" (reset_pulse "missed on the schematic"), although the benches named above hold the
extracted divider.

Binding rows (the specification, section Rows):

====================  ================  ===============  ===============  ===============  ==========================================================
row                   limit             tt               slow             fast             bench, source
====================  ================  ===============  ===============  ===============  ==========================================================
range_low             <= 9.75 GHz       8.986            8.537            9.468            vco, transistors, divider extracted
range_high            >= 10.25 GHz      10.770           10.298           11.265           vco, transistors, divider extracted
band_overlap          >= 20 %           68.4             85.2             63.8             vco, transistors, divider extracted
bandwidth             1.5 to 4.5 MHz    3.15             4.31             2.07             loop, model, the nominal reference's lock point alone
peaking               <= 2 dB           0.57             0.38             0.95             loop, model, as bandwidth
jitter                <= 1.5 ps                          0.71                              noise at slow, model estimate, rms from 10 kHz to 100 MHz
cold_start            <= 20 us          15.83            17.32            15.58            loop, model
relock                <= 1.5 us         1.06             1.10             1.20             loop, model, one restart latency a corner
reference_spur        <= -40 dBc        -64.27           -59.94           -70.79           spur, transistors, divider extracted, worse window end (vctl 1.2 V)
static_phase_error    within 100 ps     -18.96 to 21.04  -28.78 to 23.87  -14.15 to 18.08  pump, transistors, 30 mismatch samples at vctl 0.3 and 1.2 V
monitor_locked        2,046 to 2,050    2,048                                              monitor, model with the logic, farthest count from 2,048 in lock
monitor_flags         0                 0                                                  monitor, model with the logic, 0.5 % high and low, unlocked and with lock held
monitor_false_flags   0                 0                                                  monitor, model with the logic, lock, relock, en and reads across updates
power                 <= 40 mW          25.80                                              lock, whole transistor loop locked, divider extracted, both supplies
lock_typical          >= 32             912                                                lock, settling run
lock_corners          >= 32             912              915              910              lock, settling run
model_agreement       <= 20 %           5.98             7.37             5.64             lock, model against the settling run
logic_bench           0                 0                                                  logic, model with the logic
setup_slack           >= 0 ns           2.182                                              flow, routed, worst of slow (2.182) and fast (2.6701), 5 % derate
hold_slack            >= 0 ns           0.0891                                             flow, routed, worst of slow (0.2912) and fast (0.0891), 5 % derate
====================  ================  ===============  ===============  ===============  ==========================================================

The stretch rows gate nothing and are met. jitter_stretch (at most 1.0 ps at slow) reads 0.71 ps,
and reference_spur_stretch (at most -45 dBc) reads -64.27, -59.94 and -70.79 dBc at tt, slow and
fast.

Bandwidth and peaking are judged at the nominal reference's lock point alone, although the row
names every reference from 304.7 to 320.3 MHz. Over every reference's lock point the model's
summary gives 1.52 to 3.22 MHz at tt, 1.96 to 4.19 MHz at slow and 1.38 to 2.73 MHz at fast, so
the row would be missed at fast. These spreads are the pending list's (bandwidth_every_reference),
from loop bench parameter files of this design, and the sign-off run does not print them. The
jitter leaves out the varactor's bias networks (pending jitter_every_source) and the dividers'
noise, which is not measured.

Design rows (the specification, section Design rows):

====================  ================  ===============  ===============  ===============  ==========================================================
row                   limit             tt               slow             fast             bench, source
====================  ================  ===============  ===============  ===============  ==========================================================
reach_low             >= 8.0 GHz        8.821            8.344            9.313            vco, transistors, divider extracted, every band, vctl 0 to VDDA
reach_high            <= 12.0 GHz       10.814           10.334           11.318           vco, as reach_low
divide_ratio          32                32               32               32               divider, transistors, divider extracted, 8.0 and 12.0 GHz at the tank's smallest swing
vce_peak              <= 1.6 V          1.262            1.262            1.464            vco, transistors, divider extracted
clock_swing           >= 400 mV         808              562              997              vco, transistors, divider extracted, differential peak-to-peak into 50 fF a side, least over the bands and vctl
lock_window           100 to 150 ps     125.6            137.8            117.3            loop (the window bench's runs), transistors, worse order
lock_point_min        >= 0.35 V         0.438            0.421            0.432            loop, model, references from 304.7 to 320.3 MHz
lock_point_max        <= 1.15 V         0.969            0.955            1.000            loop, model, as lock_point_min
lock_point_drift_min  >= 0.3 V          0.456            0.359            0.459            loop, model, codes held across -40 to 125 C
lock_point_drift_max  <= 1.2 V          0.966            0.974            1.007            loop, model, as lock_point_drift_min
settled               <= 10 ps          2.69             2.85             2.03             lock, settling run, spread over the last 1.2 us of 3 us
correction_sign       1                 1                1                1                lock, whole transistor loop, divider extracted (see below)
route_violations      0                 0                                                  flow, the detailed router's count after its last iteration
drc_violations        0                 0                                                  flow, the flow's KLayout deck on the final GDS, density rules off
mim_area              <= 87,400 um2     not built                                          no bench, not met by estimate (see below)
preset_settled        <= 10 mV          not built                                          no bench, not met by estimate (see below)
oscillator_noise      <= -103 dBc/Hz                     not built                         noise, not met by estimate, -86.5 dBc/Hz printed at slow and judged by no row
supply_pushing        <= 50 MHz/V       not built                                          no bench, not met by estimate, about 240 MHz/V at 1 MHz at slow
====================  ================  ===============  ===============  ===============  ==========================================================

The transistor check corrects the difference of the two step records by 48.9, 57.9 and 33.4 ps at
tt, slow and fast, where the model predicts 51.3, 55.4 and 39.7 ps. For mim_area, the pending list
counts 178,008 um2 of cap_cmim in the IP, of which C1 takes 156,250 um2. For preset_settled, a
development run of the filter (``python3 benches/blocks/lpf.py tt``) still reads 1.035 V after
400 ns from vctl at 1.2 V, because the vmid buffer sinks a fixed 60 uA. The oscillator_noise and
supply_pushing estimates are given under Phase noise and supply pushing.

Rows of the project's configurations beyond the specification (``signoff/liftick.toml`` and, for
div2_ratio, ``signoff/div2_cml.toml``):

====================  ================  ===============  ===============  ===============  ==========================================================
row                   limit             tt               slow             fast             bench, source
====================  ================  ===============  ===============  ===============  ==========================================================
vce_hot               <= 1.6 V          1.492            1.455            1.533            vco_hot, 125 C, VDDA 1.575 V, vctl at VDDA, transistors, divider extracted
band_order            0                 0                0                0                vco_hot, codes out of order, as vce_hot
window_recovery       <= 400 ns         102.7            153.9            77.0             loop (the window bench's runs), transistors, after a 2 us loss
phase_margin          >= 55 deg         77.95            75.55            76.95            gain, model on the lock band that the search finds on transistors
reset_pulse           100 to 150 ps     134.1 to 136.5   186.3 to 189.6   100.7 to 102.6   pump_match, transistors, both orders at both window ends, missed at slow
div2_ratio            2                 2                2                2                div2, extracted layout, 8.0 and 12.0 GHz, the tank buffer's swing at the corner
====================  ================  ===============  ===============  ===============  ==========================================================

reset_pulse is the one row that is measured and missed. The reset pulse is set by gate delays that
spread 1.8 to 1 from fast to slow. Two other delays were tried and not kept (pending reset_pulse).

Other figures of the same run, printed by the benches and judged by no row:

==========================================  ==============  ==============  ==============  ===========
figure                                      tt              slow            fast            bench
==========================================  ==============  ==============  ==============  ===========
lock band and vctl, nominal reference       5, 0.493 V      1, 0.496 V      10, 0.653 V     gain
oscillator gain over 0.3 to 1.2 V, bands    171 to 277      184 to 299      170 to 269      vco
                                            MHz/V           MHz/V           MHz/V
tank amplitude, smallest over the bands     135.7 mV        82.0 mV         187.3 mV        divider
pump current at lock                        404.5 uA        338.0 uA        488.9 uA        loop
pump up-down match over the window          0.95 %          1.11 %          0.87 %          pump_match
pump leakage when disabled                  111 pA          10.3 nA         227 pA          pump_match
PFD and pump gain near lock, times Icp      1.341           1.483           1.270           gain
R1                                          3.02 kohm       3.38 kohm       2.70 kohm       loop
C1                                          234.8 pF        258.4 pF        211.3 pF        loop
C2 with the varactor on vctl                2.58 pF         2.90 pF         2.26 pF         loop
vmid                                        0.633 V         0.601 V         0.665 V         loop
divider chain's restart latency             3.52 ns         3.31 ns         3.38 ns         loop
power, both supplies, locked                25.80 mW        19.56 mW        33.99 mW        lock
div2 output swing at 8.0 and 12.0 GHz       588, 420 mV     423, 330 mV     789, 563 mV     div2
==========================================  ==============  ==============  ==============  ===========

The drawn divide-by-2's configuration passed the kit's KLayout DRC deck with no violation (density
and antenna rules not run), LVS (24 devices after merging and 9 ports), the capacitance extraction
(121.5 fF of wiring in the reduced netlist) and its layout fault. The cell is 2,232.3 um2.

Logic implementation
--------------------

liftick_ctrl goes through the kit's stock OpenROAD flow by one script (``flow/run``, the flow
bench), with every ``rtl/*.sv`` read by yosys's SystemVerilog reader, on sg13g2 cells. The flow
repairs and times the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners together, with
a 5 % derate early and late on cells and nets. The slow Liberty is at a lower supply than VDDD's
1.14 V at slow, so slack met there holds at the specification's corner. The constraints take ref4
at 12.49 ns (the top of the usable reference), fb4 at 10.67 ns (12 GHz in the band search) and
pclk at 20 ns, and bound every crossing to 5 ns so that the bits of one word land within half an
fb4 period of each other.

==========================================  ==============================================
figure                                      value
==========================================  ==============================================
cells, of them flops                        2,633, 469
standard-cell area                          50,123 um2, at 35 % core utilisation
setup slack, slow and fast                  2.182 ns and 2.6701 ns
hold slack, slow and fast                   0.2912 ns and 0.0891 ns
route violations                            0
DRC violations                              0 (the flow's deck, 61 rules, density rules off)
power at typical, 78.1 MHz                  4.18 mW (fast corner: 5.15 mW)
==========================================  ==============================================

The power is report_power on the routed design with its extraction, ref4 and fb4 at 78.1 MHz and
pclk at 50 MHz, at the typical Liberty (1.2 V, 25 C) in a session of its own and at the fast
corner in the flow's final report. It takes the tool's default switching activity, not simulated
waveforms, so it is an estimate; about half is the clock tree and most of the rest the flops' clock
pins. The figures come from the flow bench in the sign-off run (434 s of wall time and 421 CPU-s
on three threads, beside the other benches; 219 s alone under ``signoff sim signoff/liftick.toml
flow --corner tt``). LVS of the logic's layout is not run: the
flow's own LVS target fails as installed. The density rules judge a whole chip after its fill and
are not run on the block.

Phase noise and supply pushing
------------------------------

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure
in this section is an estimate. The phase noise comes from simulated impulse sensitivities and
.noise at the oscillator's bias points (the Noise estimates document gives the method), and the
supply pushing from short AC runs. None of these figures is judged by a row.

Oscillator's phase noise, free-running, from the noise bench at slow in the sign-off run of e9f6d51
(band 1, vctl 0.496 V, 10.004 GHz, core power 2.458 mW):

==========  ===============
offset      L(f)
==========  ===============
100 kHz     -58.6 dBc/Hz
1 MHz       -86.5 dBc/Hz
10 MHz      -112.1 dBc/Hz
100 MHz     -135.9 dBc/Hz
==========  ===============

The figure of merit is 162.6 dB. The design row oscillator_noise asks at most -103 dBc/Hz at
1 MHz, so the estimate misses it by about 16.5 dB. The Noise estimates document's run at slow puts
95 % of L(1 MHz) on the slow path, the tail's current noise through the pushing, and the plan's
review of the oscillator traces 98 % of the tail's noise to the bias chain that feeds ib_vco. A
copy of the noise bench with the impulses at zero was not caught by its checks (pending
noise_dead_copy), because the slow path does not use the impulse sensitivity. tt and fast have no
figure, because the noise bench runs at slow alone.

Closed-loop phase noise by source, from the same run (the model's noise run on that bench's
parameters):

==========  ===============  ===============  ===============  ===============
offset      total            oscillator       pump and PFD     R1
==========  ===============  ===============  ===============  ===============
10 kHz      -89.1 dBc/Hz     -104.6 dBc/Hz    -89.2 dBc/Hz     -148.2 dBc/Hz
100 kHz     -93.7 dBc/Hz     -95.3 dBc/Hz     -98.7 dBc/Hz     -129.2 dBc/Hz
1 MHz       -96.3 dBc/Hz     -96.8 dBc/Hz     -105.8 dBc/Hz    -122.9 dBc/Hz
10 MHz      -110.2 dBc/Hz    -111.0 dBc/Hz    -117.8 dBc/Hz    -132.8 dBc/Hz
100 MHz     -135.8 dBc/Hz    -135.9 dBc/Hz    -161.5 dBc/Hz    -168.3 dBc/Hz
==========  ===============  ===============  ===============  ===============

The random jitter from 10 kHz to 100 MHz is 0.71 ps rms, of which 0.65 ps comes from the
oscillator, 0.28 ps from the pump and 0.04 ps from R1. As the plan's review of the oscillator
notes, the jitter row is met only because the loop's bandwidth suppresses the oscillator.

No bench measures the supply pushing. The plan's review of the oscillator ran short AC and
operating-point runs of vco_core with the bias block, the coil and ce_buf at slow on revision
4c3441c. The netlists of those four blocks are unchanged from 4c3441c to e9f6d51. In those runs the
varactor's bases follow VDDA by 0.73 V/V at 1 MHz (0.164 V/V at DC), vtc follows it by 0.888 V/V,
and the tail's current moves by 1.69 mA per volt, which gives about 240 MHz/V of pushing above
1 MHz. The design row supply_pushing asks at most 50 MHz/V at the lock point at 1 MHz, so the
estimate misses it by about five times. By the same review's arithmetic, 100 nV/rtHz of noise on
VDDA gives about -95 dBc/Hz at 1 MHz, and 1 mV of ripple at 10 MHz a sideband near -38 dBc. The
pushing at DC, at 1 MHz and at 10 MHz was not measured at any corner.

Power
-----

The power row is judged on the whole transistor loop at tt, locked, over the last five reference
cycles of the lock bench's transistor check: 25.80 mW from VDDA and VDDD together. It holds every
block of pll_top with the divider extracted and the 50 fF loads. liftick_ctrl is not on transistors
in any bench, so its power is not in that figure; the flow estimates 4.18 mW for it at typical
(Logic implementation), which brings the IP to about 30.0 mW against the row's 40 mW, and over the
plan's 0.5 mW budget for the logic. The same bench prints 19.56 mW at slow and 33.99 mW at fast.

No bench measures each block's power. The table gives the plan's budget, the design currents from
the README's design table, their product with 1.5 V as an estimate, and the few block figures that
the benches print.

==================  ========  =================================  ===========  ===================================
block               budget    design current                     estimate     measured
==================  ========  =================================  ===========  ===================================
vco_core            6 mW      tail 1.9 mA (code 0) to 3.1 mA     2.9 to       2.458 mW at slow, band 1 (noise)
                              (code 15)                          4.7 mW
ce_buf              3 mW      2 mA tail                          3.0 mW       not measured
cml_outbuf          7.5 mW    about 4.9 mA                       7.4 mW       not measured
div2_cml, first     4.5 mW    2.6 mA                             3.9 mW       not measured
div2_cml, second    3 mW      1.6 mA                             2.4 mW       not measured
cml2cmos            1.5 mW                                                    not measured
TSPC dividers       1 mW                                                      not measured
pfd, pump, window   1.5 mW    pump 400 uA                                     pfd 0.151 mW and window 0.212 mW at
                                                                              tt (loop, the window bench's runs)
bias                1 mW      100 uA outputs, 60 uA to the                    not measured
                              second divider
logic               0.5 mW                                                    4.18 mW at typical, vectorless
                                                                              (flow)
total               29.5 mW                                                   25.80 mW at tt without the logic
                                                                              (lock)
==================  ========  =================================  ===========  ===================================

The window's figure excludes its 100 uA bias input from bias.

Plots
-----

The first three plots were committed with revision 4b093bc, made on the runs of de042ec's design.
The block netlists are the same from de042ec to e9f6d51. Runs outside signoff take the divider's
extraction from 4b093bc on, and it is not recorded which divider netlist the lock and phase-noise
plots' runs took. The tuning curves come from ``signoff sim``, which takes the extraction at every
one of these revisions.

.. image:: tuning_curves.png

Tuning curves at tt, every band at vctl 0, 0.3, 0.75, 1.2 V and VDDA, from ``make plots`` (the vco
bench under ``signoff sim`` at tt, transistors with the divider extracted). The dashed lines bound
the control window.

.. image:: lock_transient.png

Lock transient at tt from ``make lock`` (the lock bench outside sign-off). The upper plot is the
settling run, the lower one the whole transistor loop's ten cycles from lock with steps of +100 and
-100 ps, with the model's prediction dashed.

.. image:: phase_noise.png

Closed-loop phase noise by source at slow, a model estimate from ``make phase-noise`` (the noise
bench at slow outside sign-off), 0.71 ps rms from 10 kHz to 100 MHz.

.. image:: div2_cml_layout.png

The drawn divide-by-2, 64.95 x 34.37 um, from ``make layout-plot``, committed with revision
aa82ccd. The later change of the script's column placement (950d444) is recorded as drawing the
same GDS.

Not run and pending
-------------------

The pending list (``signoff/pending``) of revision e9f6d51 holds these rows and parts, in short:

===========================  =====================================================================
item                         reason
===========================  =====================================================================
reset_pulse                  missed at slow (186.3 to 189.6 ps against 150 ps), set by gate delays
                             that spread 1.8 to 1 from fast to slow
oscillator_noise             L(1 MHz) estimated at -86.5 dBc/Hz at slow against -103, no row in
                             the configuration
supply_pushing               no bench prints it; about 240 MHz/V at 1 MHz by the plan's review,
                             against 50 MHz/V
mim_area                     no area bench, C1 alone takes 156,250 um2 against 87,400 um2
preset_settled               no preset bench, and the vmid buffer's fixed 60 uA sink leaves the
                             preset unsettled after 400 ns with the present C1
bandwidth_every_reference    bandwidth and peaking judged at the nominal reference alone, fast
                             would miss 1.5 MHz over every reference
relock_worst_phase           relock run at one restart latency a corner, not at the worst of 8
                             phases of the 2.5 GHz clock
jitter_every_source          the varactor's bias networks are not in the jitter
pfd_gain                     the pump bench's single-cycle PFD and pump gain (1.8 at tt) is not
                             reconciled with the near-lock gain that the model takes
reference_loss_detection     loss flagged 68.21 to 73.12 ns after the stop, over the relock
                             budget's 60 ns
tuning_points                the model's event-driven runs integrate the tuning table's secant,
                             and a finer table from one stepped transient reads 7 to 37 MHz off
noise_dead_copy              the noise bench's checks did not catch a copy with dead impulses
crossings                    run at e27f379 only, with band_overlap 12.7 % at fast devices and
                             worst-case passives, reset_pulse up to 165.7 ps at cold, lock_window
                             91.2 ps at hot_low (111.1 ps with the present window, development
                             bisection) and no operating point for the window at cold
cpu_budget                   no run of this revision on a slower or two-core machine is recorded
===========================  =====================================================================

Not run or not measured in any bench of the sign-off run:

- The supply pushing at DC, 1 MHz and 10 MHz, and the varactor bases' tracking of vctl.
- The output clock's duty cycle and common-mode level.
- Phase noise and jitter at tt and fast, and the dividers' noise. The reference's noise is taken as
  zero.
- Each block's power. The logic's power is the flow's vectorless estimate.
- The whole transistor loop to settling. ``make whole`` on revision e27f379 at tt counted 43 clean
  cycles in 260 ns from a 300 ps step without settling (the Whole transistor loop document).
- The crossings on the present oscillator, filter and window, and the loop, lock and spur benches
  at any crossing.
- Wire resistance, substrate coupling and the coil's field in the divider's extraction, the
  divider's tail mismatch, and the kit's density and antenna rules.
- LVS of the logic's layout, and the kit's density rules on it.
