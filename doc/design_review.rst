Design review
=============

The plan was reviewed before design work by reviewers who worked concrete cases through it by hand
and with the kit's model files. Each finding below is kept with its failing case, its severity, the
fix taken into the design, and the test or run that covers it. Where the covering part is not built
yet, the part that will bring it is named and the item stands in ``signoff/pending``.

Severity is *high* where the loop fails to lock or a binding row fails, *medium* where a row passes
only by luck of the bench, and *low* where a budget is misstated.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 33

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - On the reference's return, realign holds tspc_div8, so fb and fb4 stop and nothing in the
       fb4 domain can release it. Relock hangs.
     - high
     - Loss detected in the fb4 domain, return handled in the ref4 domain (realign for 2 ref4
       cycles, pump enabled on the first fb4 edge), every flop with an asynchronous reset.
     - Logic bench cases relock and relock_after_wide (2 us loss, codes held, relock within the
       relock row) pass at tt. The loop bench's relock row: 1.06, 1.10 and 1.20 us at tt, slow and
       fast (sign-off run of 4b093bc). The realign's PFD pairing point, where the loop slips a cycle on the return, lies at
       287.8, 269.3 and 302.0 MHz, under the usable range (2.7 MHz under it at fast; see the
       design failures).
   * - R2
     - ref4 stops with the reference, so lock stays high through a loss, and loss of lock fires on
       the return and starts a search that overwrites the held codes.
     - high
     - A reference loss clears lock at once. Loss of lock is armed only once lock is declared again.
     - Logic bench case relock (lock low through the loss, no search on the return) passes at
       tt, and the planted fault lock_through_reference_loss (lock taken from ref4 alone) fails
       it.
   * - R3
     - The npn13G2 base-collector junction grades weakly (mc 0.12), so a varactor of 3.3 % of the
       tank covers less than one band step and band_overlap fails.
     - high
     - Control window 0.3 to 1.2 V, varactor at least 60 % of the tank at the top band, a small
       coil, bands of at least 1.6 steps.
     - ``vco`` bench rows range_low, range_high and band_overlap at every corner, the junction's
       C-V measured from the kit model before the tank was sized, and the tuning-curve plot.
   * - R4
     - One count in 256 is 0.36 of a band step and a plain binary search ends on the lower
       neighbour, so vctl needs up to 1.38 V and the loop does not lock at slow.
     - high
     - Both fb4 edges counted, a 512-cycle last window, the comparison offset by half a step,
       the pump disabled through the search, lock point held within 0.35 to 1.15 V.
     - Loop bench rows lock_point_min and max over 304.7 to 320.3 MHz with targets on band
       boundaries: 0.447 to 0.960, 0.428 to 0.985 and 0.445 to 0.999 V at tt, slow and fast, and
       the logic bench's cold_start case over the same references.
   * - R5
     - With the zero at fc/4 and the third pole at 4 fc, peaking reaches 2.36 dB at the fast RC
       corner, and Icp x R1 does not track a bias set by a VBE.
     - high
     - Crossover 2.0 MHz, zero at fc/6, third pole at 5 fc, bias current a fixed fraction of VDDA
       over rppd.
     - Loop bench rows bandwidth and peaking: 2.99, 4.04 and 2.57 MHz and 0.59, 0.40 and 0.79 dB
       at tt, slow and fast, phase margin 76 to 78 degrees (see L5).
   * - R6
     - VDDD controls enter VDDA blocks with no level shifter, so an NMOS preset leaves vctl
       floating at slow and a PMOS gate sits near threshold at VDDA 1.575 V.
     - high
     - vddd ports on pump, lpf, window and tspc_div8 with lshift inside, and a transmission-gate
       preset driven at VDDA levels.
     - Crossings run of the preset's on-resistance and the disabled pump's leakage, at slow and at
       VDDA 1.575 V with VDDD 1.14 V (results under Runs).
   * - R7
     - The logic samples wide once a ref4 cycle and misses three PFD cycles in four, and wide
       changes on the edge that samples it.
     - medium
     - wide is the OR over one ref4 period and changes on ref4's falling edge.
     - Logic bench cases wide_position_0 to 3 (a wide pulse at each PFD cycle position of a ref4
       period) pass at tt. The window's own timing is the window bench's.
   * - R8
     - A counter in the fb4 domain cannot see fb4 stop, a loss mid-search sends the search up to 8
       bands off, and a monitor read across an update tears.
     - high
     - Free-running Gray counter sampled into ref4, windows that span a loss discarded, a search
       failed status, a snapshot of the monitor count.
     - Logic bench cases fb4_stopped, loss_mid_search, loss_at_window_end, register_read and
       search_failed pass at tt. The monitor's read across an update is the monitor bench's case
       read_across_update (``signoff sim signoff/liftick.toml monitor --corner tt``): windows that
       count 2,047 and 2,048 in turn, read back to back over eight windows, every reading one of
       the two. A copy whose MON high reads the live word gave 3 torn readings of 1,748, flagged.
   * - R9
     - A starved delay spreads 1.6 to 1 over corners against the row's 1.5 to 1.
     - medium
     - Threshold centred on 125 ps +- 12 % from a bias current into cap_cmim, matched flops
       sampling both orders.
     - Window bench row lock_window in both orders: 123.5 ps at tt, 134.8 ps at slow, 114.4 ps at
       fast (worse order, see L4). At the crossings (``make crossings``) the earlier window read
       92.2 ps at hot_low, the present one 112.1 ps (development bisection); at cold the bench
       finds no operating point (``crossings`` in ``signoff/pending``).
   * - R10
     - The top band must reach 10.80 GHz at tt for range_high at slow, which puts it past 11.5 GHz
       at fast, beyond the divider's proven range.
     - high
     - Divider proven over 8.0 to 12.0 GHz and the reach rows moved with it.
     - ``divider`` bench ratio at 8.0 and 12.0 GHz at every corner, ``vco`` bench reach rows.
   * - R11
     - A 45 minute lock bench a corner does not fit a 30 minute CI.
     - medium
     - The whole transistor loop took 34 to 43 minutes of CPU a corner for 260 ns, so the lock
       bench uses the split at every corner: a 3 us settling run with a behavioural oscillator and
       dividers fitted at the corner, and two ten-cycle runs of the whole transistor loop started in
       lock.
     - CI wall time and the lock bench's CPU time, recorded in the README. The whole transistor
       loop stays ``make whole``.
   * - R12
     - The oscillator's budget of -100 dBc/Hz at 6 mW is a figure of merit of 172 dB, not 180 dB.
     - low
     - Budget set at -105 dBc/Hz (177 dB).
     - Noise bench: L(1 MHz) of -99.1, -94.9 and -103.7 dBc/Hz at tt, slow and fast on the
       oscillator before its third drift compensation, over the budget, in ``signoff/pending`` as
       ``oscillator_noise``. The loop's phase noise by source at slow on the present oscillator
       (``make phase-noise``, a model estimate) is the README's phase-noise plot; the noise bench
       integrates 0.705 ps rms at slow against the 1.5 ps row (sign-off run of 4b093bc).
   * - R13
     - Sampling ref4 with fb4 aliases at lock, so a missing reference is not seen.
     - high
     - A flop toggled by each ref4 edge is watched from fb4.
     - Logic bench case relock (reference lost while locked). The loss is flagged 68.21 to
       73.12 ns after the reference stops (loss_detection_min_ns and loss_detection_max_ns), over
       the 60 ns that the relock budget assumes, which stands in ``signoff/pending`` as
       ``reference_loss_detection``.

Second review
-------------

A second reading of the plan found two more cases. They are kept here in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 33

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - The band is searched once, at start-up. A tank that drifts by 1 % over temperature moves
       vctl by about 0.5 V with the code held, so a loop that locks at 1.0 V cold needs about
       1.5 V hot, past the pump's window, and nothing searches again.
     - high
     - The varactor's base bias falls from 0.55 V cold to 0.23 V hot through a level shift
       mostly in rsil, and 120 of its 624 junctions a side sit on a collector bias that rises with
       temperature. With codes held from -40 to 125 C the tank drifts -0.05 to +0.08 % at tt,
       -0.26 to -0.03 % at slow and -0.05 to +0.06 % at fast over vctl 0.3 to 1.2 V
       (``benches/blocks/vco.py``), the third design tried (see the design failures).
     - Oscillator run at band 6, tt devices, vctl 0.3, 0.75 and 1.2 V at -40, 27 and 125 C: at
       0.75 V the frequency falls from 10.106 to 10.008 GHz (-0.97 %), with a gain of 150 to
       220 MHz/V, so the lock point moves by 0.45 to 0.65 V. The case held. Rows
       lock_point_drift_min and max (loop bench, the search at one extreme and the lock point at
       the other with codes held) are now met: 0.448 to 0.963, 0.356 to 0.985 and 0.453 to
       0.999 V at tt, slow and fast. A copy with the rsil leg replaced by rppd drifts -0.76 % at
       tt, vctl 0.3 V.
   * - S2
     - The frequency monitor's window is not tied to lock, so a window that spans a 2 us reference
       loss or a cold start ends near 2,200 counts and flags an error while the loop is locked.
     - medium
     - The window restarts when lock is declared, a window that spans a loss of lock or of the
       reference is discarded, and MON carries a valid bit.
     - Monitor bench (``signoff sim signoff/liftick.toml monitor --corner tt``): cases
       locked_low, locked_nominal and locked_high (cold starts), relock and relock_late (2 us
       losses 0.4 of the way into a window and 20 ref4 cycles before its end) and enable, all with
       no flag and every count in lock 2,048. A copy whose discard no longer marks the window
       (``tests/faults/monitor_window_kept.patch``) published 2,201 after relock_late, one false
       flag, and failed monitor_locked and monitor_false_flags.

Review of the first transistor loop
-----------------------------------

The first transistor loop was read as a design review (netlists, lock transient, measurement code,
pending list and budgets), with two short ngspice runs and a linear model of the loop. The plan's
answers were reviewed once more before they were built (P1 to P5).

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 33

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - L1
     - The clean-cycle count judged only the up-down difference, so a dead, stuck or dying PFD
       counted every cycle clean.
     - high
     - A cycle is clean only when one fb edge falls in it, up and dn both pulse, and the
       difference is under the limit.
     - Measurement tests with dead, stuck-high and dying PFD records, each giving 0.
   * - L2
     - At slow the tank swings about 0.10 V a side, ce_buf's tail sits in triode, and the chain
       drops edges (fb near divide-by-64). The divider bench drives 2.5 times the tank's swing.
     - high
     - ce_buf's base reference raised so that its tail keeps 0.35 V at slow, two emitters a side,
       and 306 ohm loads in div2_cml. The divider bench finds the tank's smallest swing over the
       bands in its own oscillator run (140.7, 83.2 and 195.1 mV a side at tt, slow and fast) and
       drives ce_buf with it.
     - Row divide_ratio at 8.0 and 12.0 GHz at every corner (32), and the lock bench's transistor
       check, which counts oscillator cycles in every reference cycle (row correction_sign): 32 in
       every fb period at slow, where it counted 64 to 68 before, and a correction of 73.0 ps
       against 68.6 ps predicted (lock bench at slow). A copy with the first divider's bias
       removed gives no fb edge at slow.
   * - L3
     - At 125 C with VDDA 1.575 V and vctl at VDDA the varactor's collector-emitter voltage reaches
       1.63 V, a pairing the three corners do not make.
     - high
     - The varactor's base bias falls with temperature to 0.22 V hot.
     - Row vce_hot (vco bench, every band at 125 C, VDDA 1.575 V and vctl at VDDA in each
       corner's process): 1.532, 1.489 and 1.581 V at tt, slow and fast. The earlier bias reads
       1.694 V at fast, which the row fails.
   * - L4, P2
     - The window's threshold moves with rppd and cap_cmim and with the kit gates around the ramp
       (96 to 183 ps).
     - high
     - The threshold is the difference of a long and a short ramp into NAND latches, with the ramp
       current trimmed by a replica ramp over one ref4 period.
     - Row lock_window (window bench, worse order): 123.5, 134.8 and 114.4 ps at tt, slow and
       fast, after 2 pF on the sinks' gates stopped the pulses kicking the ramps 1.5 times faster
       than the replica. Row window_recovery: 102.7, 153.9 and 77.0 ns after a 2 us loss. A copy
       with both long ramps shorted fails the bench.
   * - L5, P3
     - The varactor's capacitance on vctl puts the third pole at 2.1 to 2.9 fc, and a series
       resistor to the varactor cannot serve.
     - high
     - Filter of lower impedance: 400 uA with the pump's current and switch devices doubled,
       then R1 3.0 kohm, C1 234.8 pF and C2 0.1 pF once the PFD and pump's gain near lock (1.28 to
       1.48 times Icp) was measured. The loop bench's admittance fit reads R1 3.02, 3.38 and
       2.70 kohm, C1 234.8, 258.4 and 211.3 pF, C2 with the varactor 2.56, 2.87 and 2.26 pF at
       tt, slow and fast.
     - Rows bandwidth and peaking from the loop bench: 2.99, 4.04 and 2.57 MHz, 0.59, 0.40 and
       0.79 dB at tt, slow and fast, phase margin 76 to 78 degrees. The third pole
       (R1 with the fitted C2) sits at 7.0, 4.1 and 10 fc: at slow under the 5 fc of the budget. The patch tests/faults/pump_mirror_half.patch
       (reference mirror at half width, Icp 172 uA) gives 1.40 MHz at tt, but at fast the model's
       summary stops with an error, so the sign-off run does not count it caught and the fault
       stands in ``signoff/pending`` as ``fault_model``.
   * - L6
     - The pending item loop_gain blamed the PFD and pump for the slow first correction, which the
       filter's own arithmetic explains.
     - medium
     - loop_gain removed. The settling run, with a behavioural oscillator around the transistor
       PFD and pump, corrects as slowly as the whole transistor loop did.
     - Settling run of the lock bench, and row model_agreement: the model is within 6.0, 7.3 and
       5.5 % of the settling run at tt, slow and fast (lock bench, sign-off run).
   * - L7
     - Every corner started with tt's divider latency, and the run stopped at 260 ns while still
       moving.
     - high
     - The lock bench measures the divider's restart latency at the corner before its transistor
       runs, and the settling run lasts 3 us.
     - Rows settled and correction_sign at every corner.
   * - L8, P1
     - The tank drifts -0.97 % over temperature with codes held, and the curve's compression puts
       a preset at VDDA/2 off the window's frequency centre.
     - high
     - vmid at 0.4225 of VDDA, the window's frequency centre (0.633 V against a centre of
       0.634 V at tt), and the drift compensated (see S1).
     - Rows lock_point_min and max and lock_point_drift_min and max from the loop bench, met at
       every corner (0.428 to 0.999 V and 0.356 to 0.999 V at worst).
   * - L9
     - The Kvco worst pick had no test with the extreme at the first band, ``make lock`` lost the
       bench's failure through a pipe, a compiled Python file was committed, and the development
       decks were one file a corner.
     - low
     - The Kvco worst pick is tested with each extreme at the first and at the last band,
       ``make lock`` runs under pipefail, and no compiled Python is committed. The pump, PFD,
       filter, bias, oscillator, divider chain and window have one development script with the
       corner on the command line, and the single-block CML and TSPC decks and the junction's C-V
       deck take theirs from ``benches/blocks/deck.py CORNER DECK``.
     - Measurement tests and a clean tree; each single-block deck run once at tt through
       ``deck.py`` (and cml_div2 at slow).
   * - L10
     - CI took 2,975 s of wall time on 8 cores, set by three whole transistor loops.
     - medium
     - The split at every corner.
     - CI wall time, recorded in the README: 3,142 s on 8 cores with the window and loop benches
       added; 5,377 s in the last run, of which 2,422 s went to the fault stage's three loop-bench
       runs of a circuit fault since taken out (the spec stage took 2,872 s, set by the lock bench's
       1,112 to 1,302 s of CPU a corner and the loop bench's 1,335 to 1,534 s).
   * - P4
     - Ten transistor cycles from one start cannot tell a correct loop from a reversed one, since
       the start's frequency error drifts as much as the correction.
     - high
     - Two runs from the same start with steps of +100 and -100 ps, judged on the difference of
       their error records.
     - Row correction_sign at every corner, and a run with up and dn swapped at the pump (under
       Runs).
   * - P5
     - A settling row over 32 cycles passes at a turning point of the type-II transient.
     - medium
     - The spread is judged over the last 1.2 us of a 3 us run.
     - Row settled at every corner.

Review of the calibrated loop
-----------------------------

The landed loop with its logic, model and split lock run was reviewed again (T1 to T9), and the
plan's answers to it once more before they were built (U1 to U5).

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 33

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - T1, U1
     - The IP holds 178,008 um2 of cap_cmim, C1 alone 156,250 um2, over the kit's recommended total
       for a whole chip.
     - high
     - Not built. The filter is to be resized near 70 uA, 13 kohm and 98 pF, with the third-pole
       rule replaced by a phase margin of at least 55 degrees at every lock point.
     - Open (``mim_area`` in ``signoff/pending``).
   * - T2
     - The bandwidth row is judged at the nominal reference alone, while the tuning slope falls
       about twofold within a band.
     - high
     - Not built: bandwidth and peaking at every reference's lock point, and the gain's spread
       within a band narrowed by a sectioned varactor.
     - Open (``bandwidth_every_reference``). The model's spread over the references is 1.52 to
       3.22, 1.96 to 4.19 and 1.38 to 2.73 MHz at tt, slow and fast (summary on parameter files
       from the previous bench revision).
   * - T3, U5
     - Relock uses one restart latency, while the restart crosses into the clk25 domain with up to
       400 ps of phase-dependent latency.
     - high
     - Not built: the latency drawn from the clk25 phase, relock at the worst of at least 8 phases.
     - Open (``relock_worst_phase``).
   * - T4
     - A reference that stutters (one ref4 edge 58 to 83 ns after the stop, then a 2 us loss)
       cancels the loss toggle, so lock stays high with the pump disabled.
     - high
     - A request-acknowledge handshake in which a detection made before the last acknowledge is
       queued and sent after it.
     - Logic bench cases stutter and stutter_hold (one ref4 edge every 5 ns from 40 to 90 ns after
       the stop, without and with CTRL.hold): all 22 relock with codes held, in 0.65 to 0.90 us.
       With the previous ``ref_loss`` both cases fail (20 and 15 failed checks).
   * - T5, U4
     - A reference gap shorter than the quiet count inflates a search count, and a search that
       ends on a wrong band waits in tracking for ever.
     - high
     - A search window with a ref4 cycle of four or more fb4 edges is discarded and counted again.
       A search with no lock within 625 ref4 cycles (8.0 us) runs again, then ends in the failed
       status; the slowest good acquisition is 3.6 us at slow.
     - Logic bench cases search_gaps (gaps of 10, 25 and 40 ns in each step at 308.2, 312.5 and
       316.4 MHz, all 36 ending on a band that an unbroken search finds) and lock_timeout. Cold
       start 15.86, 17.31 and 15.63 us at tt, slow and fast (loop bench), within 0.1 us of the
       previous revision, so the time-out fires in no good start.
   * - T6
     - The model stops instead of reporting: the pump fault at fast searches for ever and the
       summary exits with no figure, so the fault can't be counted caught.
     - high
     - Every case reports a figure. A lock counts only where it holds through the 4 us settling
       span, a case that never holds reads its time-out, and failed_references counts the
       references that failed.
     - Model tests (a dead and a weak pump, a relock that searches again, the pump fault's own
       parameter file at fast). The fault filter_r1_decade (R1 a decade long) fails phase_margin
       at every corner in the sign-off's fault stage (15.3, 15.2 and 19.4 degrees at tt, slow and
       fast, gain bench, 63d963b); in the run of 607f99f it failed bandwidth at every corner
       (11.6, 9.3 and 11.7 MHz, loop bench). The pump mirror at half width fails bandwidth at tt
       and fast but no model row at slow, so it is not a [[fault]] entry (design failures).
   * - T7
     - The jitter leaves out the varactor's bias networks (vvar, vtc), which may add 0.2 to
       0.7 ps at slow.
     - medium
     - Not built: .noise of vvar and vtc with their frequency sensitivity.
     - Open (``jitter_every_source``). The noise bench now runs at slow alone.
   * - T8
     - The vmid buffer sinks 60 uA into 235 pF, so a preset from 1.2 V still reads 1.035 V after
       400 ns.
     - high
     - Not built: a class-AB preset driver and the design row preset_settled.
     - Open (``preset_settled``).
   * - T9, U2
     - The sign-off costs about 25,000 CPU-s (90 minutes on 8 cores), and on a slower machine the
       loop bench passed its time-out at every corner.
     - high
     - Each bench measures only what its rows need: static phase error alone under mismatch from
       one transient at each window end, the match, leakage and reset pulse in pump_match, the
       noise at slow alone, drift tables only for the codes the search can leave, the window bench
       from a settled trim with four halvings, its runs made once in the loop bench, the filter and
       band faults caught by the short gain and vco_hot benches, up to four runs of a bench at once,
       and time-outs at three times the measured wall time.
     - The README's CPU table from the sign-off run of 63d963b on 8 cores: 13,269 CPU-s and
       1,944 s of wall time, against 15,058 CPU-s and 3,716 s on 607f99f and about 25,000 CPU-s
       before; pinned to two cores the same revision took 11,613 CPU-s and 5,933 s. Open over the
       12,000 on 8 cores (``cpu_budget``); the same decks ran slower in that run than in the one
       before it (the unchanged pump bench 1,470 against 1,217 CPU-s).
   * - U3
     - The model's oscillator gain is the secant of a three-point table, 0.80 to 1.43 times the
       local slope.
     - medium
     - The codes that the search can leave get 0.5 and 1.0 V too. One stepped transient a band
       can't give the table, because the varactor's bases settle over about 300 ns after a step.
     - Open (``tuning_points``): the five-point secant reads 0.84 to 1.11 of the local slope on
       band 6 at tt. The linear loop now takes the slope of the parabolas through the table's
       nearest rows (model test ``local_slope``, exact on a parabola), which at slow, band 1,
       0.4955 V, reads 392 MHz/V between the secants of 455 and 306 MHz/V on either side of the
       0.5 V row.

Of the lesser points, the model's window threshold now comes from the window bench's own start and
bisection, the loss detection time is the logic bench's (68.21 to 73.12 ns), en low returns the
band to its preset, and both yosys readers take ``from_gray``. The search's thresholds from tt's
band step, the drift runs bisected on the corner's tables, the starved VBE multiplier of the
varactor's bias at -40 C and the third pole at 4.1 fc at slow are not mended.

Review of the drawn divide-by-2
-------------------------------

The first layout of ``div2_cml`` was read as a designer reads a CML divider's layout: the symmetry of
the clock and data pairs, the tail and load matching, and the wiring at the 10 GHz nodes, from
Magic's extraction of each revision (``make layout``, the netlist in ``build/layout/magic/``). The
figures are each net's whole capacitance. What the checks cover is in ``doc/div2_cml.rst``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 33

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - L1
     - The two clock buses ran 45 um side by side 0.3 um apart and coupled by 9.04 fF, which the
       differential clock sees twice, against about 60 fF of switch gates. ck_p, the upper bus,
       carried the longer gate taps and held 23.40 fF against ck_n's 21.84 fF.
     - medium
     - Buses 0.8 um apart, and swapped between levels over the replica, so each clock reaches one
       switch from each bus.
     - Extraction: 4.54 fF of coupling, ck_p 18.06 fF and ck_n 18.18 fF.
   * - L2
     - The crossing tracks between the rows were 11.15 to 26.45 um long in the first column order,
       so i_p and i_n differed by 15 um of track. With i_n next to q_p, i_n took 1.32 fF from q_p
       and i_p 0.52 fF from q_n.
     - medium
     - Column lines and base stubs ordered so that i_p and i_n cross over 18.8 um each, tracks in
       the order q_n, i_n, i_p, q_p at a 0.915 um pitch, and q_p's track carried on to q_n's span.
     - Extraction: i_p 10.04 and i_n 10.06 fF, q_p 10.42 and q_n 10.30 fF.
   * - L3
     - Magic writes each switch finger as a device. On the raw extraction an oscillator point run
       took 3.6 times as long as on the schematic, and the vco_hot bench took 222.9 CPU-s at tt
       (``signoff sim``), where it takes 64.8 on the reduced netlist.
     - high
     - The benches simulate the extraction reduced by ``layout/reduce.py`` (fingers and units
       merged as the schematic draws them, couplings under 0.5 fF grounded on both nets, each
       net's capacitance kept), named as ``extracted`` in both configurations.
     - ``tests/layout/test_reduce.py`` (8 tests). The div2 bench at slow swings 330.4, 296.5 and
       268.1 mV at 12, 14 and 16 GHz on the reduced netlist against 322.6, 297.0 and 266.0 mV on
       Magic's, for 67 against 196 CPU-s a call.
   * - L4
     - The tails copy the replica 14 to 1 through unit resistors, so a gradient across the units
       shifts both latches' current.
     - low
     - One row of equal units at a 1.35 um pitch, the replica's unit in the centre between the two
       latches' banks, a dummy at each end.
     - LVS (14 units match ``m=14``). Mismatch is not simulated in the analog configuration.
   * - L5
     - A layout that passes DRC and LVS can still divide too slowly once its wiring is in.
     - high
     - Every bench of ``signoff/liftick.toml`` that holds the divider simulates the extraction, and
       the div2 row is judged on it at every corner.
     - div2 bench: ratio 2 at 8.0 and 12.0 GHz at tt, slow and fast, and at 14 and 16 GHz at slow
       (above). divide_ratio in the divider bench.
   * - L6
     - The substrate under the HBTs, switches and resistors needs ties within the kit's latch-up
       distance, and two tied grounds would short.
     - medium
     - Each npn13G2's own ring contacted all round and tied to vss on Metal3 at the quads' sides,
       and ptap1 ties under the ground rail. vss is the only net on the substrate.
     - The kit's DRC deck (rule LU.b among its rules) in ``signoff run signoff/div2_cml.toml``;
       antenna and density rules are not run.

Frequency monitor, logic flow and repairs
-----------------------------------------

The parts that completed the specification, and the repairs found while the loop was reviewed, each
with the run that covers it. The monitor bench runs ``signoff sim signoff/liftick.toml monitor
--corner tt`` (the model with tt's parameter file), the flow bench ``signoff sim
signoff/liftick.toml flow --corner tt``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 33

   * - id
     - finding or part
     - severity
     - fix
     - test or run
   * - M1
     - Firmware confirms lock by the monitor, which must flag 0.5 % high and low and never flag a
       locked loop, across a relock, a cold start or a read of MON.
     - high
     - ``rtl/freq_mon.sv``: windows of 2,048 ref4 cycles run free, restart at lock and are
       discarded across a loss of lock or of the reference, a search, a realign or en low; MON
       with a valid bit and a snapshot on its low byte.
     - Monitor bench, 11 cases: count_locked 2,048, flags_missed 0, false_flags 0. A dead copy
       (the count held at 2,048, error never set) missed all four errors (flags_missed 4). The slip
       ``tests/faults/monitor_window_kept.patch`` was caught (2,201 published after relock_late,
       one false flag), and a copy whose MON high reads the live word tore 3 readings of 1,748.
   * - M2
     - The logic must route with no violation and no negative slack at slow and fast with a 5 %
       derate through the kit's stock flow.
     - high
     - ``flow/run`` on the stock OpenROAD flow with CORNERS = slow fast, the derate and every
       crossing bounded in ``flow/constraint.sdc``.
     - Flow bench in the sign-off run of e9f6d51: setup slack 2.182 ns (slow), hold slack
       0.0891 ns (fast), 0 route and 0 DRC violations. The copies below were run on the logic of
       5357e9c, whose own figures were 2.1722 and 0.0949 ns. Copies, each run once through the flow bench: ref4 and fb4 at 1 ns read
       -4.5636 ns of setup slack; the repair after the tree and after global routing removed and
       the hold uncertainty at 0.5 ns read -0.3992 ns of hold slack (the repair removed alone still
       met hold, 0.0508 ns); a router stopped after its first iteration left 194 route violations
       and 115 DRC markers. Each failed its row.
   * - M3
     - Outside signoff up to four ngspice runs rewrote their folder's start-up file at once, and a
       run could read it half-written and load no OSDI model.
     - medium
     - The file is written under another name and renamed into place, and left alone when it
       reads the same.
     - ``make params`` at tt stopped so at its -40 C tuning point before the repair and completed
       after it (433 s, 804 CPU-s on three cores), writing the logic and monitor benches' present
       parameter file.
   * - M4
     - ``make lock``, the README's main job, rewrote a committed plot.
     - low
     - ``make lock`` and ``make phase-noise`` plot into ``build/``; ``make plots`` remakes the four
       committed plots in ``doc/``.
     - ``make -n lock`` and ``make -n plots``.
   * - M5
     - The documents put the reference loss's flag three quiet fb4 cycles after the last ref4 edge,
       where the logic takes longer.
     - low
     - ``rtl/README.md`` gives the logic's own count: the last change comes through the later of
       the two synchronisers, then three quiet cycles, so the flag comes on the sixth or seventh
       fb4 edge.
     - Logic bench at tt: 68.21 to 73.12 ns after the stop on the present parameter file (74.6 ns
       after the last ref4 edge, the sixth fb4 edge), 77.85 to 82.75 ns on the previous one (84.3 ns,
       the seventh).
   * - M6
     - Measurements added since the first transistor loop lacked known-answer, worst-pick and
       refused-input tests.
     - medium
     - Tests for each, and eight measurements that gave a figure from an empty, NaN or garbled
       input now refuse it (design failures, Benches).
     - ``make test``: model 327 checks, monitor 20, measure 66, and the benches' Python tests.

Runs
----

Crossings run for R6, on the schematic, with the present filter and pump (400 uA, 5.1 kohm,
94 pF). The on-resistance is that of the vctl gate alone at vctl 0.75 V, from
``python3 benches/blocks/lpf.py CORNER``. The leakage is the disabled pump's current onto vctl over
vctl 0.3 to 1.2 V, from ``python3 benches/blocks/pump.py CORNER`` (the pump_match bench's DC sweep with
dis high through lshift), the slow figure from the pump bench of that revision under ``signoff sim``.

.. list-table::
   :header-rows: 1

   * - conditions
     - preset on-resistance
     - largest disabled leakage
   * - tt (27 C, VDDA 1.5 V, VDDD 1.2 V)
     - 395 ohm
     - 0.086 nA
   * - slow (ss, 125 C, VDDA 1.425 V, VDDD 1.14 V)
     - 609 ohm
     - 7.75 nA at vctl 0.3 V
   * - hot_high (tt, 125 C, VDDA 1.575 V, VDDD 1.26 V)
     - 309 ohm
     - 9.76 nA at vctl 0.3 V
   * - fast (ff, -40 C, VDDA 1.575 V, VDDD 1.26 V)
     - 258 ohm
     - 0.175 nA

The preset holds vctl through at most 609 ohm. Hot, the doubled pump devices leak up to 9.76 nA,
which moved the filter's first C1 (94 pF) by 0.21 V in a 2 us reference loss, about 42 MHz at
200 MHz/V; the present C1 of 234.8 pF moves 0.08 V.
The relock must take that back, and the model carries the leakage rows that the parameter bench
measures.

The oscillator and divider runs for R3 and R10 are rows of the sign-off itself (``vco`` and
``divider`` benches at tt, slow and fast, figures in the README). The junction's C-V, measured from
the kit model before the tank was sized (``benches/blocks/varactor_cv.sp``, one emitter, emitter
tied to base, 27 C), is 1.862 fF at 0 V reverse bias, 1.798 fF at 0.3 V, 1.724 fF at 0.9 V and
1.699 fF at 1.2 V: 5.5 % over 0.3 to 1.2 V, which is why the varactor is about 80 % of the tank's
capacitance in the top band.

The lock bench's rows were run once against a copy with up and dn swapped at the pump's ports,
first with the 200 uA pump and filter (``signoff sim signoff/liftick.toml lock --corner tt`` on the
copy): the settling run ended 2,154 ps off with 0 clean cycles and a settled spread of 3,069 ps, and
the whole transistor loop's difference of the +100 and -100 ps records grew from 220.4 to 237.1 ps.
Rows lock_typical, lock_corners, settled and correction_sign all failed, as they must. With the
present 400 uA pump and filter and the model in the bench, the same swap
(``LIFTICK_CORNER=tt python3 benches/lock.py --replace pump=COPY``, the model's parameters taken from
the unmodified blocks) gives a model error of 982 % (a largest gap of 2,947 ps) and a correction of
-35.2 ps against 36.0 ps predicted, so model_agreement and correction_sign fail. The unmodified
design's figures are the sign-off run's (at tt 912 clean cycles, a model error of 6.0 % and a
correction of 48.6 ps against 49.8 ps predicted).

The settling run leaves the window out (see the design failures). One settling run at tt with the
window on transistors, made before it was dropped, gave the same clean cycles (905) and a spread
of 1.21 ps against 1.16 ps, and its phase error record stays within 4.8 ps of the run without
the window over the whole 3 us.
