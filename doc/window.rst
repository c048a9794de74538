Window
======

The window sets ``wide`` when the PFD's up and dn pulses differ by more than its threshold, 100 to
150 ps at every corner (row lock_window), in either order. The logic's lock detector reads it once
a ref4 period.

Threshold
---------

Each of up and dn drives two current-starved ramps that differ only in their capacitor: a long ramp
with 22.3 fF of cap_cmim (3.8 by 3.8 um) and a short one with its parasitics alone. A ramp is
precharged to VDDA while its input is low and discharged by a sink of the common ramp current while
it is high, and a kit inverter senses it near VDDA/2. Two NAND latches arbitrate between the edges:
one between up's long ramp and dn's short ramp, the other between dn's long ramp and up's short
ramp. The leading input's long ramp wins only when it leads by more than the difference of the two
ramp delays, ΔC x (VDDA - Vtrip) / I. The inverters, the switches and the latch inputs are the same
in both paths, so their delays cancel. A latch is used rather than a flip-flop, because a
flip-flop's setup time would add an offset that does not cancel.

Both ramps of the later input must trip before the PFD's reset ends the pulses, so the short ramp
is kept to its parasitics (its detector trips 42 to 62 ps after the input) against a reset pulse
of at least 100 ps.

Ramp current
------------

The ramp current is trimmed by a replica loop so that it follows the reference period instead of
rppd. A replica ramp of a tenth of the current discharges a 256 fF cap_cmim (Ct) for exactly one
ref4 period (ref8 from a toggle flip-flop on ref4 is high for one period whatever ref4's duty
cycle), holds its end voltage for half a period and is precharged in the other half. After ref8
falls a pulse of three delay cells enables a transconductor that compares the end voltage with
VDDA/2 and charges the hold capacitor of vtrim. vtrim sets a trim current that adds to a tenth of
ibias in a PMOS diode, mirrored into the ramps' NMOS diode. In lock the replica reaches VDDA/2 at
the end of the period, so that

   I = 10 x Ct x VDDA / (2 x Tref4)

and the difference of the two ramps' times to VDDA/2 is ΔC / (10 Ct) x Tref4 (112 ps), a capacitor
ratio times a share of the reference period. The measured difference is 92 to 103 ps, less than
this, since the node between each switch and its sink draws charge from the ramp as the switch
turns on. The kit inverter trips within 0.5 % of VDDA/2 at every
corner (0.746, 0.708 and 0.788 V at tt, slow and fast with its input tied to its output), so its
static trip point tracks the target. Its slower response to the long ramp's slope adds 18 to 26 ps
over the short ramp's, and this part moves with the gate delays. The transconductor's offset enters
through the ratio of the two swings.

Each sink mirrors the ramps' NMOS diode (nramp), and its drain rises from 0 to about 0.9 V at every
pulse. Through the sinks' gate-drain capacitance this kicked nramp up by 60 to 75 mV during each
pulse, so that the ramps ran about 1.5 times faster than the replica, which sees only the mean of
nramp. nramp therefore carries 2 pF of cap_cmim, which holds its ripple to 5 to 7 mV.

The transconductor's pair is cut from vtrim between update pulses by a switch in series with the
drain of its target side. Without it, the common source followed the replica ramp up during the
precharge and charged vtrim through that device (about 0.6 nA at fast). The tail carries 160 uA and
the pair is 4 um wide, so that it can still sink the tail with vtrim high at slow, where the target
sits at 0.71 V. From vtrim's operating point the loop then settles within about 12 updates at every
corner, and from 0.70 V within five.

The loop moves only in the update pulses, which need a ref4 edge, so vtrim holds while the
reference is lost. On the return the first replica ramp may have run for the whole loss, and the
loop recovers from that single wrong update within the row window_recovery (400 ns, before the
lock detector can count its clean cycles).

Flag
----

Either latch's win clocks a sticky flip-flop, which an output flip-flop samples on ref4's falling
edge. The sticky flip-flop is cleared by a pulse of one delay cell after ref4 falls, once the
output has taken it. ref4 enters through lshift, and wide leaves at VDDD through an inverter.

Ports
-----

=======  =========  ==============================================================
port     direction  function
=======  =========  ==============================================================
up, dn   in         PFD outputs at VDDA
ref4     in         reference divided by 4, at VDDD
wide     out        up and dn differed by more than the threshold in the last ref4
                    period, at VDDD, changes on ref4's falling edge
ibias    in         100 uA from bias
=======  =========  ==============================================================

Bench
-----

In sign-off the loop bench makes the window bench's runs, takes the model's threshold from them and
prints their figures as window_threshold_ps, window_recovery_ns and so on, so that the lock_window
and window_recovery rows and the model read one measurement; ``make window CORNER=...`` runs the
bench alone. The bench (cells pfd, window, bias and lshift) drives ref and fb as PWL sources at VDDA
through 50 ohm with 50 ps edges into the PFD, whose outputs also carry the pump's switch gates and
wire, and ref4 at VDDD from a PWL source through 50 ohm. The window and the PFD have supplies of
their own for their power.

The start run holds zero skew for 14 ref4 periods with vtrim starting at 0.70 V. From the operating
point, where leakage leaves vtrim at 0.96 to 1.42 V, the trim slews for nine updates at slow before
it settles. From 0.70 V, just above the settled value at slow, the loop settles within five
updates at every corner, and it settles faster from above than from below. wide must read low after
the second to the 13th ref4 falling edges, and the last two updates must each move vtrim by less
than 1 mV (about 0.3 ps of threshold).

The start run ends with its 14th period (179.2 ns), where the timing is that of a run's own start
(ref8 low, the replica precharging, ref and ref4 low). The voltages of vtrim, oleft, ocommon, nramp and rramp there
are the initial conditions of every later run, so that the later runs need no warm-up. These nodes
hold charge between updates. A run's first update must follow its first whole replica ramp, which
shows that ref8 starts low, and must move vtrim by less than 2 mV (restart_trim_mv gives the largest
move). With vtrim alone carried, a run at tt failed this with a move of 3.7 mV.

Each bisection run holds fb late by the up-order skew for one ref4 period and early by the dn-order
skew for the next, and reads wide 2 ns after each of those two ref4 falling edges. One period gives
one reading of four cycles, because wide is the OR over one ref4 period and the sticky flip-flop is
cleared after every falling edge. Four halvings of the bracket from 96 to 160 ps of skew give the
threshold to 4 ps. A bracket end that no halving moved is run afterwards, in both orders side by
side, and wide must stay low at 96 ps and set at 160 ps. Otherwise a skew that set wide and one that
did not already bound the threshold. The figure is the mean difference of the up and dn rising edges
at the window's inputs over the period at the smallest skew that set wide, and threshold_ps is the
order further from the band.

The recovery run starts from the same state and runs four ref4 periods, whose two updates give the
settled end voltage. It then stops ref, fb and ref4 for 2 us after the fourth falling edge, with
ref8 high so that the replica ramp runs through the loss, and runs 32 periods (410 ns) after the
return. Its maximum step is 40 ps, and that of the other runs 10 ps.

Results
-------

Every figure is from the schematic with estimated wire loads, by ``signoff sim
signoff/liftick.toml window --corner CORNER -j 1``.

==================  ========  ========  ========  ============
figure              tt        slow      fast      limit
==================  ========  ========  ========  ============
threshold_ps        125.6     137.8     117.3     100 to 150
threshold_up_ps     125.6     137.8     117.3
threshold_dn_ps     125.6     133.8     117.4
skew_up_ps          124       136       116
skew_dn_ps          124       132       116
recovery_ns         102.7     153.9     77.0      at most 400
trim_droop_mv       0.02      0.52      0.005
return_error_pct    97.9      102.5     92.1
replica_end_v       0.740     0.720     0.753
trim_v              0.580     0.686     0.474
restart_trim_mv     0.43      0.40      0.32
window_power_uw     211.9     213.0     216.3
pfd_power_uw        151.0     138.6     164.8
cpu_s               373       422       401
==================  ========  ========  ========  ============

Each figure is the difference at the smallest skew that set wide, so the threshold lies up to 4 ps
under it. The earlier bench, with a warm-up in every run and eight halvings from 0 to 256 ps, gave
123.5, 134.8 and 114.4 ps (up order 124.6, 134.8 and 115.3 ps, dn order 123.5, 133.8 and 114.4 ps)
from the same circuit, each within the 4 ps step under the present figure. Of each corner's CPU time
the start run takes 70 to 100 s, each bisection run 16 to 26 s and the recovery run 225 to 245 s.
The 2 us loss alone is 50,000 steps of 40 ps. The bench's own start and bisection, without the
recovery run, are ``thresholds(folder, sources)`` in the bench's script, which returns the
threshold of each order and the CPU time of its runs.

The threshold spreads 1.17 to 1 from slow to fast. The development script of the earlier bench
split it into the ramps' and the detectors' parts (``python3 benches/blocks/window.py CORNER --up 150 --dn 150
--trips``, delays after each input's rising edge, both orders within 0.3 ps):

=================================  ========  ========  ========
delay (ps)                         tt        slow      fast
=================================  ========  ========  ========
leading long ramp to VDDA/2        121.6     133.6     113.4
its detector                       169.2     191.0     151.7
other short ramp to VDDA/2         24.9      31.1      21.0
its detector                       50.2      62.1      41.5
difference of the ramps            96.7      102.5     92.4
difference of the detectors        119.0     129.0     110.1
=================================  ========  ========  ========

The detectors' part follows the gate delays. The ramps' part moves by 11 %, of which the replica's
end voltage (34 mV under the target at fast, so that the ramp current there is about 4 % high)
explains about half. The difference of the detectors lies 4 to 6 ps under the earlier bench's
threshold, which also includes the latch's resolution.

The window's power excludes ibias (100 uA from VDDA, counted in bias), and the pump's power was not
measured in this bench. return_error_pct is the first update's error after the return, as a share
of the current, because the replica ran through the whole loss.

At the hot_low crossing the development bisection of the earlier bench gave 112.1 ps up and
111.1 ps dn, with the replica's end 60 mV under the target:

   python3 benches/blocks/window.py hot_low --bisect

At the cold crossing the bisection's first run found no operating point (see the design failures).
The other crossings were not run.

A copy of this revision with both long ramps' detectors tied to vss (their ramps, switches and
capacitors too), run through the whole bench at tt under ``signoff sim``, failed in the end run
with wide not set at a skew of 160 ps in the up order, so both rows had no value.
