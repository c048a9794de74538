Design failures
===============

Each entry is a circuit or bench that did not work as first designed, with its cause and the fix
now in the design.

Oscillator
----------

Fixed varactor bias
   With the first 0.5 nH coil and a 4 mA tail the tank swung 0.47 V a side. The junctions were
   forward-biased by 0.67 V at vctl 0 and the varactor's collector-emitter voltage reached 1.67 V at
   vctl VDDA. The span of 0 to VDDA plus twice the swing does not fit between conduction and the
   model's vce_max. Fixed with a lower swing (0.4 nH coil, 1.9 mA in the top band) and a varactor
   base bias that falls with temperature.

Swing varied with band
   The swing fell 1.8 times from code 0 to code 15, because the coil's parallel resistance falls
   with frequency and the bank's switches add loss. Fixed with tail legs switched by b0 to b3.

Flat varactor bias over temperature
   A VBE less I x R bias moved only from 0.26 to 0.21 V over temperature, since the npn13G2 VBE
   moves about -1 mV/K at 100 uA and the subtracted drop follows VDDA. The junctions were
   forward-biased by 0.39 V at 125 C. Fixed with a low-density VBE multiplier and an NMOS follower
   at its zero-temperature-coefficient current.

Starved VBE multiplier
   The multiplier's divider took nearly all its current, so the varactor bias sat at 0.04 V.
   Fixed by resizing the divider.

Weak start-up gain
   With two-emitter core devices, emitter resistance left the small-signal loop gain at slow,
   code 15, near 1.15, and start-up took about 5 ns. Fixed with four emitters and a larger
   cross-coupling capacitor (2 ns start-up, and more swing at slow).

Coarse span too wide
   With 0.5 nH the smallest cap_cmim made the unit step too large and the span reached 24 %
   against the planned 19 %. The coil was cut to 0.4 nH and the varactor enlarged.

range_low missed at fast
   Band 15 at vctl 0.3 V ran at 9.78 GHz at fast. A 10 % larger varactor then moved the tuning by
   4.4 % instead of 2 %, since the coupling capacitor's share changed too. Fixed by re-centring
   the varactor at 624 emitters a side with a 4.25 pF coupling capacitor.

ngspice crashes in long sweeps
   Long oscillator sweeps crashed ngspice right after a zero-crossing measure on a derived vector.
   The sweep deck takes crossings on ``v(tank_p)=v(tank_n)`` and runs each point in a fresh plot.

Starved varactor bias generator
   The VBE multiplier of the varactor bias drew about 10 uA through its divider out of a 10 uA
   feed, so its transistor ran near cut-off and the node followed a resistor division of VDDA.
   The bias fell only from 0.17 to 0.08 V over -40 to 125 C and compensated little of the drift,
   and with the low hot end the varactor reached 1.694 V collector-emitter at 125 C, VDDA
   1.575 V and vctl at VDDA in the fast process. Fixed with a multiplier fed well above its
   divider's current and a level shift of a bias unit through rppd, which sets the hot end at
   0.2 V at that crossing.

Drift left by the varactor bias alone
   With the varactor's base bias at both of its limits (forward conduction cold at vctl 0, the
   1.6 V collector-emitter limit hot at vctl VDDA) the tank still drifted -0.88 % at band 6, vctl
   0.75 V, tt. The junction's own capacitance rises with temperature, and no bias that shares
   its collectors with vctl can move far enough. A quarter of the junctions now have their
   collectors on a separate bias that rises with temperature, which brings the drift there to
   -0.35 %. It is still -0.58 to -0.89 % at vctl 0.3 V, over the lock point budget.

Long oscillator sweeps still crash
   A development sweep of 24 points stopped with an ngspice bus error in its eleventh run, the
   same point on a rerun, while each part alone ran. Oscillator runs now take at most ten points.

CML blocks
----------

cml_outbuf tail starved at slow
   The base reference was VBE + 0.3 V from a 50 uA replica. At 125 C the pair's base current took
   a third of it, and the tail's drain sat at 0.15 to 0.24 V, giving 2.8 mA instead of 4.1 mA.
   Fixed with a 100 uA replica and VBE + 0.55 V, which leaves the tail 0.32 V at slow.

Resistor-degenerated tail in cml_outbuf
   The current followed the replica's VBE error and fell to 2.8 mA at slow. Replaced by an NMOS
   mirror.

ib_out pin too low
   With a wide or long mirror diode the pin sat at 0.47 V at fast and hot, under the 0.5 V floor of
   the bias outputs. Fixed with a 3 um, 0.13 um diode (0.56 V).

Divider count in the chain bench
   Counting input edges one by one between output edges miscounted when the chain's delay sat
   within 3 ps of a whole input period. The count is now of whole input periods spanned by the
   output cycles, after the coupling has settled.

Chain operating point at slow
   Once ce_buf was fed from the bias block, the chain's operating point at slow did not converge
   without a nodeset on the ce_buf tail and its base reference.

Divider bench driven harder than the tank
   The divider bench drove ce_buf with 0.25 V a side, about 2.5 times the tank's smallest swing at
   slow (0.09 V a side, at vctl 0), so divide_ratio read 32 while the whole transistor loop counted
   63 to 65 oscillator cycles an fb period. Behind that swing the chain counted 92 at 12 GHz. The
   bench now takes the smallest amplitude from a short oscillator run over every band at vctl 0,
   and drives ce_buf with a sine of that amplitude through 50 ohm. With the first divider's bias
   output removed, the bench finds no fb edge at slow and 12 GHz and fails.

ce_buf tail in triode at slow
   The base reference of VBE + 0.3 V left the tail 0.18 to 0.21 V at slow, so the tail gave
   1.3 mA, and the single-emitter pair was degenerated by its own base and emitter resistance. At
   12 GHz behind the tank's swing the buffer gave 279 mV differential peak-to-peak. The base
   reference is now VBE + 0.45 V over a 0.5 um mirror, and the pair has two emitters a side.
   At 12 GHz the swing is then set by the 1.6 mA into about 140 fF of receiver inputs, not by
   the loads.

Second divide-by-2 at slow
   With 240 ohm loads the second divider, on 60 % of the first one's current, did not regenerate
   behind a 6 GHz clock of 0.3 V peak-to-peak at slow. With its bias raised to 100 uA it ran free
   near 5.6 GHz instead of dividing. 306 ohm loads give it the gain at its own current, and the
   chain counts 32 at 8 and 12 GHz at slow with no added power.

TSPC dividers
-------------

Extra fb edge on entering the hold
   The first tspc_div8 stopped its clock in any state, and the hold pull-ups then forced all three
   stage outputs high, making an extra fb edge. The hold now takes effect only in state 7, through
   a registered state decode.

tspc_div4 on the wrong fb edge
   A single input inverter moved the stages on falling fb edges, so after a restart the first fb4
   edge came before the first fb rise had cleared the PFD. Fixed with a two-inverter input buffer.

Bias and window
---------------

Bias start-up stuck
   The reference PMOS had junction areas given in mm2 instead of um2. The supply ramp charged vres
   to VDDA through that capacitance and the loop never started. Fixed by removing the areas.

Bias overhead doubled
   The amplifiers' bias resistor was half its intended length. Fixed at 442 um.

Bias slow to start in the loop
   The reference amplifier slewed the mirror gate line for about 400 ns, and the half-supply
   divider's 1.9 pF filter settled with a 100 ns time constant, so the whole loop started with its
   blocks unbiased for the first few hundred nanoseconds. Fixed with a start-up pull-down on the
   mirror gate line while vres is under about 0.4 V, and a 150 fF filter. The reference now
   settles in about 40 ns after a 1 ns supply ramp.

Window detector tripped too deep
   A PMOS detector tripped at a ramp of 0.65 V and took about 95 ps, so the first threshold was
   245 ps. A kit inverter now senses the ramp directly.

Window flag never cleared
   A clear pulse of 20 to 40 ps was too short to reset the kit flip-flop, so wide stayed high from
   its power-up state. Fixed with a 224 ps pulse from dlygate4sd3.

Window threshold bench read stale data
   tspc_div4 wakes at any phase, so a fixed read time caught the power-up value of wide. The bench
   now reads wide 1 ns after the measured third falling edge of ref4.

Loop
----

Behavioural flip-flops 1 ns late
   XSPICE d_dff has output delays of its own (rise_delay, fall_delay) that default to 1 ns. The
   behavioural PFD then paired each feedback edge with the wrong reference edge. Both delays are
   now set in every behavioural flip-flop, and the behavioural dividers use d_fdiv.

Measurement refused denormals
   ngspice writes values under the smallest normal double as denormals (6.4e-311), which
   ``strtod`` flags as a range error, and liftick-measure refused the whole record. Only an
   overflow is refused now, and a test holds both cases.

Restart pulse pumped the filter
   The lock run's first reference edge restarts the divider, and the PFD, left with up set during
   the hold, pumped for the 3.3 ns until fb's first edge. Two such cycles threw vctl from 0.99 to
   1.18 V and the loop then needed most of the run to return. The pump is now enabled just after
   the divider's first edge, as the relock sequence does.

Swap ladder, tspc_div8 on transistors
   With tspc_div8 on transistors beside a behavioural cml2cmos, whose XSPICE output drives the
   TSPC clock, the loop's operating point did not converge. The step before and the steps after it
   (with cml2cmos on transistors too) converge, so the ladder goes on past it. With the behavioural
   oscillator those later steps start 2.3 to 3 ns off (the restart latency differs from the
   behavioural divider's) and reach 8 to 21 clean cycles in 200 ns, still settling, with last
   differences of 1 to 32 ps. Steps 0 to 5 reach 35 to 41 clean cycles (``make swap``).

Whole-loop operating point
   The operating point of the whole transistor loop at full supply did not converge (gmin and
   source stepping and ngspice's transient operating point all failed), although every block
   converged alone beside behavioural neighbours. A start from unpowered supplies ramped in 1 ns
   was tried next. It left slow nodes far from their operating point (the varactor's base bias
   took about 200 ns to recover from the tank's ramp, the pump's matching amplifier about
   100 ns), so the loop started with a 2 ns phase error and drifted. The loop decks now set
   ``rshunt`` to 100 Mohm, which lets the operating point converge, and start from it.

Settling run's oscillator lost phase
   The first behavioural oscillator and dividers of the settling run were a quadrature pair of
   integrators turning at f(vctl)/32. ngspice's truncation control holds each state only to its
   relative tolerance, so the phase wandered by several picoseconds a cycle, and the same 300 ns
   run ended at 61 ps with a 100 ps time step and at 211 ps with 200 ps. The settling run now uses
   the XSPICE controlled square wave, which adds up its phase from the control at every time
   point. Runs at 100 and 200 ps steps agree within 0.7 ps over 300 ns.

Coincident time points in the settling record
   The square wave's breakpoints put time points about 1e-19 s apart, which ngspice printed as
   equal times at 10 digits, and liftick-measure refused the record. The settling deck writes its
   record at 15 digits.

Time step collapsed at a square-wave breakpoint
   Two settling runs stopped with a time step of 1.25e-23 s at one of the square wave's
   breakpoints (at 1.6 ns in one, at 952 ns in the other). The deck now sets ``minbreak`` to
   10 fs, so breakpoints closer than that are merged.

Settling run too slow with the window
   With the window on transistors the 3 us settling run took over 28 minutes of CPU at tt, and
   the kit flip-flops and delay cells of the window took about two thirds of it. Nothing in the
   settling run reads wide, so the window is left out of it, with an estimated 9 fF of its input
   gates on up and dn. The window stays on transistors in the ten-cycle runs of the whole loop.

Pump capacitance by the shunt fit
   The lock bench's first step file took the pump's output capacitance from the parameter bench's
   admittance run and its shunt fit, which failed at tt with a miss of 25 % rms. The fit takes the
   mean conductance over 0.1 to 10 MHz, and the pump's conductance falls to -0.2 uS at 10 MHz, so
   the mean is negative and larger than the 36 nS susceptance at 100 kHz. The pump is a steady
   57 fF over that span, so the lock bench now reads it from the susceptance at 3 MHz. The filter
   keeps the parameter bench's fit.

Model
-----

Registers read as zero
   The first model ran pclk only for a bus transfer, with four idle cycles before it. The
   register file leaves reset and passes the logic's state through synchronisers on pclk edges,
   so the first read of STATUS after lock returned 0. pclk now runs at 50 MHz from the start, as
   a host's does.

vctl driven below ground
   The pump's tables are carried on past their ends, so during a reference loss dn held the sink
   on for the 68 ns of detection and vctl reached -0.84 V. The source now stops at VDDA and the
   sink at ground, and vctl is held between them.

Drift figure from a second search
   When the tank drifted past the pump's reach, lock dropped, the logic searched again, and the
   drift run settled at 0.75 V on new codes, which read as a pass. A drift run now stops where
   lock drops or the band changes, and takes the voltage that the held band needs at the end
   temperature from its table (1.50 to 1.76 V on the hand-written typical case).

Logic
-----

Band search one band off
   The binary search as first planned (each step keeps its bit when the count is above the target
   less half a band step) chose band 8 for a 312.13 MHz reference whose target lay two counts of the
   last window past the boundary of bands 7 and 8, so it ended 3.99 counts further from the target
   than band 7 (logic bench, cold_start case, tt parameters). A 128-cycle window reads one count in
   256, a third of a band step, and the boundaries that steps 1 to 3 decide can't be revisited.
   Fixed with steps 1 to 3 keeping their bit only at the target count or above, so that they can end
   one band low and never high, and with step 4 moving the code one band up when its count shows the
   target past the next boundary. Thresholds set from the band plan's 1.2 % step then left a search
   at 318.16 MHz two counts off, because tt's bands step 1.1 %. The last window's thresholds are now
   set from 1.1 %.

Monitor relock case blind to a kept window
   The monitor bench's first relock case started its 2 us reference loss 0.4 of the way into a
   window. Lock is declared again within a microsecond of the return, and that restarts the window,
   so a copy whose discard no longer marked the window still passed. Fixed with a second case,
   relock_late, whose loss starts 20 ref4 cycles before the window's end, so that the window ends
   after the return and before lock, and with MON read back to back through the relock: the copy
   then published 2,201 and was flagged.

Monitor bench's relock timed by its reads
   Reading MON back to back, the bench took no sample of the logic's outputs between reads, so the
   relock read 2.14 us after the return where the logic locked after 0.71 us, and the first valid
   count came too early against it. Fixed by taking a sample after every read.

Lock point short of the largest residual
   The first reference list ran the tables' boundary between neighbouring bands and 1.5 counts
   either side of it. The logic's search flips between -0.52 and +0.56 counts from that boundary
   on the typical case, so the references either side of the flip, which leave the largest
   residual, were not run. The summary now finds each flip by bisection with the logic's own
   search and runs a reference on either side of it.

Loss toggle cancelled by a stuttering reference
   The loss crossed to ref4 as a toggle. A reference that stopped, let one ref4 edge through 58 to
   83 ns later and stopped again for 2 us toggled the loss twice before ref4 saw it, so the two
   detections cancelled: lock stayed high with the pump disabled, and with CTRL.hold set the pump
   stayed disabled for the whole run (model, tt). A detection made before the last one is
   acknowledged is now queued and sent after the acknowledge, so lock stays low until every loss
   is acknowledged (logic bench cases stutter and stutter_hold, 40 to 90 ns in 5 ns steps).

Short reference gap inflating a search count
   A gap shorter than the quiet count (about two ref4 edges) was never flagged, and a 25 ns gap
   2.10 us after en at 308.2 MHz ended the search on band 8 for band 6, with vctl at the rail and
   no lock. A window in which one ref4 cycle holds four or more fb4 edges is now discarded and
   counted again, and a search with no lock within 625 ref4 cycles (8.0 us) runs once more and then
   ends in the failed status (logic bench cases search_gaps and lock_timeout). Gaps under about
   17 ns can still pass and move a count by less than 2.3, under half a band step.

Band left set by en low
   en low returned the sequencer to reset but left the band and the search results as they were.
   It now returns every state, band 8 and the done and failed flags to their reset values
   (logic bench cases enable and enable_mid_search).

Gray decoder rejected by a SystemVerilog reader
   ``from_gray`` assigned to its argument, which yosys's own SystemVerilog reader rejects. It now
   works on a local copy, and both yosys readers take the logic.
Reset pulse run without an operating point
   The parameter bench's reset pulse run (PFD, pump, filter, bias, window and its ref4 divider)
   failed at its operating point with a time step too small at node en, after gmin and source
   stepping. The run now sets ``rshunt`` to 100 Mohm, as the loop decks do. Its reset pulses
   agree within 0.3 ps between a 2 ps and a 5 ps time step cap.

Pump output is no capacitor above 10 MHz
   A fit of the pump's output admittance at vctl to a conductance and a capacitance missed by
   38 % rms over 1 MHz to 1 GHz. With up and dn off, the susceptance rises from 37 fF to 57 fF
   near 100 MHz and the conductance turns negative (about -7 uS at 100 MHz), through the dump
   buffer's loop. The capacitance is now fitted over 100 kHz to 10 MHz, the loop's bandwidth up
   to its third pole, where it holds within 0.3 %.

Parameter run over its CPU budget
   The first whole parameter run at tt took 722 s of CPU, over the 600 s budget, of which the
   tuning tables of all 16 codes at -40 and 125 C took 397 s. The drift tables now hold only the
   codes that come within 2 % of the reference range times 32 at the corner's temperature (2 to
   11 at tt), which covers the codes that the search leaves at either extreme (4 to 9 at tt).

Sign-off still over its CPU budget
   With the pump's two transients a sample, the noise bench at slow alone and the window's settled
   start, ``.ci/run`` on a clean clone took 13,148 CPU-s (d243205) against 12,000. The noise bench
   repeated the loop bench's tuning tables of every band, its drift tables, the window's bisection
   and the divider's latency, none of which its rows read (674 CPU-s); the PFD's reset pulse run
   carried the window, whose kit flip-flops set its time step (71 s of a corner's loop bench); the
   lock bench ran the reset pulse's gain cycles, which it does not read; the band fault reran the
   hot crossing; the divider bench searched the tank's swing over 16 bands once for each input
   frequency; at slow and fast one drift table repeated the corner's own tuning table. The noise
   bench now measures the lock band alone, the reset pulse run leaves the window out with its
   input gates as load (reset pulse 136.4 against 134.1 ps, PFD and pump gain 1.344 against 1.327
   times Icp at tt), the hot crossing is bench vco_hot, the divider bench drives both frequencies
   from one search, and the drift table at the corner's own temperature is the corner's table.
   The same run on 14f00f6 took 12,310 CPU-s and 3,068 s of wall time on 8 cores. The loop
   bench's restart latency now comes from the divider chain alone (below), 50 s a corner less.

Restart latency of the divider chain released early
   The divider chain alone, driven at the tank's nodes, first released realign 1.5 ns after the
   start and read a latency of 0.80 ns at tt, against 3.35 ns in the whole loop: the stop request
   takes effect only in the divider's state 7, which it had not reached, so the restart edge did
   not restart it. Realign now falls 3.0 ns after the start, as in the whole loop (3.31 ns with a
   140 mV swing at 10 GHz; 3.21, 3.50 and 3.27 ns at tt, slow and fast at the loop bench's lock
   points). The latency depends on the restart edge's phase against the 2.5 GHz clock (3.51 ns with
   realign at 4.0 ns), which the relock at every phase is to cover.

Faults that reran the largest benches
   On a clean clone of 607f99f on 8 cores ``.ci/run`` took 15,058 CPU-s and 3,716 s of wall time
   (exit 0, SIGNOFF OPEN). Its fault stage took 3,545 CPU-s and 1,366 s: filter_r1_decade reran the
   loop bench at every corner (2,146 CPU-s) to read the bandwidth, and band_bits_swapped reran the
   vco bench (1,339 CPU-s) to read band_overlap, though one short run shows each fault. The
   window's start run and bisection also ran twice a corner, in the window bench and in the loop
   bench's threshold part. The filter fault is now caught by the row phase_margin of the gain
   bench, which measures the lock band alone (15.3, 15.2 and 19.4 degrees at tt, slow and fast with
   the fault, 77.0 to 77.6 without), the band fault by the row band_order of vco_hot (4 codes out
   of order at every corner with the fault, none without), and the loop bench makes the window
   bench's runs once and prints their figures. A bench runs up to four of its independent ngspice
   runs at once. On 63d963b the run took 13,269 CPU-s and 1,944 s, with a fault stage of 535 CPU-s
   and 160 s, still over the budget of 12,000 CPU-s; in that run the unchanged pump bench took
   1,470 CPU-s against 1,217 before, so the machine ran slower than in the run of 607f99f. Pinned
   to two cores the same revision took 11,613 CPU-s and 5,933 s.

Pump phase deck without gmin stepping
   ``.options gminsteps=0`` in the pump bench's phase deck, meant to skip gmin stepping at its
   operating point, left source stepping to fail at fast on sample 1, so the deck found no
   operating point. It was taken out again; the deck keeps ngspice's own stepping.

Oscillator runs stopped at 2.5 ns
   The oscillator's point runs were tried with a stop of 2.5 ns for 3.0 ns. At slow the tank's
   amplitude still grows by about 5 % after 2.5 ns, and the frequency read to 2.5 ns differed from
   the reading to 3.0 ns by up to 3.6e-4 (3.6 MHz at 10 GHz). A reading taken while the tank still
   grows is a looser measurement, so the runs stop at 3.0 ns.

Logic flow
----------

Corner report stopped the final step
   The flow's final report gives the worst slack over both corners at once, so a report of each
   corner was added to it. This OpenROAD's report_worst_slack takes no -corner option (STA-0562),
   and the final step stopped. Fixed with worst_slack -corner.

Failed step taken as done
   The stock flow keeps a failed step's log and takes the step as done on the next run. Fixed:
   ``flow/run`` clears its folders before every run.

Density rules on a block
   The flow's DRC of the final GDS gave 9 markers, all density rules (Activ and Metal1 to Metal4
   density and the 800 um window's coverage), with metal fill on or off. These rules judge a whole
   chip after its fill. Fixed: the flow's drc target runs its deck with densityRules=false, and the
   block takes no metal fill of its own.

Clock root over its fanout
   With CTS_BUF_DISTANCE of 100 um the roots of fb4 and pclk drove 16 buffers each against the
   Liberty limit of 8, because the tree's segments here are 18 um and no buffer was placed
   between. Fixed with 20 um.

Rising count decoded twice
   The monitor took fb4's rising count as from_gray of the synchronised Gray word, written again
   beside the search's sum of both counts, and synthesis kept both decoders: 2,748 cells against
   2,633 with one named signal feeding both (flow bench in the sign-off runs of 5357e9c and
   e9f6d51).

Whole flow run twice
   The monitor's RTL landed between two make calls of one run (finish, then drc), and make rebuilt
   every step for the second. Fixed with one make call for both goals.

Noise
-----

Unkicked reference run in the same ngspice process
   The impulse sensitivity was first read against an unkicked run made after the kicked one in
   the same ngspice process. Two identical unkicked runs made that way were 26 ps apart at their
   first crossings, because the second run does not start from the first one's state, so the
   difference held an offset and a drift. The shifts are now read from the kicked run alone,
   from lines fitted to its crossings before and after each kick.

Tank nodes alone held at the bias points
   With only tank_p and tank_n held, the capacitively coupled bases and varactor nodes sat at
   their DC bias at every point of the cycle, so both core devices had one bias and the noise
   was not modulated. Every internal node of vco_core is now held at its voltage through a
   noiseless 1 kH inductor, which is open at every noise frequency.

Mean sensitivity taken for steady currents
   The slow noise current into the tank was first weighted by the mean of the kicks'
   sensitivity. That mean is a phase shift read 1 to 2 ns after a kick, and it moved from
   -1.1e-4 to -3.1e-4 rad/fC between two runs at tt whose vctl differed by 16 mV. A steady
   current into the tank flows in the coil, so the slow common-mode current (the tail's) is now
   weighted by the frequency's pushing, measured by moving the core's bias current.

PFD, pump and filter
--------------------

Steering charge at the low window end
   With the switches doubled for 400 uA and their gate drivers left at the first sizes, the
   source node rose by 0.16 V at each steering edge, because the switch to vctl and the switch to
   the dump node were both partly off for a moment. That node's charge went to vctl, so at vctl
   0.3 V the zero-charge offset was 28 ps at tt and the charge a cycle was not symmetric about it.
   The drivers were doubled with the switches, which leaves an offset of 11 ps at 0.3 V and -5 ps
   at 1.2 V.

Pump bench sweep without a reference
   The first sweep deck kept the reference's and fb's wire loads with no PFD on those nets, so
   its operating point was singular and the sweep stopped. The sweep deck now carries only the
   nets that it drives.

Pump bench start with dn high
   The phase deck first set the PFD's dynamic nodes by a nodeset. Those nodes float at DC, so the
   nodeset does not hold them. In mismatch sample 13 at tt the operating point left dbar at 0.77 V
   with dn high, the run began with 228 fC drawn from vctl, the matching loop took several cycles
   to recover, and with one cycle left out the offsets read 24.5 and 29.7 ps against 9.8 and 2.4 ps
   from a cleared start. Samples 6 and 28 moved by 4 to 16 ps with the fix. The nodes are now held
   by .ic while the operating point is found, which also lets gmin stepping converge in about 600
   iterations, where at tt it failed and source stepping took about 3,400.

Reset pulse over the corners
   The reset pulse is set by gate delays alone, which move from 1 at fast to 1.8 at slow, against
   the 1.5 to 1 that 100 to 150 ps allows. Two compensated delays were tried in a copy and not
   kept. A starved inverter biased at a share of VDDA below the zero-temperature-coefficient point
   ran faster at fast than at tt, because ff and the higher VDDA outweigh the cold. A starved
   inverter whose current is (VDDA - 2 VBE)/R gave 122, 138 and 109 ps at tt, slow and fast, but
   at -40 C with VDDA 1.425 V (the crossing cold) 2 VBE exceeds VDDA, the current stops and the
   reset pulse reaches 290 to 720 ps. The PFD keeps its inverter delay, with the floor at fast
   (101 ps), so that no dead zone opens, and the pulse exceeds 150 ps at slow.

Reset ramp that stopped other benches
   A third reset delay let a PTAT current (delta VBE of one and eight npn13G2 over rppd) charge a
   node up to one VBE, where an npn fired the reset. Its pulse held 124 to 132 ps at tt, slow and
   fast in the pump bench (``--samples 2``), 202 ps at the crossing cold and 81 to 100 ps at
   hot_low and hot_high, for 0.37 mA from VDDA against 0.11 mA. In the sign-off run the firing
   npn stopped the lock bench's settling run at slow and the window bench's recovery run at tt and
   slow ("timestep too small" at that npn), so the inverter delay was put back.

Window
------

Threshold moved with rppd and cap_cmim
   A bias current into cap_cmim sensed by a kit inverter gave 127 to 133 ps at tt but about 183 ps
   at slow and 96 ps at fast, because the current followed rppd while the ramp followed cap_cmim,
   and the kit gates around the ramp added 40 to 66 ps that moved the same way. The threshold is
   now the difference of a long and a short ramp into a NAND latch, with the ramp current trimmed
   by a replica ramp over one ref4 period.

Replica loop offset by the mirror's turn-off
   The transconductor's PMOS mirror was left floating between update pulses and kept sourcing
   after each pulse, so the loop settled with the replica's end voltage 0.18 V under VDDA/2 at tt
   (ramp current 24 % high). The mirror's gate is now pulled to VDDA between pulses.

Fixed current over the need at fast
   With six tenths of ibias in every sink and the trim devices in parallel on vtrim, ibias alone
   exceeded the replica's need at fast and the loop settled 0.21 V short of its target with the
   trim off. The ramps' feet also coupled into vtrim through the trim devices. A tenth of ibias
   and the trim current are now summed in a PMOS diode and mirrored into the ramps' diode, and
   vtrim drives one device with a steady drain.

Switching kicks offset the loop
   A degenerated transconductor over a 216 fF hold capacitor left the end voltage 0.10 V under
   its target at fast, since the charge that the switched pair kicks into vtrim is fixed an
   update while the degenerated gain was low. The pair is now undegenerated over 864 fF, which
   leaves 30 mV at tt and -58 mV at fast (window development runs, start).

Trim voltage at the operating point
   vtrim has no DC path while the transconductor is off, so its operating point is set by
   leakage (0.73 V at tt, 1.19 V at slow, where about 0.5 V is needed), and the first loop took
   over 300 ns from it. The larger update steps settle from it within about 25 ref4 periods. The
   bench checks this start once a corner and runs its bisection from the settled trim.

Threshold under 100 ps at fast
   With the long ramp at 27 fF the window bench under signoff gave 123.6 ps at tt and 142.8 ps at
   slow, but 96.3 ps at fast in the dn order and 98.4 ps in the up order. The replica holds the ramp
   current within 7 % of its target at every corner (its end voltage is 30 mV over VDDA/2 at tt, 47
   mV under at slow and 58 mV under at fast), so most of the 1.5 to 1 spread lies in the ramps and
   their detectors. The difference of the two ramp delays does not follow the capacitor ratio alone,
   and the part added by the kit inverter's slower response to the long ramp's slope moves with the
   corner (not yet measured apart). Not yet fixed. The detector needs a response that does not
   depend on the ramp's slope.

Ramps faster than the replica
   The threshold above was split at a 130 ps skew into the ramps' times to VDDA/2 and the detectors'
   response (development runs of the window bench's deck, read as the development script's --trips
   option now prints them).
   The ramps gave 97, 111 and 79 ps and the detectors 23, 26 and 18 ps at tt, slow and fast, so both
   parts moved together and the detectors were not the cause. nramp rose by 60 to 75 mV during every
   pulse, because each sink's drain swings from 0 to 0.9 V and couples into its gate, so the ramps
   ran about 1.5 times faster than the replica, which sees only the mean of nramp, and the share
   moved with the corner. Fixed with 2 pF of cap_cmim on nramp, which holds its ripple to 5 to 7 mV,
   and the long ramp cut to 22.3 fF.

Replica offset through the transconductor's pair
   Between updates the pair's common source followed the replica ramp up in the precharge and
   charged vtrim through the target-side device, about 0.6 nA at fast, so the loop settled with the
   replica's end 58 mV under its target. At slow the 47 mV under the target was no offset: vtrim was
   still slewing down from its operating point at 54 mV an update when the start run ended, because
   the pair could not sink the tail with its gate at the 0.71 V target. Fixed with a switch between
   the pair and vtrim that opens between updates, a 4 um pair and a 160 uA tail. The loop now
   settles within about 12 updates at every corner, 34 mV under the target at fast. With both fixes
   the window bench under signoff sim gives 123.5, 134.8 and 114.4 ps at tt, slow and fast.

Sinks switched in their sources
   With the switch moved under each sink, so that no node between them swings, the sinks' sources
   pulled nramp down from 0.51 to 0.32 V at every pulse through their gate-source capacitance, and
   the long ramps did not reach VDDA/2 within the pulses (development runs at tt and fast). Not
   kept.

Short ramps with their own capacitor
   14 fF of cap_cmim on both short ramps, so that the charge drawn by the node under the switch
   could no longer trip them alone, left the threshold at fast 0.80 of that at tt (72 and 90 ps at a
   180 ps skew, development runs), and the short ramp then tripped 98 ps after its input at tt,
   close to the end of the reset pulse. Not kept.

No operating point at the cold crossing
   The window bench's runs from the settled trim, whose decks set vtrim by an initial condition,
   found no operating point at the cold crossing (ss, -40 C, VDDA 1.425 V): time step too small at
   the bias's level shifter (xbias.xshift.inb) after gmin and source stepping (python3
   benches/blocks/window.py cold --bisect). The start run, without the initial condition, settles
   there. The previous revision of the window fails the same way, and a nodeset on the level
   shifter's nodes did not help. Not yet fixed.

Benches
-------

Spur run without an operating point
   The ripple run put the whole oscillator on vctl with the PFD, pump and filter, but without the
   100 Mohm shunt that the oscillator's own decks use, and its operating point failed at tt and
   slow ("timestep too small" at the core's npn13G2). The run now takes the same shunt. It draws
   at most 12 nA from vctl, which the pump must replace every cycle, so it can only add ripple
   and the spur read is on the pessimistic side (tt: -72.2 dBc, slow: -65.2 dBc).

ngspice heap corruption in long runs
   The divider bench's oscillator run over the 16 bands, one process with a run a point, aborted
   at tt on "corrupted double-linked list" during its 15th point at 12 GHz, while the same deck
   in the 8 GHz folder completed; the only difference was the length of the include paths. The
   same abort came back on every rerun, so it is not a random crash. ngspice 45 with the kit's
   OSDI models corrupts its heap after some runs in one process: a -40 C tuning run stopped with a
   bus error at its 11th point, and in the sign-off run a -40 C tuning run of nine points at slow
   stopped at its sixth. Every oscillator point now runs in an ngspice process of its own (start-up
   takes well under a second against tens of seconds a point).

Start-up file read half-written
   Outside signoff every ngspice run wrote its folder's ``.spiceinit`` while up to four runs shared
   the folder, and a run could start on a file cut short. A loop bench run at the cold crossing
   stopped so, and so did the parameter run at tt (``make params``, its -40 C tuning point
   band_m40_part0: "Unknown model type psp103va"). The file is now written whole under another name
   and renamed into place, and left alone when it already reads the same.

Tuning table from one stepped transient
   A tuning table from one transient a band, with vctl stepped by 0.1 V every 25 ns, read 7 to
   28 MHz low on band 7 after each upward step and 14 to 37 MHz high on band 13 stepping down,
   against point runs at tt. The junctions' capacitance couples each step of vctl into the
   varactor's bases, whose common mode only vvar's bias network holds (an AC run moves the bases by
   15.7 % of vctl above about 0.5 MHz), so a step settles over about 300 ns. Point runs, one ngspice
   process each, are kept. The codes that the search can leave get 0.5 and 1.0 V as well as 0.3,
   0.75 and 1.2 V.

Measurements that gave a figure from no input
   Short tests of every measurement (known answers, worst picks in both orders, missing and
   garbled inputs) found eight that returned a figure where they should have failed. The linear
   loop gave a bandwidth and a crossover for an empty or garbled loop, and read about 1 kHz for a
   loop below unity gain there, and the jitter was infinite with no oscillator frequency; the
   summary's worst pick ignored a NaN after the first value and returned it when first; the
   jitter's integration and the noise shares carried a NaN density through; the pump_match sweep
   reader took "nan", so its match depended on the order; the window's worse threshold and its
   recovery took a NaN; the spur's slope crashed with a Python error on one point or a repeated
   vctl; and the noise bench's share check passed a log with no device shares. Each now refuses
   its input. No figure of a valid run moved: the model's golden figures and every bench's output
   on valid input are the same.

Loop bench
----------

Pump output fit with a mean conductance
   The loop bench stopped at slow with the pump's output fit missing by 0.42 rms over 100 kHz to
   10 MHz, and after the pump was resized it missed by 0.32 at tt and 0.25 at fast as well. With up
   and dn off, the conductance falls as the square of frequency from about 100 kHz and turns
   negative near 1 MHz (-0.33 uS against a susceptance of 3.3 uS at 10 MHz at slow), because part of
   the output capacitance goes to nodes that follow vctl through the dump buffer with a lag. A mean
   conductance can't follow that. The fit now takes a capacitance c with a part cb behind a lag tau,
   y = g + j w c + j w cb j w tau / (1 + j w tau), and refuses a negative cb, which is a filter's
   series network. It holds within 1.3e-4 rms at slow (cb 25 fF of 52 fF, tau 3.5 ns), 3.1e-5 at tt
   and 3.1e-6 at fast.

ngspice bus error in the cold tuning run
   At tt ngspice stopped with a bus error in the tuning run at -40 C (48 points), and once more in
   a run of 18 points at 27 C, at its tenth point, while the same run had passed twice before. The
   tuning tables are now run in parts of three codes (9 points) each.

Pump gain from single cycles
   The first gain measurement took the charge of one cycle each at +15 and -15 ps and read 358 uA
   at tt. The pump's current after a pulse has a tail of 4 to 6 uA that lasts some nanoseconds, so
   a cycle's charge depends on the cycles before it. Eight cycles are now run at each skew and the
   last three are judged, which reads 488 uA.

Window threshold not measured
   The model's lock detection needs the window's threshold, and the parameter bench expected it
   from the window bench, which has no such entry, so the model stopped at tt. The parameter bench
   now measures it with the PFD, pump, filter and window as in the loop, under a skew that grows
   every cycle. The window's first read after start-up is high, so eight cycles at zero skew come
   first, and at slow the PFD gave no up pulse in the first cycle, which is not counted. Its kit
   flip-flops take femtosecond steps that wrote equal times at ten digits, so the run writes
   fifteen. A ramp to 200 ps never set wide with up leading at slow (up to 207 ps of difference),
   so it now runs from 70 to 270 ps in steps of 5 ps.

Latency run shorter than two fb periods at slow
   At slow the first fb edge comes 4.4 ns after the restart (3.1 ns at tt), so the second edge, if
   the chain counted 32, would fall at 11.2 ns, after the run's end at 11.1 ns. The run now lasts
   three reference periods after the restart. At slow the chain still gives no second edge within
   10.8 ns (lock point band 2 at 0.612 V, first edge 5.65 ns after the restart), which agrees with
   the 63 to 65 oscillator cycles an fb period that the lock bench's transistor check counts there.

Bandwidth over its row at tt and slow
   Once the model took the PFD and pump's gain near lock (1.377 times Icp at tt and 1.546 at
   slow, from the parameter bench's +-15 ps skews), the loop bench read a bandwidth of 4.67 MHz at
   tt and 7.34 MHz at slow against 4.5 MHz. The filter was sized for Icp alone. At slow the lock
   point of the searched band sits low (band 1, vctl 0.54 V), where the oscillator's gain is
   highest, which adds to it. Fixed by the filter's resizing (below).

Relock over its row at one reference
   With the present blocks at tt the model relocks in 0.47 to 1.04 us at every reference but
   304.7 MHz, where it takes 1.60 us against 1.5 us (loop bench at tt). The cause is the
   realign's pairing point (below).

Noise estimated in a band of its own
   The noise bench searched its band at VDDA/2 (0.75 V at tt) on a three-point curve, while the
   preset and the parameter bench's search use vmid (0.4225 of VDDA), so the oscillator's noise
   could come from the neighbouring band at another vctl. The noise bench now finds its band by the
   search at vmid on transistors, as the lock and spur benches do, with that band's curve at five
   levels.

Crossings
---------

Reset pulse over its row with slow devices
   The pump bench gives a reset pulse of 162.9 to 165.7 ps at the cold crossing (ss, -40 C, VDDA
   1.425 V) and 161.6 to 164.3 ps with slow devices and best-case passives at 27 C and 1.5 V,
   against 100 to 150 ps. With fast devices and worst-case passives at the same temperature and
   supply it gives 111.9 to 113.8 ps. The reset delay is two kit inverters and a gate load, so it
   follows the MOS corner and not the passives. The cold die shortens it only to 165 ps, from 187 to
   190 ps at slow. Not yet fixed (the same cause as the miss at slow).

Window threshold under its row at the hot, fast crossing
   At the hot_low crossing (ff, 125 C, VDDA 1.425 V) the window bench gives 92.2 ps with up leading
   and 91.2 ps with dn leading, against 100 to 150 ps. The replica's settled end voltage is
   0.514 V, where the trim loop should hold it at VDDA/2 (0.713 V), so the ramp current is above
   its trimmed value. At hot_high the replica also ends low (0.621 V against 0.788 V), with the
   threshold still in its row (110.7 ps). Not yet fixed.

Window bisection without an operating point at the cold crossing
   At the cold crossing the window bench's start run converged and settled (replica end voltage
   0.753 V, trim 0.7125 V, wide low for 32 ref4 periods at zero skew), but its first bisection
   run, the same deck started from the settled trim by .ic, found no operating point
   ("timestep too small", at xbias.xshift.inb, the bias's enable level shifter). lock_window and
   window_recovery have no figure at cold. Not yet fixed.

Whole loop started from an older oscillator
   make whole started from band 7 at 0.987 V with a divider latency of 3.16 ns, set on the first
   oscillator. On the present oscillator band 7 stays below 10 GHz over the control window (9.916
   GHz at 1.2 V at tt). The target now starts from the lock bench's band search and latency run at
   tt (band 6, 1.0357 V, 3.348 ns).

Oscillator temperature drift
----------------------------

Collector bias share left the drift's slope
   With vvar falling from 0.40 to 0.22 V and 160 junctions a side on vtc, the tank still drifted
   -0.68 % at vctl 0.3 V against -0.25 % at 1.2 V (tt, band 6, codes held from -40 to 125 C). At
   a fixed reverse bias the junction's capacitance rises with temperature, most near zero bias, so
   a small fall of vvar leaves a drift that is largest at low vctl. The junctions on vtc add a
   correction that is nearly the same at every vctl and can't take out that slope. Fixed with
   two thirds of vvar's level shift in rsil, whose temperature coefficient makes vvar fall from
   0.55 to 0.23 V, and with 120 junctions on vtc instead of 160. The drift is now -0.05 to +0.08 %
   at tt, -0.25 to -0.03 % at slow and -0.04 to +0.06 % at fast over the window.

Oscillator start from forced tank voltages
   After the ce_buf resize, the operating point of an oscillator run with tank_p and tank_n set
   50 mV either side of VDDA by .ic failed at tt, 125 C, band 6, vctl 0.3 V ("timestep too small"
   at the core's npn13G2, after the model's temperature limit received NaN). The same run passed
   with 20, 30 and 80 mV. The oscillator decks now start from the free operating point and a
   10 fC current kick across the tank, which gives the same frequency as the 50 mV start within
   10 ppm at -40 C.

Band searched at VDDA/2 in the lock and spur benches
   The lock and spur benches searched their band at VDDA/2, while the logic's search runs with
   vctl preset at vmid (0.4225 of VDDA, 0.633 V at tt), so a bench could start from the band next to
   the one the loop would pick. Both now read vmid from the bias at the corner (the parameter bench's
   preset run) and search there.

Filter resized for the PFD and pump gain
   The fix to the bandwidth entry above keeps Icp at 400 uA and brings R1 down from 5.1 to
   3.0 kohm, with C1 raised from 93.9 to 234.8 pF. The loop bench reads 2.39 MHz at tt, 3.74 MHz at
   slow and 1.83 MHz at fast, with at most 1.05 dB of peaking and the third pole at 6 fc or more.
   The bandwidth row holds at the nominal reference only. Over the references' lock points it
   spreads 1.09 to 3.89 MHz at the three corners, because the tuning curve's slope falls about
   twofold from the bottom to the top of the control window. With the third drift compensation's
   oscillator (more junctions on vctl, a gain near lock 20 to 30 % higher) the loop bench reads
   2.99, 4.04 and 2.57 MHz at tt, slow and fast (`signoff sim signoff/liftick.toml loop --corner
   X` as recorded at 3f6e61f), peaking 0.59, 0.40 and 0.79 dB. The sign-off run of 4b093bc, with
   the divider extracted and the model's local slope, reads 3.15, 4.31 and 2.07 MHz.

Relock at fast with the bandwidth scaled down
   The first resizings lowered Icp x R1 by about half and raised C1 by 1.5 to 2 for the zero. The
   bandwidth fell within its row at every corner, but relock at fast rose from 1.09 us to between
   1.55 and 1.67 us in the model. When the reference stops, dn stays high from the last fb edge until the
   loss is detected, about 45 ns later, and vctl droops by Icp x 45 ns / (C1 + C2). The oscillator
   then runs slow, and the phase excursion after the return (about 200 ps) outlasts the window's
   112 ps at fast. The peak excursion goes with the loop's natural frequency, which falls with
   Icp / C1. Fixed by keeping Icp and raising C1 by 2.5, which gives 1.44 us at fast.

Relock over its row at the realign's pairing point
   The relock miss at 304.7 MHz (tt) is a cycle slip. After a realign the divider's first edge comes
   its latency (3.144 ns at tt) after a reference edge. The PFD's reset ends 133.7 ps later, 3.278 ns
   after that reference edge. A reference period just above this lets the PFD take the next
   reference edge and pair it with the first fb edge. The loop then sees the reference 3.14 ns
   ahead instead of fb 0.14 ns ahead, drives vctl to the rail and slips almost a whole cycle. A
   reference period just under it puts the edge inside the reset, so the edge is lost and the
   pairing is right. The reference grid caught this only by chance, and the droop's few ps of
   frequency error decide the outcome. The model now runs the references around the pairing
   point (305.1 MHz at tt). There relock reads 2.19 us at tt with the present filter. Six other
   filters of 2.1 to 3.8 MHz at tt gave 1.85 to 2.40 us. Only a pump current 1.5 times higher gave
   0.95 us, at 3.6 MHz, which would put slow near 5.6 MHz. No filter within the bandwidth row
   fixes it. The fix belongs to the realign. The PFD must start
   pairing at the divider's first edge, for example with its reset held until that edge, or the
   divider must restart with its first edge half a period from a reference edge. Not yet fixed.
   At slow and fast the pairing points lie under 302 MHz, outside the usable range. With the third
   drift compensation's oscillator the loop bench measures a latency of 3.341, 3.526 and 3.211 ns
   and a reset pulse of 134.1, 187.8 and 100.2 ps at tt, slow and fast, which puts the pairing
   point at 287.8, 269.3 and 302.0 MHz. Relock then reads 1.12, 0.81 and 1.26 us, within its row at
   every corner, but the point sits only 2.7 MHz under the usable range at fast. The realign's fix
   is still due.

Preset settling with the larger C1
   The filter's development run at tt (blocks/lpf.py) presets vctl and the C1 node from 1.2 V.
   After 400 ns vmid still reads 1.035 V, against 0.83 V with the earlier 93.9 pF, and vctl has
   not settled within 1 mV from either end. The vmid buffer sinks a fixed bias current, which
   moves C1's 134 pC slowly. The band search's first window can then count a vctl that has not
   settled, when a search follows a loss of lock. Not yet fixed. The buffer needs a sink that
   follows the load, as its source does.

Window threshold read before the trim settled
   With the 2 pF on the window's sink gates the parameter bench, whose window run started from the
   operating point with two ref4 periods at zero skew, read the threshold at 177.3 ps at tt and 152.7
   ps at fast (loop bench), against 123.5 and 114.4 ps from the window bench, and at slow wide never
   set up to 270 ps, so the loop bench stopped. The run now starts from the trim that the window
   bench's start run settles, and warms up for four ref4 periods. Its bracket is one ref4 period of
   the 5 ps-a-cycle ramp wide, so it reads 12 to 29 ps above the window bench (138, 164 and 134 ps
   at tt, slow and fast, `benches/parameters.py --part window --vctl 0.6`).

Circuit fault not counted caught
   The fault pump_mirror_half (the pump's reference mirror at half width, Icp 172 uA at tt) takes
   the loop bench's bandwidth to 1.40 MHz at tt, under the row. At fast the model's summary stopped
   with an error at the reference 305.318 MHz ("lock dropped while settling"). There the first
   search takes band 13 during an overshoot and the lock flag drops 0.35 us later, so the sign-off
   run's fault stage read the row as not measured at fast and failed with "no item of
   spec:bandwidth went from pass to fail" (`.ci/run`, 5,377 s of wall time, of which the fault
   stage took 2,422 s). The summary now reports every case. A lock flag counts only where it holds
   through the 4 us settling span, a run that never holds reads its time-out (60 us for the cold
   start, 20 us for the relock), and failed_references counts the references where a lock flag
   dropped or none held. On the patched copy's parameters at fast the search drops band 13 twice
   and holds band 12 at 46.56 us, so the cold start reads 46.56 us and failed_references 1.
   With the fault the model rows read as follows (model summary on the patched copy's parameter
   file at each corner).

   ====== ========= ========== ========== =========
   corner bandwidth cold start relock     fails
   ====== ========= ========== ========== =========
   tt     1.40 MHz  16.37 us   1.69 us    bandwidth, relock
   slow   1.82 MHz  17.74 us   1.22 us    none
   fast   1.30 MHz  46.56 us   1.87 us    bandwidth, cold start, relock
   ====== ========= ========== ========== =========

   At slow the oscillator's gain and the PFD's gain near lock are highest (372 MHz/V and 1.59 times
   Icp at the nominal lock point with the fault), and the half-width mirror leaves every model row
   inside its limits, so no model row catches this fault there.

Third pole under 5 fc at slow
   The filter was sized on the earlier oscillator (bandwidth 3.7 MHz at slow). With the third drift
   compensation's oscillator, whose gain near lock is 20 to 30 % higher, the loop bench reads
   4.04 MHz at slow, and the third pole (R1 with the fitted C2, 3.38 kohm and 2.87 pF) sits at
   16.6 MHz, 4.1 fc, against the 5 fc of the loop budget; phase margin 76 degrees and peaking
   0.40 dB there. Not yet fixed: a smaller R1 with the zero kept, or less of the varactor on vctl.

Drawn divide-by-2
-----------------

First DRC of the layout
   The first draw failed the kit's deck on nine rule types. The tail units at a 1.4 um pitch left
   0.04 um gaps in their implant and EXTBlock heads (pSD.b, EXTB.b), the two bias resistors stood
   0.3 um apart in salicide block (Sal.b), the load resistors' implant came 0.2 um from the quads'
   ring (pSD.b), the ring contacts of neighbouring cells met as bars where the shared rings
   overlapped (Cnt.b, CntB), the gate straps ended short of their end contacts (Cnt.g), a crossing
   track came 0.195 um from a base landing (M2.b), and the replica's two stacks on one Metal3 line
   left a notch (M3.b). Fixed with a 1.35 um unit pitch so that the heads merge, the resistors
   0.5 um apart, the loads 0.15 um higher, ring contacts on a common 0.5 um grid, longer straps, the
   tracks moved and one stack for ibias.

Clock buses coupled
   The two clock buses ran 0.3 um apart over the whole switch row and coupled by 9.04 fF, and the
   upper one held 1.6 fF more. Fixed with 0.8 um between them and a swap of levels at the centre
   (4.54 fF, 18.06 against 18.18 fF).

Raw extraction too slow for the benches
   Magic writes each of the 14 fingers of a switch as a device. With the raw extraction in both
   dividers one oscillator point run took 12.9 s against 3.6 s on the schematic, and the vco_hot
   bench 222.9 CPU-s against 84 at tt. Fixed with ``layout/reduce.py``, which merges the fingers
   and units back into the schematic's devices and grounds couplings under 0.5 fF while keeping
   each net's capacitance (4.5 s a run, and the div2 bench's swing within 2.4 % of the raw
   extraction's at slow).

Bandwidth jumped at a table row
   With the extracted divider in the oscillator runs, the nominal lock point at slow moved from
   just above the tuning table's 0.5 V row to 0.4955 V. The model's linear loop took the
   segment's secant, which jumped there from 306 to 455 MHz/V, and the loop bench read 5.12 MHz
   against the bandwidth row's 4.5 MHz. Fixed in the model: the linear loop takes the slope of
   the parabolas through the table's nearest rows, blended across each segment, which is
   continuous at the rows (392 MHz/V there, 4.31 MHz on the same parameter file).

Layout fault stopped in its build
   The layout fault first rebuilt with ``make layout``, whose extraction runs the match and stops on
   the fault's mismatch, so the fault's build failed before its LVS could be judged. Fixed with
   ``make gds``, which rebuilds the GDS alone for the fault.

div2 bench counted feedthrough
   With both tails of a dead copy cut, the divider's output swung 0.035 mV of clock feedthrough and
   the bench read a ratio of 1 and exited 0. Fixed with a least output swing of 100 mV, under which
   the bench stops with no figure.
